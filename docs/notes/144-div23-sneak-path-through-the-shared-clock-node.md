# 144 - Cell 4's held modout at ff 125 C 1.14 V drains through the shared clock node, not the clock device

**Seen.** 2026-12-21. Probe deck: the mmd bench's restart deck at the crossing (header and cells of
build/signoff/divider-mmd-ffhot-ic0, note 143's `.ic`), 60 ns, with 0 V sources in series with cell 4's XMCA,
XMCB, XA3H and XH3N (/tmp/divider/probe, scratch copies of the cells; the same deck with `.temp 27`). In the first
phase b after the first release (3.84-5.56 ns) cell 4's modout fell from +0.41 to -0.06 V at 125 C, and held
(+0.39 to +0.30 V) at 27 C, as note 112 saw.
- The clock device that should be off (XMCA, gate at cell 3's low level 0.76-0.79 V, tail node 0.45 V) carried
  5.8-10 % of the tail over phase b at 125 C against 1.9-2.6 % at 27 C: note 112's suspicion, but not the
  current that flips the latch.
- L3's sample device XA3H (gate on = 1.13 V, drain modoutp) carried 35 uA rising to 108 uA through that phase at
  125 C (15-21 uA at 27 C), more than XMCA's 23-98 uA: xa, at 0.67-0.73 V, was fed from modoutp and drained into
  L2's low output op (0.66-0.69 V) through L2's hold device XH2N (gate on, working source and drain swapped).
- Changes that lower the clock device's current did not keep the held 1 (same deck, 125 C, modout in that
  phase): cell 3's L2 loads for a 0.6 V swing (the clock into cell 4 0.04 V lower): +0.41 to +0.04 V, off side
  2.2 %; 0.7 V: +0.07 V; cell 4 at half its current (k 22 to 11, swing kept): off side 1.5 %, +0.08 V. A clock
  pair twice as long and wide in cell 4 made it worse (cell 3's outputs slowed, off side 20 %).

**Cause.** A path between two latches of one cell that no clock device interrupts. With one node xa for all four
latches, in each phase b with Q2 = 0 (on high) two devices with their gate at on join L3's held output modoutp
to L2's low output op: XA3H (modoutp to xa) and XH2N (xa to op). The path's drive is the swing itself, 0.4 V of
Vgs on devices whose sources sit at 0.7 V; at ff 125 C the threshold is low enough for tens of uA, which pull
modoutp down by I R; the hold pair shares xb with branches whose gates stand at full level, so it likely
loses its share of the current as its gate falls (reasoned, not probed). In cell 4 the phase lasts 1.7 ns or
more, enough to flip it. The same node joins the held outputs of L1 and L4 to the low side of any latch with a high gate on xa (or xb in phase a); the clock
device's own leak only adds to it. Note 21's fix (a tail node high enough that the off device is cut off)
treats the clock device alone.

**Fix.** Take the latch whose hold was lost off the shared node: note 145 (each latch its own clock pair) and
note 146 (the cut kept).
