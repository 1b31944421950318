* div23.sp - CML 2/3 divider cell (Vaucher): one tail shared by its four latches, three clock pairs (L1 with
* L2, L3 alone, L4 alone: note 146), and a p-capture latch of its own (note 22). 53 instances: 43 MOS and
* 10 rppd, 15 of them the p capture and its reset (budget 28: a CML latch is at least six devices, and the cell
* has five). Supply: k x 50 uA plus 0.2 mA.
* Logic (latch Lk output Qk; phase a: ckp high, phase b: ckn high):
*   L1 (a): Q1 <= ~Q2 & ~Q4   prescaler, AND-latch        L2 (b): Q2 <= Q1   (op/on = Q2, the output)
*   L3 (a): Q3 <= modin & Q2  end of cycle, AND-latch     L4 (b): Q4 <= Q3 & pc (swallow one input period)
*   pc: p captured while modout is low, held while it is high (p-capture latch, note 22).
*   modout = Q3. Chain of four, modin of the last held at 1: N = 16 + p (8 + 4 + 2 + 1 weights).
* Reset: rst (CMOS, level-sensitive) pulls on low and holds Q2 = 1 whatever the clock does; the clock of the
* next cell (op/on) then stands still at phase a, so L1 = 0 and L3 = modin & 1 settle through transparent
* latches and L4 is masked by Q2 = 1. Every chain state restarts the same way (review case 1; note 20): the
* held state is a cycle's end (every modout high), so the release is an ordinary divider edge, edge 0
* (retime.sp holds div_rt low meanwhile). rst also forces the p capture to p, so that cycle 1 counts the p
* standing at the release, whole (note 26: with the capture closed by the modout rise at the reset's
* assertion, a p change 0.3 ns after it was taken by some cells old and by others new).
* Current scales with k (tail = k x 50 uA; each phase's current splits over four latch branches, I/4 each);
* device widths do not: later cells run at lower current density, so their nodes sit higher and the clock
* pair still turns off at ss (note 21).
* Clock nodes: a latch's branches on the phase that is off are not dead. Their node floats, and every branch
* device whose gate is high joins it to that branch's drain: with one node xa for all four latches, L3's sample
* device (gate on) and L2's hold device (gate on) tied L3's held modoutp to L2's low output op through xa in
* each phase b with Q2 = 0, a path with no clock device in it. At ff 125 C 1.14 V (lowest Vth) it carried
* 35-110 uA in cell 4 over a 1.7 ns phase and L3 lost its held 1 (note 112's miscount; probe in note 144).
* L3 and L4 now have a clock pair each, so their branches meet no other latch's; L1 and L2 keep one (note
* 145: on a node of its own, L2's hold pulled by the reset dragged the tail to 0.05 V and the hold lost
* cells 3-4's states).
* Swing sw = 0.5 V single-ended: R = sw / (k x 12.5 uA); rppd w=1u, l = R / 292 ohm (292 ohm/sq with heads,
* scratch run of rppd w=1u l=2u at tt).
.subckt div23 ckp ckn p modinp modinn rst ib op on modoutp modoutn vdd vss k=64 sw=0.5
* Tail: k x the 50 uA reference (l=0.5u as the reference, so the ratio holds); 3.2 mA in cell 1.
XMT  t    ib   vss vss sg13_lv_nmos w=2u l=0.5u m={k}
* Clock pairs: together they carry the whole tail; gate at vdd in its phase, so each is a switch in triode.
* The first cut's one pair was 48 um (drops ~0.05 V, so the tail node sits ~0.3 V and the off device, gate at
* the clock's low level ~0.7 V, is cut off; at half that width cell 4 failed at ss, note 21). Split by the
* current each carries: L1 + L2 two of the four branches of a phase, 24 um; L3 and L4 one each, 12 um. The
* same current density and drop, so the tail node stays where note 21 put it, and the same 48 um of gate on
* the previous cell's outputs (the clock's load and edges unchanged).
XMCA xa   ckp  t   vss sg13_lv_nmos w=24u l=0.13u ng=2
XMCB xb   ckn  t   vss sg13_lv_nmos w=24u l=0.13u ng=2
XMCA3 xa3 ckp  t   vss sg13_lv_nmos w=12u l=0.13u ng=2
XMCB3 xb3 ckn  t   vss sg13_lv_nmos w=12u l=0.13u ng=2
XMCA4 xa4 ckp  t   vss sg13_lv_nmos w=12u l=0.13u ng=2
XMCB4 xb4 ckn  t   vss sg13_lv_nmos w=12u l=0.13u ng=2
* L1: loads; hold pair (phase b); AND sample (phase a): lower pair on Q2 (switch, twice as wide, so the
* stacked path carries the same share as a single device), upper pair on Q4 under the Q2 = 0 side.
XR1P vdd  q1p  vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XR1N vdd  q1n  vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XH1P q1n  q1p  xb  vss sg13_lv_nmos w=16u l=0.13u ng=2
XH1N q1p  q1n  xb  vss sg13_lv_nmos w=16u l=0.13u ng=2
XA1L y1   on   xa  vss sg13_lv_nmos w=32u l=0.13u ng=2
XA1H q1p  op   xa  vss sg13_lv_nmos w=16u l=0.13u ng=2
XB1L q1n  q4n  y1  vss sg13_lv_nmos w=16u l=0.13u ng=2
XB1H q1p  q4p  y1  vss sg13_lv_nmos w=16u l=0.13u ng=2
* L2: output latch; sample (phase b) on Q1, hold (phase a). Branch devices 16 um (50 uA/um in cell 1,
* Vgs ~0.6 V): low Vgs keeps the shared nodes xa/xb high; 0.5 V of input steers a branch fully.
XR2P vdd  op   vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XR2N vdd  on   vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XS2P on   q1p  xb  vss sg13_lv_nmos w=16u l=0.13u ng=2
XS2N op   q1n  xb  vss sg13_lv_nmos w=16u l=0.13u ng=2
XH2P on   op   xa  vss sg13_lv_nmos w=16u l=0.13u ng=2
XH2N op   on   xa  vss sg13_lv_nmos w=16u l=0.13u ng=2
* Level-sensitive reset: pulls on to ~0.1 V against R (1.2 V / 625 ohm = 1.9 mA in cell 1): 4 um in triode.
XRST on   rst  vss vss sg13_lv_nmos w=4u l=0.13u
* L3: end of cycle; AND sample (phase a): lower pair on Q2, upper pair on modin; hold (phase b).
XR3P vdd  modoutp  vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XR3N vdd  modoutn  vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XH3P modoutn  modoutp  xb3 vss sg13_lv_nmos w=16u l=0.13u ng=2
XH3N modoutp  modoutn  xb3 vss sg13_lv_nmos w=16u l=0.13u ng=2
XA3L y3   op   xa3 vss sg13_lv_nmos w=32u l=0.13u ng=2
XA3H modoutp  on   xa3 vss sg13_lv_nmos w=16u l=0.13u ng=2
XB3L modoutn  modinp y3 vss sg13_lv_nmos w=16u l=0.13u ng=2
XB3H modoutp  modinn y3 vss sg13_lv_nmos w=16u l=0.13u ng=2
* L4: swallow latch; sample (phase b) on Q3 through the p switch; hold (phase a). p enters as the
* captured copy plp/pln (below): an NMOS switch on plp in the Q3 = 1 path (32 um, twice a branch, drops
* < 0.1 V) and an NMOS on pln (a branch's 16 um, so its share of xb4 is a branch's) that takes the branch to
* the Q4 = 0 side when p = 0, so the sample branch always conducts.
XR4P vdd  q4p  vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XR4N vdd  q4n  vss rppd w=1u l={sw/(k*12.5e-6)/292*1e-6}
XH4P q4n  q4p  xa4 vss sg13_lv_nmos w=16u l=0.13u ng=2
XH4N q4p  q4n  xa4 vss sg13_lv_nmos w=16u l=0.13u ng=2
XPS  z4   plp  xb4 vss sg13_lv_nmos w=32u l=0.13u ng=2
XS4P q4n  modoutp  z4  vss sg13_lv_nmos w=16u l=0.13u ng=2
XS4N q4p  modoutn  z4  vss sg13_lv_nmos w=16u l=0.13u ng=2
XPN  q4p  pln  xb4 vss sg13_lv_nmos w=16u l=0.13u ng=2
* p capture: a CML latch of p, transparent while modout is low, holding while it is high. The chain reads
* p_i (L4's last sample with Q3 = 1) up to 4.9 ns after the divider edge in cell 4 (p = 7, tt; note 22),
* while the dsm changes p 2.5 ns after it: holding p from the rise of modout (before the divider edge) to
* its fall (after the read) makes each cell read the p that stood at the edge. Own tail of 4 x 50 uA:
* it has ns to settle. Sample: an NMOS pair on p (pulls pln) and pb (pulls plp), pb from a small inverter
* (the reset's too): CMOS p needs no reference. While the latch holds, its sample pair's common node ls
* floats and a p change connects it to an output; an NMOS whose source sits near gate - Vth takes little
* charge there. The first cut's PMOS on p (on at p = 0) tied ls to plp with the full supply on its gate, and
* that charge flipped a held p at ff once ls had 10-20 fF more (scratch runs, note 28): with the pair, 60 fF
* more holds. Loads 2.5 kohm x 0.2 mA = 0.5 V; clock pair 8 um, sample/hold 4 um.
XLT  tl   ib   vss vss sg13_lv_nmos w=2u l=0.5u m=4
XLCS ls   modoutn tl vss sg13_lv_nmos w=8u l=0.13u
XLCH lh   modoutp tl vss sg13_lv_nmos w=8u l=0.13u
XLSP pln  p    ls  vss sg13_lv_nmos w=4u l=0.13u
XLSN plp  pb   ls  vss sg13_lv_nmos w=4u l=0.13u
XLHP pln  plp  lh  vss sg13_lv_nmos w=4u l=0.13u
XLHN plp  pln  lh  vss sg13_lv_nmos w=4u l=0.13u
XLRP vdd  plp  vss rppd w=1u l=8.5u
XLRN vdd  pln  vss rppd w=1u l=8.5u
* Reset (note 26): while rst is high, a stack of two NMOS pulls the output that p says low, pln for p = 1,
* plp for p = 0: the latch, holding there (modout is high), is forced to p and follows it, and keeps the
* last p when rst falls. 2 um each: ~560 ohm in triode against the 2.5 kohm load puts the forced side near
* 0.2 V, under the hold pair's low level (0.7 V), so the pair flips to it. Nothing is added to the sample or
* hold paths (a switch in series with the hold device, the first cut, lowered the tail node 20 mV: note 28).
* pb's inverter: 1/0.5 um, its load a 4 um and a 2 um gate (~6 fF).
XIPP pb   p    vdd vdd sg13_lv_pmos w=1u l=0.13u
XIPN pb   p    vss vss sg13_lv_nmos w=0.5u l=0.13u
XOR1 pln  rst  o1  vss sg13_lv_nmos w=2u l=0.13u
XOP1 o1   p    vss vss sg13_lv_nmos w=2u l=0.13u
XOR0 plp  rst  o0  vss sg13_lv_nmos w=2u l=0.13u
XOP0 o0   pb   vss vss sg13_lv_nmos w=2u l=0.13u
Ccw_t  t  vss 2f
Ccw_xa xa vss 2f
Ccw_xb xb vss 2f
Ccw_xa3 xa3 vss 1f
Ccw_xb3 xb3 vss 1f
Ccw_xa4 xa4 vss 1f
Ccw_xb4 xb4 vss 1f
Ccw_y1 y1 vss 2f
Ccw_y3 y3 vss 2f
Ccw_z4 z4 vss 2f
Ccw_q1p q1p vss 2f
Ccw_q1n q1n vss 2f
Ccw_q4p q4p vss 2f
Ccw_q4n q4n vss 2f
Ccw_tl tl vss 2f
Ccw_pb pb vss 2f
Ccw_o1 o1 vss 2f
Ccw_o0 o0 vss 2f
Ccw_ls ls vss 2f
Ccw_lh lh vss 2f
Ccw_plp plp vss 2f
Ccw_pln pln vss 2f
.ends div23
