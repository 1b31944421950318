# 66 DTC fourth cut: without a working cascode the cell nodes kicked the sources' shared gate

**Seen.** Scratch decks at tt and ss (/tmp/dtc, 2026-12-20; 20 codes as in note 65). With the source's drain
on the switch node y (no cascode), and with a weak cascode whose gate is at vss (0.4u/1.5u), the ramp's own
crossing of 0.3 V (before the comparator acts) bowed by +-0.5 to +-0.7 LSB. Replacing the sources by ideal
currents removed the bow (+-0.2 LSB); keeping the sources but driving their gates from an ideal copy of
vbp removed it too.

**Cause.** An on cell's node y rises with the ramp (dy/dr ~0.05). Through the source's gate-drain
capacitance the E cells on in phase 1 move the gate line vbp shared by all 256 sources, in proportion to
E*V(E); vbp recovers in hundreds of ns (its diode sees ~40 pF of gates), so the change holds through the
conversion and bends the curve. The weak cascode put the source's drain at 0.89 V at ss, 0.25 V from vdd:
the source left saturation and its output conductance gave 0.2 % of current change per 0.2 V of ramp.

**Fix.** Cascode 0.6u/1u with its gate at vss: the source's drain sits near 0.8 V (0.34 V across the source
at ss) and barely moves with y. Same decks: +-0.3 LSB at tt with the bow gone.
