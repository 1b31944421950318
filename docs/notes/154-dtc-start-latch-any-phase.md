# 154 - The DTC's start at any divider phase: the latch L (DR-28)

**Seen.** The fourth review (DR-28): div_rt comes from the retime flop on ck_vco, so where it rises against
ck_vco is set by circuit delays, and the loop puts it 14.1 ps before a ck_vco fall at ss (9.6 at tt, 5.9 at ff:
div_delay_s - ckvco_delay_s of tests/cases/C). The fourth cut's S0 was a set-latch that evaluated while ck_vco
was low and took arm straight; the dtc bench converted with div_rt 60 ps after a rise, mid high half, a phase the
loop never takes.

**Scratch deck** (/tmp/scr/race.py, kept out of the tree: benches/dtc.py's deck with div_rt per conversion; run
with signoff sim on a scratch copy of the tree, the DTC of commit 2196179, at ss, 2026-12-23, run
/tmp/scr/race-ss-old, 18.5 CPU minutes). The accumulator's E sequence at 2441.7 MHz without dither (acc += 27329
mod 2^16, E = ~acc[15:8] as rtl/mango_dsm.sv), 104 conversions after four of code 0, twice: div_rt at the loop's
phase (-14.1 ps), and at the old bench's (60 ps after a rise), which starts phase 1 at the same fall. The error is
the first deck's fb less the second's, on the same clock grid.
- Every one of the 104 conversions erred: +4.5 to +10.8 ps (3 to 7 LSB), 4.82 ps + 0.0238 ps a code (a gain error
  of +1.5 % and an offset of 3 LSB) within 0.84 ps. Bit 7 changed in 87 of them (the fraction 0.417 steps E by
  about 107 a conversion); the 17 without a change erred alike. So at the loop's own phase the race is not a
  matter of some outliers where bit 7 changes, as the issue expected: it is the same in every conversion. S0's
  node z0 started to fall in the low half where arm rose and ck_vco's rise cut it off half-way; q0 then rose
  slowly, and the bit masters that take q0 (the bits set) were timed from a slow edge, so the error grows with
  the code. The review's +-165 ps and the ss settle run's late cycles (note 153: 60-285 ps in ten cycles) are
  this race where the loop's phase noise moves div_rt a little: a partial discharge resolves either way.
- The same scratch on the fifth cut as committed (run /tmp/scr/race-ss-final, 20.0 CPU minutes): 103 of the 104
  within 0.5 LSB (0.8 ps), 0.26 ps mean |error|; one, code 225 after 76 (bit 7 changed), off by +1.0 ps. On the cut
  before the per-slave clock NORs (run /tmp/scr/race-ss-new) it was the same: one of 104, code 119 after 225, +1.0
  ps. What is left is no race (a race moves a conversion by several ps or a period) but a sensitivity of a few
  tenths of a ps to where div_rt's edge (and arm's, ~30 fF switched) falls against the clock, 130 ps apart in the
  two decks; the loop holds div_rt at its own phase, where the dtc bench converts.

**Fix (blocks/dtc.sp, fifth cut).** A latch L ahead of S0, transparent while ck_vco is high and holding while it is
low (the issue's first way), both stages static: an input stage lb = NOT arm while ck_vco is high, a feedback
stage lb = NOT la while ck_vco is low and arm is up, and a clear while arm is low whatever the clock (ck_vco may
stop low between conversions, DR-17). S0 takes la, so it always sees a level that has settled through a whole low
half, and fires on a whole falling edge; a keeper pair on q0 makes S0 static too (its clock stops after t2, note
155). An arm that rises as L closes resolves on the la/lb pair within the low half. The latency grows by one
period where arm rises in a low half: at the loop's phase t1 is two periods after the first fall that follows
div_rt, at every corner (benches/dtc.py START_PERIODS, checked in every conversion: S0's q0 must rise within the
period after t0).

**The row** dtc_phase_margin_ps (benches/dtcphase.py): 8 phases of div_rt over one period around the loop's, then
each boundary bisected to 2 ps, on codes 0, 127, 128 and 255; a conversion's error is its fb on a fixed ck_vco
grid less the same code's at the loop's phase; a boundary is where any code errs by more than 0.5 LSB, a clean
one-period jump included. On the fifth cut before the per-slave clock NORs (runs of 2026-12-23, /tmp/scr/ph-C):

| corner | loop's phase | nearest boundary | margin | CPU minutes |
|---|---|---|---|---|
| ss | -14.1 ps | +67.19 ps | 67.19 ps | 7.7 |
| tt | -9.6 ps | +172.8 ps | 172.8 ps | 7.7 |
| ff | -5.9 ps | -182.4 ps | 182.4 ps | 7.5 |

On the cut as committed (with the per-slave clock NORs of note 155): 64.79 ps at ss (run /tmp/scr/ph3-ss, 7.0 CPU
minutes); tt and ff not rerun before CI, which runs all three.

The boundary at ss is the one jump a period that every start path on ck_vco has: div_rt 53 ps after the fall, arm
reaches L too late in the high half and the start moves one period on (at +76.8 ps the codes erred by 3-4 ps, a
partial resolution, and from +89.6 ps by one period). It sits closest at ss, not at ff as the issue expected for
the fourth cut: arm's path (two NOR stages and the 3u/6u driver into ~30 fF) is slowest there. With b1 stopped
after t2 (note 155) the ss figure was the same, 67.19 ps (run /tmp/scr/ph2-ss).

**Fault.** tests/faults/dtc_latch_clock_inverted.patch swaps ck_vco and b1 on L's four clocked devices, so L is
transparent while S0 evaluates: margin 6.4 ps at ss before the clock NORs (run /tmp/scr/fault-ss) and 5.599 ps on
the cut as committed (run /tmp/scr/fault2-ss: conversions off by 0.6-150 ps at every swept phase but the loop's
own), the row missed; signoff/mango.toml lists it as the row's fault.

**Also changed.** benches/dtc.py converts at the loop's phase (tests/cases/C) and checks every conversion's start;
the model (model/src/loop.cpp) was changed to start the DTC's phase 1 two periods after the first fall that follows
div_rt, as the transistor DTC does at the loop's phase, and changed back: with it the model locked band 10 at
2400.39 MHz at ss where the seeded frac_spur runs had re-measured the pump at band 9, and 9 of their 10 runs
failed (the clean-clone CI of c7a6b64); the model keeps the first fall (signoff/pending model-dtc-start). The mmd bench's late
fb (FB_LATE) is 4.0 ns, past the fifth cut's latest fb (D0 2.70 ns at ss plus 0.83 ns from div_rt to t1).
