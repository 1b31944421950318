# 82 The 50 ps step response would not settle within 10 % when read on fb - ref

**Seen.** Scratch settle runs at tt (2026-12-20), dsm built with CARRY_LATENCY 2 (docs/notes/80), step at
the end of the lock window:
- read as loop.py reads it, on fb - ref at each reference edge, the response never stayed within 45-55 ps:
  fb - ref carries the DTC's residual (today's block: gain -7 % at tt), 12 ps rms about its mean, cycle by
  cycle;
- read on the oscillator's phase against an ideal clock at the FCW's exact frequency it rose to 63 ps at
  240 ns and then sat at 54-55.7 ps up to 950 ns after the step: still outside 10 %.
A second run of the same deck without the step ("plain", 2.606 us) showed why: the oscillator's phase
against the FCW's clock drifts by about +3.5 ps a microsecond, with wander of +-1.5 ps, before and after the
step alike; that drift is the window's mean frequency error (-10 kHz is +4.1 ps a microsecond). The stepped
run less the plain run (the ten-cycle runs' method) gave a peak of 62.2 ps and 50-53 ps after 400 ns.

**Cause.** The lock window's frequency error (what freq_error_khz measures) is a slow phase drift of the
oscillator, from the DTC's residual whose mean moves slowly with the accumulator's pattern (at frac 0.417,
near 5/12, the pattern's offset creeps), and the loop follows it. Read against the FCW's clock, that drift
adds to the response; the fb edges add the residual itself.

**Fix.** benches/settle.py reads the response on the oscillator's phase (from its edges, free of the DTC's
residual) against an ideal clock at the lock window's own mean frequency, 0 at the mean of the last 100 ns
before the step. Same run (tt): peak 61.2 ps at 240 ns, 10 % settling at 370 ns, 50-52 ps after 450 ns,
within 1-2 ps of the difference against the plain run at no extra run. The plain run is not part of the
settle run: it would double the run's cost (about 21 minutes at tt), past its 15.
