# 125 - Pump slope in pulses: the charge a cycle depends on the order of the phase steps

**Seen.** The pfdcp gain deck (bias + pfd + cp, vctrl held, fb - ref stepped by 25 ps, the net charge into vctrl
over the last cycle of each step) read by side, `signoff sim signoff/mango.toml pfdcp --corner tt` of 2026-12-21
(build/signoff/pump-pfdcp-tt-base): up 327.3 uA over 0..+150 ps, dn 305.1 uA over -150..0 ps, the charges
1.4 and 1.1 fC rms off each side's line (1.4 fC over 150 ps is 4 % of a side's slope). Scratch runs of the same
deck at tt, 0.5 VDD (/tmp/pump/g1, /tmp/pump/h):
- chgtol 1e-16 (default 1e-14): up 320.9, dn 298.9 uA, 0.34 fC rms on the up side; reltol 1e-4 alike
  (320.2 / 299.8 uA, 0.31 fC). A 50 ps or 100 ps largest step moved the slopes by 0.5-1.3 % and doubled the
  scatter.
- two cycles a step, -150..+150 ps in order: up 313.3, dn 278.0 uA; the same steps in the order 0, +25, -25,
  +50, -50, ..., +150, -150: up 301.8, dn 302.0 uA (Icp 296.2 uA).
- ss, 0.25 VDD, each side from 0 outward (0..+150, then 0..-150), three cycles a step: up 232.1, dn 242.7 uA;
  eight cycles a step: up 241.4, dn 270.7 uA, and the zero step after the up side read +0.28 fC against -2.05
  at the start; in the alternating order, two cycles: up 248.8, dn 266.5 uA. With dmy driven by an ideal
  follower of vctrl (a scratch cp with E dmy = vctrl in place of CD): up 264.7, dn 268.2 uA alternating and
  264.4 / 268.3 uA outward, the charges of each step within 0.12 fC of each other in the two orders.

**Cause.** Two things. The default charge tolerance (10 fC) lets the step control put about 1 fC of error on a
cycle's charge. And the pump has memory: a phase error leaves the unmatched source's current on dmy alone, so
dmy moves by Icp x error / CD in the cycle and comes back through the buffer over 14-20 ns at ss (3 pF over its
150-220 uS, from dmy's decay in the scratch runs). The source whose switch sits in triode (the sink at low vctrl,
the up source at high vctrl) carries dmy's offset on its drain node and shares it with vctrl when it switches
over, against the error's charge. The servo (CE) integrates the same unmatched charge, so a long one-sided sweep
also drifts the sink between the two sides. Only the ideal dmy removes the order dependence, so it is the
pump's, not the deck's.

**Fix (bench).** benches/pfdcp.py, slope_25/50/75 decks: chgtol 1e-16 with the 20 ps largest step, two cycles a
step, the order 0, +25, -25, ..., +150, -150 (the error's mean near zero, as in lock; neither dmy nor the servo
drifts one way); each side's least-squares slope over its seven steps including 0. The gain deck
(pump_gain_ratio) is left as it was, so that figure stays comparable with its earlier runs. The pump's memory
itself is note 126.
