* mango.sp - the whole synthesizer: every block of the architecture wired as in its block diagram.
* A parent, not a listed cell: decks .include it after the cells and blocks/mmd.sp. The accumulator (dsm) sits
* outside, in the deck, as a d_cosim of rtl/mango_dsm.sv: it is clocked by fb and drives p[3:0] and e[7:0].
* Between blocks the wire loads of the undrawn layout: cw_* capacitors, 10 fF a net.
.subckt mango ref rstb en dtc_en b3 b2 b1 b0 icp4 icp3 icp2 icp1 icp0 hold2 hold1 hold0 p3 p2 p1 p0 mmd_rst
+ e7 e6 e5 e4 e3 e2 e1 e0 fb pfd_wide lo_p lo_n vdd vss
xbias en i_cp i_dtc i_cml i_buf vdd vss bias
xpfd ref fb rstb up upb dn dnb vdd vss pfd
* the lock detector's phase-error flag (DR-26): up XOR dn wider than about 0.4 ns in a cycle, to mango_ctrl's
* pfd_wide_i; on the PFD's own up, dn and rstb (one 1u/0.5u gate on each of up and dn, about 1.5 fF)
xld up dn rstb pfd_wide vdd vss lockdisc
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 i_cp hold2 hold1 hold0 vctrl vdd vss cp
xlf vctrl vtune vss lf
xvco vtune b3 b2 b1 b0 ta tb vdd vss vco
xcoil ta tb vdd coil
* Two buffers isolate the tank: one for the output, one for the divider path and the DTC's VCO clock.
xbufo ta tb i_cml oop oon vdd vss cmlbuf
xbufd ta tb i_cml ckp ckn vdd vss cmlbuf
xout oop oon en lo_p lo_n vdd vss outbuf
xmmd ckp ckn p3 p2 p1 p0 mmd_rst i_cml mdp mdn vdd vss mmd
xrt mdp mdn ckp ckn mmd_rst i_cml qp qn vdd vss retime
xc2cv ckp ckn i_buf ck_vco vdd vss cml2cmos
xc2cd qp qn i_buf div_rt vdd vss cml2cmos
xdtc ck_vco div_rt e7 e6 e5 e4 e3 e2 e1 e0 dtc_en i_dtc fb vdd vss dtc
* Wire loads between blocks (10 fF a net, estimate for the undrawn floorplan).
cw_up up vss 10f
cw_dn dn vss 10f
cw_upb upb vss 10f
cw_dnb dnb vss 10f
cw_vctrl vctrl vss 10f
cw_vtune vtune vss 10f
cw_ta ta vss 10f
cw_tb tb vss 10f
cw_oop oop vss 10f
cw_oon oon vss 10f
cw_ckp ckp vss 10f
cw_ckn ckn vss 10f
cw_mdp mdp vss 10f
cw_mdn mdn vss 10f
cw_qp qp vss 10f
cw_qn qn vss 10f
cw_ckvco ck_vco vss 10f
cw_pfd_wide pfd_wide vss 10f
cw_divrt div_rt vss 10f
cw_fb fb vss 10f
.ends mango
