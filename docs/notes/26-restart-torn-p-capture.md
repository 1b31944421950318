# 26 - The first cycle after a restart counted a p torn between two values

**Seen.** The mmd bench's restart deck, extended so that p changes in the hold as the logic changes it (a scratch
run of 2026-12-20, /tmp/restart/scratch_restart_p3.py: the cells of commit 90fb30c, tt, 2.44 GHz; before each
assertion the chain ran at p 8 or 9, p went to 3 0.33 ns after mmd_rst rose, as mango_ctrl's first-cycle trim
did, and the release came 0.25 T after a rising crossing): the first div_rt edge came 19.51, 17.52, 19.52, 27.52
and 19.52 T after the five releases, i.e. cycle 1 counted 16 + 3, 16 + 1, 16 + 3, 16 + 11 and 16 + 3. With p 8
at every release after runs at 9, 15, 0 and 7: 24.5, 24.5, 24.5, 16.5 and 16.5 T. The bench's own restart
run had never moved p (p = 8 throughout), and the model took cycle 1 as 16 + p at the release.

**Cause.** Each cell's p-capture latch (note 22) closes when its modout rises. mmd_rst forces a cycle's end in
every cell (Q2 = 1, so each L3 passes modin & 1): all four modouts rise within a few gate delays of the
assertion, cell 4's first (its clock stands still at phase a at once), and the latches then hold for the whole
hold. A p change that reaches the chain a few hundred ps after mmd_rst is taken by some cells and not by others,
in a pattern that depends on the chain's state at the assertion: 8 to 3 (1000 to 0011) read as 1011 (cell 4
old) or 0001 (cell 2 old). Only a p that stood still across the assertion was counted right.

**Fix.** blocks/div23.sp: while rst is high, two NMOS stacks (gates rst and p, rst and pb) force the capture
latch to p (the output that p says is pulled near 0.2 V, under the hold pair's low level), so it follows p through
the hold and keeps the p standing at the release; the sample and hold paths are left as they were (the first cut
put a switch in series with the hold device and failed at ff: note 28). The held state stays a cycle's end, so
the release is an ordinary divider edge, edge 0, in the first phase b after it; blocks/retime.sp holds div_rt
low until then (note 27). The mmd bench's restart run now changes p in every hold and after each edge 0, and
checks edges 0, 1 and 2 of five restarts against the counts of the p at the release and of the next run's p:
figures in note 27's table (tt, ss, ff). Cost: 6 devices a cell (49 instances), no current out of reset.
