// mango_ctrl_cosim.sv - mango_ctrl with one input bus and one output bus, for XSPICE d_cosim.
// d_cosim maps its vectors by bus position (Verilator reorders separate ports), so mango_ctrl's
// ports are packed here, in this order (bit numbers of the buses):
//   d_in[47]     pfd_wide      d_out[65]    cfg_err
//   d_in[46]     ck_vco        d_out[64]    band_err
//   d_in[45]     clk_fb        d_out[63]    lol
//   d_in[44]     clk_ref       d_out[62]    locked
//   d_in[43]     rst_ni        d_out[61:54] e[7:0]
//   d_in[42]     psel          d_out[53:50] p[3:0]
//   d_in[41]     penable       d_out[49]    mmd_rst
//   d_in[40]     pwrite        d_out[48:46] hold[2:0]
//   d_in[39:32]  paddr[7:0]    d_out[45:41] icp[4:0]
//   d_in[31:0]   pwdata[31:0]  d_out[40:37] band[3:0]
//                              d_out[36]    dtc_en
//                              d_out[35]    rstb
//                              d_out[34]    en
//                              d_out[33]    pslverr
//                              d_out[32]    pready
//                              d_out[31:0]  prdata[31:0]
// rst_ni must fall after t = 0 (a pulse): a two-state simulator sees no edge in a level that is
// low from the start (docs/notes/50). rtl/mango_dsm_cosim.sv stays for the decks that co-simulate
// the dsm alone. Simulation only: the timescale below is the one that d_cosim's Icarus run (ivlng)
// needs; give the other files the same (Verilator --timescale 1ps/1ps).
`timescale 1ps / 1ps
module mango_ctrl_cosim #(
  parameter int unsigned CARRY_LATENCY    = 2,
  parameter int unsigned BIAS_SETTLE_CYC  = 100,
  parameter int unsigned HOLD_SETTLE_CYC  = 15,
  parameter int unsigned RACE_EDGES       = 64,
  parameter int unsigned RACE_TIMEOUT_CYC = 8,
  parameter int unsigned RACE_SKEW_T      = 5,
  parameter int unsigned LOCK_WINDOW_CYC  = 32,
  parameter int unsigned LOCK_WINDOWS     = 4,
  parameter int unsigned CFG_TIMEOUT_CYC  = 64,
  parameter int unsigned ACQ_TIMEOUT_CYC  = 1000
) (
  input  logic [47:0] d_in,
  output logic [65:0] d_out
);

  logic [31:0] prdata;
  logic        pready, pslverr, en, rstb, dtc_en, mmd_rst, locked, lol, band_err, cfg_err;
  logic [3:0]  band, p;
  logic [4:0]  icp;
  logic [2:0]  hold;
  logic [7:0]  e;

  mango_ctrl #(
    .CARRY_LATENCY   (CARRY_LATENCY),
    .BIAS_SETTLE_CYC (BIAS_SETTLE_CYC),
    .HOLD_SETTLE_CYC (HOLD_SETTLE_CYC),
    .RACE_EDGES      (RACE_EDGES),
    .RACE_TIMEOUT_CYC(RACE_TIMEOUT_CYC),
    .RACE_SKEW_T     (RACE_SKEW_T),
    .LOCK_WINDOW_CYC (LOCK_WINDOW_CYC),
    .LOCK_WINDOWS    (LOCK_WINDOWS),
    .CFG_TIMEOUT_CYC (CFG_TIMEOUT_CYC),
    .ACQ_TIMEOUT_CYC (ACQ_TIMEOUT_CYC)
  ) u_ctrl (
    .clk_ref   (d_in[44]),
    .rst_ni    (d_in[43]),
    .psel_i    (d_in[42]),
    .penable_i (d_in[41]),
    .pwrite_i  (d_in[40]),
    .paddr_i   (d_in[39:32]),
    .pwdata_i  (d_in[31:0]),
    .prdata_o  (prdata),
    .pready_o  (pready),
    .pslverr_o (pslverr),
    .clk_fb    (d_in[45]),
    .ck_vco    (d_in[46]),
    .pfd_wide_i(d_in[47]),
    .en_o      (en),
    .rstb_o    (rstb),
    .dtc_en_o  (dtc_en),
    .band_o    (band),
    .icp_o     (icp),
    .hold_o    (hold),
    .mmd_rst_o (mmd_rst),
    .p_o       (p),
    .e_o       (e),
    .locked_o  (locked),
    .lol_o     (lol),
    .band_err_o(band_err),
    .cfg_err_o (cfg_err)
  );

  assign d_out = {cfg_err, band_err, lol, locked, e, p, mmd_rst, hold, icp, band, dtc_en, rstb, en,
                  pslverr, pready, prdata};

endmodule
