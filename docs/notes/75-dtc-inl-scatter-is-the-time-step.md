# 75 DTC bench: most of the INL scatter at tt and ff is the 10 ps time step

**Seen.** The INL of the dtc-C-b4 runs (note 74) at tt and ff is a scatter of single codes (0.12-0.17 LSB
rms about bit weights and a bow), reproducible from one deck to another. Scratch decks (/tmp/dtc/num,
2026-12-20; the bench's deck with the header and cells of build/signoff/dtc-C-b4, six warm-up conversions and
the ten listed codes; residual about the bench's best line, in LSB, each deck shifted to its mean):

| corner, code | bench (10 ps) | scratch 10 ps | scratch 5 ps |
|---|---|---|---|
| ff 150 | +0.56 | +0.44 | +0.05 |
| ff 149 | +0.48 | +0.45 | +0.11 |
| ff 43 | -0.44 | -0.36 | +0.04 |
| ff 30 | -0.41 | -0.31 | +0.03 |
| ff 130 | +0.38 | +0.30 | +0.02 |
| tt 152 | -0.35 | -0.29 | -0.08 |
| tt 34 | +0.34 | +0.32 | +0.12 |
| tt 10 | +0.28 | +0.16 | +0.03 |
| tt 192 | -0.35 | -0.29 | -0.23 |
| tt 223 | +0.33 | +0.31 | +0.30 |

**Cause.** A code's delay carries a truncation error of the 10 ps step that depends on where its own
comparator edge falls among the steps: the same for a code in any deck (so two decks agree, note 70's
repeatability), different from code to code, up to ~0.5 LSB at ff. Codes 192 and 223 at tt keep their
residual at 5 ps: there the MSB weight and the bow of note 74 are the block's own.

**Fix.** Open. A 5 ps limit cost 1.5 times the time (227 s against 149 s for 16 conversions at ff), which
puts the ss run at ~25 minutes under the machine's load, past the bench's 20 (note 73); not run in full in
this session. The bench keeps 10 ps; its inl_lsb at tt and ff is an upper bound on the block's.
