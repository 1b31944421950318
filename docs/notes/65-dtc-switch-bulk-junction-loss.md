# 65 DTC fourth cut: steering pair with its bulk at the cell node lost phase-1 charge to the dump

**Seen.** Scratch decks at tt and ff (/tmp/dtc, 2026-12-20; 20 codes, 14 VCO periods a conversion, bias block
for iref, 10 ps time-step limit). The delay minus the charge-weighted mean of the measured line crossings
(what the ramp and comparator add to the ideal timing) bowed by +-0.7 LSB: +0.84 at code 127, -0.68 at 0,
-0.65 at 255, a shape close to E*(256 - E).

**Cause.** The ramp switch of each cell had its n-well tied to the cell node y, to keep its Vsg low. The drain
junction of a switch that is off (E[n] = 0 in phase 1) then sits between the ramp and a node held by the dump
switch: as the ramp rises by V(E) in phase 1, (256 - E) such junctions pass Cj*V(E) each to the dump, charge
the ramp never gets back. The loss grows as (256 - E)*E.

**Fix.** Both switches of the pair have their bulk at vdd. The junction is then a fixed part of the ramp
capacitance whatever the state of the cell. The body effect raises y to ~0.64 V at ss, which the cascode
below still clears. Same decks after the change: that part within +-0.24 LSB at tt, +-0.2 at ff.
