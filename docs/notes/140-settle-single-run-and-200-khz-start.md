# 140 The settle run: one run with a 200 ps step, started 200 kHz above the channel, read on a fit

**Seen.** The third review: the lock rows could not fail (DR-24: the settle run started at the channel's vtune,
so a dead pump read near 0 kHz), the step comparison was lenient and ill-conditioned (DR-19: the whole 60 ps
peak compared where the 10 ps overshoot carries the dynamics; at ff a flat top moved the peak's time by 50 ns
on 0.6 ps), and the settle pair cost 2 x 42 minutes a corner in CI (DR-25).

**Cause.** The start, the reading and the cost were the bench's, not the loop's: the pair existed only to
cancel the DTC's wander under a 50 ps step (note 85), and the raw peak of a 10 ns grid of instants was read.

**Fix.**
- The oscillator starts 200 kHz above the channel (vtune from the fitted curve, benches/settle.py
  START_OFFSET_HZ); freq_error_khz is printed as soon as the window is read, before any check of the step.
  Scratch runs (/tmp/lead/dr24/run.py on the ss characterisation of the loop bench, working tree of 422758d,
  2026-12-21, the cells' cp patched, the run stopped after the window): the pump's reference current off reads
  -4823 kHz, its up source off -23031 kHz; both fail the lock row's +-100 kHz (the limits' new lower bound
  catches them: both pull the oscillator below the channel).
- One run a corner with the step at 200 ps (STEP_PS): four times the overshoot of the 50 ps step, inside the
  +-200 ps over which pfdcp holds the pump's slope, so that a picosecond of the DTC's wander is under 2 % of
  the overshoot (about 32 ps at ss in the model). The bench prints the window's wander (the oscillator's delay
  over the lock window less its least-squares line, peak to peak) as step_wander_pct of the overshoot and says
  where it is over 2 %. The ideal clock that the response is read against runs at the oscillator's mean
  frequency over the last 300 ns before the step, so that the pull-in's tail leaves the least slope there.
- The response (transistors and model alike) is fitted by S + exp(-s t)(a cos wt + b sin wt) + c exp(-g t) at
  the reference instants of the microsecond after the step (benches/stepfit.py); the overshoot, the first
  time at the step and the 10 % settling are read on the fit every 0.1 ns. The model's step task takes the same
  step (--step-ps) and writes its response (--trace). On the model's own ss response the fit leaves 0.20 ps rms
  and reads an overshoot of 32.54 ps against the raw peak's 32.29.
- The ten-cycle pair starts from the characterisation (the channel's vtune on the fitted curve, one start-up
  probe of the busy deck, Kvco from the curve) and runs beside the settle run; the DTC's curve for the
  model's step runs beside both. First ss run of the pair this way (loop bench, worktree of 422758d): count 0,
  correction 27.0 %, dtc_residual 0.44 ps, power 23.86 mW, drop 32.96 ps (CI of f45ffa4, from the settle
  run's end state: 26.9 %, 0.46 ps, 23.86 mW, 32.82 ps).
- Where the step can't be read (no fit, a response outside 10 % late in the run), the loop bench prints why
  and leaves step_error_pct out: its row fails for a missing figure, and the lock and ten-cycle rows stand.

**Seen again (the single run can't serve).** `signoff sim signoff/mango.toml loop --corner C --samples 0 --out
build/signoff/final-loop-C` on 9d89180 (2026-12-21), single settle run, 200 ps step:
- tt: lock -15.36 kHz; the window's wander 5.37 ps peak to peak, 13.6 % of the 39.5 ps overshoot; fit residual
  0.34 ps rms; step_error_pct 19.11 (overshoot 39.53 against the model's 33.19, first at the step 225.8 against
  234.1 ns, settling 687.8 against 799.1 ns, drop 37.55 against 38.79 ps).
- ss: lock 22.95 kHz; the wander 17.67 ps, 34.9 % of the 50.6 ps overshoot; fit residual 3.73 ps rms;
  step_error_pct 55.44 (overshoot 50.58 against 32.54 ps).
The lock rows are met at both, each inside +-100 kHz with the sign the pull-in leaves. The wander is not the
DTC's: it is the pull-in's own tail from the 200 kHz start, still curving the oscillator's phase through the
window and on past the step (at ss it reads as 18 ps of extra overshoot). The 2 % premise of the single run
(architecture, the loop in sign-off) fails at both corners.

**Fix (second).** The plain twin stays beside the stepped run (benches/loop.py: settle.run(..., twin=True)):
the two are the same simulation up to the step, so the pull-in's tail cancels in their difference, as the
DTC's wander did (note 85); the 200 ps step and the fit stay. This costs the settle run's CPU again (about 45
CPU minutes a corner on this machine: docs/ci-cost.md), which the DR-25 cut had saved; the twin form has not
been run to its end in this session. A cheaper way that keeps one run is a longer acquisition before the
window (the tail's time constant is about 0.5 us), not tried.

The ff loop run of 9d89180 was stopped to free the machine, and the settle run at ss of the first form of this
change (422758d) was ended from outside at 1.65 of 2.53 us; neither gave figures.
