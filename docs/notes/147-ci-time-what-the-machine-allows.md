# 147 CI time: what this machine allows, and the cuts of the fifth session

**Seen.** The submission of 1f81de6 did not land: CI stopped at 7200 s (`issues ci`: its log ends in the lock
group). docs/ci-cost.md forecast about 1,080 CPU minutes with a single settle run, about 1,220 with the plain
twin back (note 140), at the 7.4 CPU minutes a minute that CI's own part reached: 150-165 minutes.

**Measured (scratch runs, /tmp/exp, 2026-12-21, on the ss sample-1 fit deck of the stopped CI of 9d89180; INL
and code deviations against the same deck at a 2.5 ps step, LSB of 1.6 ps).**

| fit deck's settings | CPU s | time points | fit INL | largest code deviation | curve's |
|---|---|---|---|---|---|
| 2.5 ps step (reference) | 1131 | 107,936 | 0.397 | - | - |
| 5 ps step (the bench's) | 581 | 56,747 | 0.406 | 0.039 | 0.066 |
| 10 ps, trtol 1 | 370 | 34,573 | 0.471 | 0.075 | 0.122 |
| 20 ps, trtol 1 | 291 | 25,367 | 0.588 | 0.276 | 0.329 |
| 20 ps, reltol 1e-4 | 324 | 27,227 | 0.436 | 0.22 | 0.18 |
| 50 ps, d_osc pacing in the conversions | 289 | 22,294 | 0.454 | 0.213 | 0.325 |
| 20 ps, a tanh sensor on the comparator's input | 291 | 19,751 | 0.794 | 0.621 | 0.652 |
| KLU / sparse named | 568 / 575 | 56,747 | 0.406 | 0 | 0 |

- A time step held at 5 ps only while a conversion runs (50 ps between) would halve the deck. ngspice has one
  maximum step a transient; XSPICE's d_osc does not stop the step at its edges (22,294 points, the conversions
  not paced); the square model's corners do (5 ps exactly in a bare RC deck), but beside the deck's PWL
  breakpoints each one then cuts the step to a tenth (13,655 points in 40 ns against 8,819 at 5 ps). A
  nonlinear sensor capacitor on the comparator's input forces small steps at its trip but not where the
  error is made: the code deviations grew. No setting reads the curve within the 5 ps step's 0.04 LSB at less
  cost, so the fit deck keeps its 5 ps: the architecture lets solver settings change only within the rows'
  run-to-run spread, and a seeded curve has none.
- Newton tolerances (vntol 1e-5 / abstol 1e-10, vntol 1e-4 / abstol 1e-9) left the iterations at 2.45-2.49 a
  point: no gain. The kit's PSP model compiled again by OpenVAF for x86-64-v3 ran slower (41-43 s against 31-35 s
  for a 20 ns deck).
- Machine: the same 20 ns deck took 31-46 s alone over the afternoon; 12 at once, 52 s each of CPU and 91 s of
  wall (5.8 decks' worth of work a minute on 8 cores); 8 at once, 50 s and 50 s (6.9). More ngspice than cores
  costs about 16 % of the machine's work, and the host's own load moves a run's time by a third.
- The settle deck: 400 ns of the tt settle run (the deck of build/signoff/final-loop-tt cut to 400 ns) took
  16,542 time points (2,963 rejected), 60,459 iterations, 342 s: 3.7 iterations a point, half again the DTC
  deck's 2.5. Of the 12,975 accepted points, 5,692 fall outside the conversions (div_rt less 0.6 ns to fb plus
  0.6 ns: 124 of the 400 ns): 20.6 a nanosecond, about 8 a period of the behavioural oscillator, whose every
  edge reaches the analog solver through d_osc and d_cosim while the DTC idles; 58.7 a nanosecond inside.

