# 155 - The DTC's clocks and its fit (DR-22, DR-23)

**Seen.** The third review: b1 and c toggle through the ramp (DR-23: 0.05 fF from c to the comparator's input
would give 1.9 LSB of INL periodic in the code); ckb's edge moved with the number of slaves firing; the 20-code
fit missed codes 192 and 224 by 0.3-0.46 LSB at ss and ff (DR-22), so the INL that CI reported stood on a fit
that could not see them.

**First cut: b1 and c stopped after t2 (blocks/dtc.sp, stp).** b1 = NOR(ck_vco, stp), stp = gdx's level through
pxb and an inverter, up a few stages after t2 until the clear: b1 and c = NAND(b1, arm) then stop through the
ramp. It is gated on t2's done and not on arm, so the start path (L, S0; note 154) sees b1 whatever div_rt's
phase, as before. The per-bit windows then read, with the bench's new per-bit decks (a bit firing alone: 2^n at
t1, 255 - 2^n at t2), 1.0-1.65 ps firing alone against 0.4-0.5 with all the others at tt, and the held-out codes
192 and 224 off the fit by -0.367 and -0.529 LSB (fit_check_lsb 0.529, rms 0.271: run /tmp/scr/dtc2-tt,
2026-12-23). The fit's misses are the slaves' shared clock: code 192 fires two slaves at t1 and seven at t2,
code 224 three and six, and the edge of the one ckb moved with that count.

**The extra cell's handover and the DR-1 margin's window.** On that cut the ss run failed to read the DR-1 margin
(run /tmp/scr/dtc2-ss): the extra cell's lines crossed 407 ps after t2 (a scratch rerun of the deck's first
conversions, /tmp/scr/te: ckb 202 ps after the fall, the slave 57 ps, three line stages ~150 ps), against a
measurement window that ended 409.6 ps after t2, and the paced run's steps put it past the end. The lines cross
once a conversion, so benches/dtc.py's window now reaches two periods past t2. The handover's lateness is common
to every code (the extra cell is one unit of charge on every conversion).

