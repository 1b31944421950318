# 28 - The p-capture latch flipped a held p at ff once the reset was added to it

**Seen.** `signoff sim signoff/mango.toml mmd --corner ff` with the first cut of note 26's fix (a switch, gate
rstb, in series with the capture latch's hold device, and a device beside its sample device, gate rst, both
8 um): the bench stopped, "carry latency: no latency fits every dsm run". In the dsm run at Nint 23 with fb
0.5 ns after div_rt (p 7 and 8 alternating, every bit toggling) the periods went 24, 23, 16, 23, 16 ...: each
8 counted as 0, cell 4 reading p3 = 0. tt and ss passed (restart_skew_ps 3.15 and 6.83, moduli 16, L = 2).

**Cause.** Traced in a scratch copy of that run with cell 4's capture nodes saved (2026-12-20, /tmp/restart):
p3 had been captured right, and it was lost in the hold, 0.8 ns after the next edge, when the dsm changed p
again while cell 4's modout was still high. The latch's sample devices were an NMOS on p and a PMOS on p; in
hold their common node ls floats, and when p fell the PMOS (gate at 0 V) tied ls (0.60-0.76 V) to the high output
plp (1.20 V): plp fell to 1.03 V and pln rose to 0.99 V, the held difference went from 0.38 to 0.04 V and the
latch settled the wrong way. The first cut made it worse in two ways: the added device's drain on ls, and the
series switch, which lowered the tail node by about 20 mV so that the sample side, its gate at modoutn's low
level (0.76-0.87 V at ff, where the swing is 0.4 V), conducted more in hold (its Vgs 0.40 V against 0.37 V
before). The latch of note 22 itself had little margin: with 10 fF more on ls it held, with 20 fF more it lost p
at ff; the first cut with a 32 um series switch and a 2 um side device held at 5 fF more and failed at 10.

**Fix.** blocks/div23.sp: the sample pair is two NMOS, on p and on pb (pb from a small inverter a cell), so the
device that a p change turns on has its source near its gate less Vth and takes little charge from the held
output; the reset forces the latch to p from outside, through two NMOS stacks on plp and pln (gates rst and pb,
rst and p), and nothing is added to the sample or hold paths. Scratch runs of the same ff deck: the periods
right with ls as drawn and with 20, 30 and 60 fF more; the sample device's current in hold 1.2 uA median
(29 uA at the 99th percentile) against 2.2 uA (68 uA) in note 22's latch. Rerun of the bench at the three corners:
note 27's table.
