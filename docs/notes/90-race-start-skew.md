# 90 - The race read bands 0.3 % fast as slow: the start skew is one-signed

**Seen.** tb_mango_ctrl_seq (ideal oscillator and divider; the divider's first edge (N - 1/2) T after its
release plus 0.93 T of chain and 1.7 ns of DTC delay, as the mmd bench and the measured D0 give), built with
`iverilog -Ptb_mango_ctrl_seq.RACE_SKEW_T=0` before the trim existed: the first race of a search (band 8 at
0.5 VDD, target 2441.7 MHz) read slow up to +0.29 % and fast only from +0.28 %: a band 7 MHz above the target
counted as below it. 2441.7 MHz then locked on band 8 (12.3 MHz below its centre) instead of band 7 (10.7
above), and 4 checks of the bench failed.

**Cause.** The architecture takes the race's restart skew as its resolution ("≈ restart skew / 640 ns ≈
0.3 %"), as if it were random. Most of it is not: fb is the DTC's output, D0 = 1.3-2.1 ns after the divider
edge, and the chain's first edge comes 0.43 T after its count; with the wait for ck_vco and the release flop
the divider side starts x = 1.9-2.7 ns late in every race, so every decision leans towards slow by 0.3-0.4 %.
That shifts the window test by more than its 0.05 VDD margin to the tuning window (a lock point could sit at
0.2 VDD, outside the pump's compliance at ss: DR-10) and the nearer-band race by a third of a band step.

**Fix.** The first divider cycle after each restart counts RACE_SKEW_T VCO periods fewer (mango_ctrl: p less
RACE_SKEW_T while first_q, set by mmd_rst and cleared by the first fb edge), default 5 (2.05 ns at 2.44 GHz).
Left: about ±1 T over the corners and the frozen DTC code, ±T/2 from the ck_vco wait, and the carry count's
quantisation (0 to -0.064 %). Rerun (`make -C tb`): slow up to -0.04 %, fast from -0.03 %; every case passes.
The trim also puts acquisition's first fb edge on its ref edge. Open: the model's lock_time runs must show the
trim at each corner from its characterised delays; a register field would let software set it.
