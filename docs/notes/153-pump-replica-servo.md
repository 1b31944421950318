# 153 - The pump's servo on a replica that never pulses (in blocks/)

**Seen.** Note 152: the pump's servo read the dummy buffer's output current, which in the loop's transient is the
loop's own charge, so the servo was an integrator near 1.5 MHz inside the 2 MHz loop (step_agreement 26.49 % at tt
in the CI run of 8ff4924). A scratch replica servo met the row at tt (7.297 %) but its amplifier (one NMOS pair,
l=0.5u) left r 12.5 mV above vctrl and the pump some 2.5 % out of match in its idle charge.

**Built** (blocks/cp.sp, branch pump4 on 9350060):
- A quarter-scale replica of the up source and the down sink (PUR = P0 from pd, NDR = N1 from nf), one unit of
  each steering switch held on, meeting at r. The four steering switches drawn as four units each (5 um / 2.5 um),
  so that the replica's single unit drops what they drop (note 152: one wide device against a quarter-width unit
  differed by some 60 mV of drop).
- An amplifier holds r at vctrl through e (MT's gate): an NMOS pair and a PMOS pair, W/L 10 and 20 in weak
  inversion at l=2u, their currents summed in two 1:1 mirrors (a = I_AN1 + I_AP2, b = I_AP1 + I_AN2) and copied
  into e by AOP / AON, so e's level is free of vctrl's; CE 20 pF at e as before; MT 8u/2u (note 150); the start-up
  clamp MK, MC and MS removed. The dummy buffer (M1-M4, CD) stays as drawn: it now only keeps dmy near vctrl.

**First cut failed: the servo oscillated.** With 5 uA tails (the first draft of blocks/cp.sp, transient with a
2 uA kick into r at tt / ff / ss, vctrl held at 0.6 VDD) r rang by +-100-200 mV without end, at 6.6 / 8.8 /
4.4 MHz. Cause: the servo's loop is gm_A gm_MT R_r / (s CE) up to r's own pole, 1 / (R_r C_r), where R_r is the
replica's output resistance (PUR and NDR in saturation, tens to hundreds of kOhm) and C_r its drains' 0.2-0.3 pF:
near 10 MHz. With 5 uA tails the loop crossed at 6-12 MHz, past that pole. Fix: the tails at 0.22-0.32 uA
(w=1u l=20u off the 5 uA unit), the mirrors at 4 / 2 um^2 of gate so that their nodes stay above 10 MHz. A Miller
capacitor from e to r (1, 2, 4 pF) made the margin worse at every point and was dropped.

The servo's loop broken at MT's gate (a 1 MH inductor from e to MT's gate, the test source through 1 F; scratch
.ac, /tmp/p4/ac, T = -v(e)/v(gate)), the crossing and the phase margin, on the cut as built (input pairs at
2u/2u and 4u/2u, see below; with 20u/2u and 40u/2u the figures were alike but ss -40 C at 0.5 VDD kept 33 deg):

| corner | 0.25 VDD | 0.5 VDD | 0.75 VDD |
|---|---|---|---|
| tt | 0.25 MHz, 88 deg | 1.08 MHz, 81 deg | 0.63 MHz, 84 deg |
| ss (125 C, 1.14 V) | 0.11 MHz, 89 deg | 0.46 MHz, 85 deg | 0.24 MHz, 87 deg |
| ff (-40 C, 1.26 V) | 0.48 MHz, 87 deg | 1.68 MHz, 78 deg | 1.32 MHz, 80 deg |
| ss -40 C 1.14 V | 0.23 MHz, 88 deg | 2.64 MHz, 67 deg | 0.57 MHz, 85 deg |
| ff 125 C 1.14 V | 0.10 MHz, 90 deg | 0.20 MHz, 88 deg | 0.19 MHz, 88 deg |

The cold crossing at mid-window crosses fastest: there both pairs are alive, weak-inversion gm is highest and
R_r is largest. Lower tails would leave the hot corners' servo under 0.1 MHz. The
amplifier's 0.3 uA output slews e 15 mV a microsecond, and e spans 0.06-0.20 V over 0.2-0.8 VDD (0.08 V at tt,
0.20 V at ff 125 C 1.14 V; DC table below), so a jump across the whole window is trimmed again after 4-13 us of
slewing, and a smaller one sooner. The model does not have this: after the band search's hold taps the loop's
first microseconds see the pump out of match by what the trim has not yet caught up (not measured; the transistor
loop from reset, make loop-transistor, was not run on this pump).

**Measured.**

Scratch DC sweeps (bias + cp at code 5, up and dn both steered to vctrl held by a source, vctrl 0.2-0.8 VDD by
0.05; /tmp/p4/dc/run.py, tag c6), the cut as built: the pump's up - dn over up, r - vctrl and e, over 0.25-0.75 VDD:

