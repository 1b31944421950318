# 142 The settle run's start-up run is not merged into the main run (open)

**Seen.** DR-25 asks for the start-up run (225 ns with the pump held off, to find the fb edge that the
reference is laid on) to be merged into the main run, the reference laid from fb's own edge in the deck.
Scratch decks under /tmp/lead/alter (ngspice 45, 2026-12-21): a `.control` script stops the transient at
the first fb rise after 50 ns (`stop when time > ...`, then `stop when v(fb) < ...` and `stop when v(fb) >
...`), reads the edge by interpolating its last two points, alters the reference source and resumes.
- A pulse source (or a PWL with `td`) altered once from a start at 1 s: its first edge lands 10 ns + 15 ps
  after the fb edge, as laid (10.0150 ns).
- The phase step laid by a second alter of the same pulse source 200 ps later, or by a second source through
  an ideal 200 ps line selected by a B-source, or inside the PWL itself: the stepped edge reads 217.7 ps late
  instead of 200. The deck's time points around it (100 ps apart, the step cap) show no breakpoint at the new
  corners: the source's ramp is integrated across one step.

**Cause.** After an `alter` during a paused transient, ngspice does not register breakpoints at the source's
new corners until the simulator next lands on a breakpoint of that source; a 30 ps reference edge between
two 100-200 ps steps moves by tens of picoseconds. A step that large is a 9 % error in the step itself.

**Fix (not made).** The separate start-up run stays (225 ns of 2.75 us simulated a corner, about 8 % of the
settle run's time). A merged run needs the reference's corners as breakpoints after the alter, for instance
the step cap lowered near each reference edge, which is not available from the control language; listed in
signoff/pending (ci-time) with this note.
