# 67 DTC fourth cut: the comparator fed its own switching back into the ramp when high codes crossed early

**Seen.** Scratch decks at tt (/tmp/dtc, 2026-12-20; 20 codes; 4 ps time-step limit) with ideal switched
currents in place of the cells: the ramp's crossing of 0.3 V still deviated from the line timing by +-0.7
LSB, codes 2^k - 1 late and codes 2^k early by about 1 LSB. With the comparator driven from an ideal copy of
the ramp (no load on the ramp) the deviation fell to +-0.03 LSB. Halving Cc and Ck (29 and 7 fF) cut it to
+-0.15 LSB.

**Cause.** The auto-zeroed inverter starts to move when the ramp is ~0.1 V below its threshold and pulls
charge from the ramp through Cc (its input and Miller capacitance change as it switches). With the 24u ramp
(tr ~0.55 ns at ff, ~0.7 ns at tt) the high codes crossed within 300 ps of t2, while the last bits turned
on at t2 were still switching, so the inverter's pull differed from code to code.

**Fix.** Cc 29 fF, Ck 7 fF (same threshold ratio) and the ramp capacitor 28u x 28u, so that every bit turned
on at t2 has settled before the inverter becomes active, at ff too. Cost: D0 grows to ~2.1 ns at tt
(plan 1.05) and ~2.6 ns at ss (plan 1.3); the DR-1 margin grows with it.