**Cause.** CI's work is bound twice. (1) Its sum: the DTC's 307 transistors at the 5 ps step are 40 % of it
(24 dtc_inl samples and 10 frac_spur samples at 11.6-14.8 CPU minutes, each a fit deck of 26 conversions,
sample counts locked), the three transistor loops about a third. (2) Its critical path: signoff starts the loop
after the 46 runs of the rows before it (about 580 CPU minutes, some 70 minutes of the machine), and the loop
bench then needs its settle run, 2.53 us at 56 ns a minute, 45 minutes at best. 70 + 10 (characterisation)
+ 6 (start-up probe) + 45 + 18 (after the step) is about 150 minutes before any contention: past 120 even with
every cut below. Neither bound moves without a faster DTC deck or a faster settle deck.

**Fix (this session, each with its saving on the measured costs).**
- The settle run and its plain twin are one run forked 1 ns before the step (benches/forkrun.py: libngspice,
  run to the step, fork; each branch sets the deck's external source `sel` that picks the plain or the stepped
  reference, both in the deck, the same edges up to the step). Scratch pair of 260 ns at tt (/tmp/exp/pair): the
  branches' time points identical to 159.99 ns, the fork at 159 ns, the stepped reference 200 ps late from
  160 ns, fb moving after it. About 27 CPU minutes a corner, and one ngspice fewer until the step.
- The loop bench reads the DTC's curve for the model's step from the corner's committed characterisation
  (tests/cases/CORNER, the same deck at the same corner, its block files checked; ff added from the CI run of
  9d89180): 11-12 CPU minutes a corner, one ngspice fewer.
- The ten-cycle pair runs one after the other beside the settle run (both end before it): the same decks.
- The mmd bench at the crossing ff 125 C 1.14 V runs only the moduli decks, at the design's carry latency
  (its one row): 3.9 CPU minutes against 14-24 (build/signoff/cut-mmd-ffhot, moduli 16).
- The dtc bench's nominal run converts its three decks one after the other: one ngspice where it started three
  beside the loops.
- Every bench but the loop's runs at nice 5 (benches/spicelib.py, env): in the CI run of dd80df6 the three loops
  started 64 minutes in and shared the machine with up to 14 ngspice, their settle runs at 42 ns a minute against
  56 alone (a 2.53 us run: 60 minutes against 45); the settle runs are the critical path, and the runs beside
  them end long before. Not yet measured in a CI run.
Together about 150 CPU minutes of the 1,220, and fewer ngspice than cores beside the loops. CI stays past 120
minutes on this machine (the critical path above): signoff/pending ci-time, with this note's figures.

**Measured in CI.** The clean-clone CI run of dd80df6 (2026-12-21, empty HOME) ran 135 minutes: 992 CPU minutes
(docs/ci-cost.md; 124 minutes of 8 cores, 7.5 CPU minutes a minute). The loops started 64 minutes in (their
characterisations 7 minutes, the start-up probes 5-6), their settle pairs ran 54-55 minutes at 46-47 ns a minute
beside up to 14 ngspice (56 alone), forked 36 minutes in; the loop bench 102-117 CPU minutes a corner (109 at tt
before this session, with the twin's whole run to come). The dtc samples took 9.5-10.7 CPU minutes (11.6-12.7 in
the stopped CI of 9d89180, under more ngspice at once), the model's 12.0-13.8, the mmd crossing 3.9. The run
ended SIGNOFF FAIL on the ss loop: the lost-edge check counted the plain branch's last fb edge, 9 ps before the
record's end, whose retimed clock could not come (benches/settle.py lost_fb, mended: an edge within half a
reference period of the end is not judged); the ss records re-read with the mend (scratch /tmp/exp/reread.py, no
simulation): 0 lost edges, lock 15.6 kHz, the step's difference not read (252.7 ps peak, 233.9 ps at 950 ns).

**Next.** (a) The settle deck without the oscillator's idle edges: the divider and ck_vco's window from the
oscillator's phase integrated in the analog solver, edges only around the conversion (the DTC's clock gate
is closed outside it); the 14 idle periods of every reference period then cost a few steps. (b) The DTC's
control logic (two master-slave pairs a bit) is most of its 307 devices: issue 14's repairs are where a leaner
cut would pay in every DTC deck, the 34 samples first. (c) The ten-cycle pair forked at the late edge, as the
settle pair is.
