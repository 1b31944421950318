# 122 - The settle run lost lock at ff: fb's pulse was shorter than the oscillator's period

**Seen.** CI on a clean clone of 637bd20 (2026-12-20), loop bench at ff: the settle run read -26015 kHz over
the lock window and the step response ran away (bench error). Read back from that run's folder
(settle_plain.dat and .vcd, 2026-12-21): fb - ref held -35 to -60 ps until 227.6 ns; from there the
accumulator's e stood at 126 and p at 8 on every later conversion, fb - ref fell 160 ps a reference period,
vtune swung 0.12-0.60 V and the loop cycle-slipped for the rest of the run. The retimed clock s_clk had no
edge after the fb edge at 227.6 ns. The run's own cosim check had passed (0 fb edges without an accumulator
step): it counted accumulator steps on s_clk's edges, so an fb edge that never became an s_clk edge was not
seen.

**Cause.** A bench fault, not the loop's. The settle run's fb enters the co-simulated accumulator through a
d_dff that samples it on the behavioural oscillator's rising edges (docs/notes/84). At ff the DTC's fb pulse
is 340-374 ps wide (tt 474-541, ss 706-781; read from the same runs), shorter than the 409.6 ps period: a
pulse that rose and fell between two rising edges was never sampled. On the chip the logic's clk_fb flops take
fb's edge itself, so a 0.37 ns pulse clocks them.

**Fix.** benches/settle.py: fb's rising edge first sets a d_dff (s_fbq, data high, clocked by fb), which
s_clk clears once it is up; the oscillator-edge retiming then samples s_fbq. s_clk rises on the same
oscillator edge as before whatever fb's width (the behavioural divider check at ff, 3 us, 2026-12-21: the
same s_clk edges and 13 ck_vco falls a divider period as the old deck). The cosim check now also counts fb
edges (the analog crossings) that no s_clk edge follows within 1 ns, in both runs, and fails on one. Reading
the record also showed that XSPICE's d_dff adds its default 1 ns rise and fall delay to the 100 ps clock
delay: the retimed inputs come 1.1 ns after their oscillator edge, not 100 ps as the comment said; the
comment now says so (the accumulator's e is still about 6 ns ahead of the next divider edge).
The loop bench at ff with the fix: see the README's table and docs/notes/123.
