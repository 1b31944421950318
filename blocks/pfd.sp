* pfd.sp - tri-state phase-frequency detector: two kit flops (sg13g2_dfrbp_1, D high) clocked through input
* buffers, a symmetric AOI that resets them once both are set, and one end signal bn for both output gates.
* up - dn follows fb - ref one for one down to the minimum pulse, so the pump's charge a cycle is Icp times the
* phase (the model's loop gain) within a few %: note 100 has the first cut, whose later pulse ended before it
* had risen (kit QN and the output NORs gave 100 ps edges) and whose pulse ends moved 24 ps with the order of
* the inputs, so the charge rose 1.7x Icp per ps near balance (2.1x in the whole deck, note 25).
* - input buffers: both flops see the same sharp clock whatever edge fb has (the DTC's output, 40-150 ps);
* - each QN drives one small inverter (su, sd), so the AOI and the output NANDs see sharp, equal edges;
* - bn = the reset path (AOI -> RD/CD -> two inverters) ends up and dn together; the flops' own reset (about
*   250 ps RESET_B to QN at tt, note 42) comes after and only re-arms them. rstb low holds them reset, bn low;
* - up/upb and dn/dnb cross together (note 101), so the pump's edge charges cancel and the offset is small.
* A deck that uses this block .includes the kit's standard-cell netlist (spicelib.STDCELL).
* Figures, `signoff sim signoff/mango.toml pfdcp --corner tt|ss|ff` (2026-12-20, this cut): pump_gain_ratio
* 1.036 / 0.982 / 1.057, pump_offset_ps +6.4 / +12.5 / -1.7, reset_ps 264 / 360 / 185 (dn 274 / 363 / 188),
* ref_spur_dbc -94.6 / -96.7 / -88.9, power_mw (pfd + cp + bias) 0.96 / 0.78 / 1.19. The on-time is over the
* architecture's 150-300 ps at ss; a shorter one (RD) was not tried, as ff's 185 ps is the least measured.
* With a 150 ps fb edge (scratch, 0.5 VDD) the slope is the same and the offset -29 / -25 / -31 ps.
.subckt pfd ref fb rstb up upb dn dnb vdd vss
* input buffers: equal sharp clocks for both flops whatever edge fb has (the DTC's output: 40-150 ps).
* First stage 1u/0.5u (about 2 fF on the input), second 2u/1u into the flop's CLK.
XIR1 refb ref  vdd vdd sg13_lv_pmos w=1u l=0.13u
XIR2 refb ref  vss vss sg13_lv_nmos w=0.5u l=0.13u
XIR3 refc refb vdd vdd sg13_lv_pmos w=2u l=0.13u
XIR4 refc refb vss vss sg13_lv_nmos w=1u l=0.13u
XIF1 fbb  fb   vdd vdd sg13_lv_pmos w=1u l=0.13u
XIF2 fbb  fb   vss vss sg13_lv_nmos w=0.5u l=0.13u
XIF3 fbc  fbb  vdd vdd sg13_lv_pmos w=2u l=0.13u
XIF4 fbc  fbb  vss vss sg13_lv_nmos w=1u l=0.13u
XFU qu qnu refc vdd rb vdd vss sg13g2_dfrbp_1
XFD qd qnd fbc  vdd rb vdd vss sg13g2_dfrbp_1
* QN -> one 1u/0.5u inverter each (the flop's 1x output sees about 2 fF): su, sd = Q, sharp.
XSU1 su qnu vdd vdd sg13_lv_pmos w=1u l=0.13u
XSU2 su qnu vss vss sg13_lv_nmos w=0.5u l=0.13u
XSD1 sd qnd vdd vdd sg13_lv_pmos w=1u l=0.13u
XSD2 sd qnd vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1 rst rstb vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XI2 rst rstb vss vss sg13_lv_nmos w=0.42u l=0.13u
* rb = !(su.sd + rst) (AOI21). The su-sd series pull-down is two stacks in parallel, su on top in one and sd
* on top in the other, so rb falls the same way whichever input comes last. It drives two RESET_B and RD.
XR1 pr1 su vdd vdd sg13_lv_pmos w=2u l=0.13u
XR2 pr1 sd vdd vdd sg13_lv_pmos w=2u l=0.13u
XR3 rb  rst pr1 vdd sg13_lv_pmos w=4u l=0.13u
XR4 rb  su nr1 vss sg13_lv_nmos w=1u l=0.13u
XR5 nr1 sd vss vss sg13_lv_nmos w=1u l=0.13u
XR6 rb  sd nr2 vss sg13_lv_nmos w=1u l=0.13u
XR7 nr2 su vss vss sg13_lv_nmos w=1u l=0.13u
XR8 rb  rst vss vss sg13_lv_nmos w=1u l=0.13u
* on-time: rb -> RD -> y (CD) -> two inverters -> bn (falls after rb falls, ends both pulses). RD 0.5u x 1.5u
* (about 0.8 kOhm) and CD 3x3 um give the later pulse 180 / 250 / 352 ps at up and dn at ff / tt / ss
* (scratch sweeps of note 100; gate delay and RC spread 1.9x, note 44), long enough that the charge stays
* linear in the phase at ff; y1 2u/1u, bn 6u/3u drives the two NANDs (6 um of gate).
XRD rb y vss rppd w=0.5u l=1.5u
XCD y vss cap_cmim w=3u l=3u
XY1 y1 y  vdd vdd sg13_lv_pmos w=2u l=0.13u
XY2 y1 y  vss vss sg13_lv_nmos w=1u l=0.13u
XY3 bn y1 vdd vdd sg13_lv_pmos w=6u l=0.13u
XY4 bn y1 vss vss sg13_lv_nmos w=3u l=0.13u
* output gates: xu = NAND(su, bn), low while up is on; bn is common to both NANDs, so both pulses end on
* one edge. up = !xu through three inverters (2u/1u, 4u/2u, 12u/6u), upb = xu through an always-on
* transmission gate (2u/1u, about one small inverter's delay) and two inverters (4u/2u, 12u/6u), so up and upb
* cross together: a skew between them puts the source's current on both sides, or on neither, at each edge;
* 1.6u/0.8u is where the skew changes sign at tt (2u/1u: upb 10 ps early, 1u/0.5u: 20 ps late; note 101).
* 12u/6u drivers: each pump switch gate is 20 um PMOS or 10 um NMOS (about 30 or 15 fF) plus 10 fF of wire.
XU1 xu su vdd vdd sg13_lv_pmos w=3u l=0.13u
XU2 xu bn vdd vdd sg13_lv_pmos w=3u l=0.13u
XU3 xu su nu1 vss sg13_lv_nmos w=3u l=0.13u
XU4 nu1 bn vss vss sg13_lv_nmos w=3u l=0.13u
XU5 xu1 xu  vdd vdd sg13_lv_pmos w=2u l=0.13u
XU6 xu1 xu  vss vss sg13_lv_nmos w=1u l=0.13u
XU7 xu2 xu1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XU8 xu2 xu1 vss vss sg13_lv_nmos w=2u l=0.13u
XU9 up  xu2 vdd vdd sg13_lv_pmos w=12u l=0.13u
XU10 up xu2 vss vss sg13_lv_nmos w=6u l=0.13u
XU11 xut vss xu vdd sg13_lv_pmos w=1.6u l=0.13u
XU12 xut vdd xu vss sg13_lv_nmos w=0.8u l=0.13u
XU13 xub xut vdd vdd sg13_lv_pmos w=4u l=0.13u
XU14 xub xut vss vss sg13_lv_nmos w=2u l=0.13u
XU15 upb xub vdd vdd sg13_lv_pmos w=12u l=0.13u
XU16 upb xub vss vss sg13_lv_nmos w=6u l=0.13u
XD1 xd sd vdd vdd sg13_lv_pmos w=3u l=0.13u
XD2 xd bn vdd vdd sg13_lv_pmos w=3u l=0.13u
XD3 xd sd nd1 vss sg13_lv_nmos w=3u l=0.13u
XD4 nd1 bn vss vss sg13_lv_nmos w=3u l=0.13u
XD5 xd1 xd  vdd vdd sg13_lv_pmos w=2u l=0.13u
XD6 xd1 xd  vss vss sg13_lv_nmos w=1u l=0.13u
XD7 xd2 xd1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XD8 xd2 xd1 vss vss sg13_lv_nmos w=2u l=0.13u
XD9 dn  xd2 vdd vdd sg13_lv_pmos w=12u l=0.13u
XD10 dn xd2 vss vss sg13_lv_nmos w=6u l=0.13u
XD11 xdt vss xd vdd sg13_lv_pmos w=1.6u l=0.13u
XD12 xdt vdd xd vss sg13_lv_nmos w=0.8u l=0.13u
XD13 xdb xdt vdd vdd sg13_lv_pmos w=4u l=0.13u
XD14 xdb xdt vss vss sg13_lv_nmos w=2u l=0.13u
XD15 dnb xdb vdd vdd sg13_lv_pmos w=12u l=0.13u
XD16 dnb xdb vss vss sg13_lv_nmos w=6u l=0.13u
Ccw_rb rb vss 2f
Ccw_rst rst vss 2f
Ccw_bn bn vss 2f
.ends pfd