| corner | up - dn | r - vctrl | e (0.2-0.8 VDD) | largest up - dn over 0.2-0.8 VDD |
|---|---|---|---|---|
| tt | -0.081 .. +0.292 % | -2.54 .. +3.92 mV | 0.398-0.474 V | 0.421 % |
| ss | -0.105 .. +0.232 % | -3.29 .. +3.32 mV | 0.410-0.511 V | 0.365 % |
| ff | -0.032 .. +0.330 % | -0.90 .. +4.23 mV | 0.387-0.458 V | 0.464 % |
| ss -40 C 1.14 V | -0.125 .. +0.304 % | -3.36 .. +3.74 mV | 0.411-0.471 V | 0.501 % |
| ff 125 C 1.14 V | -0.120 .. +0.233 % | -2.81 .. +3.06 mV | 0.429-0.626 V | 0.355 % |

With the larger input pairs (the second cut) r fell 25 mV under vctrl at 0.8 VDD on the hot corners (up - dn
1.2 %); the smaller pairs hold it within 4.3 mV over the window.

pfdcp on the cut as built (`signoff sim signoff/mango.toml pfdcp --corner C [--at ...] --samples 0 --out
/tmp/p4/c6-pfdcp-C`, 2026-12-22; the cold crossing from the short bench cpmatch, /tmp/p4/c6-cpmatch-ssm40); "was" the
same bench on 9350060's pump the same day (tt, /tmp/p4/base-pfdcp-tt), in README's CI of 8ff4924 (ss, ff) or in
docs/corners.md (crossings):

| corner | cp_mismatch_pct | icp_ua | pump_gain_ratio, offset ps | ref_spur_dbc | power_mw |
|---|---|---|---|---|---|
| tt | 1.245 (was 0.8759) | 299.0 (296.2) | 0.9673, -9.215 (1.036, 6.428) | -90.15 (-94.56) | 1.051 (0.9636) |
| ss | 1.201 (0.9159) | 252.1 (249.9) | 0.9567, -5.222 (0.9817, 12.49) | -90.26 (-96.72) | 0.8495 |
| ff | 1.282 (0.9002) | 359.2 (356.0) | 0.9699, -7.542 (1.057, -1.672) | -86.08 (-88.88) | 1.304 |
| ss -40 C 1.14 V | **0.9696 (47.85)** | 243.0 | - | - | - |
| ff 125 C 1.14 V | **1.322 (4.95)** | 322.1 | 0.9407, -11.16 | -91.31 | 1.063 |

hold_tap1..4_v are unchanged at every corner. cp_match is met everywhere, the crossings included, but the pulsed
figure is 0.3-0.4 points worse than the old servo's at tt, ss and ff and about 1 point above the DC sweep's: the
old servo balanced the pump's average charge into dmy, pulses included; the replica balances DC. Not traced
further. icp_ua rose 0.7-0.9 % (the up switch as four 5 um units against one 20 um device). Power is up 0.09 mW
at tt (the replica's quarter of Icp, 75 uA). pump_gain_ratio is now 0.94-0.97 (the held errors of the gain deck:
the dummy node's memory, no longer offset by the old servo's integration).

cp_pulse_slope (`signoff sim signoff/mango.toml cpslope --corner C --samples 0 --out /tmp/p4/c6-cpslope-C`):
7.46 / 6.11 / 10.58 % at tt / ss / ff (6.507 / 6.653 / 11.52 in the CI run of 8ff4924); the worst side is at 0.75
VDD at tt and ff (0.925, 0.894) and the pfd's up - dn gain at ss (1.061). The cascoded sources of note 151 are not
in this cut; the row stays unmet with its three attempts.

A planted fault, tests/faults/cp_sink_switches_quarter.patch (the sink's four switch units entered as one): the
replica's unit then drops less than the output switch, and cpmatch at ss -40 C reads 22.57 % (clean 0.9696 %;
/tmp/p4/c6-fault-cpmatch-ssm40): the fault of the new row cp_match_ss_cold.

The characterisations (tests/cases/tt, ss, ff) regenerated from the model bench's runs on this pump
(/tmp/p4/c6-model-C): lock_time 10.31 / 10.77 / 9.808 us, bandwidth 1.804-2.178 / 1.879-2.254 / 1.732-2.153 MHz,
phase margin 59.64 / 57.92 / 60.05 deg, frac_spur -48.64 / -48.21 / -48.66 dBc at tt / ss / ff, all met with the
committed pump table (model/icp_table.txt).

