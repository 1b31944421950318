* retime.sp - VCO-clocked CML latch: puts the divider's output edges on VCO edges.
* Transparent in phase b (ckn high), holding in phase a. Its data, modout of div23 cell 1 (L3, transparent
* in phase a), changes only in phase a and has settled when this latch opens, so each output edge starts at
* the phase-b clock edge and its timing does not depend on the divider's delay. A master-slave flop would
* sample the same data at the same edge with the same setup window (phase a less the L3 delay) and cost
* six more devices and half a period: one latch is the flop's slave without its master.
* rst holds q = 0 (XRST pulls qp low): while mmd_rst holds the chain its modout stands at 1 (a cycle's end,
* div23.sp), which the latch would pass, keeping div_rt high and the DTC converting every 2.45 ns (note 24).
* Released with the chain, the latch passes that 1 in the first phase b, the one in which cell 1 starts
* counting: the release is divider edge 0, an ordinary edge (note 26).
.subckt retime dp dn ckp ckn rst ib qp qn vdd vss
* Tail: 16 x 50 uA = 0.8 mA nominal; measured 0.79 mW at tt (scratch deck, one supply a block; budget 1).
XMT  t    ib   vss vss sg13_lv_nmos w=2u l=0.5u m=16
* Clock pair: switches in triode at gate = vdd, 6 um drops < 0.1 V at 0.8 mA.
XMCS xs   ckn  t   vss sg13_lv_nmos w=6u l=0.13u ng=2
XMCH xh   ckp  t   vss sg13_lv_nmos w=6u l=0.13u ng=2
* Sample and hold pairs: 4 um (200 uA/um, Vgs-Vth ~0.35 V), full steering at 0.4 V in; gm R ~3.
XMSP qn   dp   xs  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMSN qp   dn   xs  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMHP qn   qp   xh  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMHN qp   qn   xh  vss sg13_lv_nmos w=4u l=0.13u ng=2
* Loads: 500 ohm x 0.8 mA = 0.4 V swing; rppd w=1u l=1.71u (292 ohm/sq).
XRP  vdd  qp   vss rppd w=1u l=1.71u
XRN  vdd  qn   vss rppd w=1u l=1.71u
* Reset: 4 um in triode (~150 ohm at rst = vdd) holds qp near 0.3 V against the 500 ohm load while the
* sample side pulls qn to vdd - 0.4 V in phase b: q = -0.5 V, div_rt low; in phase a the hold pair keeps
* it. Its drain adds ~3 fF to qp (20 fF of cml2cmos and wire).
XRST qp   rst  vss vss sg13_lv_nmos w=4u l=0.13u
Ccw_t  t  vss 2f
Ccw_xs xs vss 2f
Ccw_xh xh vss 2f
.ends retime
