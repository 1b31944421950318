* vco.sp - LC oscillator core: NMOS cross-coupled pair on an rppd tail, 4-bit binary MIM bank with
* NMOS switches, sg13_lv_nmos rfmode=1 varactors at two gate biases. The tank coil is blocks/coil.sp
* (ta, tb, centre tap at vdd). band = 8*b3+4*b2+2*b1+b0; band 0 has every bank capacitor switched in
* (lowest frequency). Tuning window 0.25-0.75 VDD; frequency rises with vtune.
* Figures are those of `signoff sim signoff/mango.toml vco --corner tt|ss|ff` (tank loaded by two
* cmlbuf inputs) and of the window bench (signoff/window.toml: the bands at the band search's hold
* taps, at those corners and the crossings of signoff/crossed.toml), runs of 2026-12-23 (docs/notes/158).
* 18 transistor instances (budget 20).
.subckt vco vtune b3 b2 b1 b0 ta tb vdd vss

* --- Negative resistance -------------------------------------------------------------------------
* Pair: the tank loss is 4.24 mS differential at ss, band 0, 0.25 VDD (most of it the coil's series
* loss at 2.21 GHz); start-up needs gm/2 >= 3 x that. At 24u (first cut) the pair ran at gm/Id ~4.5 and
* barely started at ss (note 10); 288u keeps it near moderate inversion (gm/Id ~10 at tt): start-up
* ratio 3.14 at ss, 4.15 at tt, 5.33 at ff (bench figure startup_gm_ratio; 3.60-4.66 at the passive
* crossings). Lmin for the least capacitance per gm; 3 um fingers.
XM1 ta tb s vss sg13_lv_nmos w=288u l=0.13u ng=96 m=1
XM2 tb ta s vss sg13_lv_nmos w=288u l=0.13u ng=96 m=1
* Tail: rppd, ~99 ohm (260 ohm/sq * 7.5/20 + heads): no bias port, no tail-device flicker noise.
* ~6.6 mA at tt (core 7.96 mW at band 8, budget 8 mW); 5.7 mA at ss (6.52 mW), which the pair's
* width above covers; 7.6 mA at ff (9.57 mW). 20 um wide: 0.33 mA/um.
XRT s vss vss rppd w=20u l=7.5u

