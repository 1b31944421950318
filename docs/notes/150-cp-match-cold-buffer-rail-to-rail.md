# 150 - cp_match at ss -40 C: the dummy buffer's NMOS pair dies at the bottom of the window (mended)

**Seen.** blocks/cp.sp as committed in 818be50 (branch pump3), 2026-12-22:
`signoff sim signoff/mango.toml pfdcp --corner ss --at temp=-40 --samples 0 --out /tmp/pump3/base-pfdcp-ss-m40`:
cp_mismatch_pct **47.85 %** against cp_match's 2 % (vctrl 0.25 VDD: up 240.7 uA, down 392.0 uA; 0.75 VDD:
230.8 / 232.9 uA), the figure of note 111 unchanged. At ff 125 C 1.14 V (`--corner ff --at temp=125 --at
vdd=1.14 --out /tmp/pump3/base-pfdcp-ff-125-1v14`): **4.949 %** (0.75 VDD: up 307.9, down 323.5 uA).

**Cause** (note 111, its probes). At ss -40 C and vctrl = 0.285 V the buffer's NMOS input pair cannot find its
Vgs above the 0.12 V its tail needs: the tail node falls to 21 mV, the pair's current collapses, the servo's copy
of it (MC) falls under MS and e integrates down below MT's threshold. The untrimmed sink (P1 = 1.3 P0) then pulls
dmy to 81 mV and the pump runs open. At ff 125 C 1.14 V the servo reached its rail (e 1.08 V) before MT (4 um)
stole enough at 0.75 VDD. A servo that compares a copy of one pair's current with half a tail is only right
while that pair is alive and its tail in ratio.

**Fix** (blocks/cp.sp, the design that docs/corners.md describes for the lost branch cpx, redone):
- A rail-to-rail buffer: beside the NMOS pair MN1/MN2 (the old M1/M2, 10 uA tail) a PMOS pair MP1/MP2 (25u/0.5u
  m=2, 10 uA from PTL; its bias a 10 uA leg NPB off ng into the diode PB). The two pairs' currents are summed in
  two 1:1 mirrors, a (MA, with MB2C copying MP2) that sources dmy through MOP and b (MB, with MA2C copying MN2)
  that sinks it through MON: I_a = I_MN1 + I_MP2, I_b = I_MP1 + I_MN2. Whichever pair is alive, the output is
  zero when dmy = vctrl.
- The servo on half-size copies of the output devices (MSP, MSN: m=2 of MOP's and MON's 4) into e, so CE
  integrates half the buffer's output current, which in the idle state is the up/down mismatch; no tail ratio.
- MT 8 um (was 4 um); the start-up clamp MK on e removed (the copies swing e rail to rail).
- The summing mirrors, outputs and copies at l=1u (W doubled): a scratch cut with l=0.5u read 1.048 % at ff
  (dmy 7 mV above vctrl at 0.25 VDD, 9 mV below at 0.75 VDD: the mirrors' output conductance); l=1u read 0.467 %
  there and 0.295 % at tt (scratch decks of the bench's cp_25/cp_75/icp, /tmp/pump3/h/run/c1-* and c1b-*).
Scratch probes (the bench's cp decks with `find v(xcp.NODE) at=0.99u`, the l=0.5u cut): e 0.40-0.63 V at every
corner and crossing, PMOS tail node tp 0.68-0.85 V at 0.25 VDD, NMOS tail node tl 0.51-0.70 V at 0.75 VDD.

**Measured** (pfdcp, `--samples 0`, 2026-12-22; "was" from the same bench on 818be50's pump, run the same day):

| corner (run folder) | cp_mismatch_pct | up / dn at 0.25 VDD, uA | up / dn at 0.75 VDD, uA | icp_ua | ref_spur_dbc | power_mw | pump_gain_ratio |
|---|---|---|---|---|---|---|---|
| ss -40 C 1.14 V (/tmp/pump3/m1-pfdcp-ss-m40) | **0.1216** (was 47.85) | 240.7 / 241.0 | 230.8 / 230.8 | 239.1 (was 239.1) | -90.4 (was -93.34) | 0.7978 (was 0.7653) | 1.074 (was 1.057) |
| ff 125 C 1.14 V (/tmp/pump3/m1-pfdcp-ff-125-1v14) | **1.171** (was 4.949) | 322.6 / 323.1 | 307.9 / 311.5 | 320.3 (was 320.3) | -88.74 (was -94.98) | 1.053 (was 0.9759) | 1.048 (was 0.9623) |
| tt (/tmp/pump3/m1-pfdcp-tt) | 0.2946 (was 0.8759) | 298.1 / 297.9 | 284.5 / 285.3 | 296.2 (was 296.2) | -94.37 (was -94.56) | 1.022 (was 0.9636) | 1.077 (was 1.036) |
| ss (/tmp/pump3/m1-pfdcp-ss) | **1.077 (was 0.9159)** | 251.1 / 252.0 | 241.9 / 244.5 | 249.9 (was 249.9) | -101 (was -96.72) | 0.8268 (was 0.7797) | 1.064 (was 0.9817) |
| ff (/tmp/pump3/m1-pfdcp-ff) | 0.4673 (was 0.9002) | 358.8 / 357.1 | 337.7 / 336.9 | 356.0 (was 356.0) | -91.73 (was -88.88) | 1.27 (was 1.193) | 1.078 (was 1.057) |

Base runs: /tmp/pump3/base-pfdcp-{tt,ss,ff,ss-m40,ff-125-1v14}. hold_tap1..4_v unchanged at every corner and
crossing (tt 0.3742 / 0.5904 / 0.8277 / 0.744 V, ss 0.3561 / 0.5592 / 0.7846 / 0.7035, ff 0.3986 / 0.6246 /
0.8737 / 0.7862, ss -40 C 0.3515 / 0.5588 / 0.7846 / 0.704, ff 125 C 1.14 V 0.3692 / 0.5667 / 0.7913 / 0.7102);
icp_ua unchanged (the up source is not touched). cp_match is met at all five.

**Worse.** cp_mismatch_pct at ss 125 C rose from 0.9159 to 1.077 % (0.75 VDD: down 2.6 uA over up); at the top
of the window only the NMOS pair is alive and the summing mirrors and the servo's copies sit at different
drain voltages from the output devices (not probed further). power_mw (pfd + cp + bias) is 0.03-0.08 mW higher
(+4 to +8 %): the PMOS pair, its bias leg, the two cross mirrors and the class-A output draw about 40 uA more
than the old buffer and servo. pump_gain_ratio (the gain deck, held errors of three cycles) rose by 0.02-0.09 at
every corner; ref_spur_dbc moved by -4.3 to +6.2 dB and keeps 43 dB or more to its row. The loop and model
benches, whose characterisation reads the pump, were not rerun.

**Status in main (2026-12-22).** Measured on the scratch tree /work/pump (branch pump3, commits 1ca90a4 and 37037c0, not kept). Not taken into blocks/ as such: the pump of note 153 moves the servo to a replica that never pulses, whose amplifier has the two input pairs and summing mirrors described here, so the cold crossing is held there (cp_mismatch_pct 0.676 % at ss -40 C, 1.321 % at ff 125 C 1.14 V; row cp_match_ss_cold); the dummy buffer stays the NMOS pair, since the servo no longer reads it.
