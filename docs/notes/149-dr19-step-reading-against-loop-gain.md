# 149 DR-19: step_error_pct against the model's loop gain, and what the tt miss is

**Seen.** step_agreement misses at tt: 26.49 % (the CI run of dd80df6, and the same in the tt loop run of
2026-12-22 below), all of it the overshoot, 41.98 ps on the transistors against the model's 33.19. DR-19 asks
whether the reading separates a loop-gain error from agreement: the model at 0.7, 0.9, 1.0 and 1.4 times its loop
gain against one transistor record (0.7 and 1.4 over 20 %, 0.9 under).

**Run.** `python3 benches/stepgain.py build/signoff/mango.sim.loop/spec/loop/tt /tmp/dr19/out` on the tt loop run
of 2026-12-22 (`signoff sim signoff/mango.toml loop --corner tt --samples 0` on edc6657 with the DTC-deck and
carry-latency changes of 602c4e5, its ten-cycle pair still two runs; its every figure as the CI run of dd80df6: lock -14.29 kHz, the forked settle pair's step read on
the fit, overshoot 41.98 ps, first at the step 220.8 ns, 10 % settling 687.5 ns, ten-cycle drop 37.55 ps). The
loop gain is scaled by the pump's currents in a copy of the run's characterisation.

| model's loop gain | overshoot ps | first at the step ns | 10 % settling ns | ten-cycle drop ps | step_error_pct |
|---|---|---|---|---|---|
| x0.7 | 38.83 (8.1 %) | 318.8 (44.4 %) | 1115 (62.1 %; past the 1 us record, read on the fit extrapolated) | 27.81 (35.0 %) | 62.1 % |
| x0.9 | 35.70 (17.6 %) | 261.4 (18.4 %) | 874.6 (27.2 %) | 35.19 (6.7 %) | 27.2 % |
| x1.0 | 33.19 (26.5 %) | 234.1 (6.0 %) | 799.1 (16.2 %) | 38.79 (3.3 %) | 26.5 % |
| x1.4 | 33.17 (26.6 %) | 172.9 (27.7 %) | 516.7 (33.1 %) | 52.55 (39.9 %) | 39.9 % |

- 0.7 and 1.4 read over 20 % (62.1 and 39.9 %): the reading catches a gain error of that size.
- 0.9 reads 27.2 %, not under 20 %: the check cannot pass while the model at its own gain misses by 26.5 %.
- The transistors' first crossing (220.8 ns) falls between the model's at 1.0 and 1.4 (about 1.1 times the
  gain), and their drop within 3.3 % of the model's at 1.0; but their overshoot, 21 % of the step, is above the
  model's at every gain from 0.7 to 1.4 (16.6-19.4 %). The miss is the loop's damping, not its gain: the
  transistor loop has less phase margin than the model's 59.7 degrees, an extra delay or pole that the model
  leaves out (the pump's charge in pulses, DR-20, is the lead: signoff/pending model-pulse).

**Cause.** Not a reading fault: the step reading separates gain errors of 30-40 % and reads the tt miss as damping.

**Second check: the step 0.2 us later.** A scratch copy of 818be50 with benches/settle.py's lock window and
step 0.2 us later (`t_open = t_ref0 + t_acquire + 0.2e-6`, the only change; the run 2.734 us against 2.534),
`signoff sim signoff/mango.toml loop --corner tt --samples 0 --out /tmp/dr19/loop-tt-late` (2026-12-22), against the
tt loop of the clean-clone CI run of 8ff4924:

| figure | CI run of 8ff4924 | step 0.2 us later | apart |
|---|---|---|---|
| step_overshoot_ps | 41.98 | 42.05 | 0.2 % |
| step_rise_ns | 220.8 | 221.9 | 0.5 % |
| step_settle_ns | 687.5 | 678.8 | 1.3 % |
| diff_drop_ps | 37.41 | 37.41 | 0 % |
| step_error_pct | 26.49 | 26.68 | 0.7 % |

Within 5 % of each other: the reading does not depend on where in the DTC's pattern the step falls. The later
run's lock figure (-3.3 kHz against -14.3) and window wander (1.37 ps against 5.02) differ: the window sits on
another stretch of the pattern.

**Fix.** None to the reading. The tt miss is the loop's damping; its cause is the pump's servo (note 152), and a
scratch run with the servo held meets the row at tt (12.69 %).
