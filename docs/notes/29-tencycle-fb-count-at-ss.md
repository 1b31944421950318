# 29 ten-cycle runs: an fb edge counted against no divider edge at ss

**Seen.** `signoff sim signoff/mango.toml loop --corner ss --samples 0` (commit feb5adf, 2026-12-20; third-cut
DTC): the settle run gave -19.3 kHz, then the bench stopped: "tc_plain: 13 fb edges after the dsm's release for
14 divider edges". The run itself was sound: 14 divider edges after the release, each with its fb edge.

**Cause.** The check counted fb edges from the dsm's release (15 ns) but divider edges from the divider's (10 ns):
with the restart at divider edge 0 (note 26) the first divider edge comes at 10.1 ns and its fb at 12.2 ns,
before the dsm's release, so the two counts differed by one whenever D0 is long enough to matter.

**Fix.** benches/tencycle.py counts the fb edges after the first divider edge past the release, the same edges
the records hold (commit 8fb6675); the runs of that bench read 14 and 14 (plain and late).
