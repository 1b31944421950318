# 47 - pfdcp: the pump's DC deck stopped at ff on a singular matrix once the fourth tap was in

**Seen.** `signoff sim signoff/mango.toml pfdcp --corner ff`, the pump with the fourth hold tap (six devices on
hold2, all off in that deck): "bench error: ngspice icp: exit 0; Warning: singular matrix: check node
n.xb.xm2.nsg13_lv_nmos#GP". ngspice went on to gmin stepping and printed the same figures as before
(r1 7080.89 Ohm, iu_mid 355.961 uA), but the bench takes any singular matrix in a log as a failed run.
tt and ss ran clean.

**Cause.** The operating point's first Newton step from all-zero node voltages: the bias block's OTA loop
(its input pair XM1/XM2 with no current yet) is where the matrix first goes singular, and which path the
iteration takes moves with any change to the netlist, here six more devices hanging on vctrl.

**Fix.** The pump's DC decks (icp, hold) start the bias loop near its point: `.nodeset v(xb.r) v(xb.vref)` at
0.4 VDD, the reference the OTA regulates to. The same ff deck with it (scratch /tmp/char/icpff) converges
directly to the same figures; `.options noopiter` did too but skips the direct attempt for every op. After:
pfdcp at tt, ss and ff with the same pump figures as before the tap, ref_spur_dbc 0.07 dB lower at each
corner (-67.77 / -68.86 / -69.31 dBc: the off tap's resistors add a little capacitance on vctrl).
