# 145 - A clock pair for each latch counted every modulus at ff 125 C 1.14 V and lost the reset

**Seen.** 2026-12-21, scratch cut of blocks/div23.sp (/tmp/divider/probe/div23_split.sp): the one 48 um clock
pair split into four, 12 um each (the same current density and total gate load), each latch's sample and hold
devices on their own pair of nodes xaN, xbN, the tail shared. The bench's PWL decks (benches/mmd.py with the dsm
decks left out and L taken as 2; /tmp/divider/mmd_pwl.py) on the crossing's header (ff, 125 C, 1.14 V, 2.39
GHz), 6.3 min: moduli 16 of 16, switched right (every period 16 + p), power 14.11 mW; but the restarts after a
run counted 12.00 for 24 in their first cycle (4 of 5; the power-up one, started from note 143's `.ic`, counted
24.03): restart spread 5022 ps.

**Cause.** The reset. XRST pulls on to about 0.1 V; L2's hold device on op (gate high) then pulls its own
clock node down with it, and in cells 2-4, whose clocks stand still in phase a during the hold, that node's clock
device is on and takes the tail node down too. With L2 alone on its node, nothing else fed it: the tail node fell
to 0.05 V (cell 4) and 0.11 V (cell 3) in the hold (probe of the restart deck, each cell's Q1-Q4 written), the
off devices of the clock pairs (gate at the previous cell's on, 0.1-0.3 V) conducted, and cells 3 and 4 held
Q1-Q3 within 0.13 V of balance: no defined state at the release. In the first cut the node that XRST drags was
shared with L1's, L3's and L4's branches, which feed it from their loads, and the tail node stayed at 0.25 V.

**Fix.** Note 146: L1 and L2 keep one clock pair (the node that the reset drags is still fed by L1's sample
devices), L3 and L4 each have their own.