**Second cut: a clock NOR a slave (blocks/dtc.sp).** In place of the one 6u/12u NOR, each slave (the eight bits,
the extra cell, S1) has its own ckbN = NOR(c, ckenb), 0.5u NMOS and 2u + 2u series PMOS, into its 1u clock gate.
At its own timing edge each bit's clock now sees its own slave firing, at t1 and at t2 alike, whatever the other
bits do: the load a dummy slave (DR-23's way) would make alike, for four devices a bit instead of the 17 of a
dummy master and slave (about 136 devices more, some 40 % on every DTC deck: the settle run, the phase sweep and
27 dtc runs in CI). The NOR's own offset is the same device at t1 and t2 and leaves the window. c and ckenb see the
NORs' inputs, which switch alike at every edge.

**The fit.** FIT_CODES keep 20 codes with 239 in the place of 223, which is held out. Every run, nominal and
seeded, converts the held-out codes 5 (the worst of the 256-code run below), 37, 101, 150, 192, 223 and 224 after the fit codes in the same deck, each after
a code with its own bit-7 state (those under 128 after the fit's last 0, then a 255 not read, then the rest), and
prints fit_check_lsb (the largest residual) and fit_check_rms_lsb; above 0.25 or 0.1 LSB rms the run gives no INL
(see below: it first exited 1 there). The
INL reported is the larger of the fitted curve's (inl_fit_lsb) and every measured code's own distance from that
curve's best line (inl_codes_lsb). Memory is also read where bit 7 changes state (128 after 64, 192 after 63,
each against after 255).

**Measured on the second cut** (`signoff sim signoff/mango.toml dtc --corner C --samples 0`, runs
/tmp/scr/dtc3-C, 2026-12-23; nominal devices):

| figure | ss | tt | ff | target |
|---|---|---|---|---|
| gain_error_pct | -0.037 | 0.148 | 0.071 | within 1 |
| inl_lsb (larger of the two) | 0.202 | 0.193 | 0.328 | 0.4 |
| inl_fit_lsb / inl_codes_lsb | 0.139 / 0.202 | 0.193 / 0.185 | 0.278 / 0.328 | |
| fit_check_lsb / rms | 0.166 / 0.081 | 0.132 / 0.058 | 0.083 / 0.049 | 0.25 / 0.1 |
| held-out 192 / 224 (LSB) | -0.083 / -0.166 | +0.018 / -0.044 | +0.016 / +0.029 | |
| memory_lsb | 0.022 | 0.022 | 0.041 | 0.2 |
| memory at bit-7 changes, 128 / 192 (ps) | +0.035 / +0.035 | +0.035 / +0.035 | -0.065 / +0.035 | |
| window error, with all / alone, 2.39 GHz (ps) | +0.62..+0.77 / +0.55..+1.05 | +0.50..+0.61 / +1.03..+1.45 | -0.04..-0.02 / +0.80..+1.25 | |
| window error, with all / alone, 2.49 GHz (ps) | +0.02..+0.10 / -0.40..+0.04 | +0.64..+0.76 / +1.04..+1.44 | +0.04..+0.06 / +0.74..+1.04 | |
| bit 7 less the bits' mean, 2.39 / 2.49 GHz (ps) | -0.129 / -0.183 | -0.085 / -0.224 | -0.106 / -0.165 | within 0.3 |
| margin_255_mv | 304.1 | 291.7 | 267.1 | over 0 |
| d0_ns | 2.700 | 2.186 | 1.781 | |
| CPU minutes | 14.3 | 14.4 | 14.4 | |

The issue's targets (gain within 1 %, INL at most 0.4 LSB, memory at most 0.2 LSB, bit 7 within 0.3 ps of the bits'
mean) are met at the three corners on nominal devices; ss's INL, 0.44 LSB on the fourth cut's fit, is 0.20. A bit
still reads 0.4-0.8 ps longer firing alone than with all the others at tt and ff: that is not the clock (each
bit's clock is its own now) but the state of the ramp and the cascode nodes at t2, which differ between code
255 - 2^n (seven bits on the ramp for a period) and code 0; it is part of each bit's weight, which the fit takes,
and the held-out codes show no bit-7 pattern left.

**All 256 codes at ss** (`make dtc-whole CORNER=ss`, 2026-12-23, build/signoff/dtc-whole-ss, 41.1 CPU minutes on
four runs at once): INL 0.206 LSB on the 256 codes, against 0.139 on the fitted curve and 0.202 on its measured
codes (the reported figure); the whole curve less the fitted one 0.098 LSB rms; memory 0.015 ps on each deck's REF
code; gain +0.017 %. So the 256-code INL is 0.004 LSB above the one reported, on the six held-out codes of the runs
above: DR-22's condition (the whole run's INL no larger than the reported) is missed by that much at ss. The worst
code there, 5 (-0.205 LSB from the 256 codes' best line; 224 next at -0.191), is held out from then on
(HELD_WORST), so a CI run's measured codes include it; the runs in the table above held the six others only.

**The check catches what the fit cannot model.** A scratch copy of the tree with a delay switched by e7·e6 (two
0.5u NMOS in series, gates e7 and e6, from the output buffer's node fbi to a 1u x 1u cap_cmim; not in the product)
at tt (run /tmp/scr/e76-tt, 2026-12-23): held-out residuals 192 +1.012, 223 +0.538, 224 +0.544 LSB, fit_check_lsb
1.012 and rms 0.521: the run failed, as it must (it then exited 1; it now gives no INL). The fitted curve alone read 0.686 LSB of INL there and the
measured codes 0.987, so a run that reported the fit's INL would have passed it.

**The 24 seeds at ss** (`signoff sim signoff/mango.toml dtc --corner ss --samples 24 -j 3`, run /tmp/scr/seeds-ss,
2026-12-23, six held-out codes; 4.2-4.5 CPU minutes a seed): the check fails in 13 of 24 (rms 0.101-0.154 LSB;
seeds 12 and 15 also past 0.25 at most, 0.261 and 0.268), so those runs give no INL and dtc_inl is listed in
signoff/pending; the INL of all 24 is 0.170-0.456 LSB (0.32-0.97 on the fourth cut's fit). Codes 192 and 224 still
sit low at ss (-0.09 and -0.18 LSB nominal, to -0.25 in the seeds). The basis is near its limit: fitted to all 256
codes of the make dtc-whole run it leaves 0.055 LSB rms (0.146 at most; with the products of the top bits 0.052),
so the 20-code fit cannot be held to 0.1 LSB rms at six or seven codes once mismatch adds to it. Next: more fit
codes, or a finer step for the fit deck (the 10 ps code decks of make dtc-whole carry their own step error).
With code 5 added (runs /tmp/scr/dtc4-C) the nominal runs pass: fit_check 0.121 / 0.177 / 0.084 LSB, rms 0.062 /
0.082 / 0.046 at tt / ss / ff, INL 0.193 / 0.213 / 0.328 LSB, 10.2 CPU minutes a run.

**A run that fails the check: an error, then no INL.** In the clean-clone CI of c7a6b64 the check failed in 4 of the
24 seeds (6, 12, 15, 21: rms 0.102-0.119 LSB) and those runs exited 1, as first built. signoff counts a bench that
exits non-zero as an error that the pending list cannot hold, so the run ended SIGNOFF FAIL, and the runs' gain
and margin figures were void with the INL. Fix (benches/dtc.py fit_stands, commit 4fb0395): such a run prints no
inl_lsb (stderr says why) and keeps the figures that do not rest on the fit; the row dtc_inl fails for it, a miss
that signoff/pending lists. Rerun /tmp/scr/fix-dtc (seeds 1-2, which hold).

**Not done here.** The dummy slave itself (the NOR a slave stands in for it, argued above); the coupling of c to
the comparator's input is a layout figure (under 0.003 fF, the next issue's drawing).
