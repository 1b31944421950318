# 96 - The ten-cycle drop is 1.5 times the plan's figure

**Seen.** `mango_model --char model/tests/standin step --channel 2441.7` (stand-in characterisation, band 8,
pump code 5, 296 uA, Kvco 85 MHz/V at the lock point): the planted 100 ps error reads 100.0, 99.1, 96.6,
92.8, 88.0, 82.6, 76.7, 70.6, 64.3, 58.1 ps over cycles 1-10, diff_drop_ps = 41.9, so correction_pct (cycles
8-10 against 1-3) would read 34.7 %. The plan (architecture.md, "The loop in sign-off") expects 14, 28 and 43 ps
at 0.5, 1 and 1.6 times the loop gain and "about 23 %" from a correct loop. The same run with the pump
currents of cp.csv scaled by 0.5 and 1.6 gives 22.0 and 63.2 ps: the model stands 1.5 times above the plan at
every gain.

**Cause.** Not in the model, as far as checked: a scratch script (2026-12-20, /tmp, numpy) integrating the
same filter (R1 7.98 kOhm, C1 79.7 pF, C2 3.32 pF, R3 5.75 kOhm, C3 + varactors 1.11 pF) and VCO phase by
explicit 1 ps steps, with the charge Icp x error put on vctrl 1.52 ns after each reference edge, gives 100.0,
99.05, 96.51, 92.66, 87.84, 82.36, 76.44, 70.27, 64.01, 57.79 ps (drop 42.2 ps), within 0.4 ps of the model.
A back-of-envelope check agrees: one 100 ps pulse of 296 uA puts 8.9 mV on C2, which relaxes into C1 with
R1 C2 C1/(C1 + C2) = 25 ns and so advances the divider by about 7.6 ps over the next cycles. The plan's figures
came from a calculation not in the repository.

**Fix.** None in the model. The plan's figures (14/28/43 ps, about 23 %) are reported to the lead for a recheck;
the loop bench's step_error_pct compares the model with the transistor deck, not with the plan, so the row is
not moved by this. Rerun on tests/cases/tt (the tt run of characterise.py, commit 929f590; mango_ctrl with its
pump table from that folder, band 8, code 5): 100.0, 99.2, 96.9, 93.5, 89.1, 84.0, 78.6, 72.8, 67.0, 61.1 ps,
diff_drop_ps = 38.9: still 1.4 times the plan's 28 ps.
