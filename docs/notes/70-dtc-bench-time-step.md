# 70 DTC bench: the time-step limit sets the repeatability of a delay

**Seen.** Scratch decks at tt (/tmp/dtc, 2026-12-20; codes 0, 255 and 128 repeated, and a 20-code deck with
ideal cells): a code converted again in the same deck spread by 2.9 LSB with a 20 ps limit on the time step,
0.9 LSB with 10 ps and 0.02-0.13 LSB with 4 ps; with a 50 ps limit the mean delay of code 0 moved by 3 ps.

**Cause.** The delay ends on the comparator's first stage, which slews for ~200 ps near its trip; with coarse
steps the truncation error of that slow edge changes with where the steps fall, different for every conversion.

**Fix (bench).** `tran 2p ... 0 10p` and 14 VCO periods a conversion. With the comparator of notes 67 and 69
the repeated codes then agree within 0.1-0.3 LSB. The cost is the subject of note 71.
