# 81 The settle deck's rate, and its step cap

**Seen.** DR-17 asks for the deck's rate on a 100 ns run before the run's length is set. Scratch runs of the
settle deck at tt (benches/settle.py's deck, 2026-12-20, this machine with the other parts' runs beside it,
load 5-7 on 8 cores; one thread a run):
- start-up run, pump held off, 105 ns: 19-27 s, 235-335 ns of simulated time a minute;
- the deck with the loop running, 100 ns after the reference's start (a 205 ns run less its start-up):
  23.5 s for the 100 ns, about 255 ns a minute, with the step cap at 50 ps (the dtc bench's);
- the whole main run, 2.306 us: 515 s (269 ns a minute) and 628 s (220 ns a minute) at the 50 ps cap.
A profile of the last (80,725 time points, 313,786 Newton iterations, 3.9 a point, about 2 ms an iteration
for the ~230 PSP devices) counted 350 time points a reference period, of which 20 a nanosecond all through
the 7 quiet nanoseconds: the 50 ps cap, not the circuit, set them.

**Cause.** The cap came from the dtc bench, where it keeps the ramp's steps short. In this deck the oscillator's
edges are time points anyway (every ~205 ps: XSPICE puts a time point at each event), and the DTC's, PFD's
and pump's edges cut the steps where they switch.

**Fix.** The step cap is 200 ps (reltol stays at the dtc bench's 1e-3; reltol 2e-3 ran 1.2x faster again but
moved single fb edges by up to 7 ps). On a 406 ns run from the reference's start: 10,384 points against 13,920
and 72 s against 105 s of analysis (328 ns a minute against 232); fb - ref moved by 1-3 ps cycle by cycle
against the 50 ps cap, the DTC's own accuracy level. The run's length is then a 105 ns start-up run and a
2.61 us main run (reference start ~0.1 us, 0.5 us of acquisition, the 1 us window, 1 us of response).
Measured with the final deck (fb retimed, docs/notes/84), `signoff sim signoff/mango.toml settle` with the
temporary test bench, 2026-12-20: tt start-up 491 ns a minute, main run 432 s (362 ns a minute), settle run
7.4 minutes; ff 407 / 355 ns a minute, 7.6 minutes; inside the 15 minutes a corner of DR-17 with about a
factor 2 for a busier machine (the 50 ps cap's 220 ns a minute would still give 12.6 minutes). The whole
transistor deck runs 17-19 ns a minute (docs/notes/06): the settle deck is about 20 times faster.
The acquisition before the window (0.5 us from the reference's start) is enough: in those runs the mean
frequency error over 100 ns bins was +311/-51/+674 kHz at 0.2-0.3 us (tt/ss/ff) and stayed within +-51 kHz
from the window's opening (~0.6 us) to the step.
