# 48 - characterise: a vtune staircase of 6 ns levels lags the static tuning curve by up to 2 MHz

**Seen.** Scratch runs of the characterisation's oscillator deck (benches/vco.py's deck, band 8, tt,
/tmp/char/dev): vtune as a staircase 0.15-0.85 VDD in 0.1 VDD steps of 6 ns (vco.py's timing) against one
run per level, each held from its DC point. Staircase, MHz at 0.25 ... 0.75 VDD: 2406.8, 2416.1, 2426.3,
2436.4, 2445.9; one run a level: 2407.6, 2417.6, 2428.2, 2438.4, 2447.7, so the staircase reads 0.8-1.9 MHz
low, more the more steps it has taken. Starting the staircase at 0.45 VDD instead gave 2428.2 MHz there
(no lag) and 2433.2 against 2433.4 MHz one step later: each 0.05 VDD step leaves about 4 % of its
frequency step behind 2-6 ns after it. Held at 0.5 VDD for 54 ns the frequency moves only 0.2 MHz.

**Cause.** The second varactor pair (XVB1/XVB2 in blocks/vco.sp) has its gates on ga/gb, AC-coupled to the
tank by XCB (1.35 pF) and biased to vb through XRB (rppd 0.5 x 40 um, about 21 kOhm): about 35 ns. A vtune
step couples into ga/gb through the varactors themselves, so the pair's gate-to-vtune voltage moves less than
vtune until ga/gb relax back to vb. Six-nanosecond levels add each step's residue to the last.

**Fix.** The characterisation measures each vtune level in a run of its own that starts from the DC point
(12 ns: start-up, then 7.5-12 ns measured, as the vco bench's first level): the static curve, which the
model integrates. 128 runs of 3 s at tt, 3.2 minutes on two processes. Not mine to change, reported to the
lead: the vco bench (staircase, 6 ns levels: its band tops and overlaps read up to 1.5 MHz low, on the safe
side; Kvco between levels 2 and 4 is little affected), pfdcp's Kvco deck (measured 2.5-7.5 ns after its
step: 82.3 MHz/V on band 8 at tt; the same deck with its upper level held from DC, scratch /tmp/char/kv: 84.3
MHz/V static; for the 100 MHz reference spur the fast-move gain is the one that counts, so its figure stands) and loop.py's oscillator deck (3 ns after each
step). For the loop the pair gives a pole-zero doublet near 4.5 MHz: the oscillator's gain to fast vtune
moves is about 4 % below the static one, which at the 1.25 MHz crossover is 0.3 % of gain and under 1
degree of phase.
