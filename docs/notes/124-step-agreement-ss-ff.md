# 124 - step_agreement misses at ss and ff (open)

**Seen.** CI of f45ffa4 (clean clone, 2026-12-21), loop bench, model against transistors:
- tt: peak 59.48 ps at 410 ns against the model's 58.42 at 450; 10 % settling 730 against 790 ns; ten-cycle
  drop 37.59 ps against 38.79. step_error_pct 9.756 (met).
- ss: peak 60.03 at 430 against 58.06 at 350 (18.6 %); settling 780 against 580 ns (25.6 %); drop 32.82 ps
  against 41.56 (26.6 %). step_error_pct 26.63.
- ff: peak 60.47 at 300 against 58.82 at 380 (26.7 %); settling 690 against 690; drop 45.42 against 47.95
  (5.6 %). step_error_pct 26.67.
The same benches on the working tree of the morning (notes 122 and 123; window opening 0.5 us after the
reference) read ff's peak at 340 ns (11.8 %).

**Reading.** At ff the miss is the peak's time alone. The response is flat there: 60.5 ps at 300 ns and 59.9
at 350 ns, so a fraction of a picosecond moves the peak by 50 ns, and the 10 ns grid of reference instants does
the rest. At ss all three measures say the transistor loop is slower than the model by about 20 %: the later
peak, the later settling and the smaller drop on the whole transistor deck. In the settle run the oscillator
is the spline of the same curve the model reads (Kvco 92.72 MHz/V at ss in both), so the difference lies in
the pump, the PFD or the filter as the transistors give them. One part is known: the pump's charge in a pulse
is 0.91-0.97 of its DC current at ss (docs/notes/102), and the model takes the DC current from cp.csv. That
leaves about 15 % unexplained.

**Tried (attempt 1, scratch, not a change to the design).** The pump's mismatch servo (blocks/cp.sp: CE
20 pF, a loop near 1.5 MHz, close to the PLL's 2 MHz) could act on the phase-error pulses as if they were
mismatch, and its effect grows with the PFD's reset overlap (360 ps at ss, 264 at tt, 185 at ff). The settle
run at ss was rerun with CE ten times larger, the corner's netlist patched in a scratch copy (settle.run of
f45ffa4 on the loop bench's ss characterisation of the morning, 2026-12-21, 33.7 minutes, niced beside CI):
- lock -4.8 kHz;
- peak 57.6 ps at 540 ns, 10 % settling 710 ns, still 54.1 ps at 950 ns;
- against the servo as drawn (the same settle.py in CI of f45ffa4): 60.03 ps at 430 ns, settling 780 ns,
  53.0 ps at 950 ns.
The slower servo moved the peak later still (540 ns, against the model's 350) and left the settling at 710 ns
(the model's 580). It did not bring the transistor loop closer to the model, so the servo is not what slows
the ss loop.

**Next.** Put the pump's pulsed charge slope at the lock code into the characterisation and the model, in
place of the DC current. Then look at the filter's elements at 125 C as the transistor lf gives them, against
lf_values.
