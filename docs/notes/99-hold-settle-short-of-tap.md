# 99 - After its 0.15 us settle a race starts 25-28 mV short of its pump tap

**Seen.** A scratch program on the model (2026-12-20, /tmp/lbench/diag2.cpp, mango_ctrl at 6aad711, stand-in
folder, 2441.7 and 2390 MHz): at the release of each window-test race vtune stood +25.0 mV from the 0.3 VDD tap
(hold 1) and -28.0 mV from the 0.7 VDD tap (hold 3), -13.2 mV from the fourth tap; averaged over the 640 ns race,
+15.9 mV and -17.9 mV: 1.1-1.35 MHz (0.047-0.055 %). The logic bench's audit of its 90 completed races
(`make -C tb logic-bench`): worst mean offset -19.4 mV, -0.062 % (band 15 at hold 3).

**Cause.** The hold forces vctrl through the tap's source resistance r_out (0.8-1.2 kOhm, cp_hold.csv) while C1
(79.7 pF) still holds the last tap's voltage behind R1 (7.98 kOhm). vctrl settles at once (r_out C2, 3 ns) to
tap + (v1 - tap) r_out / (r_out + R1), about a tenth of v1's distance, and v1 follows with
tau = (R1 + r_out) C1 = 0.70-0.73 us. After 0.15 us, a move of 0.36 V between taps leaves v1 0.27 V away:
0.27 V x 0.8 / 8.78 = 25 mV on vtune. Over the race the mean is 25 mV x (tau / 640 ns)(1 - e^(-640/700)) = 16 mV.

**Decision: the race tolerates it; HOLD_SETTLE_CYC stays 15.**
- The error is always toward the window's inside: hold 1 is the lowest tap, so a race there always comes from a
  higher one, and hold 3, the highest, from a lower one. The window test thus reads f_c(0.3 VDD + 16 mV) and
  f_c(0.7 VDD - 18 mV): it never keeps a lock point outside 0.3-0.7 VDD, it only narrows each band's accepted
  range by 1.1-1.4 MHz a side, so adjacent bands need 2.5 MHz more overlap. The vco bench's least overlap over
  0.25-0.75 VDD is 26 MHz (ss); the window test's 0.3-0.7 VDD takes 10 MHz of it (2 x 0.05 VDD x 85 MHz/V) and
  the race's +-0.1 % about 5 MHz: 8 MHz are left after these 2.5.
- The binary search (hold 2 after hold 2) starts within 15 mV and settles further within a race; the nearer-band
  race (13 mV, 0.03 %) moves its threshold by 0.7 MHz of a 15-23 MHz band step. Both stay inside the race's
  resolution budget of +-0.1 % (docs/logic.md).
- Settling instead: the mean offset falls to 2 mV (a tenth of the budget) only after 1.5 us more a race;
  seven races would add 10 us to a lock now at 10.2 us, against the 20 us row and the plan's 11 us.
The logic bench holds this: every completed race's mean vtune within 0.1 % of its tap's frequency, and no
window-test race read outside its tap (both checked on all 90 races, failures = 0). A weaker tap (larger
r_out) fails the first check and reopens the decision.

**On tests/cases/tt** (taps 0.374 / 0.590 / 0.828 / 0.744 V through 640 / 1297 / 793 / 800 Ohm; the same
scratch program at 2441.7 MHz and `make -C tb logic-bench`): at release +19.4 mV (hold 1), -26.5 mV (hold 3),
-11.5 mV (hold 4); over the race +12.3 and -16.9 mV (+0.044 and -0.049 %); the bench's worst of its 97 races
-0.058 % (band 15 at hold 3), none read outside its tap. The decision stands.
