# 74 DTC fourth cut with the fb buffer: inl_lsb 0.41 / 0.44 / 0.56 at ss / tt / ff against 0.4

**Seen.** `signoff sim signoff/mango.toml dtc --corner ss --samples 0 --out build/signoff/dtc-ss-b4`
(2026-12-20, commit e3455ee, 987 s wall under a machine load of ~10 on 8 cores): inl_lsb 0.4135, dnl_lsb
0.703, gain_error_pct -0.085, memory_lsb 0.023, window errors -0.32 / -0.66 ps. The worst codes are 192
(-0.41), 128 (-0.40) and 224; the worst steps 191 to 192 (+0.70) and 223 to 224 (+0.59). The same commit at
tt (dtc-tt-b4, 788 s): inl_lsb 0.438, dnl_lsb 0.579, worst codes 247 (+0.44), 152, 192, 34, scattered; at ff
(dtc-ff-b4, 711 s): inl_lsb 0.563, dnl_lsb 0.437, worst codes 150 (+0.56), 149, 43, 30, scattered.

**Cause (from the 256 delays of that run, least squares).** A fit of the delays to a constant, eight bit
weights and a term in E(255 - E) leaves 0.106 LSB rms (0.17 ps), max 0.36 LSB. The two systematic parts:
- bit weights: bit 7 is 0.18 LSB heavy, bit 6 0.05; bits 0-4 each about 0.04-0.05 LSB light. The MSB's
  line drives 128 switches (6u driver) and its edge is the slowest; bit 7 turns on at t1 with the ramp at 0
  and at t2 with the ramp at V(E), so its edge's share of charge is not the same at both ends.
- a bow of -0.18 LSB at mid-code in E(255 - E): the (255 - E) units switched at t2 move their cell node y
  from its dump level to the ramp's level V(E), a charge that grows as E(255 - E) (the same shape as note 65,
  now from the cell node's swing rather than the switch junctions).
The remaining 0.1 LSB rms is at the bench's repeatability (note 70), so an INL of 0.4 is near what the bench
can resolve with a 10 ps step. The same fit at tt: bit 7 +0.10 LSB, bow -0.07 LSB, 0.124 LSB rms left (max
0.34); at ff: weights within +-0.08 LSB, bow +0.14 LSB, 0.166 LSB rms left (max 0.42). At tt and ff the
scatter, not a shape, makes the INL: a random 0.12-0.17 LSB rms over 256 codes reaches 0.4-0.5 LSB. It does
not follow a code's place in its deck (correlation -0.01 / -0.07 / -0.13 at ss / tt / ff), so it is not the
bias drift (the REF codes' 0.18 / 0.28 ps change through the decks at ss / ff).

**Fix.** Open. Not tried in this session (a full ss run costs ~16 minutes): an MSB line driver with edges
matched to the LSBs' (a fan-out-matched chain on bits 6 and 7), and a smaller swing at y (the dump switch's
gate at a level that holds y near the ramp's mid-level instead of at vss + Vsg) for the bow.
