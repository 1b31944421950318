# 25 - First ten-cycle runs: correction 72 % against the plan's 23 % (the pump in the deck); the DTC at ss

**Seen.** `signoff sim signoff/mango.toml tencycle --corner tt` (a temporary bench in the work tree running
benches/tencycle.py alone; 2026-12-20; start from the oscillator's characterisation, band 9): count_errors 0,
correction_pct 72.2, diff_drop_ps 84.7, dtc_residual_ps 11.7, power_mw 29.6. The planted error left at
edges 1-10: 100.0, 97.9, 92.6, 84.4, 74.6, 63.0, 51.1, 38.7, 26.8, 15.3 ps. The plain run's fb - ref went
from -14 to -77 ps over the ten edges, and its oscillator ran 1.45 MHz above the FCW's on average although the
start-up runs had set it on the FCW: vtune rose 30 mV once the pump ran.

**What the loop should read.** A linear model of the sampled loop at the design's values (Icp 300 uA,
blocks/lf.sp, Kvco 82 MHz/V, the pulse charge Icp (fb - ref) into the filter each cycle; scratch script)
gives 35 % and 42 ps; 2.0 and 3.0 times its gain give 65 % and 90 %. The runs read like about 2.2 times the
gain. The plan's 23 % (28 ps) is below this model at the design values too: the model part's step case
(DR-15) sets the comparison.

**Cause (found in part).** The oscillator is not it: the runs' own vtune and frequency differences give
85-88 MHz/V. The pump is: by charge on the filter's capacitors between cycles (scratch pair with vctrl, n1,
up and dn saved), the deck's pfd and cp put +60 fC into the filter each cycle at fb - ref = -10 ps and about
-1 fC at -105 ps: 0.63 fC per ps of phase (2.1 times Icp) and an offset worth 200 ps of Icp. The same pfd,
cp and lf alone (scratch decks, ideal 30 ps edges on ref and fb, vctrl held or the real filter) give 0.32 fC/ps
and +20 fC; 10 fF on upb and dnb, as mango.sp has, moves them to 0.38 fC/ps and +13 fC; a 200 ps rise on fb
raises the offset (+36 fC at 0 ps) but not the slope. In the deck fb rises slowly near the top (0.51 to
1.07 V in 150 ps, the comparator's output), and both pulses sit near their 176-201 ps minimum: the plain
run's up pulse was 236-266 ps with fb 10-20 ps ahead of ref, the late run's dn 224-272 ps and up 176-185 ps,
so dn - up moved 137 ps for the reference's 100. The pump's charge is a steep function of width near its
minimum pulse, and of the edges that drive its switches.

**Fix (open; not this part's blocks).** The pfd and cp (their owners) to be measured with the deck's own fb
edge and loads, and the on-time lengthened until the charge is linear in width there; the DTC's output
stage (its owner) to give fb a fast edge. The ten-cycle start then needs the lock's phase offset
(start["phase_offset_s"], from the settle run, which has the same pfd and cp), or the plain run drifts toward
it as here: a smooth drift, which the quadratic fit mostly takes (3.4 ps left with the DTC's gain term fitted).

**The other corners.** The same temporary bench, same day:

| corner | count_errors | correction_pct | diff_drop_ps | dtc_residual_ps | power_mw | pair wall | bench wall |
|---|---|---|---|---|---|---|---|
| tt (band 9) | 0 | 72.2 | 84.7 | 11.7 | 29.6 | 325 s | 8.8 min |
| ss (band 12) | 0 | 42.0 | 48.0 | 93.8 | 23.3 | 219 s | 5.9 min |
| ff (band 5) | 0 | 69.7 | 81.2 | 8.8 | 37.2 | 271 s | 6.5 min |

(bench wall: the oscillator's characterisation, the start-up runs and the pair, under the machine's other
load.) At ss the DTC barely follows its code in the deck: fb - div_rt runs 2017-2087 ps for E from 20 to
234, about -0.2 ps per LSB against T/256 = 1.6 ps: a term in E fitted beside the quadratic says 84 % of
the fractional sawtooth is left (7.2 ps rms remains about that fit). Its delay also rose 37 ps between the
first two conversions, both at code 255, and drifted up for about eight more. The dtc
bench read -20 % at ss with its own clock and a held div_rt (docs/notes/63); the redesigned DTC is to be
checked in this deck at ss. The divider counted right at every corner.

**Fixed (the pfd's second cut, docs/notes/100-101).** The excess was the pfd's: its later pulse was cut short by
slow edges near the reset, and the pulse that started first ended later, so up - dn moved 1.36 ps for each ps
of phase near balance. With buffered inputs, a symmetric reset and one end signal the pump's charge slope is
1.04 / 0.98 / 1.06 of Icp at tt / ss / ff (pfdcp's pump_gain_ratio). The loop bench at tt on that pfd and the
third-cut DTC (`signoff sim signoff/mango.toml loop --corner tt`, commit 3bf429e, 2026-12-20): correction_pct
30.85, diff_drop_ps 37.5 against the model's 38.9, settle-run step peak 59.3 ps at 430 ns against 58.4 at
450 ns, step_error_pct 5.3.
