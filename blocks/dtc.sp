* dtc.sp - charge-ratio DTC with per-bit control (mango-synth, fifth cut; docs/notes/64-79, 154).
* Delay from the ck_vco falling edge that starts phase 1 (t1) to fb rising:
*   D = T + d_line + tr + t_comp - (E/256)*T,  tr = C*Vth/(256*I0)  (the full-current ramp).
* Control after the calibration-free DTC paper's DAC controller (its section 3.3), as architecture.md revises
* it (DR-11, DR-18): every cell dumps while the ramp is reset; bit n's own flop turns its cells to the ramp at
* t1 when E[n] = 1 and at t2 = t1 + T when E[n] = 0, and all cells stay on until the comparator decides. Each
* cell makes one off-to-on transition per conversion through the same devices whatever the code, so the code
* enters only through t2 - t1, which is one period of ck_vco.
*
* Timing (all edges are ck_vco falling edges, counted from div_rt):
*   arm    set by div_rt (the retime pulse, one VCO period wide), cleared by fb or en low.
*   L      latch, transparent while ck is high: takes arm in a high half (DR-28: div_rt at any phase).
*   S0     set-latch, transparent while ck is low and la is up: fires at the falling edge that ends that high
*          half (t0), on a whole low half whatever div_rt's phase.
*   M1/S1  master (ck high) and slave (ck low): q1 rises after the next falling edge (t1 = t0 + T).
*   bit n  its own master takes q0 (E[n] = 1) or q1 (E[n] = 0) during the high half before t1 or t2; its own
*          slave then fires on the next falling edge, t1 or t2. The slave's clock edge is the timing edge, the
*          same device at t1 and at t2, so no selector path mismatch enters the window (the master only has to
*          settle, half a period ahead). The extra LSB cell has a slave fed by q1 alone: it always turns on at t2.
*   The slaves' clocks ckbN = NOR(c, ckenb), one a slave (DR-23), are low while idle (the latches' resets then win at once), and stops
*   once the extra cell has fired (t2): nothing needs ck_vco between conversions (DR-17). b1 and c stop with
*   it (stp, DR-23), so no clock of the block toggles while the ramp runs to the threshold.
* Cells: source 4u/4u (m = 2^n), cascode (gate vss), steering pair to ramp or dump; sources never switch.
* Ramp: cap_cmim; comparator: auto-zeroed inverter, kicked down by q0 through Ck, threshold vdd*Ck/Cc.
* Measured: benches/dtc.py through "signoff sim signoff/mango.toml dtc --corner C" (figures in the README and
* docs/notes/64-79).
.subckt dtc ck_vco div_rt e7 e6 e5 e4 e3 e2 e1 e0 en iref fb vdd vss
*
* ---- Arm latch: armb = NOR(div_rt, armq), armq = NOR(armb, fb, enb); arm = NOT armb drives the loads ----
* The core carries only its own gates, so div_rt reaches arm in two stages (~100 ps at ss) inside div_rt's
* high period; fb or en low clears it (en low gives every latch below its reset state).
* armb's NOR: div_rt's NMOS 2u against the 3u+3u series PMOS (two in series, so 3u each for a pull-up near the
* 2u pull-down's strength); armq's pull-down 1u so that armq holds armb low once div_rt falls (0.5u would leave
* the loop's gain near one at ss). armq's NOR of three: 0.5u on armb and enb (they only hold), 1u on fb (it
* must win the clear in fb's ~250 ps pulse); the 1u series PMOS stack, light, since armq only rises at a clear.
* en's inverter 0.3u/0.6u: en is static.
XMa1 armb div_rt vss vss sg13_lv_nmos w=2u l=0.13u
XMa2 armb armq vss vss sg13_lv_nmos w=1u l=0.13u
XMa3 na1 div_rt vdd vdd sg13_lv_pmos w=3u l=0.13u
XMa4 armb armq na1 vdd sg13_lv_pmos w=3u l=0.13u
XMb1 armq armb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb2 armq fb vss vss sg13_lv_nmos w=1u l=0.13u
XMb3 armq enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb4 nb1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb5 nb2 fb nb1 vdd sg13_lv_pmos w=1u l=0.13u
XMb6 armq armb nb2 vdd sg13_lv_pmos w=1u l=0.13u
XMenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* arm drives 13 latch resets, the start latch L, S0's keeper, the clock enable and the decision latch (~30 fF):
* 3u/6u, so that arm is up ~120 ps after div_rt at ss. L takes it in the next high half, wherever that falls
* (DR-28).
XMarn arm armb vss vss sg13_lv_nmos w=3u l=0.13u
XMarp arm armb vdd vdd sg13_lv_pmos w=6u l=0.13u
* azb = NOT arm: the auto-zero switch and the 20 idle hold devices (0.3u gates, ~10 fF); 0.5u/1u, fast
* enough since it only has to turn them off before m1 rises, half a period ahead of t1.
XMazn azb arm vss vss sg13_lv_nmos w=0.5u l=0.13u
XMazp azb arm vdd vdd sg13_lv_pmos w=1u l=0.13u
*
* ---- Clocks ----
* b1 = NOR(ck_vco, stp): NOT ck_vco, held low once t2 is past (stp, below) until the clear, so that b1 and c
* stop through the ramp (DR-23: their edges couple into the comparator's input). Gated on t2's done and not on
* arm, so the start path (L, S0) sees b1 whatever div_rt's phase, as before. ck_vco sees 8 um of gate (2u + 6u)
* whatever the state of the latches; the series pair 6u (ck_vco, at the output) and 12u (stp, at vdd) pulls up
* as the 4u of the inverter before it did, so c's timing is unchanged. c = NAND(b1, arm) is ck_vco
* buffered while armed and high while idle. It drives the masters' clock devices (10 x 2u) and the NOR
* (~50 fF). High while idle, it holds every master's inner nodes at 0 between conversions, so no master starts
* a conversion with charge left from the last one (the masters' branch nodes floated and carried up to 1.2 ps
* of the previous code into the next delay at ff; note 72). The masters' clock devices hold their drain at 0
* at every falling edge, fired or not, so c's falling edge does not depend on the code. The two stages must
* stay well under T/2 at ss: with 1u/2u and 4u/8u they took ~160 ps and the slaves' windows slid half a
* period against ck_vco (note 68); 2u/4u and a 6u/6u NAND (fan-out ~3) take ~90 ps.
XMk1n b1 ck_vco vss vss sg13_lv_nmos w=2u l=0.13u
XMk1s b1 stp vss vss sg13_lv_nmos w=1u l=0.13u
XMk1p b1 ck_vco k1x vdd sg13_lv_pmos w=6u l=0.13u
XMk1q k1x stp vdd vdd sg13_lv_pmos w=12u l=0.13u
XMk2a c b1 k2x vss sg13_lv_nmos w=8u l=0.13u
XMk2b k2x arm vss vss sg13_lv_nmos w=8u l=0.13u
XMk2c c b1 vdd vdd sg13_lv_pmos w=12u l=0.13u
XMk2d c arm vdd vdd sg13_lv_pmos w=2u l=0.13u
* cken = arm AND NOT gdx (gdx: the extra cell's dump line, up once t2 is past). Taken from gdx, three stages
* after the extra cell's slave: from px, one stage after it, the clock was cut while the slaves of t2 were
* still discharging, and t2's lines came 0.7 ps late (note 72); any time before the next ck_vco rise will do.
* 2u: it drives the ten clock NORs' gates (2.5u each); cken has until the t1 window (one period after arm)
* to rise.
XMgea ckenb arm gex vss sg13_lv_nmos w=2u l=0.13u
XMgeb gex pxb vss vss sg13_lv_nmos w=2u l=0.13u
XMgec ckenb arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMged ckenb pxb vdd vdd sg13_lv_pmos w=2u l=0.13u
* pxb = NOT gdx, the enable's second input and stp's inverter (7u of gate): 0.5u/1u (fan-out ~5), since
* neither has a timing edge to meet, only the next rise.
XMxbn pxb gdx vss vss sg13_lv_nmos w=0.5u l=0.13u
XMxbp pxb gdx vdd vdd sg13_lv_pmos w=1u l=0.13u
* stp = NOT pxb (gdx's level, up ~4 stages after t2 until the clear) stops b1: 1u/2u into b1's 13u of gate
* (fan-out ~4). Wherever it comes after t2, a b1 it pulls low inside a low half only raises c early: every
* latch has fired by then and nothing is left to time.
XMstn stp pxb vss vss sg13_lv_nmos w=1u l=0.13u
XMstp stp pxb vdd vdd sg13_lv_pmos w=2u l=0.13u
* Each slave has its own clock, ckbN = NOR(c, ckenb), in its slice below (DR-23): one stage after c, so it falls
* before a master can change its output (no race at the rising edge) and rises one stage after the masters
* close. One shared ckb (a 6u/12u NOR) carried every slave's clock device, and a firing slave draws another
* gate charge than one that does not: its edge moved with the number of slaves firing (a bit's window 0.7-1.2
* ps longer firing alone than with all the others at tt, docs/notes/155; 2 LSB at 4u, note 64). A bit's own
* NOR sees at its timing edge its own slave firing, at t1 and at t2 alike, whatever the others do: the same
* load at every edge, as a dummy slave firing where the real one does not would give, for 4 devices a bit
* against a dummy master and slave's 17. c and ckenb see the NORs' inputs, which switch alike every edge. The
* NOR's own offset is the same device at t1 and t2, so it leaves the window t2 - t1.
*
* ---- Start latch L (DR-28): arm taken on whole clock halves ----
* div_rt comes from the retime flop on ck_vco, so its phase against ck_vco is set by circuit delays (14 ps before
* a fall at ss). S0 below evaluates while ck_vco is low; fed by arm straight, it was started by an arm that rose
* inside a low half, and ck_vco's rise then cut its dynamic node off half-way (0.44-0.51 V at ss): q0 hung at
* mid-rail and the bit slaves were caught mid-transition (docs/notes/154). L is transparent while ck_vco is high
* and holds while it is low, so S0 always sees a settled la through a whole low half and fires on a whole
* falling edge: t0 is the first fall after arm has been up through some part of a high half, one period later
* than before where arm rises in a low half (latency D0 + T). Static: lb is driven through the high half (input
* stage) and held through the low half (feedback stage), and an arm that rises as L closes resolves on the
* la/lb pair within the low half (tau ~10 ps against T/2 ~200 ps). arm low clears it at once whatever the
* clock (XMlr, and arm in the feedback's pull-down), since ck_vco may stop low between conversions (DR-17).
* Input stage: lb = NOT arm while ck_vco is high; minimum stacks (0.5u/1u): lb carries only the la inverter and
* the feedback stage's drains (~3 fF with wire), so it is fast (~40 ps at ss) against the half period.
XMli1 li1 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMli2 lb b1 li1 vdd sg13_lv_pmos w=1u l=0.13u
XMli3 lb ck_vco li3 vss sg13_lv_nmos w=0.5u l=0.13u
XMli4 li3 arm vss vss sg13_lv_nmos w=0.5u l=0.13u
* Feedback stage: lb = NOT la while ck_vco is low and arm is up; 0.3u devices, the weakest the kit draws: it
* only holds a level the input stage has set, and it takes ck_vco's gate (0.3u) beside b1's inverter.
XMlf1 lf1 la vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMlf2 lb ck_vco lf1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMlf3 lb b1 lf3 vss sg13_lv_nmos w=0.3u l=0.13u
XMlf4 lf3 la lf4 vss sg13_lv_nmos w=0.3u l=0.13u
XMlf5 lf4 arm vss vss sg13_lv_nmos w=0.3u l=0.13u
* Clear: lb high while arm is low (0.5u: it wins against nothing, the feedback's pull-down is off with arm).
XMlr lb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* la drives S0's data device (2u) and the feedback's gates: 0.5u/1u.
XMlan la lb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlap la lb vdd vdd sg13_lv_pmos w=1u l=0.13u
*
* ---- Shared latches: S0 (t0), M1 (high half after t0), S1 (t1) ----
* S0 is clocked by b1 = NOT ck_vco, ungated: it fires in the first low half in which la is up, on its falling
* edge (L holds la through the low half). On the gated ckb it missed t0 at ss, where cken rose only as that
* window closed and ckb gave a runt (note 68).
* Set-latches: node precharged high while arm is low (1u PMOS, it wins at the clear since the clocks are
* then low), pulled low through data (2u) and clock devices; an inverter gives the active-high output.
* S0 is static (DR-28): a weak keeper pair on q0 holds z0 high until it is pulled (0.3u/0.5u PMOS: the 2u/1u
* pull-down overrides it ~5 to 1) and holds it low through the high halves until the clear (0.3u NMOS in
* series with arm, so the 1u precharge does not fight it at the clear).
XMs0r z0 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs0d z0 la s0x vss sg13_lv_nmos w=2u l=0.13u
XMs0c s0x b1 vss vss sg13_lv_nmos w=1u l=0.13u
XMs0kp z0 q0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMs0kn z0 q0 s0k vss sg13_lv_nmos w=0.3u l=0.13u
XMs0ka s0k arm vss vss sg13_lv_nmos w=0.3u l=0.13u
* q0 drives 8 master branches, M1, the kick and the keeper (~20 fF): 2u/4u.
XMs0on q0 z0 vss vss sg13_lv_nmos w=2u l=0.13u
XMs0op q0 z0 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMm1r mb1 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMm1d mb1 q0 m1x vss sg13_lv_nmos w=2u l=0.13u
XMm1c m1x c vss vss sg13_lv_nmos w=2u l=0.13u
XMm1on m1 mb1 vss vss sg13_lv_nmos w=1u l=0.13u
XMm1op m1 mb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs1r z1 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs1d z1 m1 s1x vss sg13_lv_nmos w=2u l=0.13u
XMs1c s1x ckbs vss vss sg13_lv_nmos w=1u l=0.13u
* S1's own clock NOR (sizes as the bits', below)
XMgbsa ckbs c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgbsb ckbs ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgbsc gbxs ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgbsd ckbs c gbxs vdd sg13_lv_pmos w=2u l=0.13u
XMs1z s1x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
* q1 drives 9 master branches and the decision latch: 2u/4u.
XMs1on q1 z1 vss vss sg13_lv_nmos w=2u l=0.13u
XMs1op q1 z1 vdd vdd sg13_lv_pmos w=4u l=0.13u
*
* ---- Per bit: E inverter, master, slave, line drivers, cells ----
* master: mn falls while c is high and (q0 and E) or (q1 and not E); 2u devices settle mm ~100 ps before the
*   slave's edge at ss. Its timing does not set the window: the slave below does. The two branch nodes are
*   held at 0 while idle (0.3u, gate azb): floating, the node between q0 and E devices was pushed to -0.19 V
*   by E's falling edge at ff (no leakage at -40 C) and carried 1 ps of the previous code into the next
*   conversion (note 72). A static mux in front of a one-branch master did the same job but its delay missed
*   the t2 edge at ss, 2.49 GHz.
* slave: sn falls on ckbN's rising edge when mm is high; data 2u, clock 1u (the clock device's gate charge is
*   the load on ckbN that depends on whether the slave fires, so it is kept small).
* clock NOR ckbN = NOR(c, ckenb): 0.5u NMOS, 2u + 2u series PMOS (1u in effect) into the slave's 1u clock gate,
*   its own drains and 2 fF of wire (~6 fF): about the drive per slave of the shared 6u/12u NOR it replaces
*   (~35 fF for nine slaves), so the edges keep their speed; c and ckenb see 2.5u a slave against 2u before. The node between them is held at 0 while idle (0.3u,
*   gate azb): left floating it kept a level set by when the last clear caught the master's output, so the
*   slave's edge carried the previous conversion into the next (note 72).
* lines: p = NOT sn, gr = NOT p (ramp switch gates), gd = NOT gr (dump switch gates): gr falls one stage
*   before gd rises (make before break: the cascode node never loses its path). Sizes scale with the gates
*   that each line carries (2^n x 0.3u switches, ~0.6 fF each, plus 2 fF of wire): bits 0-3 minimum, bit 7
*   6u/12u and 5u/10u for ~40 ps edges at tt.
* E inverter eb 0.3u/0.6u: E is settled a period before the master reads it. mm = NOT mn, 1u/2u: it drives
*   the slave's 2u data gate (~3 fF) well inside the half period.
* line drivers p (NOT sn), gr, gd: each stage sized for fan-out ~3 onto the next and, for gr and gd, onto the
*   bit's 2^n switch gates: bits 0-3 0.5u/1u, 0.4u/0.8u, 0.3u/0.6u (their 1-8 switches and wire ~2-7 fF); bit 4
*   0.8u/1.6u and 0.6u/1.2u (16 switches, ~12 fF); bit 5 1.5u/3u and 1.2u/2.4u (32, ~22 fF); bit 6 p 1u/2u, then
*   3u/6u and 2.5u/5u (64, ~40 fF); bit 7 p 1.5u/3u, then 6u/12u and 5u/10u (128, ~80 fF). gd a size under gr:
*   its edge comes a stage later and a little slower, which keeps make before break (hand sizing).
* cell: source 4u/4u at 2 uA (gm/Id 7.1/V at ss): sigma(dVt) = 2.2 mV*um/4 um = 0.55 mV -> 0.39 % of the unit
*   current; mobility 0.08 %, W 0.10 %, L 0.05 % (kit mismatch model; W and L errors do not average over m,
*   so bit 7 keeps 0.11 %). Designed for sigma(I)/I = 0.42 % a unit and 0.12 % (0.15 LSB) for bit 7, so the
*   24 seeds at ss keep the INL within 1 LSB (binary weights: sigma(DNL at 127/128) ~0.2 LSB).
*   cascode 0.6u/1u, gate vss: holds the source's drain near 0.8 V at ss (0.34 V across the source, in
*   saturation) and shields the source from the switch node y: without it the y nodes' swing with the ramp
*   kicked the shared gate vbp by ~30 uV and bent the curve by 0.5 LSB (note 66).
*   steering pair 0.3u/0.13u, bulk at vdd: with the bulk at y an off cell's drain junction passed phase-1
*   ramp charge to the dump in proportion to (256 - E)*V(E), a bow of 0.7 LSB (note 65); at vdd that
*   junction is a fixed part of the ramp capacitance.
* bit 0 (weight 1)
XMml0r mn0 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb0n eb0 e0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb0p eb0 e0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml0a mn0 q0 mu0 vss sg13_lv_nmos w=2u l=0.13u
XMml0b mu0 e0 ml0x vss sg13_lv_nmos w=2u l=0.13u
XMml0c mn0 q1 mv0 vss sg13_lv_nmos w=2u l=0.13u
XMml0d mv0 eb0 ml0x vss sg13_lv_nmos w=2u l=0.13u
XMml0u mu0 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml0v mv0 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml0k ml0x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo0n mm0 mn0 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo0p mm0 mn0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl0r sn0 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl0d sn0 mm0 sl0x vss sg13_lv_nmos w=2u l=0.13u
XMsl0c sl0x ckb0 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb0a ckb0 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb0b ckb0 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb0c gbx0 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb0d ckb0 c gbx0 vdd sg13_lv_pmos w=2u l=0.13u
XMsl0z sl0x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp0n p0 sn0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp0p p0 sn0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr0n gr0 p0 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMr0p gr0 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMd0n gd0 gr0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd0p gd0 gr0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcs0 x0 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=1
XMca0 y0 vss x0 vdd sg13_lv_pmos w=0.6u l=1u m=1
XMsr0 r gr0 y0 vdd sg13_lv_pmos w=0.3u l=0.13u m=1
XMsd0 vss gd0 y0 vdd sg13_lv_pmos w=0.3u l=0.13u m=1
* bit 1 (weight 2)
XMml1r mn1 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb1n eb1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb1p eb1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml1a mn1 q0 mu1 vss sg13_lv_nmos w=2u l=0.13u
XMml1b mu1 e1 ml1x vss sg13_lv_nmos w=2u l=0.13u
XMml1c mn1 q1 mv1 vss sg13_lv_nmos w=2u l=0.13u
XMml1d mv1 eb1 ml1x vss sg13_lv_nmos w=2u l=0.13u
XMml1u mu1 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml1v mv1 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml1k ml1x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo1n mm1 mn1 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo1p mm1 mn1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl1r sn1 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl1d sn1 mm1 sl1x vss sg13_lv_nmos w=2u l=0.13u
XMsl1c sl1x ckb1 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb1a ckb1 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb1b ckb1 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb1c gbx1 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb1d ckb1 c gbx1 vdd sg13_lv_pmos w=2u l=0.13u
XMsl1z sl1x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp1n p1 sn1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp1p p1 sn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr1n gr1 p1 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMr1p gr1 p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMd1n gd1 gr1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd1p gd1 gr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcs1 x1 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=2
XMca1 y1 vss x1 vdd sg13_lv_pmos w=0.6u l=1u m=2
XMsr1 r gr1 y1 vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XMsd1 vss gd1 y1 vdd sg13_lv_pmos w=0.3u l=0.13u m=2
* bit 2 (weight 4)
XMml2r mn2 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb2n eb2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb2p eb2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml2a mn2 q0 mu2 vss sg13_lv_nmos w=2u l=0.13u
XMml2b mu2 e2 ml2x vss sg13_lv_nmos w=2u l=0.13u
XMml2c mn2 q1 mv2 vss sg13_lv_nmos w=2u l=0.13u
XMml2d mv2 eb2 ml2x vss sg13_lv_nmos w=2u l=0.13u
XMml2u mu2 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml2v mv2 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml2k ml2x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo2n mm2 mn2 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo2p mm2 mn2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl2r sn2 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl2d sn2 mm2 sl2x vss sg13_lv_nmos w=2u l=0.13u
XMsl2c sl2x ckb2 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb2a ckb2 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb2b ckb2 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb2c gbx2 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb2d ckb2 c gbx2 vdd sg13_lv_pmos w=2u l=0.13u
XMsl2z sl2x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp2n p2 sn2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp2p p2 sn2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr2n gr2 p2 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMr2p gr2 p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMd2n gd2 gr2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd2p gd2 gr2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcs2 x2 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=4
XMca2 y2 vss x2 vdd sg13_lv_pmos w=0.6u l=1u m=4
XMsr2 r gr2 y2 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XMsd2 vss gd2 y2 vdd sg13_lv_pmos w=0.3u l=0.13u m=4
* bit 3 (weight 8)
XMml3r mn3 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb3n eb3 e3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb3p eb3 e3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml3a mn3 q0 mu3 vss sg13_lv_nmos w=2u l=0.13u
XMml3b mu3 e3 ml3x vss sg13_lv_nmos w=2u l=0.13u
XMml3c mn3 q1 mv3 vss sg13_lv_nmos w=2u l=0.13u
XMml3d mv3 eb3 ml3x vss sg13_lv_nmos w=2u l=0.13u
XMml3u mu3 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml3v mv3 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml3k ml3x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo3n mm3 mn3 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo3p mm3 mn3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl3r sn3 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl3d sn3 mm3 sl3x vss sg13_lv_nmos w=2u l=0.13u
XMsl3c sl3x ckb3 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb3a ckb3 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb3b ckb3 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb3c gbx3 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb3d ckb3 c gbx3 vdd sg13_lv_pmos w=2u l=0.13u
XMsl3z sl3x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp3n p3 sn3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp3p p3 sn3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr3n gr3 p3 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMr3p gr3 p3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMd3n gd3 gr3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd3p gd3 gr3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcs3 x3 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=8
XMca3 y3 vss x3 vdd sg13_lv_pmos w=0.6u l=1u m=8
XMsr3 r gr3 y3 vdd sg13_lv_pmos w=0.3u l=0.13u m=8
XMsd3 vss gd3 y3 vdd sg13_lv_pmos w=0.3u l=0.13u m=8
* bit 4 (weight 16)
XMml4r mn4 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb4n eb4 e4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb4p eb4 e4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml4a mn4 q0 mu4 vss sg13_lv_nmos w=2u l=0.13u
XMml4b mu4 e4 ml4x vss sg13_lv_nmos w=2u l=0.13u
XMml4c mn4 q1 mv4 vss sg13_lv_nmos w=2u l=0.13u
XMml4d mv4 eb4 ml4x vss sg13_lv_nmos w=2u l=0.13u
XMml4u mu4 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml4v mv4 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml4k ml4x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo4n mm4 mn4 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo4p mm4 mn4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl4r sn4 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl4d sn4 mm4 sl4x vss sg13_lv_nmos w=2u l=0.13u
XMsl4c sl4x ckb4 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb4a ckb4 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb4b ckb4 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb4c gbx4 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb4d ckb4 c gbx4 vdd sg13_lv_pmos w=2u l=0.13u
XMsl4z sl4x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp4n p4 sn4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp4p p4 sn4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr4n gr4 p4 vss vss sg13_lv_nmos w=0.8u l=0.13u
XMr4p gr4 p4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMd4n gd4 gr4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMd4p gd4 gr4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMcs4 x4 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=16
XMca4 y4 vss x4 vdd sg13_lv_pmos w=0.6u l=1u m=16
XMsr4 r gr4 y4 vdd sg13_lv_pmos w=0.3u l=0.13u m=16
XMsd4 vss gd4 y4 vdd sg13_lv_pmos w=0.3u l=0.13u m=16
* bit 5 (weight 32)
XMml5r mn5 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb5n eb5 e5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb5p eb5 e5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml5a mn5 q0 mu5 vss sg13_lv_nmos w=2u l=0.13u
XMml5b mu5 e5 ml5x vss sg13_lv_nmos w=2u l=0.13u
XMml5c mn5 q1 mv5 vss sg13_lv_nmos w=2u l=0.13u
XMml5d mv5 eb5 ml5x vss sg13_lv_nmos w=2u l=0.13u
XMml5u mu5 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml5v mv5 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml5k ml5x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo5n mm5 mn5 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo5p mm5 mn5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl5r sn5 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl5d sn5 mm5 sl5x vss sg13_lv_nmos w=2u l=0.13u
XMsl5c sl5x ckb5 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb5a ckb5 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb5b ckb5 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb5c gbx5 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb5d ckb5 c gbx5 vdd sg13_lv_pmos w=2u l=0.13u
XMsl5z sl5x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp5n p5 sn5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp5p p5 sn5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr5n gr5 p5 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMr5p gr5 p5 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMd5n gd5 gr5 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMd5p gd5 gr5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMcs5 x5 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=32
XMca5 y5 vss x5 vdd sg13_lv_pmos w=0.6u l=1u m=32
XMsr5 r gr5 y5 vdd sg13_lv_pmos w=0.3u l=0.13u m=32
XMsd5 vss gd5 y5 vdd sg13_lv_pmos w=0.3u l=0.13u m=32
* bit 6 (weight 64)
XMml6r mn6 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb6n eb6 e6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb6p eb6 e6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml6a mn6 q0 mu6 vss sg13_lv_nmos w=2u l=0.13u
XMml6b mu6 e6 ml6x vss sg13_lv_nmos w=2u l=0.13u
XMml6c mn6 q1 mv6 vss sg13_lv_nmos w=2u l=0.13u
XMml6d mv6 eb6 ml6x vss sg13_lv_nmos w=2u l=0.13u
XMml6u mu6 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml6v mv6 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml6k ml6x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo6n mm6 mn6 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo6p mm6 mn6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl6r sn6 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl6d sn6 mm6 sl6x vss sg13_lv_nmos w=2u l=0.13u
XMsl6c sl6x ckb6 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb6a ckb6 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb6b ckb6 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb6c gbx6 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb6d ckb6 c gbx6 vdd sg13_lv_pmos w=2u l=0.13u
XMsl6z sl6x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp6n p6 sn6 vss vss sg13_lv_nmos w=1u l=0.13u
XMp6p p6 sn6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr6n gr6 p6 vss vss sg13_lv_nmos w=3u l=0.13u
XMr6p gr6 p6 vdd vdd sg13_lv_pmos w=6u l=0.13u
XMd6n gd6 gr6 vss vss sg13_lv_nmos w=2.5u l=0.13u
XMd6p gd6 gr6 vdd vdd sg13_lv_pmos w=5u l=0.13u
XMcs6 x6 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=64
XMca6 y6 vss x6 vdd sg13_lv_pmos w=0.6u l=1u m=64
XMsr6 r gr6 y6 vdd sg13_lv_pmos w=0.3u l=0.13u m=64
XMsd6 vss gd6 y6 vdd sg13_lv_pmos w=0.3u l=0.13u m=64
* bit 7 (weight 128)
XMml7r mn7 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeb7n eb7 e7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMeb7p eb7 e7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMml7a mn7 q0 mu7 vss sg13_lv_nmos w=2u l=0.13u
XMml7b mu7 e7 ml7x vss sg13_lv_nmos w=2u l=0.13u
XMml7c mn7 q1 mv7 vss sg13_lv_nmos w=2u l=0.13u
XMml7d mv7 eb7 ml7x vss sg13_lv_nmos w=2u l=0.13u
XMml7u mu7 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml7v mv7 azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMml7k ml7x c vss vss sg13_lv_nmos w=2u l=0.13u
XMmo7n mm7 mn7 vss vss sg13_lv_nmos w=1u l=0.13u
XMmo7p mm7 mn7 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsl7r sn7 arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsl7d sn7 mm7 sl7x vss sg13_lv_nmos w=2u l=0.13u
XMsl7c sl7x ckb7 vss vss sg13_lv_nmos w=1u l=0.13u
XMgb7a ckb7 c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb7b ckb7 ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgb7c gbx7 ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgb7d ckb7 c gbx7 vdd sg13_lv_pmos w=2u l=0.13u
XMsl7z sl7x azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp7n p7 sn7 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMp7p p7 sn7 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMr7n gr7 p7 vss vss sg13_lv_nmos w=6u l=0.13u
XMr7p gr7 p7 vdd vdd sg13_lv_pmos w=12u l=0.13u
XMd7n gd7 gr7 vss vss sg13_lv_nmos w=5u l=0.13u
XMd7p gd7 gr7 vdd vdd sg13_lv_pmos w=10u l=0.13u
XMcs7 x7 vbp vdd vdd sg13_lv_pmos w=4u l=4u m=128
XMca7 y7 vss x7 vdd sg13_lv_pmos w=0.6u l=1u m=128
XMsr7 r gr7 y7 vdd sg13_lv_pmos w=0.3u l=0.13u m=128
XMsd7 vss gd7 y7 vdd sg13_lv_pmos w=0.3u l=0.13u m=128
* extra LSB cell: on the ramp from t2 whatever the code (256 units in phase 2); its dump line gdx also
* stops the slaves' clock.
XMmlxr mnx arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMmlxa mnx q1 mlxx vss sg13_lv_nmos w=2u l=0.13u
XMmlxk mlxx c vss vss sg13_lv_nmos w=2u l=0.13u
XMmoxn mmx mnx vss vss sg13_lv_nmos w=1u l=0.13u
XMmoxp mmx mnx vdd vdd sg13_lv_pmos w=2u l=0.13u
XMslxr snx arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMslxd snx mmx slxx vss sg13_lv_nmos w=2u l=0.13u
XMslxc slxx ckbx vss vss sg13_lv_nmos w=1u l=0.13u
XMgbxa ckbx c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgbxb ckbx ckenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgbxc gbxx ckenb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgbxd ckbx c gbxx vdd sg13_lv_pmos w=2u l=0.13u
XMslxz slxx azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpxn px snx vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpxp px snx vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrxn grx px vss vss sg13_lv_nmos w=0.4u l=0.13u
XMrxp grx px vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMdxn gdx grx vss vss sg13_lv_nmos w=0.3u l=0.13u
XMdxp gdx grx vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcsx xx vbp vdd vdd sg13_lv_pmos w=4u l=4u m=1
XMcax yx vss xx vdd sg13_lv_pmos w=0.6u l=1u m=1
XMsrx r grx yx vdd sg13_lv_pmos w=0.3u l=0.13u m=1
XMsdx vss gdx yx vdd sg13_lv_pmos w=0.3u l=0.13u m=1
*
* ---- Bias: iref (20 uA in) -> 1:10 NMOS mirror -> PMOS diode of 100 source units (2 uA each) ----
* The diode has the source geometry, so the units copy it at the same current density; en low opens the
* mirror leg and pulls vbp to vdd (every source off). vbp carries the 256 source gates (~40 pF); the sources'
* drains settle to a slightly different level in operation than at rest, and the gate charge that moves
* then comes through the diode: with 10 units (20 uA, ~7 kOhm) that took ~300 ns and the delay drifted
* 0.7 ps through a bench deck at ss (note 71). 100 units at 200 uA (~0.8 kOhm, ~45 ns) cost 0.24 mW.
* Mirror 2u/1u, 1:10 (m=10 units of the same device): l=1u for output resistance and matching: its error is a gain
* error common to every code (the unit current), not a linearity error.
XMbn iref iref vss vss sg13_lv_nmos w=2u l=1u
XMbm nb iref vss vss sg13_lv_nmos w=2u l=1u m=10
* XMbe, the enable switch in the mirror's leg: 10u, wide against the mirror's 2u/1u units, so that it drops little
* of the mirror output's headroom at 200 uA (hand sizing, not measured alone).
XMbe vbp en nb vss sg13_lv_nmos w=10u l=0.13u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u m=100
* XMbu pulls vbp to vdd with en low (every source off); 0.3u: off in operation, and it has the whole disable
* time to charge the 40 pF.
XMbu vbp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
*
* ---- Ramp ----
* 28u x 28u cap_cmim (~1.2 pF; ~1.35 pF on r with the 257 switch drains and Cc). It sets tr ~1 ns at tt,
* 0.75 ns at ff: the high codes cross the threshold that long after t2, after every bit line of t2 has
* switched and settled; with 24u the last handovers of codes 127-255 fell inside the comparator's
* sensitive window at ff (note 67). DR-1 margin: the ramp ends phase 1 at T/tr of the threshold.
XCr r vss cap_cmim w=28u l=28u
* reset: rst = NOT(arm AND m1 AND dn): on from the clear until m1 rises (half a period before t1), and again
* from the decision, so the ramp stops at the threshold and the switches never leave saturation.
* The NAND: 3u in the three-high NMOS stack, 2u PMOS each, for fan-out ~3 into XMrs's 16u gate (~25 fF; hand
* sizing): rst has half a period before t1 to fall, and its rise at the decision stops the ramp. XMrs 16u: ~100 ps on 1.35 pF at ss.
XMn1 rst arm nr1 vss sg13_lv_nmos w=3u l=0.13u
XMn2 nr1 m1 nr2 vss sg13_lv_nmos w=3u l=0.13u
XMn3 nr2 dn vss vss sg13_lv_nmos w=3u l=0.13u
XMn4 rst arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn5 rst m1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn6 rst dn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrs r rst vss vss sg13_lv_nmos w=16u l=0.13u
*
* ---- Comparator ----
* Cc 4.4u (29 fF) from the ramp, Ck 2.2u (7 fF) kicked down by q0 at t0: the auto-zeroed inverter trips when
* the ramp has risen by vdd*Ck/Cc (~0.29 V at tt), whatever the parasitics on ci. Cc at 40 fF fed the
* inverter's switching back into the ramp and showed as a 0.7 LSB pattern (note 67); at 29 fF it is ~0.15 LSB.
XCc r ci cap_cmim w=4.4u l=4.4u
XCk kb ci cap_cmim w=2.2u l=2.2u
* kick inverter: kb = NOT q0 on Ck's 7 fF; 0.5u/1u (fan-out ~2); it has about a period to settle before the
* ramp nears the threshold, and only its final level counts (vdd*Ck/Cc).
XMkbn kb q0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMkbp kb q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* auto-zero switch while not armed. First inverter skewed (NMOS 3u, PMOS 2u): its trip sits near 0.45 V, so
* the NMOS switch keeps Vgs ~0.7 V at ss and settles the auto-zero in the idle time.
XMzn ci azb ca vss sg13_lv_nmos w=2u l=0.13u
XMc1n ca ci vss vss sg13_lv_nmos w=3u l=0.13u
XMc1p ca ci vdd vdd sg13_lv_pmos w=2u l=0.13u
* stages 2-4 give gain and edge: stage 2 1u/2u (its input ca is the first stage's slow output, fan-out ~2 from
* 3u/2u), stage 3 0.5u/1u (a light stage, so stage 2's output swings fast), stage 4 1u/2u into the decision
* latch's 4u gate (fan-out ~1.3; hand sizing). Their delay is common to every code (part of D0).
XMc2n co ca vss vss sg13_lv_nmos w=1u l=0.13u
XMc2p co ca vdd vdd sg13_lv_pmos w=2u l=0.13u
XMcbn cob co vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcbp cob co vdd vdd sg13_lv_pmos w=1u l=0.13u
XMccn coc cob vss vss sg13_lv_nmos w=1u l=0.13u
XMccp coc cob vdd vdd sg13_lv_pmos w=2u l=0.13u
* decision latch dn: precharged while not armed, falls when the comparator has fired and q1 is high (after
* t1: the kick at t0 has settled by then); held until the clear. 4u stack: dn carries only the precharge
* drain and the 1u/3u buffer input, so it falls in ~40 ps at ss.
XMd1 dn arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMd2 dn coc dx vss sg13_lv_nmos w=4u l=0.13u
XMd3 dx q1 vss vss sg13_lv_nmos w=4u l=0.13u
* fb output buffer: three inverters tapering 1u/3u, 3u/3u, 4u/12u (fan-out ~3 a stage) into the pfd's flop
* clock pin (~3 fF), ~10 fF of wire and the arm clear (~3 fF). A single 2u/4u inverter on dn gave a 49 ps
* 20-80 % rise at ss with that load (dn itself fell in ~100 ps); the taper gives 25 ps at ss. Its ~70 ps
* are common to every code (part of D0). fb also clears arm, so fb stays high until that loop closes
* (~250 ps at ss), which is the pfd flop's clock pulse.
XMo1n fbi dn vss vss sg13_lv_nmos w=1u l=0.13u
XMo1p fbi dn vdd vdd sg13_lv_pmos w=3u l=0.13u
XMo2n fbx fbi vss vss sg13_lv_nmos w=3u l=0.13u
XMo2p fbx fbi vdd vdd sg13_lv_pmos w=3u l=0.13u
XMfon fb fbx vss vss sg13_lv_nmos w=4u l=0.13u
XMfop fb fbx vdd vdd sg13_lv_pmos w=12u l=0.13u
*
* ---- Wire loads of the undrawn block: 2 fF on each inner net ----
Ccw_armb armb vss 2f
Ccw_armq armq vss 2f
Ccw_na1 na1 vss 2f
Ccw_nb1 nb1 vss 2f
Ccw_nb2 nb2 vss 2f
Ccw_enb enb vss 2f
Ccw_arm arm vss 2f
Ccw_azb azb vss 2f
Ccw_b1 b1 vss 2f
Ccw_c c vss 2f
Ccw_k2x k2x vss 2f
Ccw_ckenb ckenb vss 2f
Ccw_stp stp vss 2f
Ccw_k1x k1x vss 2f
Ccw_gex gex vss 2f
Ccw_pxb pxb vss 2f
Ccw_ckbs ckbs vss 2f
Ccw_gbxs gbxs vss 2f
Ccw_ckb0 ckb0 vss 2f
Ccw_gbx0 gbx0 vss 2f
Ccw_ckb1 ckb1 vss 2f
Ccw_gbx1 gbx1 vss 2f
Ccw_ckb2 ckb2 vss 2f
Ccw_gbx2 gbx2 vss 2f
Ccw_ckb3 ckb3 vss 2f
Ccw_gbx3 gbx3 vss 2f
Ccw_ckb4 ckb4 vss 2f
Ccw_gbx4 gbx4 vss 2f
Ccw_ckb5 ckb5 vss 2f
Ccw_gbx5 gbx5 vss 2f
Ccw_ckb6 ckb6 vss 2f
Ccw_gbx6 gbx6 vss 2f
Ccw_ckb7 ckb7 vss 2f
Ccw_gbx7 gbx7 vss 2f
Ccw_ckbx ckbx vss 2f
Ccw_gbxx gbxx vss 2f
Ccw_li1 li1 vss 2f
Ccw_li3 li3 vss 2f
Ccw_lf1 lf1 vss 2f
Ccw_lf3 lf3 vss 2f
Ccw_lf4 lf4 vss 2f
Ccw_lb lb vss 2f
Ccw_la la vss 2f
Ccw_s0k s0k vss 2f
Ccw_z0 z0 vss 2f
Ccw_s0x s0x vss 2f
Ccw_q0 q0 vss 2f
Ccw_mb1 mb1 vss 2f
Ccw_m1x m1x vss 2f
Ccw_m1 m1 vss 2f
Ccw_z1 z1 vss 2f
Ccw_s1x s1x vss 2f
Ccw_q1 q1 vss 2f
Ccw_eb0 eb0 vss 2f
Ccw_mu0 mu0 vss 2f
Ccw_mv0 mv0 vss 2f
Ccw_mn0 mn0 vss 2f
Ccw_ml0x ml0x vss 2f
Ccw_mm0 mm0 vss 2f
Ccw_sn0 sn0 vss 2f
Ccw_sl0x sl0x vss 2f
Ccw_p0 p0 vss 2f
Ccw_gr0 gr0 vss 2f
Ccw_gd0 gd0 vss 2f
Ccw_x0 x0 vss 2f
Ccw_y0 y0 vss 2f
Ccw_eb1 eb1 vss 2f
Ccw_mu1 mu1 vss 2f
Ccw_mv1 mv1 vss 2f
Ccw_mn1 mn1 vss 2f
Ccw_ml1x ml1x vss 2f
Ccw_mm1 mm1 vss 2f
Ccw_sn1 sn1 vss 2f
Ccw_sl1x sl1x vss 2f
Ccw_p1 p1 vss 2f
Ccw_gr1 gr1 vss 2f
Ccw_gd1 gd1 vss 2f
Ccw_x1 x1 vss 2f
Ccw_y1 y1 vss 2f
Ccw_eb2 eb2 vss 2f
Ccw_mu2 mu2 vss 2f
Ccw_mv2 mv2 vss 2f
Ccw_mn2 mn2 vss 2f
Ccw_ml2x ml2x vss 2f
Ccw_mm2 mm2 vss 2f
Ccw_sn2 sn2 vss 2f
Ccw_sl2x sl2x vss 2f
Ccw_p2 p2 vss 2f
Ccw_gr2 gr2 vss 2f
Ccw_gd2 gd2 vss 2f
Ccw_x2 x2 vss 2f
Ccw_y2 y2 vss 2f
Ccw_eb3 eb3 vss 2f
Ccw_mu3 mu3 vss 2f
Ccw_mv3 mv3 vss 2f
Ccw_mn3 mn3 vss 2f
Ccw_ml3x ml3x vss 2f
Ccw_mm3 mm3 vss 2f
Ccw_sn3 sn3 vss 2f
Ccw_sl3x sl3x vss 2f
Ccw_p3 p3 vss 2f
Ccw_gr3 gr3 vss 2f
Ccw_gd3 gd3 vss 2f
Ccw_x3 x3 vss 2f
Ccw_y3 y3 vss 2f
Ccw_eb4 eb4 vss 2f
Ccw_mu4 mu4 vss 2f
Ccw_mv4 mv4 vss 2f
Ccw_mn4 mn4 vss 2f
Ccw_ml4x ml4x vss 2f
Ccw_mm4 mm4 vss 2f
Ccw_sn4 sn4 vss 2f
Ccw_sl4x sl4x vss 2f
Ccw_p4 p4 vss 2f
Ccw_gr4 gr4 vss 2f
Ccw_gd4 gd4 vss 2f
Ccw_x4 x4 vss 2f
Ccw_y4 y4 vss 2f
Ccw_eb5 eb5 vss 2f
Ccw_mu5 mu5 vss 2f
Ccw_mv5 mv5 vss 2f
Ccw_mn5 mn5 vss 2f
Ccw_ml5x ml5x vss 2f
Ccw_mm5 mm5 vss 2f
Ccw_sn5 sn5 vss 2f
Ccw_sl5x sl5x vss 2f
Ccw_p5 p5 vss 2f
Ccw_gr5 gr5 vss 2f
Ccw_gd5 gd5 vss 2f
Ccw_x5 x5 vss 2f
Ccw_y5 y5 vss 2f
Ccw_eb6 eb6 vss 2f
Ccw_mu6 mu6 vss 2f
Ccw_mv6 mv6 vss 2f
Ccw_mn6 mn6 vss 2f
Ccw_ml6x ml6x vss 2f
Ccw_mm6 mm6 vss 2f
Ccw_sn6 sn6 vss 2f
Ccw_sl6x sl6x vss 2f
Ccw_p6 p6 vss 2f
Ccw_gr6 gr6 vss 2f
Ccw_gd6 gd6 vss 2f
Ccw_x6 x6 vss 2f
Ccw_y6 y6 vss 2f
Ccw_eb7 eb7 vss 2f
Ccw_mu7 mu7 vss 2f
Ccw_mv7 mv7 vss 2f
Ccw_mn7 mn7 vss 2f
Ccw_ml7x ml7x vss 2f
Ccw_mm7 mm7 vss 2f
Ccw_sn7 sn7 vss 2f
Ccw_sl7x sl7x vss 2f
Ccw_p7 p7 vss 2f
Ccw_gr7 gr7 vss 2f
Ccw_gd7 gd7 vss 2f
Ccw_x7 x7 vss 2f
Ccw_y7 y7 vss 2f
Ccw_mnx mnx vss 2f
Ccw_mlxx mlxx vss 2f
Ccw_mmx mmx vss 2f
Ccw_snx snx vss 2f
Ccw_slxx slxx vss 2f
Ccw_px px vss 2f
Ccw_grx grx vss 2f
Ccw_gdx gdx vss 2f
Ccw_xx xx vss 2f
Ccw_yx yx vss 2f
Ccw_nb nb vss 2f
Ccw_vbp vbp vss 2f
Ccw_rst rst vss 2f
Ccw_nr1 nr1 vss 2f
Ccw_nr2 nr2 vss 2f
Ccw_kb kb vss 2f
Ccw_ci ci vss 2f
Ccw_ca ca vss 2f
Ccw_co co vss 2f
Ccw_cob cob vss 2f
Ccw_coc coc vss 2f
Ccw_dn dn vss 2f
Ccw_dx dx vss 2f
Ccw_fbi fbi vss 2f
Ccw_fbx fbx vss 2f
.ends dtc
