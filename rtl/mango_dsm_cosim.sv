// mango_dsm_cosim.sv - mango_dsm with one input bus and one output bus, for XSPICE d_cosim.
// d_cosim maps its vectors by bus position (Verilator reorders separate ports), so the dsm's
// ports are packed here; benches/dsm_cosim.py writes the matching instance line.
// Simulation only: the timescale below is the one that d_cosim's Icarus run (ivlng) needs.
`timescale 1ps / 1ps
module mango_dsm_cosim #(
  parameter int unsigned CARRY_LATENCY = 2
) (
  input  logic [26:0] d_in,   // {clk_fb, rst_ni, restart, dither_en, mode[1:0], fcw[20:0]}
  output logic [12:0] d_out   // {cfg_err, e[7:0], p[3:0]}
);

  logic [3:0] p;
  logic [7:0] e;
  logic       cfg_err;

  mango_dsm #(
    .CARRY_LATENCY(CARRY_LATENCY)
  ) u_dsm (
    .clk_fb   (d_in[26]),
    .rst_ni   (d_in[25]),
    .fcw      (d_in[20:0]),
    .mode     (mango_dsm_pkg::dsm_mode_e'(d_in[22:21])),
    .dither_en(d_in[23]),
    .restart  (d_in[24]),
    .p        (p),
    .e        (e),
    .cfg_err  (cfg_err)
  );

  assign d_out = {cfg_err, e, p};

endmodule
