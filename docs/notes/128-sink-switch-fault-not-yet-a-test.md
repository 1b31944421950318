# 128 - The planted fault cp_sink_switches_quarter does not yet test cp_pulse_slope (open)

**Seen.** tests/faults/cp_sink_switches_quarter.patch (the sink's XSD and XSDD at 2.5 um for 10 um) applied
to a scratch copy of the tree (/tmp/pump/copy, 2026-12-21), `signoff sim signoff/mango.toml pfdcp --corner C
--samples 0` there, against the clean tree's runs of note 127:

| figure | tt clean | tt fault | ss clean | ss fault |
|---|---|---|---|---|
| pump_slope_up_25 / dn_25 | 0.9811 / 1.028 | 1.028 / 1.035 | 0.9957 / 1.067 | 1.033 / 1.074 |
| pump_slope_up_50 / dn_50 | 1.019 / 1.019 | 1.04 / 1.023 | 1.063 / 1.062 | 1.04 / 1.068 |
| pump_slope_up_75 / dn_75 | 0.9663 / 0.9349 | 0.9668 / 0.9299 | 0.9976 / 0.987 | 0.9834 / 0.9996 |
| pump_slope_error_pct | 6.507 | 7.015 | 6.653 | 7.382 |
| cp_mismatch_pct | 0.8759 | 0.309 | 0.9159 | 0.4008 |
| pump_gain_ratio | 1.036 | 1.051 | 0.9817 | 1.011 |
| ref_spur_dbc | -94.56 | -92.41 | -96.72 | -86.37 |

The row fails with the fault at tt and ss (ff not run), but it fails on the clean tree too, at every corner.

**Cause.** The fault moves the row's figure by 0.5-0.7 points only. Its largest change is the up side at
0.25 VDD, which the pump's memory pulls down on the clean tree (note 126) and which reads higher with the
fault (0.98 to 1.03 at tt, 1.00 to 1.03 at ss): consistent with less switch capacitance on nd, the node that
carries dmy's step there. The sink's DC current holds through the servo (i_dn_lo 250.4 against 252.5 uA at
ss; cp_mismatch_pct lower). The figure's worst term stays the clean tree's.

**Fix (open).** Kept as the row's fault in signoff/mango.toml, since the row fails with it; it shows nothing
until the pump meets the row. Once it does, rerun this fault at the three corners; if the row then passes
with it, a fault that takes charge from one side in pulses only (for example CD at a quarter of its size,
which quadruples dmy's step) should take its place.
