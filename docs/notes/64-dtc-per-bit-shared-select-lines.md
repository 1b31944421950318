# 64 DTC fourth cut: per-bit slaves on shared select lines timed themselves by how many bits fired

**Seen.** Scratch decks at ss (/tmp/dtc, 2026-12-20; deck written by a scratch copy of the bench with the
header of `signoff sim signoff/mango.toml dtc --corner ss`; 14 codes after 4 warm-up conversions). Each bit
had its own slave flop on the shared clock ckb; its data came from a transmission-gate mux on two shared
master outputs, m1 (before t1) and m2 (before t2). The crossing of bit 0's steering lines at t1 moved with the
code: 256.0 ps after t1 for code 1, 259.9 for 85, 291.1 for 127, 300.4 for 255, about 3 ps for every bit that
fired with it. At t2 it moved the same way. A static AND-OR mux in place of the gates cut the spread to 7 ps.

**Cause.** Two couplings through shared nets. A slave that fires pulls its data node down through the data
device's gate capacitance; through the mux that charge reaches the shared m1 or m2, so every other slave on
that line discharges more slowly in proportion to the number that fire. And at ss the shared masters' output
reached the slaves only 0-50 ps before the clock edge, so the slaves fired on the data's arrival, which
itself moved with the load on m1/m2.

**Fix.** A master for each bit: its pull-down takes q0 with E[n] or q1 with not E[n], so its output node
is local and settles 100-170 ps before the slave's edge at ss; the only shared timing node is the slaves'
clock ckb, made strong (NOR with 12u series PMOS, 6u NMOS) so that the gate charge of the slaves that fire
moves it little. The same scratch deck then gave line timing within +-0.2 LSB at ss, tt and ff (20 codes).
