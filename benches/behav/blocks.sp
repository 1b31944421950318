* behav/blocks.sp - behavioural stand-ins of the blocks, with the blocks' own ports, for bringing the loop up
* before the transistor blocks stand (benches/loop.py --behavioural NAMES). Never used by sign-off.
* Each is the block's equation and nothing more.

* Oscillator: the real coil's 2 nH with an ideal tank capacitance C = C8 + 40 fF per band below 8 - 139 fF/V
* (band step ~23 MHz, Kvco ~80 MHz/V at 2.44 GHz) and a limiting negative conductance (10 mS small-signal,
* 1.5 mA limit, about 0.6 V of swing across a 337-ohm tank).
.subckt vco vtune b3 b2 b1 b0 ta tb vdd vss
Cv ta tb C = '2.107p + 40f*(8 - (8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/v(vdd)) - 139f*(v(vtune)-0.6)'
Bg ta tb I = -1.5m*tanh(v(ta,tb)/0.15)
.ends vco

* Bias: ideal currents; the CML gate bias from its reference diode.
.subckt bias en i_cp i_dtc i_cml i_buf vdd vss
Icp vdd i_cp 20u
Idtc vdd i_dtc 20u
Icml vdd i_cml 50u
XMcml i_cml i_cml vss vss sg13_lv_nmos w=2u l=0.5u
Ibuf vdd i_buf 50u
XMbuf i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u
.ends bias

* PFD: two ideal D flip-flops with data high, reset by their AND through 200 ps.
.subckt pfd ref fb rstb up upb dn dnb vdd vss
aadc [ref fb rstb] [dref dfb drstb] pfd_adc
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
aone one pfd_pu
.model pfd_pu d_pullup(load=0)
azero zero pfd_pd
.model pfd_pd d_pulldown(load=0)
afu one dref zero drst dup dupb pfd_ff
afd one dfb zero drst ddn ddnb pfd_ff
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
aand [dup ddn] both pfd_and
.model pfd_and d_and(rise_delay=200e-12 fall_delay=20e-12)
ainv drstb nrst pfd_inv
.model pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aor [both nrst] drst pfd_or
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30e-12 t_fall=30e-12)
.ends pfd

* Pump: Icp = 20 uA (icp + 10), up and down ideal and matched; hold not modelled.
.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref hold2 hold1 hold0 vctrl vdd vss
Bi vss vctrl I = 20u*(10 + (16*v(icp4)+8*v(icp3)+4*v(icp2)+2*v(icp1)+v(icp0))/v(vdd))
+ * ((1+tanh(20*(v(up)/v(vdd)-0.5)))/2 - (1+tanh(20*(v(dn)/v(vdd)-0.5)))/2)
Rl iref vss 10k
.ends cp

* CML buffer: 0.4 V single-ended swing under vdd.
.subckt cmlbuf inp inn ib outp outn vdd vss
Bp outp vss V = v(vdd) - 0.2 + 0.2*tanh(4*v(inp,inn))
Bn outn vss V = v(vdd) - 0.2 - 0.2*tanh(4*v(inp,inn))
.ends cmlbuf

* CML to CMOS: a hard limiter.
.subckt cml2cmos inp inn ib out vdd vss
Bo out vss V = v(vdd)*(1+tanh(20*v(inp,inn)))/2
.ends cml2cmos

* Retime: a pass-through (the behavioural divider already sits on VCO edges).
.subckt retime dp dn ckp ckn rst ib qp qn vdd vss
Bp qp vss V = v(dp)
Bn qn vss V = v(dn)
.ends retime

* Divider chain: a fixed divide-by-24 (XSPICE d_fdiv): the behavioural loop is closed in integer mode at
* 2400 MHz (loop.py --integer), since ngspice's d_cosim takes one co-simulated model a run and the dsm is it.
.subckt mmd ckp ckn p3 p2 p1 p0 rst ib dp dn vdd vss
Bck ckd vss V = 0.6 + 0.6*tanh(20*v(ckp,ckn))
aadc [ckd] [dck] mmd_adc
.model mmd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
adiv dck ddiv mmd_div
.model mmd_div d_fdiv(div_factor=24 high_cycles=4 i_count=0 rise_delay=50e-12 fall_delay=50e-12)
adac [ddiv] [dvp] mmd_dac
.model mmd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30e-12 t_fall=30e-12)
Bp dp vss V = v(vdd) - 0.2 + 0.4*(v(dvp) - 0.5)
Bn dn vss V = v(vdd) - 0.2 - 0.4*(v(dvp) - 0.5)
Rp3 p3 vss 1meg
Rp2 p2 vss 1meg
Rp1 p1 vss 1meg
Rp0 p0 vss 1meg
Rrst rst vss 1meg
.ends mmd

* DTC: a fixed 1 ns delay (the DTC-off behaviour: E is not applied).
.subckt dtc ck_vco div_rt e7 e6 e5 e4 e3 e2 e1 e0 en iref fb vdd vss
aadc [div_rt] [ddiv] dtc_adc
.model dtc_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
abuf ddiv dfb dtc_buf
.model dtc_buf d_buffer(rise_delay=1e-9 fall_delay=1e-9)
adac [dfb] [fb] dtc_dac
.model dtc_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30e-12 t_fall=30e-12)
Rl iref vss 10k
.ends dtc

* Output buffer: two limiters.
.subckt outbuf inp inn en lo_p lo_n vdd vss
Bp lo_p vss V = v(vdd)*(1+tanh(20*v(inp,inn)))/2
Bn lo_n vss V = v(vdd)*(1-tanh(20*v(inp,inn)))/2
.ends outbuf

* Loop filter: the plan's numbers (Icp 300 uA, Kvco 80 MHz/V, N 24.4, fc 1.25 MHz): R1 8k, C1 80p, C2 3.2p,
* R3 6.4k, C3 1p; ideal R and C.
.subckt lf vctrl vtune vss
R1 vctrl n1 8k
C1 n1 vss 80p
C2 vctrl vss 3.2p
R3 vctrl vtune 6.4k
C3 vtune vss 1p
.ends lf
