# 120 - With carry latency 2 the race's start-skew trim counted twice and the races ran off the FCW

**Seen.** `make -s -C tb logic-bench` with the tt characterisation at L = 2 (/work/plan/cases_tt_L2, copied into
tests/cases/tt; the logic of commit 90fb30c): failures = 18, 98 of 100 races counting other than the FCW in force
(2441.7 MHz, band 8: cycles 2-17 counted 19 24 24 25 24 25 ..., the FCW gives 24 24 25 24 25 24 ...), the
19 MHz-above-centre case on band 8 instead of 9, the band-override acquisition taking vtune down to 0.148 V.
`mango_model --char tests/cases/tt lock_time` of that logic (scratch build): every lock point one band down,
vtune up to 0.858 V (2435 MHz on band 7), lock_time 10.40 us.

**Cause.** mango_ctrl shortened "the first divider cycle after a restart" by giving p - RACE_SKEW_T from mmd_rst
to the first fb edge. The chain (div23's capture latches, notes 22, 23) counts in the cycle that starts at a
divider edge the p that stood at that edge. After a restart the first fb edge came only after divider edge 1, so
the short p stood at the release and at edge 1: cycles 1 and 2 were both 5 T short (10 T, 4 ns: every race read
0.6 % fast, every decision leaned one way), and the carries counted one cycle late against the FCW's pattern.
Exact only at L = 1, where the running cycle reads p late. A second fault stood behind it: the p taken at the
release was torn (docs/notes/26).

**Fix.** The restart is divider edge 0 (blocks/div23.sp, retime.sp; note 26): the chain counts cycle 1 with the
p standing at the release and from then on as in any cycle, the p set on the fb edge after divider edge k counting
in cycle k + L. So the p set on fb0, the first fb edge, counts in exactly one cycle, cycle L, whatever L is:
mango_ctrl gives that p (and only that one, from fb0 to fb1) RACE_SKEW_T less. fb0 .. fb(L-1) still come x late,
so the PFD is armed at fb(L-1) (rstb_o = the sequencer's flop and armed_q): the loop closes on the first pair
that the trim has aligned. The race's arbiter takes fb edge 64 counted from fb0 (64 cycles). tb_mango_ctrl_seq's
ideal divider restarts the same way and runs at L = 2 and L = 1 (`make -C tb`: threshold slow to -0.03 %, fast
from -0.04 % at both); the logic bench counts every cycle from edge 0, the trimmed one included, at the folder's
L; its reset check reads p = 8 (the trim waits for fb0) where it read 8 - 5 (the L = 1 arithmetic).
Rerun: `make -s -C tb logic-bench` failures = 0 (100 races, 6741 cycles, none wrong; acquisitions' first fb edge
-0.20 to +0.89 ns from its reference edge; 19 MHz above band 8's centre on band 9), 31 s with its build;
`mango_model --char tests/cases/tt lock_time` 10.38 us (2425 MHz), lock points 0.50-0.72 V. At L = 1 (scratch,
a copy of tests/cases/tt with carry_latency_cycles = 1, so that mango_ctrl and the model's Mmd both run at 1;
`make -s -C tb logic-bench LB_CHAR=... BUILD=/tmp/...`): failures = 0, 100 races right; lock_time 10.38 us, each
channel within 10 ns of L = 2's (the PFD armed one reference cycle earlier).
