# 85 The settle run's step response drifted out of its 10 % band after the step

**Seen.** `signoff sim signoff/mango.toml loop --corner tt --samples 0` (2026-12-20, after the carry-latency fix of
note 80 in the settle run; the third-cut DTC, gain -7 %): the bench stopped with "the step response did not stay
within 10 % for the last 100 ns of the run". The response read on the oscillator's phase (note 82) rose to 57.7 ps
at 250 ns and then sank through 50 ps to 45-46 ps by 1 us after the step: 0.5 ps every 100 ns.

**Cause.** The same wander as note 82: the DTC's residual moves the oscillator's phase by a few ps a microsecond,
and the loop follows it, before the step and after it alike. A mean frequency over the window before the step
takes out only its part there; after the step the wander goes on in another direction and reads as the response.

**Fix.** benches/settle.py runs the deck twice side by side, one thread each (the wall time of one run): with the
step and without it, alike up to the step (the same deck, the same time steps). The response is the stepped run's
oscillator delay less the plain run's, at each reference instant: the wander is in both and cancels, as the
ten-cycle runs cancel the start's frequency offset by their difference (DR-14). The model's step task reads its
response the same way on its own (deterministic) loop.
