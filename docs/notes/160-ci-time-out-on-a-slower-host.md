# 160 CI time: the submission of 2a890c9 stopped at 7200 s on a slower host

**Seen.** The submission of 555499c and 2a890c9 (issue 29) did not land: CI stopped at 7200 s inside
`signoff run signoff/mango.toml` (`issues ci`: its log ends at the lock group, stop 31). The clean-clone CI run
of 555499c on this machine the same afternoon had taken 161 minutes for 953 CPU minutes (/tmp/ci, lost since),
where that of c7a6b64 took 84 minutes for 453 (docs/ci-cost.md before this note). Issue 29 added 13 CPU minutes
(the window configuration) and a model build and run to each loop run; every bench it did not touch took 2.0-2.3
times its CPU minutes of the run of c7a6b64 (lockdisc 4.69 against about 3.0 CPU minutes a corner). On
2026-12-23 at 23:25 UTC lockdisc at tt alone took 3.83 CPU minutes (/tmp/sp/lockdisc-tt): the same work costs
1.3 to 2.1 times as much from one host or hour to the next.

**Cause.** CI's wall time is the machine's throughput over a fixed amount of work, and at the speed of the run
of c7a6b64 it used 84 of the 120 minutes: a host 1.45 times slower stops it. No change of this session's made
the work larger by more than about 3 %.

**Fix (what could be cut without touching a row, a sample count or a deck's step).**
- `make test` runs the lint, the Icarus benches and the model's unit tests (about 2 minutes, one process) beside
  sign-off instead of before it; their output goes to build/checks.log, printed and judged at the end.
- The dtcphase bench. Its planted fault's rerun (dtc_latch_clock_inverted, at tt, ss and ff) starts after every
  row has run and is the last thing CI does. The bench ran its sweep (8 phases by 4 codes, 36 conversions with
  the warm-up) in one deck and then narrowed every bracket by three points a round, all brackets in one deck:
  with the fault's two brackets, 3 rounds of 28 conversions, about 120 conversions one after the other. It now
  runs the sweep in two decks at once (the phases below the loop's, then the loop's and those above it: 20
  conversions each) and narrows each bracket in a deck of its own, two points a round (51.2, 17.1, 5.7, 1.9 ps:
  still three rounds to the 2 ps resolution), at most two ngspice at once: 56 conversions in series, with the
  fault or without. At ss, side by side on this machine (runs /tmp/sp/ph-ss, /tmp/sp/phf-ss of
  2026-12-23): phase_margin_ps 64.47 clean (64.79 before, /tmp/scr/ph3-ss), 10.9 CPU minutes in 12.6; with the
  fault 5.688 ps (5.599 before), 15.2 CPU minutes in 12.6. The boundaries move within the 2 ps resolution,
  as the bisection's points moved.

**Measured in CI.** The clean-clone CI run of ecaeabf (2026-12-23 23:46 to 2026-12-24 01:04 UTC, empty HOME) ran 78 minutes for 543 CPU minutes and ended SIGNOFF PASS (window) and SIGNOFF OPEN (mango),
the four faults caught. Minutes from its start, read off the run folders: the window configuration 0.2-2.4; the
mango runs from 2.4, the dtc samples 16.4-38.9, the three loops 32.1-58.4 (26 minutes, 47.4-49.9 CPU minutes
each), the last rows (dtcphase, 7.3-7.5 CPU minutes a corner) to 64.9; the faults 66.1-77.6 (signoff: 690 s),
the dtcphase fault's reruns at tt and ss side by side (12.27, 12.2 CPU minutes), then ff (10.39): 34.9 CPU
minutes against 40.6 in the run of c7a6b64, its margins 1.896 / 5.688 / 18.96 ps; the clean rows 174.4 / 64.47 /
182.0 ps. Every other figure equals that of the clean-clone CI of 555499c (note 158) or, for the loop at tt and ff, the runs of note 159. The same work was 453
CPU minutes in the run of c7a6b64: this host ran about 1.2 times slower than that one, 1.7 times faster than the
afternoon's. The run of 6fadaf9 (issue 30's rows added, one model run) took 77 minutes for 547 CPU minutes
(docs/ci-cost.md), with the same order and tail.

**Not done.** The large parts are unchanged: the 24 dtc_inl and 10 frac_spur samples (about a third of the
work, each a DTC fit deck at its 5 ps step, sample counts locked) and the three transistor loops, which signoff
starts after the rows before them and which then run their settle pairs (2.53 us) to the end. Notes 147, 148 and
157 list the cuts that would move them (a leaner DTC control, a ck_vco source without breakpoints in the settle
deck); none fits in this repair. signoff/pending ci-time holds the margin.
