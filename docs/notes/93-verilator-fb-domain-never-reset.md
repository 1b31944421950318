# 93 - Verilated, the clk_fb domain never left its power-up zeros

**Seen.** A Verilator smoke run of mango_ctrl (scratch C++ main in /tmp/logic/vl, `verilator --cc --build`,
rst_ni pulsed high-low-high with four clk_ref edges inside the pulse, clk_fb and ck_vco still, as the analog
part gives them): after reset p_o = 0 and e_o = 00 where Icarus gives 3 and ff; the dsm's nint_q and LFSR
read 0, and the handshake's clk_fb register held FCW 0 while its clk_ref side, reset to 24.0, counted itself
synced. The loop would have counted 16 with no dither.

**Cause.** Verilator is two-state and starts every flop at 0. The internal reset came from the synchroniser's
second flop, which starts at 0 and is reset to 0: no edge. A flop reset on `negedge rst_n` then resets only
at its clock's edges inside the reset, and clk_fb does not run during reset (the divider is held). Icarus
starts at x, and x to 0 is an edge, which hid it (as in docs/notes/50 for rst_ni itself).

**Fix.** mango_rst_sync holds the reset active high (reset to 11, shifts in 0) and drives rst_no as its
inverse: rst_no starts at 1 in a two-state simulator and falls with rst_ni, so every asynchronous reset sees
the edge, the clk_fb domain's included. The hardware is the same synchroniser. Rerun of the smoke: p 3, e ff,
nint 24, LFSR 2a5a5a after the reset pulse; `make -C tb` and `make -C tb lint` pass. rst_ni must still be a
pulse (high at t = 0, then low) in every two-state run.
