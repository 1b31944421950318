# 131 - Next to the carrier the spur task reads the dither's random walk

**Seen.** The spur task (2^17 reference cycles, note 130) at 2441.7 MHz, DTC on, reads -57.66 dBc at 3.24 kHz at
tt and at ss; at 2437.0 and 2470.0 MHz (tt) -57.68 and -57.62 dBc at 3.25 and 3.27 kHz. The next "lines" sit
at 8.2 and 11.6 kHz, at -63.4 and -66.5 dBc. The stand-in folder with an exact DTC (a scratch program on
model/src, near-lock start) gives the same at 2441.7 and 2470 MHz (-57.73 and -57.78 dBc at 3.26 and 3.24 kHz),
and on 2^16 cycles -62.0 dBc at 8.0 kHz; one record of it at 2400.39 MHz, started 1 ms after the near-lock
start, read -50.54 dBc at 2.73 kHz.

**Cause.** Not a line: a continuum falling as 1/f^2, which the task's five-bin sums cut into pieces (the first
full sum, bins 3-7, then one every five bins). mango_dsm adds the dither d (0 or 1, mean 1/2) to the
accumulator unshaped, so the sum of its carries, and the output phase with it, carries W_k/2^16 cycles,
W_k = sum (d_i - 1/2): a random walk of (pi/2^16)^2 rad^2 a reference cycle, which the loop follows in band:
L(f) = f_ref (pi/2^16)^2 / (2 pi f)^2 = 5.8e-3/f^2, -92.5 dBc/Hz at 3.2 kHz and -102.4 dBc/Hz at 10 kHz. The DTC
cancels acc[15:8], not this. The same walk made from independent bits (numpy, 20 seeds, the task's detrend,
window and five bins 3-7 of 2^17) reads -57.8 dBc mean, 2.6 dB standard deviation; mango_dsm's PRBS23 over
windows of 2^17 bits has the binomial spread (mean of d - 1/2: 0.00137 against 0.00138). Integrated from
10 kHz it is 1.1 mrad, 0.07 ps at 2.44 GHz: the jitter budget's "dither walk".

**Fix.** None in the design (the walk is the dither's price, and it is small in jitter). In the measure: the
figure is the largest line, so at a channel whose fractional lines lie below about -58 dBc it reports this
continuum next to the carrier's bins. Its reading grows with the record, 3 dB for each doubling (a line's does
not), so it is stated with the record length; a fractional line is told from it by its frequency
(frac_spur_khz, and the six largest lines on stderr). At 2400.39 MHz, the specification's channel, the
truncation line (note 132) stands 9 dB above it.
