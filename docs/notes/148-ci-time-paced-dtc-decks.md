# 148 CI time: the DTC's decks paced, the latency measured once, the ten-cycle pair forked

**Seen.** The submission of edc6657 did not land: CI stopped at 7200 s in the lock group (`issues ci`). Its last
full run, that of dd80df6, took 135 minutes for 992 CPU minutes (docs/ci-cost.md, note 147): 34 seeded DTC fit
decks and three transistor loops are most of it, and the loops start after the 46 runs of the rows before them.

**Measured (scratch runs in /tmp/pace, 2026-12-22, on the ss sample-3 fit deck of the CI run of dd80df6: 26
conversions, the first six warm-up; each code's delay printed at 11 digits; CPU seconds with four to twelve runs on
the 8 cores, so within about 20 % of each other).**

| fit deck | CPU s | codes against the 5 ps deck | against a 2.5 ps deck | fitted INL |
|---|---|---|---|---|
| 5 ps throughout (`ngspice -b`, the bench's until now) | 468-542 | - | 0.043 LSB (curve 0.047) | 0.5749 |
| 2.5 ps throughout | 944 | 0.043 LSB | - | 0.5497 |
| the same deck in libngspice (benches/pacedrun.py), one window over the whole run | 555 | 0 (identical) | | 0.5749 |
| 5 ps from one period before each burst to 13 periods after it, 50 ps between | 348 | under 0.0001 LSB | 0.043 LSB | 0.5749 |
| as above to 11 periods, the warm-ups but the last at 50 ps | 300 | 0.0059 LSB (curve 0.0022) | | 0.5740 |
| the same at 100 ps between | 274 | 0.0059 LSB (curve 0.0022) | | 0.5740 |
| the bench's now: to the burst's end (12 periods), 100 ps between, warm-ups but the last coarse | 344 (12 runs at once) | 0.0059 LSB (curve 0.0022) | 0.043 LSB (curve 0.046) | 0.5740 |

- ngspice has one largest step a transient (note 147), but libngspice asks its caller before every step
  (ngSpice_Init_Sync's synchronisation callback, called after the step's truncation error and breakpoints have
  set it). benches/pacedrun.py shortens the step there to the deck's own inside the windows the deck names and to
  a window's start before it; it never lengthens one. Between the conversions nothing switches and the solver's
  error control sets the step under the coarse cap.
- The 0.0059 LSB comes from the coarse warm-up conversions (it is the same with the windows ending at 11, 12 or
  13 periods), a tenth of the 5 ps step's own error against 2.5 ps.
- `meas` prints 7 digits: an fb edge at 100-250 ns was read to 0.1 ps, 0.06 LSB. Each time measure of the DTC's
  decks is printed again at 11 digits (`print`), which the bench reads.

**Cause.** The DTC's decks held their 5 ps step through the idle half of every reference period and through the
warm-up conversions, about 40 % of their CPU time, in every one of the 40 DTC decks of a CI run. The divider's
carry latency was measured three times a corner (the mmd bench, the model's characterisation, the loop's), two
dsm decks each time, the loop's on its critical path. The ten-cycle pair ran its shared start (40 of 145 ns, the
oscillator's start-up at the 8 ps step) twice.

**Fix.**
- dtc.deck names its windows (`* pacedrun` lines: from one period before each measured conversion's clock burst,
  and the last warm-up's, to the burst's end) and runs `tran` at TMAX_IDLE = 100 ps where the variable `paced` is
  set; spicelib runs such a deck through benches/pacedrun.py (`ngspice -b` runs it at the fine step throughout).
  Every DTC deck: the fit decks of the dtc and model benches and their samples, the window decks, make dtc-whole.
- characterise.carry_latency is the design's (rtl/mango_dsm.sv CARRY_LATENCY, 2): the mmd bench measures the
  chain's own at tt, ss and ff and its row mmd_carry_latency holds it to 2, so a chain that counts otherwise fails
  sign-off there. mmd.carry_latency (the characterisation's two dsm decks) is removed.
- The ten-cycle pair is one run forked 2 ns before the first reference edge (benches/forkrun.py; the deck holds
  both references, picked by its external source sel), the late branch first and then the plain one, one ngspice
  at a time as before.

**Measured in CI.** The clean-clone CI run of cd1180f (2026-12-22, empty HOME) ran 94 minutes (01:53 to 03:27
UTC). signoff started the loops 39 minutes in (64 in the run of dd80df6); their settle pairs ran at 58.6-62.5 ns a
minute (46-47), the loop bench took 84.8-94.7 CPU minutes a corner (101.8-116.8), a dtc sample 5.1-5.7 (9.5-10.7),
a model sample 7.8-9.5 (12.0-13.8), the model's nominal runs 18.2-21.1 (28-32). Every figure it read is as in the
run of dd80df6 but for the ten-cycle rows, now read on the forked pair (correction 30.83 / 26.94 / 37.36 %,
residual 0.46 / 0.53 / 0.60 ps at tt / ss / ff) and dtc_inl's worst seed (0.9732 LSB, the delays read at 11
digits). It ended SIGNOFF FAIL on time-outs: the mmd bench (20 minutes, at tt, ss and ff) and lockdisc (10
minutes) had not finished. Their rows come after the loop's, and at nice 5 beside the loops' nine processes a
niced process got about a third of a core (the dtc bench's nominal runs: 11.4-11.9 CPU minutes in 29-38 minutes).
The loops are the critical path, so the niced benches keep their priority and their time-outs are set for that
share: mmd 50 minutes (about 20 CPU minutes on two processes), lockdisc 30, dtc 60.

The clean-clone CI run of 8ff4924 (the same with those time-outs; 2026-12-22, 03:29 to 05:07 UTC) ran 98 minutes,
705 CPU minutes (docs/ci-cost.md), and ended SIGNOFF OPEN: every figure as in the run of cd1180f, the mmd and
lockdisc rows as before (mmd 20.8-23.3 CPU minutes in up to 38 minutes beside the loops). CI's 120 minutes hold;
the issue's 90 do not (signoff/pending ci-time).

**Not done.** The settle deck's idle oscillator edges (note 147, next (a)) and a leaner DTC control (issue 14)
remain the larger cuts. A compiler cache for the ~25 model builds of a CI run was tried (a second build 10 s
against 90) and left out: the house style keeps no cache between benches.
