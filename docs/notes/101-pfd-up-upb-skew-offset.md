# 101 - PFD second cut: up lagged upb by 40 ps; the pump's edge charges left a 54 ps offset

**Seen.** Scratch deck /tmp/pump/q_tt_50_40_n2 (the deck of note 100, tt, 0.5 VDD; 2026-12-20) with the pfd's
second cut drawn with up = !xu through three inverters (2u/1u, 4u/2u, 12u/6u) and upb = xu through two (4u/2u,
12u/6u): slope 324 uA (1.10x), but -17 fC a cycle at fb - ref = 0 with up and dn equally wide (up - dn = +2
ps), so zero charge at +54 ps. upb fell 40 ps before up rose, and rose 42 ps before it fell; dnb fell 37 ps
before dn rose.

**Cause.** The small extra stage on up cost 40 ps, not the 10 ps it was drawn for. While the steering pair's
gates are apart the source's current flows both ways (up's turn-on, dn's turn-off) or neither way (up's
turn-off, dn's turn-on, its drain node swinging and dumped at the next edge): each a fixed charge per edge,
all against up here, so an offset (not slope).

**Fix.** upb's path is an always-on transmission gate and two inverters, up's three inverters: scratch probes
at tt gave upb 10 ps early with the gate at 2u/1u and 17-23 ps late at 1u/0.5u, so 1.6u/0.8u. After
(/tmp/pump/q_tt_50_40_n3c): -0.5 fC at fb - ref = 0, zero at +1.7 ps; ff -3.2 ps (/tmp/pump/q_ff_50_40_n3c).
