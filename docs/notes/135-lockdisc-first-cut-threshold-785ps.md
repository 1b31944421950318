# 135 - the width discriminator's first cut: 785 ps at tt (DR-26)

**Seen.** `signoff sim signoff/mango.toml lockdisc --corner tt --samples 0 --out build/signoff/logic-lockdisc-tt`
(2026-12-21, first cut of blocks/lockdisc.sp: RX rppd 0.5 x 17 um, CX cmim 6.5 x 6.5 um, a comparator of three
inverters): threshold_ps 785 (ref leads), threshold_max_ps 795 (fb leads), against the 0.4 ns designed and the
row's 260-600 ps. A scratch deck with ideal 30 ps pulses on up and dn (/tmp, tt) read 720 ps and gave the parts:
x fell from VDD to 0.6 V in 455 ps after xo rose (RC about 0.66 ns, not the 0.57 computed from the sheet
resistance: the heads and the switch), the first inverter answered 100 ps after x crossed and the next two
another 100 ps, xo rose 50 ps after up; and xo fell 140 ps after the second edge (dnn's inverter, then the
2u series PMOS of the XNOR's pull-up).

**Cause.** The threshold is the ramp plus a chain of gates, not the ramp alone: xo's rise, three inverters on
x's slow edge and the flop's set-up, less the clock's NAND and inverter, came to about 230 ps, and the RC was
15 % above the sheet's estimate. (xo's slow fall does not count: the flop samples at up AND dn, before it.)

**Fix.** One comparator inverter as the flop's D (each inverter on the slow edge cost about 50 ps, and gate
delay spreads more over the corners than RC), and RX cut to 6 um (about 3.3 kOhm). Scratch sweeps, ideal
pulses, tt / ss / ff: RX 7u 412 / 562 / 312 ps, 6u 388 / 512 / 288 ps. The lockdisc bench on the PFD with the
6u cut (2026-12-21): threshold_ps 375 / 495 / 285, threshold_max_ps 395 / 535 / 305, power_uw 7.26 / 6.42 /
8.15. The cell's gates then loaded each of up and dn with about 8.5 um of gate (8-9 fF beside the pump's 30);
one 1u/0.5u inverter now takes each input and a 2u/1u one makes the true copy for the gates (same scratch
thresholds), and the bench (build/signoff/logic-lockdisc-{tt,ss,ff}) reads threshold_ps 375 / 505 / 285,
threshold_max_ps 405 / 545 / 305, power_uw 13.14 / 11.56 / 15.21. Left: the spread ss/ff is 1.77 (RC alone
1.49), so ff sits 25 ps above the row's 260 and 49 ps above the DTC-off residual's 236 ps (205 + 31); the
model's widest up XOR dn in 100 us of DTC-off lock was 221 ps (logic bench, which holds lock with the threshold
at 285 ps and reads the railed cases with it at 545). A bias-current ramp from the bias block would track the
gates less; the bias block is not this cell's.
