# 141 count_errors could not fail on a wrong Nint or a lost fb edge (DR-24)

**Seen.** The third review (DR-24): benches/tencycle.py counted divider periods against 16 + p, p read from
the accumulator's bus, and never compared p with the FCW: an accumulator built with a wrong Nint gave
periods of the wrong length that still matched its own p, and read 0. Divider edges without their fb edge were
skipped (18 of about 26 counted), and a mismatch between fb and divider edges stopped the bench instead of
counting.

**Cause.** The check held the divider to the accumulator, not the accumulator to the channel, and it dropped
the edges where a conversion went missing.

**Fix.** count_errors (benches/tencycle.py) now counts, over both runs of the pair: a period other than the
16 + p that the accumulator asked (at the chain's measured latency); a p whose carry 16 + p - Nint is not 0 or
1 for the FCW's Nint; a divider edge after the first without its fb edge (one within 4 ns of the run's end
excepted: its conversion lies past the run); and an fb edge more than the divider edges. The log line of each
run gives the four counts. First run, `signoff sim signoff/mango.toml loop --corner ss` (working tree of
422758d in a worktree, 2026-12-21): each run 14 divider edges, 12 periods checked against Nint 24 + c, 0 wrong,
0 without fb, 0 fb without a divider edge; count_errors = 0.
