# 95 - The Verilated logic in the model never took its reset

**Seen.** `mango_model --char model/tests/standin lock_time`, built against the logic branch's mango_ctrl
(commit 2102c01, in a scratch build): every channel of the grid locked in 10.2-10.6 us except 2400.000 MHz,
where the search raised band_err (both seeds). Its trace: the divider counted 16 VCO cycles, not 24 (p = 0),
so every race read the oscillator fast and the search walked down to band 0. The stand-in logic (mango_dsm
alone) had the same fault unseen: its LFSR started at 0 and never dithered.

**Cause.** Verilator is two-state and starts every flop at 0. The flops reset on `negedge rst_ni`; a reset
held low from the start is no falling edge (the trap of docs/notes/50), and inside mango_ctrl the reset
synchroniser's output also starts low, so even a pulse on rst_ni does not fall where the dsm sees it. The
dsm's Nint register stayed 0 (p = 0) until the first clk_fb edge loaded the FCW. At 2400.000 MHz the FCW equals
the register's reset value, so the sequencer's handshake reported the dsm configured without a single clk_fb
edge, and the first race ran with p = 0. In silicon the level reset works; this is the model's start.

**Fix.** The model's power-on: rst_ni high with four clk_ref cycles (the synchroniser's output rises), then
low, so the reset falls everywhere (model/src/ctrl_mango.cpp); the stand-in pulses rst_ni high then low
(ctrl_dsm.cpp). Rerun (same scratch build): all 21 channels and both seeds lock, worst 10.57 us at 2420 MHz;
`make -C model test` passes.
