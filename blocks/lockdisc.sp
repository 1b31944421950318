* lockdisc.sp - phase-error width discriminator at the PFD (DR-26): once a reference cycle, whether the
* non-overlapping part of the PFD's pulses, up XOR dn, lasted longer than about 0.4 ns.
* - up XOR dn discharges x through an RC (rppd, cmim: corner spread 0.81-1.21 of typical, less than a
*   transistor current's), so x crosses the comparator's trip about 0.69 RC after the first edge; the gates
*   around it add about as much again and spread more (ss/ff 1.77 in all: docs/notes/135);
* - both high (the PFD's reset, 185-360 ps over corners) holds x: the reset width never counts, and x keeps its
*   value while the flop below samples it; both low (idle) precharges x;
* - the flop is clocked by up AND dn, i.e. at the second edge, the end of the XOR interval, every cycle that the
*   PFD sees both edges; it holds the verdict until the next cycle's second edge. A cycle with no second edge
*   (the PFD as a frequency detector) keeps it, and then the pulse is wider than the threshold anyway;
* - rstb low (the PFD held) clears the verdict.
* wide is a level of the PFD's timing, read by mango_ctrl through a two-flop synchroniser on clk_ref.
* Threshold, as |fb - ref| at the PFD's inputs: benches/lockdisc.py, figure lockdisc.threshold_ps. Its range
* (signoff/mango.toml, lockdisc_threshold, 260-600 ps): above the lock's residual (DTC off: +-205 ps plus the
* pump offset) and below the 0.5 MHz-off phase ramp (2 ps a cycle: 0.4 ns after 200 cycles, 2 us).
* Measured, `signoff sim signoff/mango.toml lockdisc --corner tt|ss|ff --samples 0` (2026-12-21, this cut):
* threshold_ps (ref leads) 375 / 505 / 285, threshold_max_ps (fb leads) 405 / 545 / 305, power_uw in lock
* 13.14 / 11.56 / 15.21 (docs/notes/135 has the first cut).
* A deck that uses this block .includes the kit's standard-cell netlist (spicelib.STDCELL), as for blocks/pfd.sp.
.subckt lockdisc up dn rstb wide vdd vss
* inputs: one 1u/0.5u inverter on each of up and dn is all the PFD's outputs see (about 1.5 fF beside the
* pump's 30 fF and 10 fF of wire: the pfdcp bench's up/upb crossing, note 101, barely moves); a 2u/1u inverter
* after it gives the true copy (upi, dni) for the gates below, about 8 fF of them.
XA1 upn up  vdd vdd sg13_lv_pmos w=1u l=0.13u
XA2 upn up  vss vss sg13_lv_nmos w=0.5u l=0.13u
XA3 upi upn vdd vdd sg13_lv_pmos w=2u l=0.13u
XA4 upi upn vss vss sg13_lv_nmos w=1u l=0.13u
XB1 dnn dn  vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2 dnn dn  vss vss sg13_lv_nmos w=0.5u l=0.13u
XB3 dni dnn vdd vdd sg13_lv_pmos w=2u l=0.13u
XB4 dni dnn vss vss sg13_lv_nmos w=1u l=0.13u
* xn = up XNOR dn (static, complementary): low while exactly one of them is high. Pull-down: up.dnn + upn.dn,
* 1u stacks; pull-up: !up.!dn + !upn.!dnn, 2u stacks (PMOS half the mobility).
XX1 xn upi n1 vss sg13_lv_nmos w=1u l=0.13u
XX2 n1 dnn vss vss sg13_lv_nmos w=1u l=0.13u
XX3 xn upn n2 vss sg13_lv_nmos w=1u l=0.13u
XX4 n2 dni vss vss sg13_lv_nmos w=1u l=0.13u
XX5 xn upi p1 vdd sg13_lv_pmos w=2u l=0.13u
XX6 p1 dni vdd vdd sg13_lv_pmos w=2u l=0.13u
XX7 xn upn p2 vdd sg13_lv_pmos w=2u l=0.13u
XX8 p2 dnn vdd vdd sg13_lv_pmos w=2u l=0.13u
* xo = up XOR dn, 2u/1u: drives the 2 um discharge switch (about 3 fF) with an edge of about 20 ps.
XO1 xo xn vdd vdd sg13_lv_pmos w=2u l=0.13u
XO2 xo xn vss vss sg13_lv_nmos w=1u l=0.13u
* The timing node x: CX (cmim 6.5 x 6.5 um, about 63 fF) discharged through RX (rppd 0.5 x 6 um, about 3.3 kOhm
* with its heads) while xo is high: RC about 0.2 ns, 0.69 RC = 0.15 ns to half VDD. The rest of the threshold is
* gates: xo's rise (about 50 ps), the comparator on x's slow edge (about 100 ps), the flop's set-up, less the
* clock's path. Scratch sweeps with ideal 30 ps pulses (tt/ss/ff): RX 17u 720 ps at tt; 7u 412/562/312 ps;
* 6u 388/512/288 ps. RC alone spreads 0.81-1.21 over the corners, the gates about 1.6x: the 6u cut keeps ss
* under 600 ps and ff above the DTC-off residual. The switch (2u/0.13u, about 0.5 kOhm on) sits below RX, so rx
* stays near x while it is off and its node adds no charge at turn-on.
XCX x vss cap_cmim w=6.5u l=6.5u
XRX x rx vss rppd w=0.5u l=6u
XSW rx xo vss vss sg13_lv_nmos w=2u l=0.13u
* precharge while both are low (the PFD idle): two 2u PMOS in series (about 2 kOhm together) restore 63 fF in
* well under a nanosecond (an estimate: RC 0.13 ns), far inside the idle time of a locked cycle (10 ns less the
* pulse and the reset). Both high (reset): x holds.
XP1 x dni pp1 vdd sg13_lv_pmos w=2u l=0.13u
XP2 pp1 upi vdd vdd sg13_lv_pmos w=2u l=0.13u
* comparator: one inverter, x's trip near half VDD (PMOS 1u against NMOS 0.5u); hit high: x has crossed, the
* XOR interval is wide. No squaring stages: the flop samples it, and each stage on x's slow edge added about
* 50 ps to the threshold and its corner spread.
XC1 hit x vdd vdd sg13_lv_pmos w=1u l=0.13u
XC2 hit x vss vss sg13_lv_nmos w=0.5u l=0.13u
* both = up AND dn (NAND 1u stacks, then an inverter): the flop's clock at the second edge. Its path (2 gates)
* is about as long as the XOR's (3 gates) less the comparator's, so the threshold is the ramp's, within tens of ps.
XN1 nb upi vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 nb dni vdd vdd sg13_lv_pmos w=1u l=0.13u
XN3 nb upi nn1 vss sg13_lv_nmos w=1u l=0.13u
XN4 nn1 dni vss vss sg13_lv_nmos w=1u l=0.13u
XN5 both nb vdd vdd sg13_lv_pmos w=2u l=0.13u
XN6 both nb vss vss sg13_lv_nmos w=1u l=0.13u
* the verdict: the kit's flop (as the PFD's), D = hit at the second edge, cleared while rstb is low. x holds for
* the reset's 185-360 ps after that edge, far beyond the flop's hold time.
XF q qn both hit rstb vdd vss sg13g2_dfrbp_1
* output: wide = !qn, 2u/1u, drives the wire to the logic's synchroniser (about 20 fF).
XW1 wide qn vdd vdd sg13_lv_pmos w=2u l=0.13u
XW2 wide qn vss vss sg13_lv_nmos w=1u l=0.13u
Ccw_x x vss 1f
Ccw_both both vss 1f
.ends lockdisc
