# 152 step_agreement: the pump's servo and its dummy node carry the loop's own charge (mended: note 153)

**Seen.** The tt miss is damping, not gain (note 149): the transistors' overshoot 41.98 ps against the model's
33.19, their step slower than the model's over its first 150 ns and faster after it. At ss the step's difference
is still outside 10 % at 950 ns (not read). The pump's charge slope in pulses, measured with the error
alternating about zero (cpslope, notes 125-127), is 0.97-1.07 of Icp, so a static pump gain does not explain
either.

**Measured (scratch, no simulation of the loop).**
1. The charge a reference cycle in the transistor loop, from the filter's node voltages of the CI run of 8ff4924
   (build/signoff/mango/spec/loop/CORNER of its clean clone: settle.dat and settle_plain.dat, the forked pair):
   q = (C2 + 10 fF) dvctrl + C1 dn1 + (C3 + Cvar + 10 fF) dvtune over each cycle, with the characterisation's
   elements; stepped less plain, against the same difference of ref - fb (scratch /tmp/diag/charge.py, fitdir.py).
   A fit of q_k = a phi_k + b s_k, s_k = rho s_(k-1) + phi_(k-1), over the 99 cycles after the step:

   | corner | Icp at the lock point | fast a | lagged b, rho (tau) | a + b/(1 - rho) | rms | one slope alone, rms |
   |---|---|---|---|---|---|---|
   | tt | 295 uA (0.70 V) | 257.3 uA (0.87) | 7.4 uA, 0.88 (78 ns) | 319.4 uA (1.08) | 1.58 fC | 292.2 uA, 2.63 fC |
   | ss | 266 uA (0.47 V) | 243.6 uA (0.92) | -20.6 uA, 0.36 (10 ns) | 211.5 uA (0.79) | 2.07 fC | 228.5 uA, 3.03 fC |
   | ff | 381 uA (0.67 V) | 316.8 uA (0.83) | 13.9 uA, 0.83 (54 ns) | 398.3 uA (1.04) | 1.63 fC | 368.4 uA, 3.01 fC |

