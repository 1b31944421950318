* cp.sp - current-steering charge pump with a replica servo that never pulses.
* Icp = 20 uA*(icp+10): 200-820 uA (icp 0..31, 5 % steps), from iref = 20 uA (bias block, tracks VDD/R).
* Icp*R1 tracks VDD within -0.4/+2.1 % of tt at ss/ff (note 46; figure icp_r1_v of the pfdcp bench).
* Steering: each source always flows, to vctrl (pulse) or to the dummy node dmy (idle), so its drain never
* moves and no charge is shared at the switch. dmy is held at vctrl by a unity-gain buffer (M1-M4).
* Servo (docs/notes/152, 153): a quarter-scale replica of the up source and the down sink, its switches held on,
* meets at r; an amplifier (A*) holds r at vctrl by trimming the down sinks through MT, so up = down at whatever
* vctrl the loop sits (DR-10: NMOS output conductance alone gives 10-17 % over the window in this kit). The
* replica never pulses, so the servo does not see the loop's own charge (the old servo read the buffer's
* output current, which in a transient is that charge: an integrator near 1.5 MHz inside the loop, note 152).
* hold[2:0]: 0 normal; 1/2/3 force vctrl to 0.3/0.5/0.7 VDD, 4 to 0.62 VDD (the fourth tap: the race of band b
* half a band step above centre, 11.5 MHz / Kvco, second review case 3), each through a switched rppd divider.
* Codes 5-7 are never driven by the logic: the fourth tap's divider then adds to the code's own (5: 0.45,
* 6: 0.57, 7: 0.65 VDD, 360-500 Ohm, up to 0.85 mA from the supply; scratch DC at tt), a divider like any other.
* Figures: see benches/pfdcp.py and the run named in each comment.
.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref hold2 hold1 hold0 vctrl vdd vss
* --- reference and code DAC at 1/4 scale (unit 5 uA, W/L 2): l=1u for ratio matching; Vgs near 0.4 V
* leaves the 5 uA tail of the buffer (gate ng) saturated at 0.12 V, the least its tail node sees.
* The legs' drains sit at the diode's own Vds (note 46): in this kit the NMOS current moves 3 %/100 mV of
* Vds, and legs at pd (0.72-0.82 V) against a diode at 0.36 V gave Icp 14-20 % high, spread over corners.
* NC stacks a diode on N0 (iref = Vgs_N0 + Vgs_NC, about 0.75 V); cascode K, NC's density at 80 uA
* (code 6, W/L 20 near weak inversion: its Vgs moves 15-40 mV over codes 0-31), holds ds at Vgs_N0.
XNC  iref iref ng vss sg13_lv_nmos w=10u l=0.5u m=1
XN0  ng   ng   vss vss sg13_lv_nmos w=2u l=1u m=4
XK   pd   iref ds  vss sg13_lv_nmos w=10u l=0.5u m=4
XNF  ds   ng   vss vss sg13_lv_nmos w=2u l=1u m=10
XND0 d0   ng   vss vss sg13_lv_nmos w=2u l=1u m=1
XND1 d1   ng   vss vss sg13_lv_nmos w=2u l=1u m=2
XND2 d2   ng   vss vss sg13_lv_nmos w=2u l=1u m=4
XND3 d3   ng   vss vss sg13_lv_nmos w=2u l=1u m=8
XND4 d4   ng   vss vss sg13_lv_nmos w=2u l=1u m=16
* code switches in the drains: 2 um per unit keeps their drop under 10 mV, so they do not move the leg ratio.
XS0  ds icp0 d0 vss sg13_lv_nmos w=2u l=0.13u m=1
XS1  ds icp1 d1 vss sg13_lv_nmos w=2u l=0.13u m=2
XS2  ds icp2 d2 vss sg13_lv_nmos w=2u l=0.13u m=4
XS3  ds icp3 d3 vss sg13_lv_nmos w=2u l=0.13u m=8
XS4  ds icp4 d4 vss sg13_lv_nmos w=2u l=0.13u m=16
* --- up source: P0 diode carries Icp/4; PU = 4 x P0. l=0.5u, W for Vdsat under 0.2 V at 820 uA so PU stays
* saturated at vctrl = 0.75 VDD on ss (0.28 V left for it and its switch).
XP0  pd pd vdd vdd sg13_lv_pmos w=10u l=0.5u m=10
XPU  pu pd vdd vdd sg13_lv_pmos w=10u l=0.5u m=40
* --- down sink: P1 = 1.3 x P0 into the N1 diode; MT steals what the servo trims (0-30 %: ND against N1
* moves 10-15 % over the window by NMOS output conductance, PU against P0 a few %). ND = 4 x N1; l=1u
* halves that error against l=0.5u (note 41). MT 8u/2u: e sits at 0.38-0.63 V over 0.2-0.8 VDD, corners and
* crossings (4 um reached the old servo's rail at ff 125 C 1.14 V, note 150).
XP1  nf pd vdd vdd sg13_lv_pmos w=10u l=0.5u m=13
XN1  nf nf vss vss sg13_lv_nmos w=10u l=1u m=12
XMT  nf e  vss vss sg13_lv_nmos w=8u l=2u m=1
XND  nd nf vss vss sg13_lv_nmos w=10u l=1u m=48
* --- steering switches: PMOS 20 um / NMOS 10 um: a few tens of mV at 820 uA; at the window's ends they
* act as the source's cascode. Drawn as four units each (5 um / 2.5 um) so that the replica's one unit drops
* what they drop: one wide device against a quarter-width unit differed by some 60 mV at l=0.13u (narrow-width
* Vth, note 152). Dummy switches equal the output switches.
XSU  vctrl upb pu vdd sg13_lv_pmos w=5u l=0.13u m=4
XSUD dmy   up  pu vdd sg13_lv_pmos w=5u l=0.13u m=4
XSD  vctrl dn  nd vss sg13_lv_nmos w=2.5u l=0.13u m=4
XSDD dmy   dnb nd vss sg13_lv_nmos w=2.5u l=0.13u m=4
* --- unity-gain buffer holding dmy at vctrl: NMOS pair in weak inversion (W/L 10) works from vctrl = 0.28 V
* up: W/L 100 at 5 uA gives Vgs 0.1-0.17 V, so the tail node stays above 0.12 V at vctrl = 0.25 VDD.
* The tail is two 5 uA units; the buffer only keeps dmy near vctrl (the servo reads the replica, not dmy).
XM1  m3  vctrl tl vss sg13_lv_nmos w=25u l=0.5u m=1
XM2  dmy dmy   tl vss sg13_lv_nmos w=25u l=0.5u m=1
XMTL tl  ng    vss vss sg13_lv_nmos w=2u l=1u m=2
* PMOS load in weak inversion (W/L 50 at 5 uA, Vsg about 0.3 V) keeps M1's drain above its tail node
* at vctrl = 0.75 VDD on ss (0.34 V allowed there).
XM3  m3  m3  vdd vdd sg13_lv_pmos w=25u l=0.5u m=4
XM4  dmy m3  vdd vdd sg13_lv_pmos w=25u l=0.5u m=4
* --- replica (a quarter of the pump, its switches held on) into r: PUR = P0 = PU/4 from pd, NDR = N1 = ND/4
* from nf, one unit of each steering switch. Up = down at r = vctrl makes them equal at the output too.
XPUR ru  pd  vdd vdd sg13_lv_pmos w=10u l=0.5u m=10
XSUR r   vss ru  vdd sg13_lv_pmos w=5u l=0.13u m=1
XSDR r   vdd rd  vss sg13_lv_nmos w=2.5u l=0.13u m=1
XNDR rd  nf  vss vss sg13_lv_nmos w=10u l=1u m=12
* --- servo amplifier: r against vctrl, output e into MT. Two input pairs so that one is alive over the whole
* window and at the cold crossing (note 111: an NMOS pair alone dies at 0.25 VDD on ss -40 C): NMOS pair AN
* and PMOS pair AP, W/L 1 and 2 in weak inversion at 0.1-0.16 uA a side. Small gates because vctrl carries
* them: 20u/2u and 40u/2u put about 1 pF on vctrl beside C2's 3.3 pF, and with them the tt loop overshot 39.66 ps
* against the model's 33 (note 153). Their drain currents are summed in mirrors into a (I_AN1 + I_AP2) and
* b (I_AP1 + I_AN2); AOP and AON copy them into e, so e's level is free of the inputs' (a five-transistor
* stage would pin e within a Vgs of vctrl). l=2u throughout for gain: over 0.25-0.75 VDD r sits within
* 4.3 mV of vctrl at every corner and crossing and the pump within 0.33 % of match at DC (scratch DC sweeps,
* note 153; the first replica amplifier, l=0.5u, left r 12.5 mV off, note 152).
XAN1 a   vctrl tn  vss sg13_lv_nmos w=2u l=2u m=1
XAN2 n2  r     tn  vss sg13_lv_nmos w=2u l=2u m=1
* Tails of 0.22-0.32 uA (W/L 1/20 off the 5 uA unit's 2): the servo's loop gain is gm_A gm_MT R_r / (s CE),
* and r's own pole (R_r, the replica's output resistance, on its drains' capacitance, some 0.25 pF by their
* areas) lies near 10 MHz by estimate, so the crossing must stay near 1 MHz. 5 uA tails crossed at 6-12 MHz
* and oscillated (note 153); these cross at 0.10-2.6 MHz with 67-90 degrees of margin over 0.25-0.75 VDD at
* every corner and crossing (scratch .ac with the loop broken at MT's gate, note 153).
XANT tn  ng    vss vss sg13_lv_nmos w=1u l=20u m=1
XAP1 b   vctrl tp  vdd sg13_lv_pmos w=4u l=2u m=1
XAP2 p2  r     tp  vdd sg13_lv_pmos w=4u l=2u m=1
* PMOS tail: a leg off ng as the NMOS tail into the diode PB, copied by APT.
XNPB pb  ng    vss vss sg13_lv_nmos w=1u l=20u m=1
XPB  pb  pb    vdd vdd sg13_lv_pmos w=2u l=2u m=1
XAPT tp  pb    vdd vdd sg13_lv_pmos w=2u l=2u m=1
* summing mirrors, 1:1 at 0.1-0.3 uA: small gates (4 / 2 um^2) so that these nodes stay faster than the servo's
* loop at such currents (the margins above are measured with them)
XMA  a   a     vdd vdd sg13_lv_pmos w=2u l=2u m=1
XMN2 n2  n2    vdd vdd sg13_lv_pmos w=2u l=2u m=1
XMN2C b  n2    vdd vdd sg13_lv_pmos w=2u l=2u m=1
XMB  b   b     vss vss sg13_lv_nmos w=1u l=2u m=1
XMP2 p2  p2    vss vss sg13_lv_nmos w=1u l=2u m=1
XMP2C a  p2    vss vss sg13_lv_nmos w=1u l=2u m=1
* output: e sourced by a copy of a, sunk by a copy of b; r above vctrl lowers a, raises b, so e falls and MT
* steals less: the sinks draw more and r comes down.
XAOP e   a     vdd vdd sg13_lv_pmos w=2u l=2u m=1
XAON e   b     vss vss sg13_lv_nmos w=1u l=2u m=1
* CE 20 pF: the servo's dominant pole (the amplifier's output integrates on it; 0.3 uA slews e 15 mV a us, and
* e spans 0.06-0.20 V over 0.2-0.8 VDD by corner, so a jump across the window takes 4-13 us to trim again).
XCE  e vss cap_cmim w=115u l=115u
* CD 3 pF: a lone 0.5 ns pulse moves dmy by under 0.1 V (the buffer sources only its 10 uA tail).
XCD  dmy vss cap_cmim w=45u l=45u
* --- hold: conductances u0 = 4g/3 (h0), u1 = g (h1) up; d1 = g (h1), d01 = 28g/9 (h0 & !h1) down give
* 01: 0.3, 10: 0.5, 11: 0.7 VDD; g = 1/2.4k so the tap drives vctrl through 0.5-1.2 kOhm (C1 settles in hold).
XIH1 h1b hold1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN1 h1b hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIH0 h0b hold0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN0 h0b hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XHU0 hu0 h0b vdd vdd sg13_lv_pmos w=10u l=0.13u
XRU0 hu0 vctrl vss rppd w=2u l=13.85u
XHU1 hu1 h1b vdd vdd sg13_lv_pmos w=10u l=0.13u
XRU1 hu1 vctrl vss rppd w=2u l=18.46u
XHD1 hd1 hold1 vss vss sg13_lv_nmos w=5u l=0.13u
XRD1 vctrl hd1 vss rppd w=2u l=18.46u
XHDA hda hold0 vss vss sg13_lv_nmos w=10u l=0.13u
XHDB hdb h1b hda vss sg13_lv_nmos w=10u l=0.13u
XRD0 vctrl hdb vss rppd w=2u l=5.93u
* fourth tap, on hold2 alone: up 1290 Ohm, down 2105 Ohm with their switches gives 0.62 VDD through 800 Ohm,
* the 0.7 tap's source resistance. `signoff sim signoff/mango.toml pfdcp --corner tt|ss|ff`: hold_tap4_v
* 0.744 / 0.7035 / 0.7862 V = 0.620 / 0.617 / 0.624 VDD, source 800 / 910 / 706 Ohm (taps 1-3: 0.31, 0.49, 0.69 VDD).
* From tap 2, vtune is within 12 mV (1 MHz) of the tap 0.15 us later and 7.6 mV (0.6 MHz) on average over a
* 0.64 us race (scratch transient with lf and 0.76 pF of varactors, tt): C1 follows through R1, 0.7 us.
* The up switch is twice the others' width (20 um, about 120 Ohm at tt): less of its corner spread in the ratio.
XIH2 h2b hold2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN2 h2b hold2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XHU2 hu2 h2b vdd vdd sg13_lv_pmos w=20u l=0.13u
XRU2 hu2 vctrl vss rppd w=2u l=8.76u
XHD2 hd2 hold2 vss vss sg13_lv_nmos w=10u l=0.13u
XRD2 vctrl hd2 vss rppd w=2u l=15.52u
Ccw_pu pu vss 2f
Ccw_nd nd vss 2f
.ends cp
