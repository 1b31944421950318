# 68 DTC fourth cut: at ss the latches' clock windows slid against ck_vco

**Seen.** (1) Scratch decks at ss (/tmp/dtc, 2026-12-20; 20 codes) with the masters on a clock gated through
four stages (two inverters, NAND, inverter) and the slaves on three: t2 - t1 - T = -36 ps on every bit
(gain -8 %), while tt and ff were within 1 ps. (2) `signoff sim signoff/mango.toml dtc --corner ss --samples 0
-j 1` at commit 458f17d (10 min 3 s) failed: "measure te11 ... out of interval", i.e. no crossing of the extra
cell's lines within a period after t2. The window deck showed every line one period late: the bits of code 255
turned on at t2, those of code 0 at t1 + 2T.

**Cause.** (1) The masters' clock reached them ~240 ps after ck_vco at ss, more than T/2, so a master was
still open when its slave opened and data ran through both on one edge. (2) Two slow paths. S0 (the sync
latch that takes t0) was clocked by the gated ckb; cken = arm AND NOT px fell due only as the t0 window closed
(arm 168 ps after div_rt, cken 200 ps later through a 1u NAND driving the 18 um NOR), so ckb gave a runt and
S0 fired at t1. The clock buffer (1u/2u, 4u/8u into ~50 fF) took 160 ps, near T/2.

**Fix.** Masters on c = ck_vco through two inverters (2u/4u, 6u/12u: ~90 ps at ss); slaves on ckb =
NOR(c, ckenb), one stage later, so a master has closed before its slave opens and a slave has closed before a
master's output can change. S0 on b1 = NOT ck_vco, ungated: it fires in the first low half in which arm is up.
Arm latch at 2u/3u with a 3u/6u output, NAND at 2u. Scratch window deck at ss, 2.49 GHz: bits of code 255 cross
349 ps after t1, the extra cell 639 ps after t1 (one period later), decisions 2.2 ns after t1.
