# 23 - E met the divider edge one cycle before the count it corrects: the latency was counted two ways (DR-13)

**Seen.** First whole transistor loop (docs/notes/07, tt, 2441.7 MHz, frac 0.417): fb - ref on two
branches near +0.42 T and -0.58 T, 195 ps rms. A first-order accumulator whose E meets the edge one carry
away leaves (c - frac) T at each edge: +0.42 T without a carry, -0.58 T with one, sqrt(0.417 x 0.583) T =
202 ps rms at T = 409 ps.

Traced in the whole transistor deck (scratch runs of 2026-12-20: blocks/mango.sp and blocks/mmd.sp with the
kit's cells and the dsm in d_cosim, built as benches/tencycle.py builds it; tt, band 9, vtune 0.522 V, pump
held off so that the oscillator runs free; p, e, div_rt, fb, the tank, every cell's modout and captured p
saved; dsm built with CARRY_LATENCY 1 and with 2):
- every divider period, counted in tank periods between div_rt edges, is 16 + p with p set on the fb edge
  of divider edge k and the period ending at edge k + 2: 10 of 10 periods right in a 150 ns run, 8 of 11
  wrong if counted at k + 1 (both builds: p does not depend on the parameter);
- each cell's modout rises, and its p-capture latch closes, 0.14 ns (cell 1) to 1.1 ns (cell 4) before the
  div_rt edge, for the period after it; the dsm changes p 1.8-2.3 ns after the edge (fb 1.5-1.9 ns after
  div_rt, plus 0.33 ns);
- with CARRY_LATENCY 1 the code at edge k + 1 is ~acc of fb edge k, one carry ahead of the count that edge
  k + 1 ends: free-running fb less k x 10 ns: 0, -47, -70, -471, -88, -479 ps (90 ns run, 144 ps rms about a
  quadratic in time: the two branches, one VCO period apart).
- the ten-cycle runs (benches/tencycle.py, tt, same start, counts held to latency 2): with the dsm built at 1,
  the plain run's fb - ref reads -14, -404, -8, -386, +3, -2, -394, +5, -376, +19 ps, dtc_residual_ps = 190
  (the first loop's 195 ps); built at 2 (`signoff sim` with a temporary tencycle bench), 11.7 ps, and 3.4 ps
  once a term in E is fitted beside the quadratic (the DTC's gain error, -10 % in that fit; note 25).
  count_errors = 0 in both: the counts follow p, which the parameter does not touch.

**Cause.** Two definitions of one number. rtl/mango_dsm.sv counts CARRY_LATENCY from the divider edge: the
carry computed after edge k lengthens the period that ends at edge k + L, and E passes L - 1 registers more
than the carry. The mmd bench counted carry_latency_cycles from the period in which p was set (0 = the
running period, 1 = the next) and printed 1, the period that ends at edge k + 2. The row and the loop
deck copied the 1 into the dsm, which put E on edge k + 1. The 2/3 chain reads p in the modout window at the
end of a cycle for the cycle after it, so with the capture latches (note 22) the chain's latency from the
edge is 2 wherever the dsm changes p inside the window.

**Fix.** One definition, the dsm's, everywhere. benches/mmd.py measures L so, from the periods that the dsm's
own p makes: the dsm in d_cosim clocked on fb, through its bridges, with fb as div_rt delayed by an ideal line
at both ends of the DTC's range (0.5 and 3.0 ns: D0 1.0-2.1 ns over the corners and the redesign, plus the 0.2
ns from div_rt to the DTC's first ck_vco edge, less a period at code 255), at the loop's FCW (p 8/9) and at
Nint 23, frac 1/2 (p 7/8, every bit toggling). rtl/mango_dsm.sv's default is 2. `signoff sim
signoff/mango.toml mmd --corner tt` (and ss, ff): carry_latency_cycles = 2 in all four dsm runs, switched_ok =
1, moduli_ok = 16, restart_skew_ps = 2.50 (3.55, 1.52). The bench's zero-delay chain model, which places the
PWL p changes of the switched and moduli runs, now has the capture latches too: without them it read p3 late,
drifted from the transistors by a period and put an 8-to-7 change inside a capture (a period of 16).

Margin. The same runs' modout rises give the window in which p may change and still count at k + 2: from 0.14
ns before the div_rt edge to 8.31 ns after it at tt (8.48 ns at ff; moduli 23-25; 23 T less cell 4's 1.1 ns at
the top), so fb may come from div_rt itself to about 7.9 ns after it. Checked at tt with the bench's dsm decks
and the line set longer (scratch, 2026-12-20): fb 7.5 and 7.9 ns after div_rt held L = 2 at Nint 23 and 24; at
8.3 ns Nint 23 gave periods of 16 (a 7-to-8 change: p3 read old, p2-p0 new), Nint 24 (only p0 toggles) still
held. E changes 0.33 ns after fb and must stand before the next conversion's phase 1 (about 9 ns): not the
binding side. The DTC puts fb 0.6-2.3 ns after div_rt over the redesign's D0 range (1.0-2.1 ns): 5.6 ns of
margin on the late side, and fb cannot come before div_rt.

Still to follow, in files this part does not own: the row mmd_carry_latency in signoff/mango.toml (1 -> 2,
its about text), CARRY_LATENCY in benches/loop.py (1 -> 2), rtl/mango_ctrl.sv's default and the interface
sheet, the model's reading of carry_latency_cycles (periods ending at edge k + L), README's table.
