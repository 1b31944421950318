# 97 - The model puts fb - ref on DR-13's two branches when the chain reads p at the edge

**Seen.** Scratch runs of the model (2026-12-20; a small program on model/src, stand-in characterisation with
an exact DTC, 2441.7 MHz, frac 0.417, 5 us in lock), the dsm (Verilated mango_dsm) and the divider (Mmd) each
at their own carry latency, fb - ref about its mean in 0.1 T bins:
dsm 1 on a chain of 1, or 2 on 2: all within -0.1..+0.1 T (0.45 ps rms);
dsm 2 on a chain of 1: -0.5 T (292 of 500) and +0.5 T (208);
dsm 1 on a chain of 2: +0.4 T (292 of 500) and -0.6 T (208), 202 ps rms.
The first transistor loop (docs/notes/07, DR-13) showed +0.42 T and -0.58 T at this channel.

**Cause.** In the model's terms a chain "of latency 2" counts, in the cycle that starts at divider edge k + 1,
the p that stood at edge k + 1 (set by the dsm on the fb edge after edge k); docs/notes/22's p-capture latch does
exactly that ("every cell reads the p that stood at the edge, and a p change 2.5 ns later waits for the next
cycle"), while the dsm's CARRY_LATENCY is 1 (rtl/mango_dsm.sv: a carry on the fb edge after edge k lengthens the
cycle ending at k + L) and the mmd bench reports 1. Of the two mismatches, only the dsm at 1 on a chain at 2
gives the first loop's pair of branches. Not checked in a transistor run here; DR-13 is the ten-cycle runs'.

**Fix.** None in the model: it takes one measured latency for both, so its loop is right by construction at
whatever the mmd bench reports. `make -C model test` now catches both mismatches (fb - ref over 50 ps rms,
202 ps seen). Reported to the lead for the mmd bench and the dsm's CARRY_LATENCY (the tencycle part's files).
