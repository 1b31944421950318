# 76 DTC bench: 256 codes a sample did not fit CI; the fitted curve

**Seen.** The fourth cut's bench at the loop's rate (NDIV 24, 10 ps step; docs/notes/73): a nominal run took
987 / 788 / 711 s at ss / tt / ff on four ngspice runs at once, and one mismatch sample at ss 725 s on four
(about 46 core-minutes; `signoff sim signoff/mango.toml dtc --corner ss --samples 2 -j 1`, branch dtc,
2026-12-20). The dtc_inl row's 24 seeds would take about 18 core-hours, and the loop's characterisation
(for_spur at every corner, the model's full runs and its 10 seeded runs) reads the same 256 codes: far past the
60 minutes on 8 cores that CI has.

**Cause.** The block's 307 transistors cost about 7 ms a time point and a conversion about 1200 points at the
10 ps step that its delay needs (docs/notes/70); 256 codes plus warm-up and reference passes are some 300
conversions. Nothing in the block can be left out, and a coarser step between conversions made a code's repeats
differ by 0.4-1.6 ps (note 73).

**Fix (bench).** The block is a charge-ratio DAC: mismatch moves its bit weights, which superpose, and what does
not superpose is the ramp's bow, smooth in the code. benches/dtc.py fits D(c) = D0 + sum_n w_n b_n(c) +
a2 x(1 - x) + a3 x(1 - x)(x - 1/2), x = c/255, to 20 codes (0, the eight single bits, 255 and codes of many bits)
converted in one deck at a 5 ps step (where a code's own truncation error is within ~0.1 LSB, note 75), about
26 conversions, one run. A sample run, the nominal runs in CI and the loop's characterisation (dtc.curve) read this fitted curve; the
nominal run adds a memory block, the DR-1 margin and fb's edge to the same deck, and the window decks. All 256
codes one by one are `make dtc-whole CORNER=ss`, outside CI, which prints both INLs (inl_lsb, inl_fit_lsb) and
the fit's residual: a first try of the 256-code decks inside the CI bench at ss (`signoff sim
signoff/mango.toml dtc --corner ss`, commit 38b78cc, machine load about 12) was stopped by its 30-minute
time-out. At tt and ff the 256 codes at 10 ps also over-read INL by up to 0.5 LSB of step error (note 75), and
at 5 ps they would cost 1.5 times as much.

**Check.** Scratch runs of the fit deck (benches/dtc.py curve(), 2026-12-20, on the headers and netlists of
the branch-dtc runs dtc-ss-b4 and dtc-ss-s2 of commit e3455ee): nominal ss, fit INL 0.436 LSB against 0.413
from the 256 codes, LSB 1.5969 against 1.5984 ps, rms residual of the fit 0.110 ps (0.07 LSB); seed 2 at ss,
0.460 against 0.471, LSB 1.5947 against 1.596 ps, residual 0.112 ps. About 400 s a run at a machine load of 8.
Dropping four of the multi-bit codes moved the fitted INL by up to 0.06 LSB, so all 20 stay.
