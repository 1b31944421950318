# 92 - One flop fed both an asynchronous set and the race's logic

**Seen.** `make -C tb lint`, first cut of mango_ctrl: Verilator -Wall stopped on SYNCASYNCNET:
mango_seq's mmd_hold_q "flopped as both synchronous and async".

**Cause.** mmd_hold_q drove the asynchronous set of the ck_vco release flop (mango_release) and was also
read as data on clk_ref by mango_race (when the divider runs) and mango_search. One net in both roles ties
the release path's timing (recovery and removal at ck_vco) to the data paths', and a later edit of the data
logic (a gate, a buffer) could put a glitch on the reset path.

**Fix.** A twin flop with the same input (mmd_hold_ref_q) feeds the clk_ref logic; mmd_hold_q drives only
the release's set. Both change on the same clk_ref edge, so the race still counts from the release's edge.
Rerun: lint clean; make -C tb passes.
