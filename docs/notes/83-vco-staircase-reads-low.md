# 83 The oscillator's staircase characterisation read the band about 1.5 MHz low

**Seen.** Scratch runs at tt (2026-12-20), band 9, on benches/loop.py's oscillator deck (loop.vco_deck:
oscillator, coil, two cmlbuf loads, the tank's wire loads; the first level 30 ns, each later one 22 ns, read
over 40 cycles from 3 ns after its step):
- the 9-level staircase 0.15-0.85 VDD (the settle run's first characterisation) put 2441.70 MHz at vtune
  0.5314 V, and 2442.48 MHz at 0.54 V;
- one run a level, each from its own operating point: 2443.22 MHz at 0.5314 V, 2444.04 MHz at 0.54 V, and
  Kvco 89.3 MHz/V from +-20 mV (the staircase's spline: 89.9 MHz/V);
- a 3-level staircase 20 mV a step: 79.6 MHz/V;
- seven levels all at 0.5314 V: 2443.22, 2443.03, 2442.94, 2442.86, 2442.82, 2442.79, 2442.76 MHz, from 6 to
  140 ns after start.

**Cause.** Varactor group B's gates are AC-coupled (1.36 pF) and fed from vb through 20.6 kOhm (blocks/vco.sp):
a time constant of about 28 ns. A vtune step first moves the gates with it and the frequency settles over
~100 ns; a 22 ns level is read before it has. A rising staircase of equal steps then reads a near-constant
offset (here -1.5 MHz) with about the right slope; short steps read a low slope; the oscillation's own start
drifts 0.5 MHz over the first 140 ns as well.

**Fix.** benches/behav/settle_char.py measures each level in its own run, held four levels (96 ns), and reads
the last. The characterisation's vco_cvar_f is read 80-100 ns after its vtune step, less the same run without
the step. benches/loop.py's characterise_vco (the lead's) and the characterisation bench (the char part's)
measure with the staircase; reported to the lead: its vtune for a channel comes out ~15 mV low at tt, and
Kvco from 0.3/0.5/0.7 VDD steps is read while group B lags.