**Second cut failed: the amplifier's inputs loaded vctrl.** The loop bench on the cut above (input pairs 20u/2u
and 40u/2u; `signoff sim signoff/mango.toml loop --corner C --samples 0 --out /tmp/p4/c5-loop-C`, 2026-12-22;
the bench then stopped at its ten-cycle plot, matplotlib not yet installed on this machine, so it printed no
figures and the model's step was not run): tt overshoot 39.66 ps, first at the step 252.9 ns, 10 % settling
811.9 ns (the old pump 41.98 / 220.8 / 687.5; the model's about 33 / 234 / 799); ff 38.59 ps / 213.8 / 676.6 ns;
ss not read (the pair's difference 249.7-250.6 ps at 400-450 ns, then 223-243 ps to 950 ns, swinging with a period
near 300 ns); lock -26.4 / -51.6 / -18.7 kHz. The scratch replica of note 152 had overshot 35.58 ps. Cause: the
input pairs' 120 um^2 of gate, AN1 and AP1 on vctrl, some 1 pF beside C2's 3.32 pF, which the model's filter
does not have. Fix: the pairs at 2u/2u and 4u/2u (still weak inversion at 0.1-0.16 uA a side); gm is the
same, and r carries 1 pF less, so the servo's margins rose (below).

**The loop on the cut as built** (`signoff sim signoff/mango.toml loop --corner C --samples 0 --out
/tmp/p4/c6-loop-C`, 2026-12-22, tests/cases regenerated on this pump first; CPU minutes 77.8 / 72.7 / 80.4):

| corner | step_error_pct | overshoot ps, transistors / model | first at the step ns | 10 % settling ns | ten-cycle drop ps | lock kHz | count | correction % | residual ps | power mW |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | **9.756** (was 26.49) | 36.35 / 33.49 | 256.5 / 233.7 | 822.9 / 784.3 | 35.54 / 38.96 | -16.88 | 0 | 29.32 | 0.4999 | 30.23 |
| ss | not read | - | - | - | 33.78 / - | -23.21 | 0 | 27.76 | 0.4862 | 23.91 |
| ff | **12.05** (was 14.67) | 37.95 / 35.48 | 216.2 / 198.8 | 685.5 / 673.8 | 43.09 / 48.29 | -17.49 | 0 | 35.59 | 0.6303 | 38.0 |

step_agreement is met at tt and ff. At ss the pair's difference is not read ("the fitted response is outside
10 % of the step at 1000 ns"): its response (236 ps at 400 ns) swings between 213 and 238 ps to 950 ns. The
cause is not the pump's servo: the ss settle run's fb - ref has single-cycle outliers of +60 to +285 ps at ten
reference cycles of the run (291.8, 511.8, 611.8, 661.8, 951.8, 1331.8, 1982, 2072, 2272, 2412 ns; scratch
reading of settle.dat, /tmp/p4/pe.py), each back in the next cycle, and none at tt or ff; they put
settle_pfd_error_rms_ps at 45.8 against 3.2 / 2.7 at tt / ff. In those cycles the divider's edge (div_rt) is on time and the DTC's
delay (fb - div_rt) is 200-300 ps longer than the code asks (scratch /tmp/p4/pe2.py): the DTC at ss 125 C, not the
pump. The codes show no single pattern: all ten are cycles where bit 7 changes, but 171 of the run's 205 cycles
change bit 7 at this fraction (scratch /tmp/p4/vcd.py on settle.vcd). It belongs with the DTC's repairs (DR-22,
DR-23; the next issue); not traced further here (signoff/pending step_agreement).

**DR-19's first check on this pump** (benches/stepgain.py on the tt run above, /tmp/p4/stepgain, 2026-12-22): the
model's step at 0.7 / 0.9 / 1.0 / 1.4 times its loop gain against the transistor record reads step_error_pct
34.6 / 9.7 / 9.8 / 59.8 % (0.7 and 1.4 over 20 %, 0.9 under, as DR-19 asks; at 0.7 and 0.9 the model's response
is still outside 10 % at the end of its record and its settling is read on the fit extrapolated to 2.9 us, as the
script says). With the second check of note 149, both of DR-19's checks are made.

**CI.** The clean-clone CI of 6fb2399 (2026-12-22, 96 minutes, SIGNOFF OPEN) gave every figure of the pfdcp,
cpslope, cpmatch, loop and model runs above unchanged (its loop bench ran at 58-60 ns a minute, 85-94 CPU minutes a
corner), and its fault check caught cp_sink_switches_quarter on cp_match_ss_cold.

**Status.** In blocks/ (blocks/cp.sp, tests/cases/, signoff/mango.toml's row cp_match_ss_cold and its fault).
Open: step_agreement at ss (the fb outliers above), cp_pulse_slope (signoff/pending).
