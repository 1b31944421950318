# 123 - The settle run missed lock at ss: the DTC's delay was still settling when the reference started

**Seen.** CI on a clean clone of 637bd20 (2026-12-20), loop bench at ss: freq_error_khz 261.9 (limit 100).
Read back from its settle_plain run (2026-12-21): fb - ref was -183 ps at the reference's first edge (109 ns),
fell to -452 ps by 159 ns, overshot to +113 ps near 600 ns and was still +37 ps at 1.0 us and +16 ps at 1.2 us:
the lock window (0.61-1.61 us) sat on the slow tail of a start-up transient, and its mean frequency read the
phase's 107 ps fall across it. tt and ff showed the same start on a smaller scale (-64 to -142 ps at tt).

**Cause.** The DTC's code-independent delay D0 = (fb - div_rt) + E T/256 falls after the block is enabled
(dtc_en at 2 ns): at ss 5164 ps on the first conversion, 3878 ps at 109 ns, 3637 at 139, 3559 at 169, 3525 at
199 and 3508-3514 ps from 230 ns on (time constant about 30 ns); tt 2745 ps at 104 ns to 2594 ps; ff 2314 ps at
88 ns to 2197 ps. The start-up run (pump held off) lasted 80 ns after the divider's release, laid the
reference one period after its last fb edge, and so handed the loop a D0 still falling by about 370 ps (ss),
150 ps (tt) and 120 ps (ff): a phase ramp that the loop took up as a frequency error and then slowly gave back
through its filter zero. On the chip the DTC is enabled with the sequencer's start, microseconds before lock,
so this transient is the bench's start, not a fault of the loop.

**Fix.** benches/settle.py: T_STARTUP 80 -> 200 ns, so the reference starts once D0 is within about 6 ps of
its final value at ss (from the record above); the start-up run prints its last three fb periods less 10 ns,
which read ~0 once the DTC has settled. The main runs grow by 120 ns (about 1.6 minutes at 75 ns a minute).

**Measured with both fixes** (notes 122 and 123): `signoff sim signoff/mango.toml loop --corner tt|ss|ff` on the
working tree of 2026-12-21 (7668edd with the two fixes; three runs side by side, one folder each), start-up run
225 ns, its last three fb periods less 10 ns: 4.3 -4.9 9.7 ps (tt), -7.1 -4.9 -4.2 (ss), 1.3 -0.5 2.9 (ff).
Those runs stopped at their cosim check, whose first form looked for s_clk within 1 ns of fb while it comes
1.1-1.5 ns after (note 122): the check now allows half a reference period, and the figures below are
settle.measure() read again from the runs' saved data with it (0 lost edges of any kind in both runs at each
corner): freq_error_khz 10.5 (tt), 3.9 (ss), 2.0 (ff), against 65.5, 261.9 and -26015 in CI of 637bd20; PFD
edge error 3.6, 2.7, 1.7 ps rms over the window; step peak 59.2 / 61.0 / 59.6 ps at 430 / 430 / 340 ns, 10 %
settling 670 / 800 / 680 ns.

**The lock window's opening.** In the same plain runs the mean frequency over a 1 us window opening 0.1, 0.2,
0.3, 0.4 and 0.5 us after the reference's first edge reads -33.8, -7.8, 7.6, 11.5, 10.5 kHz (tt), -40.3,
-15.5, 1.1, 5.8, 3.9 kHz (ss) and -20.3, -0.8, 3.6, 3.4, 2.0 kHz (ff); from 0.3 us on every 100 ns bin stays
within -62 to +53 kHz. T_ACQUIRE is now 0.3 us (it was 0.5 us, set on the unsettled start of note 81), which
takes 0.2 us (about 2.5 minutes) off each of the two settle runs a corner.
