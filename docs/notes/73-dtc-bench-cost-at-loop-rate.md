# 73 DTC bench: at the loop's conversion rate the bench outran its 20 minutes

**Seen.** `signoff sim signoff/mango.toml dtc --corner ss --samples 0 --out build/signoff/dtc-ss-a3`
(2026-12-20, block of commit 097358f, bench with NDIV = 24 and two code decks of 164 conversions): killed by
signoff after 20 minutes (the bench's `minutes = 20`), 1201 s wall, no figures. A conversion cost about
1335 time points at ss (6-9 ms each with 307 PSP devices, under the machine's load): the 10 ps step limit holds
over the whole 9.8 ns conversion, and the clock source had edges (breakpoints) over 22 periods of it although
ck_vco is gated off after fb.

**Attempts** (scratch decks /tmp/dtc/step, ss, 15 conversions of codes 0/255/128/85, 2026-12-20; spread =
largest difference between repeats of one code, reference the 10 ps limit):
- clock source edges only in the first 12 periods of a conversion (fb + MARGIN comes within 10 at ss): 1214
  points a conversion, repeats within 0.2 ps, delays unchanged. Kept.
- a pacing source (1 pF driven by a sinusoid while the clock gate g is on) with a 100 ps limit, so that the
  truncation-error control takes ~7 ps steps while the block is active and long steps while it is idle: 939
  points at a 60 ps pacing period (spread 0.57 ps at code 85), 779 at 80 ps (0.42 ps at code 0). Dropped.
- the same pacing only while the comparator's first stage is active (ca below 0.9 vdd): 737 points, spread
  1.6 ps at code 128: the phase-1 timing needs the fine steps too. Dropped.
- ngspice's trtol = 1 with a 50 ps limit: 838 points, spread 0.36 ps. Dropped.
- `.options klu`: the same points and iterations, the same time (105 s against 104 s): the 307 PSP devices'
  evaluation, ~2 ms an iteration at ~2.7 iterations a point, is the cost, not the matrix.
- a first four-deck bench (8 warm-up conversions, the memory block twice, 88 conversions a deck): at the
  machine's load (~12 on 8 cores) it read ~43 ns of a deck a minute, a 20-minute run; stopped by hand at
  4.5 minutes (build/signoff/dtc-ss-b3).

**Cause.** The repeatability of a delay (note 70) needs a hard bound on the step through the active part of
the conversion; steps set by truncation error vary from one conversion to the next by more than the 0.1 LSB
the memory figure must resolve.

**Fix.** The 10 ps limit stays. The clock source has edges in 12 periods a conversion (KWIN), the codes run
in four decks at once (NDECK = NPAR = 4), 82 conversions a deck: 6 warm-up, the memory block (the deck's
REF code after 255 and after 0), the REF codes, 64 codes, the REF codes; the window decks follow. The cost is in the bench's figures' runs (README, docs/notes/74 onward).

**Cost after the fix** (commit e3455ee, 2026-12-20, the machine at a load of ~9-12 on 8 cores from other
runs): `signoff sim signoff/mango.toml dtc --corner C --samples 0` 987 s at ss, 788 s at tt, 711 s at ff;
one mismatch sample, `signoff sim signoff/mango.toml dtc --corner ss --samples 2 -j 1` (sample 2, the first
run; the run was stopped after it), 725 s wall on four ngspice runs, about 46 minutes of one core. The
budget asked for a sample is 4-5 core-minutes: at 1214 points a conversion and ~7 ms a point, 256 codes at
the loop's rate cost ~35 core-minutes before any warm-up or alignment, so a sample of all 256 codes at this
step cannot meet it. Open.
