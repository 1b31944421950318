# 132 - At 2400.39 MHz the truncation of acc[7:0] alone holds the spur above the -50 dBc stretch (open)

**Seen.** The spur task on records of 2^17 reference cycles (note 130), 2400.39 MHz, DTC on:
- tests/cases/tt: -48.63 dBc at 195.12 kHz; next -49.74 dBc at 389.81 kHz (the DTC's lines at f_frac);
- tests/cases/ss: -48.18 dBc at 389.96 kHz; next -48.56 dBc at 195.12 kHz.
The stand-in folder with an exact DTC (`make -C model test`, test 5b): -48.62 dBc at 195.13 kHz, the largest
line; a scratch program on model/src read six records starting 10, 200, 400, 600, 800 and 1000 us after the
near-lock start: the truncation line at -48.62, -49.29, -49.35, -49.03, -50.50 and -50.58 dBc (195.13 to 191.99
kHz); in the last record the dither's walk next to the carrier (note 131) read -50.54 dBc. frac_spur (-40 dBc)
is met with 8 dB to spare; frac_spur_stretch (-50 dBc) is not, at either corner, even with an exact DTC.

**Cause.** E = ~acc[15:8] leaves acc[7:0]: fb carries -u T/2^16, u = acc[7:0], a sawtooth of one DTC LSB
(T/256) peak to peak. At 2400.39 MHz frac = 255, so u steps by -1 + d (the dither d, mean 1/2): one turn in
512 reference cycles on average, a line at f_ref/512 = 195.3 kHz, inside the loop. Its fundamental,
T/(256 pi) of amplitude, gives beta = 2 |H_s| / 256 and a line of 20 log(|H_s|/256) = -48.2 dBc plus the loop's
peaking (+0.7 dB on the stand-in: -47.5 dBc). The dither makes the turn's length wander (u is a random walk
on 256 states with E[z_{k+1} | z_k] = (1 + exp(-j 2 pi/256))/2 z_k for z = exp(j 2 pi u/256)): the line is a
Lorentzian of 1.2 kHz half-width, of which a record's five bins hold about 2 dB less (-49.5 dBc expected on the
stand-in, 65 bins -47.6 against the closed form's -47.6). No INL budget removes it: a sawtooth of 1 LSB
peak to peak is as large as a 0.32 LSB sinusoidal INL, while architecture.md's fractional-spur budget asks
the stretch of INL alone (INL <= 0.25 LSB). At ss the DTC's own line at f_frac (dtc_inl_lsb 0.436) adds -48.2.
Every channel with frac[7:0] = L near 0 or 255 has this line at min(L + 1/2, 255.5 - L)/256 f_ref: 195 kHz
for L = 0 or 255, 586 kHz for 1 or 254, 977 kHz for 2 or 253, up to the loop's 2 MHz near L = 5 or 250.

**Fix.** Not in this task's files, not tried. Options for the lead: shape E's truncation (a first-order
accumulator on acc[7:0] whose carry adds one code to E moves the residual to high offsets, where the loop
filters it: |1 - z^-1| is -38 dB at 195 kHz), or a 9- or 10-bit DTC code (-54 or -60 dBc for this line); or
record frac_spur_stretch as out of reach at 2400.39 MHz with the 8-bit E. The INL budget of architecture.md
should carry the truncation line beside the INL.
