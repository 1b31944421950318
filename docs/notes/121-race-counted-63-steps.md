# 121 - A race's 64 cycles held 63 steps of the accumulator

**Seen.** Counting a race's cycles for note 120: cycle 1 counts the p standing at the release (the accumulator
cleared in search mode: no carry) and cycles 2-64 the carries of the dsm's steps on fb0 .. fb62 (L = 2); the
first-cycle trim's logic at L = 1 had done the same (cycle 1 the release's p, then steps 1-63). The race's 64
cycles thus held floor(63 frac / 2^16) carries, not the floor(64 frac / 2^16) that docs/logic.md's race
arithmetic took: up to two short of the mean 64 frac / 2^16, the threshold up to 0.13 % below the target, against
the 0 to -0.064 % written. At 2490 MHz (frac 58982): 56 carries against 57.6, -0.10 %.

**Cause.** One step of the accumulator a cycle, but the first cycle's count is fixed before the dsm's first
clock (fb0), so one step goes uncounted.

**Fix.** rtl/mango_dsm.sv: after a search-mode restart, fb0 takes the first two steps at once when
CARRY_LATENCY >= 2 (acc = 2 frac from 0: carry 0 or 1, that of step 2; step 1's carry is 0 from acc = 0 and is the
one the release's p holds); L = 1 counts fb0's p in cycle 1 and takes one step. The race's cycles then hold one
step each, 64 in all: floor(64 frac / 2^16) carries. tb_mango_dsm checks the count for each latency at frac 27328
and 58982 (`make -C tb`: 26, 26, 26 and 57, 57, 56 at L = 1, 2, 3; L = 3 would count the release's p in cycles 1
and 2, a step short, written in the module); the logic bench checks every race cycle against it. Presetting the
accumulator to one half at a restart would centre the quantisation (0.5 step either way); not done, as it moves
every race's carry pattern away from the cleared accumulator's.