* --- Fixed capacitance ----------------------------------------------------------------------------
* 27.78 um square, ~1.17 pF across the tank: with the bank below it centres the 16 bands on the two
* crossings where the device and MIM corners add (docs/notes/110, 158). There the band search's
* window test (band 0 at the pump's hold 1 tap, about 0.31 VDD; band 15 at hold 3, about 0.69 VDD)
* opens 11.3 MHz below 2390 MHz with slow devices and bcs passives at -40 C, 1.14 V, and closes
* 8.7 MHz above 2490 MHz with fast devices and wcs passives at 125 C, 1.26 V (rows search_bottom,
* search_top, at least 4 MHz: the race's resolution). Over 0.25-0.75 VDD: 2.209-2.558 GHz at ss,
* 2.325-2.657 GHz at ff.
XCF ta tb cap_cmim w=27.78u l=27.78u

* --- Varactors: inversion-mode NMOS, gate on the tank side, source/drain at vtune ----------------
* l=0.25u: 1.6 to 4.4 fF/um (Cmax/Cmin 2.75) with Q 14-30 at 2.44 GHz (scratch C-V run); at l=0.5u
* Q falls to 4-14, at Lmin the overlap caps eat the ratio. Both groups together give 47.5 MHz over the
* window at band 8 and Kvco 77-91 MHz/V over the bands at tt (74-93 over the corners). A third group
* (gates at 0.5-0.55 VDD) was tried: it steepened the middle more than the ends (note 13).
* Group A: gates DC at vdd through the coil; its C-V step sits in the upper half of the window.
XVA1 vtune ta vtune vss sg13_lv_nmos w=74u l=0.25u ng=24 m=1 rfmode=1
XVA2 vtune tb vtune vss sg13_lv_nmos w=74u l=0.25u ng=24 m=1 rfmode=1
* Group B: gates AC-coupled, biased at vb = 0.75 VDD, so its step sits 0.3 V lower (lower half).
* Coupling MIM 30 um square (~1.36 pF), 3.5 x B's largest C: 60-75 % of B's swing reaches the tank.
XCB1 ta ga cap_cmim w=30u l=30u
XCB2 tb gb cap_cmim w=30u l=30u
XVB1 vtune ga vtune vss sg13_lv_nmos w=88u l=0.25u ng=32 m=1 rfmode=1
XVB2 vtune gb vtune vss sg13_lv_nmos w=88u l=0.25u ng=32 m=1 rfmode=1
* Gate feeds 20.6 kohm (w=0.5u l=40u): < 0.5 % of the tank loss; settles with Cc in ~30 ns.
XRB1 ga vb vss rppd w=0.5u l=40u
XRB2 gb vb vss rppd w=0.5u l=40u
* vb = 0.75 VDD from a 10.3 k / 30.8 k rppd divider (29 uA); the ratio tracks VDD like the window.
XRD1 vdd vb vss rppd w=0.5u l=20u
XRD2 vb vss vss rppd w=0.5u l=60u

* --- 4-bit binary bank: per bit, MIM from each tank side to an inner node, a series NMOS switch ----
* between the inner nodes, an inverter for its gate (on at bit = 0: band 0 lowest), and 20.6 kohm
* from each inner node to the bit itself: at bit 0 the nodes sit at 0 V under a gate at vdd (on,
* Vgs = VDD); at bit 1 they sit at vdd under a gate at 0 (off with 0.6 V to spare at the swing's
* trough, junctions reverse biased). No static current; < 1 % of the tank loss.
* The bank's 15 steps span the channel plan, the search window's margin at each end and the spread
* of the whole curve between the two crossings above (about 210 MHz): 350 MHz of bands at one corner.
* Unit 7.5 um square, ~86 fF a side: ~36 fF differential a step after the off-switch parasitic,
* 16.6 MHz at band 0 to 23.2 MHz at band 15 at tt (mid-window, f^3), against the varactors' 42-53 MHz
* over 0.25-0.75 VDD: overlap 26.1 MHz at tt, 23.2 at ss, 29.1 at ff, 22.7 at the least crossing (ss
* -40 C); in the search's window (hold 1 to hold 3) 13.2 MHz at least (row search_overlap, 8 MHz).
* Bits 1-3: 2, 4, 8 units, the two upper ones trimmed 2.4 % and 1.7 % in area (a unit's fixed
* parasitics make the LSB count for less): 10.575, 14.815, 21.075 um squares.
* Switch 28 um a unit, Lmin, scaled with its capacitor: ~25 ohm, branch Q ~65 at 2.3 GHz, and its off
* capacitance (~9 fF a unit a side) leaves Con/Coff ~9. The bank's share of the tank loss grows with
* its capacitance: start-up ratio 3.14 at ss (above).
* Inverters: minimum size; they hold a DC gate level, the band changes once in 0.15 us.
* bit 0 (LSB)
XC0A ta a0 cap_cmim w=7.5u l=7.5u
XC0B tb c0 cap_cmim w=7.5u l=7.5u
XS0 a0 g0 c0 vss sg13_lv_nmos w=28u l=0.13u ng=8 m=1
XR0A a0 b0 vss rppd w=0.5u l=40u
XR0B c0 b0 vss rppd w=0.5u l=40u
XI0P g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI0N g0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* bit 1
XC1A ta a1 cap_cmim w=10.575u l=10.575u
XC1B tb c1 cap_cmim w=10.575u l=10.575u
XS1 a1 g1 c1 vss sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XR1A a1 b1 vss rppd w=0.5u l=40u
XR1B c1 b1 vss rppd w=0.5u l=40u
XI1P g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI1N g1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* bit 2
XC2A ta a2 cap_cmim w=14.815u l=14.815u
XC2B tb c2 cap_cmim w=14.815u l=14.815u
XS2 a2 g2 c2 vss sg13_lv_nmos w=112u l=0.13u ng=32 m=1
XR2A a2 b2 vss rppd w=0.5u l=40u
XR2B c2 b2 vss rppd w=0.5u l=40u
XI2P g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI2N g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* bit 3 (MSB)
XC3A ta a3 cap_cmim w=21.075u l=21.075u
XC3B tb c3 cap_cmim w=21.075u l=21.075u
XS3 a3 g3 c3 vss sg13_lv_nmos w=224u l=0.13u ng=64 m=1
XR3A a3 b3 vss rppd w=0.5u l=40u
XR3B c3 b3 vss rppd w=0.5u l=40u
XI3P g3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI3N g3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* --- Wire loads of the undrawn block: 2 fF on each inner net --------------------------------------
Ccw_s s vss 2f
Ccw_ga ga vss 2f
Ccw_gb gb vss 2f
Ccw_vb vb vss 2f
Ccw_a0 a0 vss 2f
Ccw_c0 c0 vss 2f
Ccw_g0 g0 vss 2f
Ccw_a1 a1 vss 2f
Ccw_c1 c1 vss 2f
Ccw_g1 g1 vss 2f
Ccw_a2 a2 vss 2f
Ccw_c2 c2 vss 2f
Ccw_g2 g2 vss 2f
Ccw_a3 a3 vss 2f
Ccw_c3 c3 vss 2f
Ccw_g3 g3 vss 2f
.ends vco
