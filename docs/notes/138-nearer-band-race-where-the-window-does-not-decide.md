# 138 - the nearer-band race where the window test does not decide (R2-3, open)

**Seen.** `make -C tb nearer-both` (tb/logic_bench.cpp case_nearer_both, 2026-12-21): channels 35, 45, 55 and
65 % of the way from a band's centre to the next, where both bands pass the window test, so that the race of
band b at the fourth tap alone picks the band; the nearer centre is expected.
- tests/cases/tt: 11 of 12 right; 2477.89 MHz (55 % from band 10 to 11) locked on band 10. The race's
  threshold f_b(tap 4) lies 64, 68 and 67 % of the way (bands 7, 8, 10), where half-way is wanted.
- tests/cases/ss (LB_CHAR=../tests/cases/ss): 11 of 16 right, the misses on the other side: 2420.69 and
  2422.52 MHz (35 and 45 % from band 10 to 11) on band 11, 2440.71 MHz (45 %, 11 to 12) on band 12, 2457.32 and
  2459.24 MHz (35 and 45 %, 12 to 13) on band 13; f_b(tap 4) there lies 60-63 % of the way. The same run's
  acquisitions closed with their first fb edge +1.25 to +1.28 ns from the reference edge (the bench's limit
  1.25 ns), as the full bench on tests/cases/ss did (+1.27 ns at FCW 0x180000, +1.55 ns at 19 MHz above band
  11's centre).

**Cause.** Two, one a corner's. (1) The tap: 0.62 VDD is half a band step above the centre only for one Kvco;
with the measured curves it is 0.6-0.68 of the step, so at tt a channel just past half-way can stay on b.
(2) At ss the race's start skew is not the 5 VCO periods that RACE_SKEW_T trims (set for tt): what is left,
about 1.3 ns (the first fb edges above), reads every band 1.3 ns / 640 ns = 0.2 % (about 5 MHz, a quarter of a
step) slow, so b is taken as slow and b + 1 chosen from about 35 % of the way on.

**Fix.** Open: not changed in this stage. (2) needs RACE_SKEW_T from the corner's characterisation, a register
field in place of the parameter (docs/logic.md, the race arithmetic: an interface change, the lead's); (1)
needs the fourth tap near 0.59 VDD (blocks/cp.sp) or the nearer-band race against an FCW moved by the excess.
The cases stay outside the logic bench's row (their own target) until then.
