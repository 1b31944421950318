# 151 - Pump slope in pulses, third attempt: cascoded sources with decoupled gates (tt met, ss and ff not)

**Seen.** cp_pulse_slope (each side's slope within 5 % of Icp), `signoff sim signoff/mango.toml cpslope --corner C
--samples 0`, 2026-12-22, on the pump of note 150 (commit 1ca90a4): pump_slope_error_pct **4.844** at tt (met),
**6.129** at ss, **11.42** at ff (/tmp/pump3/m1-cpslope-{tt,ss,ff}); note 127 had 6.507 / 6.653 / 11.52.

| corner | up/dn 0.25 VDD | up/dn 0.5 VDD | up/dn 0.75 VDD | error % |
|---|---|---|---|---|
| tt (1ca90a4) | 0.9632 / 1.003 | 1.002 / 0.9987 | 0.9594 / 0.9516 | 4.844 |
| ss (1ca90a4) | 0.987 / 1.058 | 1.043 / 1.061 | 0.9852 / 1.02 | 6.129 |
| ff (1ca90a4) | 0.9507 / 0.9733 | 0.9696 / 0.9508 | 0.9087 / 0.8858 | 11.42 |

**Tried** (the attempt's netlist is /tmp/pump3/cp_a3.sp, not in blocks/): a PMOS cascode PKU (10u/0.13u m=20) between PU and
the up switches, and NKD (10u/0.13u m=16) between ND and the sink's switches, so that no source's drain follows its
switch's far side and the switch nodes carry half (up) and a third (sink) of the drain capacitance; P0, P1 and N1
cascoded alike (PK0 m=5, PK1 13u m=5, NK1 m=4) so the mirror ratios hold; gates vcp / vcn from 10 uA diodes
(PCB 4u/1u, NCB 1u/1u), each decoupled with 1.4 pF. Scratch DC: up at 0.75 VDD 1.4 / 2.2 / 1.4 % under 0.5 VDD at
tt / ss / ff (was 4.0 / 3.2 / 5.1 %); icp_ua +0.4 / +0.5 / -0.6 %. Without the gate capacitors the ff slopes read
0.90-0.97 (scratch, /tmp/pump3/h/run/c3-ff), with them 0.94-0.98 (c4-ff, worst 5.86 %).
Signoff, this attempt in the worktree: tt **2.351 %** (0.9881 / 1.004, 1.007 / 0.9888, 1.003 / 0.9765; icp_ua 297.4;
/tmp/pump3/a3-cpslope-tt), ss **5.745 %** (1.013 / 1.036, 1.057 / 1.023, 1.021 / 1.0; icp_ua 251.1;
/tmp/pump3/a3-cpslope-ss). ff: its signoff run was stopped at the deadline, not measured (scratch 5.86 %).

**Cause of what is left.** At ss the worst side is up at 0.5 VDD, 1.057: up - dn moves 1.03-1.04 ps a ps of phase
there (the pfd, note 126), so no pump change brings ss under 5 %. At ff the pulses deliver 3-5 % less than the DC
current (charge over width 335 against 354 uA at 0.25 VDD, scratch), not traced.

**Not done.** The attempt was not committed: cp_match, ref_spur, hold taps and power were not rerun on it, and its ff
run did not finish. Next: the pfd's up - dn gain to within 1 % at ss, then the attempt with the pfdcp bench at the
corners and crossings.

**Status in main (2026-12-22).** Measured on the scratch tree /work/pump (branch pump3, commits 1ca90a4 and 37037c0); not in main's blocks/: the loop and model benches, whose characterisations (tests/cases/) read the pump, were not rerun on it, and its servo still reads the buffer's output current, which carries the loop's own charge in a transient (note 152). The next cut of the pump joins this buffer with note 152's replica servo.