2. The same pump (bias + pfd + cp, the loop runs' cells) with vctrl held at the lock point and fb 150 ps ahead
   of ref for 40 cycles, then in phase for 40 (benches/pfdcp.py's phase_deck, one cycle a step; scratch
   /tmp/diag/held.py, held2.py): the charge of each cycle against Icp x 150 ps, as drawn and with CE (the
   servo's 20 pF) replaced by an ideal 20 nF, which holds the servo at its operating point:

   | corner | 1st cycle | 40th cycle, as drawn | 40th, servo held | after the error, as drawn | after, servo held |
   |---|---|---|---|---|---|
   | tt, 0.585 VDD | 1.017 | 1.100 | 0.950 | -1.9, -3.3, -4.0 fC, back over some 300 ns | +3.4, +2.1, +1.3 fC, back in 5 cycles |
   | ss, 0.416 VDD | 1.022 | 1.048 | 0.910 | -1.4, -3.2, ... -5.2 fC, back over more than 400 ns | +3.6, +2.0, back in 6 cycles |

3. A cycle-by-cycle loop with the characterisation's filter, Kvco and Icp at tt (scratch /tmp/diag/lin.py):
   with a static pump its step peaks at 233.1 ps at 450 ns (the C++ model: 233.6 ps at 440 ns); with the pump
   of the fit above it peaks at 240.4 ps at 400 ns (the transistors: 241.0 ps near 400 ns), and at 50, 250 and
   900 ns it moves from the static pump's figures as the transistors move from the model's.

4. The loop with the servo held: a scratch copy of 818be50 whose blocks/cp.sp has CE as an ideal 20 nF (and
   tests/cases/tt/blocks.sha256 set to that file, so that the loop bench reads the committed DTC curve),
   `signoff sim signoff/mango.toml loop --corner tt --samples 0 --out /tmp/frozen/loop-tt` (2026-12-22):
   step_agreement **12.69 %** (met; 26.49 % as drawn): overshoot 34.06 ps against the model's 33.19 (2.6 %),
   first at the step 263.8 ns against 234.1 (12.7 %), 10 % settling 805.5 ns against 799.1 (0.8 %), drop 36.4 ps
   against 38.79 (6.6 %); lock -19.27 kHz, count 0, correction 30.05 %, residual 0.53 ps. What is left is the
   slower rise: the dummy node's memory (the fast part, 0.95 of Icp held).

**Cause.** The pump steers each source to the dummy node dmy when it is not pulsing. A phase error leaves one
source on dmy alone for the error's length, and two things follow:
- dmy's buffer restores dmy over 14-20 ns (note 126), and the switch in triode shares the step with vctrl at the
  next pulse: a held error gives 0.91-0.95 of Icp after a few cycles (the fast part, a < Icp).
- The servo reads the buffer's output current as the pump's mismatch. In the loop's transient that current
  is the loop's own charge, so the servo trims the sink by the integral of the phase error: an extra
  integrator at about 1.5 MHz (CE 20 pF, note 111's servo), inside the loop's 2 MHz bandwidth. A held error
  then gets 1.05-1.10 of Icp, and the trim decays over 300-400 ns after the error ends. The extra integrator
  takes phase margin: the tt overshoot. At ss its slow decay holds the phase off for the microsecond after
  the step, which is why that step was not read.
The model's pump is the DC current against vctrl, so its loop keeps the filter's own phase margin.

**Fix (open: the pump).** A pump whose charge in pulses has no memory:
- a servo that cannot see the loop's charge, e.g. a replica branch that never pulses (a quarter-scale up
  source and sink into a node that an amplifier holds at vctrl, its output trimming both sinks). In the loop
  above, a servo as drawn but 10 or 30 times slower still moves the peak by 4.6 and 1.9 ps: slowing it down
  does not remove it;
- dmy held within the pulse (a buffer that answers within a few ns, or cascoded sources whose drains do not
  follow the switch's far side).
The rows that hold it: cp_pulse_slope (the alternating slope), step_agreement (the loop), cp_match at the
crossings (note 111, the same buffer). The model is left with the static pump: the repair belongs to the circuit,
not to the model. A static slope per side in the model (model-pulse) leaves the miss: the slopes at the lock point
are 0.98-1.02 of Icp at tt (note 127), and the model with its pump at 0.98 and 1.02 times (benches/stepgain.py's
scaled characterisation of the same tt run) overshoots 33.80 and 33.45 ps, against 33.19 at 1.00 and the
transistors' 41.98.

**Tried (scratch, not in blocks/).** A servo on a replica that never pulses, in a scratch copy of 818be50
(/work/replica, 2026-12-22); XMC and XMS removed, the rest of the pump as drawn:

    * replica: a quarter of the pump, its switches held on, into r; the amplifier holds r at vctrl through e
    XPUR ru  pd  vdd vdd sg13_lv_pmos w=10u l=0.5u m=10
    XSUR r   vss ru  vdd sg13_lv_pmos w=5u l=0.13u m=1
    XSDR r   vdd rd  vss sg13_lv_nmos w=2.5u l=0.13u m=1
    XNDR rd  nf  vss vss sg13_lv_nmos w=10u l=1u m=12
    XA1  oa  vctrl ta  vss sg13_lv_nmos w=25u l=0.5u m=1
    XA2  e   r     ta  vss sg13_lv_nmos w=25u l=0.5u m=1
    XAT  ta  ng    vss vss sg13_lv_nmos w=2u l=1u m=2
    XA3  oa  oa    vdd vdd sg13_lv_pmos w=25u l=0.5u m=4
    XA4  e   oa    vdd vdd sg13_lv_pmos w=25u l=0.5u m=4
    * the four steering switches as four units each (w=5u / 2.5u, m=4): the replica's one unit then matches

- First cut, the output switches left at one 20 um / 10 um device: an operating point at tt, vctrl 0.702 V, the
  amplifier replaced by an ideal one (r within 4 uV of vctrl), put ND at 301.0 uA against four replica sinks'
  296.4 (nd 24 mV above rd: the narrow 2.5 um switch drops more at the same current density), and dmy 36 mV
  under vctrl with the buffer at its tail's limit. With the switches as four units: ND 296.51 against PU
  296.29 uA, dmy 3.8 mV off.
- The held-error deck (item 2 above, scratch /tmp/diag/held3.py, the drawn amplifier): the servo's slow part is
  gone. tt: 1.03 of Icp in the first cycle, 0.946 at the 40th, back to its idle charge 4 cycles after the error;
  ss: 1.016, 0.911, back in 5 cycles. The dummy node's memory (0.91-0.95 held) stays, as expected.
- Not yet right: the idle charge a cycle (the error at zero) reads +2.9 fC at tt and +2.5 at ss, against +0.8
  and -0.3 as drawn: about 2.5 % of up - down over the reset pulse, over cp_match's 2 %. The amplifier's gain
  (l = 0.5 um, oa and e some 0.2 V apart) leaves r 12.5 mV above vctrl. Its input pair is the buffer's, so the
  cold crossing (note 111) applies to it as well.
- The loop on it: `signoff sim signoff/mango.toml loop --corner tt --samples 0 --out /tmp/replica/loop-tt` in the
  scratch tree (tests/cases/*/blocks.sha256 set to its cp.sp so that the committed DTC curve is read), 2026-12-22:
  step_agreement **7.297 %** (met; 26.49 % as drawn): overshoot 35.58 ps against the model's 33.46 (6.3 %), first
  at the step 246.5 ns against 233.9 (5.4 %), 10 % settling 774.4 against 784.1 ns (1.3 %), drop 36.26 against
  38.91 ps (7.3 %); lock -26.05 kHz, count 0, correction 29.72 %, residual 0.48 ps, power 30.24 mW.

**Next.** The replica servo into blocks/cp.sp with an amplifier of more gain and the rail-to-rail input pair of
note 150, cp_match at the corners and crossings, then the characterisations (tests/cases/) regenerated and the
loop at tt, ss and ff.

**Status (2026-12-22).** Done in note 153: the replica servo is in blocks/cp.sp with a two-pair amplifier at l=2u; its loop runs are there.
