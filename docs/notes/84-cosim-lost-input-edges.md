# 84 The co-simulated top lost fb edges that came within a picosecond of an oscillator edge

**Seen.** `signoff sim signoff/mango.toml settle --corner ss` with the temporary test bench (2026-12-20,
d_cosim output delay 1 ps, fb into the cosim through an adc_bridge of 1 ps):
- the bench's divider check (fixed vtune, fb = div_rt + 2 ns, 100 us) failed: mean count 24.2859 against the
  FCW's 24.4170; the carries ran at 0.417 for 30 us, then 0.52, then 0 after 60 us;
- the settle run read -87.3 kHz and its oscillator phase jumped by -270 ps 300 ns after the step, with one
  pair of consecutive carries in the divider's record (impossible at frac 0.417 with a correct accumulator).
In the check's digital record the accumulator's e did not move across 5078 of 10049 fb edges, each of them
0.1 or 1.3 ps after an oscillator edge (at ss, fb = div_rt + 2 ns happens to fall there); the same check at
tt, and at ss with a vtune 12 mV away, passed.

**Cause.** XSPICE d_cosim queues input events and replays them at the end of an accepted step; when an input
makes output, it either posts it at once (the step ends within its delay of the input) or truncates the step
and drops the inputs queued after it, to be delivered again. With a delay of 1 ps, an fb edge within about
a picosecond after an oscillator edge (which changes ck_vco) was lost to the accumulator, whose flops then
missed a clock (its source, src/xspice/icm/digital/d_cosim/cfunc.mod, read for this; the exact path was not
traced). In the loop the fb edge falls anywhere in the ck_vco window, so about one conversion in a hundred
can meet it.

**Fix.** First a d_cosim output delay of 20 ps and fb into it 5 ps after its crossing: the ss check then
passed (mean count 24.416908, +210 Hz) and so did the ss settle run, but the next tt run lost 32 fb edges and
11 oscillator edges, each fb edge 1.5-3.5 ps after an oscillator edge: in lock fb keeps its phase to the
oscillator for many cycles, so a near miss repeats. So the cosim's asynchronous inputs (fb, the dsm's reset,
the divider's restart) now pass through XSPICE d_dff flops clocked by the oscillator's rising edges with a
100 ps clock-to-out: every input event is then 100 ps from the nearest oscillator edge. The accumulator
sees fb 0.1-0.5 ns late and sets e 0.4-0.8 ns after fb, still ~8 ns before the next divider edge; the ck_vco
window closes up to a period later. Each settle run also checks its own digital record after the release
and fails if an edge was lost or mishandled: divider periods other than 16 + p, fb edges without an
accumulator step, ck_vco falls off an oscillator edge (benches/settle.py, cosim_errors: 5078 accumulator
misses in the failed ss check, 32 and 11 in the failed tt run, 0 in the passing runs).
