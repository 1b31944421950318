// mango_ctrl.sv - the controller logic of mango-synth: registers, start-up sequencer, band search,
// lock detector and the divider's accumulator (architecture.md, Logic; docs/logic.md).
//
// Clocks and what crosses between them (each crossing a named module, used the same way):
//   clk_ref  registers (APB), sequencer, search, lock detector, pump code
//   clk_fb   the dsm (mango_dsm), the race's divider side, the fb edge counter
//   ck_vco   one flop: the release of mmd_rst (mango_release)
//   rst_ni            -> clk_ref   mango_rst_sync    (asserted at once, released on clk_ref; clk_fb
//                                                     is still then: the divider is held)
//   FCW, mode, dither -> clk_fb    mango_cdc_toggle  (a whole word, acknowledged)
//   fb edge count     -> clk_ref   mango_cdc_gray    (Gray count, two-flop synchroniser)
//   race decision     -> clk_ref   mango_arbiter in mango_race (arbiter flop, then mango_sync)
//   pfd_wide_i        -> clk_ref   mango_sync        (the width discriminator's verdict, a level of the
//                                                     PFD's timing: DR-26)
//   divider hold      -> ck_vco    mango_release     (async hold, released on ck_vco)
// Every output is a flop output, or a decode of APB inputs (prdata, pslverr), or (p_o) the dsm's
// p less RACE_SKEW_T in one divider cycle after a restart, both flops of clk_fb, or (rstb_o) the
// sequencer's flop and the arming flop of clk_fb (the restart, below).
module mango_ctrl
  import mango_ctrl_pkg::*;
  import mango_dsm_pkg::*;
#(
  parameter int unsigned CARRY_LATENCY    = 2,     // the mmd bench's carry_latency_cycles (note 23)
  // sequencer timings, in reference cycles of 10 ns (architecture.md, Lock time)
  parameter int unsigned BIAS_SETTLE_CYC  = 100,   // 1 us
  parameter int unsigned HOLD_SETTLE_CYC  = 15,    // 0.15 us before each race and before Acq
  parameter int unsigned RACE_EDGES       = 64,    // 640 ns races
  parameter int unsigned RACE_TIMEOUT_CYC = 8,     // a race with no divider decision ends slow
  parameter int unsigned RACE_SKEW_T      = 5,     // VCO periods one divider cycle after each
                                                   // restart is shortened by (cycle CARRY_LATENCY):
                                                   // the race's start skew, ~1.9-2.7 ns
                                                   // (docs/notes/90, 26)
  parameter int unsigned LOCK_WINDOW_CYC  = 32,    // lock detector window, 0.32 us
  parameter int unsigned LOCK_WINDOWS     = 4,     // good windows to lock
  parameter int unsigned WIDE_RUN_CYC     = 32,    // reference cycles in a row read wide: lost (DR-26)
  parameter int unsigned ACQ_SETTLE_CYC   = 400,   // 4 us, the acquisition's budget: before lock a wide
                                                   // run counts only after it
  parameter int unsigned CFG_TIMEOUT_CYC  = 64,    // the dsm must answer within 0.64 us
  parameter int unsigned ACQ_TIMEOUT_CYC  = 1000   // no lock within 10 us: lol
) (
  input  logic        clk_ref,      // 100 MHz reference (the PFD's ref)
  input  logic        rst_ni,       // power-on reset, asserted asynchronously, released synchronously inside
  // APB3 slave on clk_ref
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,      // byte address, word-aligned registers
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,
  // from the analog part
  input  logic        clk_fb,       // DTC output: one rising edge per divider cycle
  input  logic        ck_vco,       // VCO clock (cml2cmos): only the flop that releases mmd_rst uses it
  input  logic        pfd_wide_i,   // blocks/lockdisc.sp: the last PFD cycle's up XOR dn was wider than
                                    // about 0.4 ns (a level of the PFD's timing, synchronised here)
  // to the analog part (names as the ports of blocks/mango.sp)
  output logic        en_o,         // bias enable
  output logic        rstb_o,       // PFD enabled (low holds up and dn off)
  output logic        dtc_en_o,
  output logic [3:0]  band_o,
  output logic [4:0]  icp_o,
  output logic [2:0]  hold_o,       // pump hold: 0 none, 1 0.3 VDD, 2 0.5 VDD, 3 0.7 VDD, 4 the fourth tap ~0.62 VDD
  output logic        mmd_rst_o,    // divider and retime held while high
  output logic [3:0]  p_o,          // divider count 16 + p, from the dsm
  output logic [7:0]  e_o,          // DTC code, from the dsm
  // status (also in STATUS)
  output logic        locked_o,
  output logic        lol_o,
  output logic        band_err_o,
  output logic        cfg_err_o
);

  localparam int unsigned CntWidth = 8;   // fb count: 32 edges a window, up to 255 without aliasing

  // ------------------------------------------------------------------------------------------
  // Reset
  // ------------------------------------------------------------------------------------------
  logic rst_n;

  mango_rst_sync u_rst_sync (
    .clk_i (clk_ref),
    .rst_ni,
    .rst_no(rst_n)
  );

  // ------------------------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------------------------
  logic        ctrl_en, dtc_on, dither_en, int_mode, auto_relock, start;
  logic [20:0] fcw_reg;
  logic [12:0] n_act;
  logic        fcw_wr, ovr_en;
  logic [3:0]  ovr_band, band;
  logic        locked, lol, band_err;
  seq_state_e  state;

  mango_regs u_regs (
    .clk_ref,
    .rst_ni       (rst_n),
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .en_o         (ctrl_en),
    .dtc_en_o     (dtc_on),
    .dither_en_o  (dither_en),
    .int_mode_o   (int_mode),
    .auto_relock_o(auto_relock),
    .start_o      (start),
    .fcw_o        (fcw_reg),
    .fcw_wr_o     (fcw_wr),
    .ovr_en_o     (ovr_en),
    .ovr_band_o   (ovr_band),
    .cfg_err_o,
    .band_i       (band),
    .n_act_i      (n_act),
    .icp_o,
    .locked_i     (locked),
    .lol_i        (lol),
    .band_err_i   (band_err),
    .state_i      (state)
  );

  // ------------------------------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------------------------------
  logic [20:0] dsm_fcw;
  dsm_mode_e   dsm_mode;
  logic        dsm_dither, dsm_synced;
  logic        search_start, search_abort, search_done, search_err, search_mmd_hold;
  logic [3:0]  search_band;
  hold_e       search_hold, hold;
  logic        lockdet_en, lockdet_locked, lockdet_lost;
  logic        mmd_hold, mmd_hold_ref;
  logic        rstb_seq;          // the sequencer's PFD enable, before the arming at fb(L - 1)

  mango_seq #(
    .BIAS_SETTLE_CYC(BIAS_SETTLE_CYC),
    .HOLD_SETTLE_CYC(HOLD_SETTLE_CYC),
    .CFG_TIMEOUT_CYC(CFG_TIMEOUT_CYC),
    .ACQ_TIMEOUT_CYC(ACQ_TIMEOUT_CYC)
  ) u_seq (
    .clk_ref,
    .rst_ni           (rst_n),
    .ctrl_en_i        (ctrl_en),
    .dtc_on_i         (dtc_on),
    .dither_en_i      (dither_en),
    .int_mode_i       (int_mode),
    .auto_relock_i    (auto_relock),
    .start_i          (start),
    .fcw_i            (fcw_reg),
    .fcw_wr_i         (fcw_wr),
    .ovr_en_i         (ovr_en),
    .ovr_band_i       (ovr_band),
    .dsm_fcw_o        (dsm_fcw),
    .dsm_mode_o       (dsm_mode),
    .dsm_dither_o     (dsm_dither),
    .dsm_synced_i     (dsm_synced),
    .search_start_o   (search_start),
    .search_abort_o   (search_abort),
    .search_done_i    (search_done),
    .search_err_i     (search_err),
    .search_band_i    (search_band),
    .search_hold_i    (search_hold),
    .search_mmd_hold_i(search_mmd_hold),
    .lockdet_en_o     (lockdet_en),
    .lockdet_locked_i (lockdet_locked),
    .lockdet_lost_i   (lockdet_lost),
    .en_o,
    .rstb_o           (rstb_seq),
    .dtc_en_o,
    .band_o           (band),
    .hold_o           (hold),
    .mmd_hold_o       (mmd_hold),
    .mmd_hold_ref_o   (mmd_hold_ref),
    .locked_o         (locked),
    .lol_o            (lol),
    .band_err_o       (band_err),
    .n_act_o          (n_act),
    .state_o          (state)
  );

  assign band_o     = band;
  assign hold_o     = hold;
  assign locked_o   = locked;
  assign lol_o      = lol;
  assign band_err_o = band_err;

  // ------------------------------------------------------------------------------------------
  // Divider hold, released on ck_vco
  // ------------------------------------------------------------------------------------------
  logic mmd_rst;

  mango_release u_release (
    .ck_vco,
    .hold_i   (mmd_hold),
    .mmd_rst_o(mmd_rst)
  );

  assign mmd_rst_o = mmd_rst;

  // ------------------------------------------------------------------------------------------
  // Band search
  // ------------------------------------------------------------------------------------------
  mango_search #(
    .HOLD_SETTLE_CYC (HOLD_SETTLE_CYC),
    .RACE_EDGES      (RACE_EDGES),
    .RACE_TIMEOUT_CYC(RACE_TIMEOUT_CYC)
  ) u_search (
    .clk_ref,
    .rst_ni    (rst_n),
    .clk_fb,
    .mmd_rst_i (mmd_rst),
    .hold_i    (mmd_hold_ref),
    .start_i   (search_start),
    .abort_i   (search_abort),
    .done_o    (search_done),
    .err_o     (search_err),
    .band_o    (search_band),
    .hold_o    (search_hold),
    .mmd_hold_o(search_mmd_hold)
  );

  // ------------------------------------------------------------------------------------------
  // Lock detector on the fb edge count, qualified by the phase error
  // ------------------------------------------------------------------------------------------
  logic [CntWidth-1:0] fb_count;

  mango_cdc_gray #(
    .WIDTH(CntWidth)
  ) u_fb_count (
    .clk_src_i (clk_fb),
    .rst_src_ni(rst_n),
    .clk_dst_i (clk_ref),
    .rst_dst_ni(rst_n),
    .count_o   (fb_count)
  );

  // The phase error's verdict (DR-26): set and held by the cell's flop at the PFD's second edge, so it
  // changes once a reference cycle, near clk_ref's rising edge; two flops give it a cycle to resolve.
  logic pfd_wide;

  mango_sync #(
    .WIDTH(1)
  ) u_wide_sync (
    .clk_i (clk_ref),
    .rst_ni(rst_n),
    .d_i   (pfd_wide_i),
    .q_o   (pfd_wide)
  );

  mango_lockdet #(
    .LOCK_WINDOW_CYC(LOCK_WINDOW_CYC),
    .LOCK_WINDOWS   (LOCK_WINDOWS),
    .CNT_WIDTH      (CntWidth),
    .WIDE_RUN_CYC   (WIDE_RUN_CYC),
    .ACQ_SETTLE_CYC (ACQ_SETTLE_CYC)
  ) u_lockdet (
    .clk_ref,
    .rst_ni    (rst_n),
    .en_i      (lockdet_en),
    .fb_count_i(fb_count),
    .wide_i    (pfd_wide),
    .locked_o  (lockdet_locked),
    .lost_o    (lockdet_lost)
  );

  // ------------------------------------------------------------------------------------------
  // The dsm on clk_fb, its FCW, mode and dither mirrored from clk_ref
  // ------------------------------------------------------------------------------------------
  localparam int unsigned CfgWidth = 24;
  localparam logic [CfgWidth-1:0] CfgReset = {FcwReset, DsmSearch, 1'b1};

  logic [CfgWidth-1:0] cfg_fb;
  logic [20:0]         fb_fcw;
  dsm_mode_e           fb_mode;
  logic                fb_dither;

  mango_cdc_toggle #(
    .WIDTH      (CfgWidth),
    .RESET_VALUE(CfgReset)
  ) u_dsm_cfg (
    .clk_src_i (clk_ref),
    .rst_src_ni(rst_n),
    .data_i    ({dsm_fcw, dsm_mode, dsm_dither}),
    .synced_o  (dsm_synced),
    .clk_dst_i (clk_fb),
    .rst_dst_ni(rst_n),
    .data_o    (cfg_fb)
  );

  assign fb_fcw    = cfg_fb[23:3];
  assign fb_mode   = dsm_mode_e'(cfg_fb[2:1]);
  assign fb_dither = cfg_fb[0];

  logic unused_dsm_cfg_err;
  logic [3:0] dsm_p;

  mango_dsm #(
    .CARRY_LATENCY(CARRY_LATENCY),
    .NINT_RESET   (FcwReset[20:16])
  ) u_dsm (
    .clk_fb,
    .rst_ni   (rst_n),
    .fcw      (fb_fcw),
    .mode     (fb_mode),
    .dither_en(fb_dither),
    .restart  (mmd_rst),
    .p        (dsm_p),
    .e        (e_o),
    .cfg_err  (unused_dsm_cfg_err)   // the registers refuse a bad FCW before it gets here
  );

  // ------------------------------------------------------------------------------------------
  // The restart: edge 0, the skew trim and the PFD's arming (docs/logic.md, docs/notes/26, 120).
  // The divider leaves mmd_rst with an ordinary edge, edge 0 (blocks/retime.sp, div23.sp): the
  // chain takes the p standing at the release for cycle 1 and from then on counts as in any
  // cycle, the p set on the fb edge after divider edge k counting in the cycle that ends at edge
  // k + CARRY_LATENCY (the mmd bench's carry_latency_cycles). So the p set on fb0, the first fb
  // edge after a release, counts in exactly one cycle, cycle CARRY_LATENCY, whatever the latency:
  // that p is RACE_SKEW_T less, and only that one (trim_q, from fb0 to fb1).
  // The trim cancels the race's start skew x: ref edge k0 to fb0, i.e. the wait for ck_vco's edge
  // (T/2 on average), the release flop's clock-to-Q, edge 0 (the chain's first phase b plus
  // 0.25 T) and the DTC's delay on fb (1.3-2.1 ns): 1.9-2.7 ns, which alone reads a band 0.3-0.4 %
  // fast as slow; RACE_SKEW_T = round(x / T) leaves about +-T (+-0.06 %). p stays within 0..15.
  // Before the trimmed cycle, fb0 .. fb(L-1) still come x late; from fb(L) on, fb meets its
  // reference edge. The PFD (rstb_o) is therefore armed at fb(L-1): the loop closes on the first
  // pair that the trim has aligned (docs/notes/98), whatever L and the DTC's delay.
  // ------------------------------------------------------------------------------------------
  localparam int unsigned RelMax = (CARRY_LATENCY > 1) ? CARRY_LATENCY : 2;
  localparam int unsigned RelW   = $clog2(RelMax + 1);

  logic [RelW-1:0] rel_cnt_q;   // fb edges since the release, saturating at RelMax
  logic            trim_q;      // between fb0 and fb1: p less RACE_SKEW_T
  logic            armed_q;     // from fb(L - 1) on: the PFD may run
  logic [4:0]      p_short;     // dsm_p - RACE_SKEW_T; bit 4 is the borrow

  always_ff @(posedge clk_fb or posedge mmd_rst) begin
    if (mmd_rst) begin
      rel_cnt_q <= '0;
      trim_q    <= 1'b0;
      armed_q   <= 1'b0;
    end else begin
      if (rel_cnt_q != RelW'(RelMax)) rel_cnt_q <= rel_cnt_q + 1'b1;
      trim_q <= (rel_cnt_q == '0);
      if (rel_cnt_q == RelW'(CARRY_LATENCY - 1)) armed_q <= 1'b1;   // sticky: passes once
    end
  end

  assign p_short = {1'b0, dsm_p} - 5'(RACE_SKEW_T);

  always_comb begin
    if (!trim_q)         p_o = dsm_p;
    else if (p_short[4]) p_o = 4'd0;
    else                 p_o = p_short[3:0];
  end

  // rstb_o: the sequencer's flop (Acq, Track) and armed_q. Glitch-free: the two never move in
  // opposite directions at once (rstb rises at the reference edge that releases the divider,
  // while armed_q is cleared by the hold; armed_q rises fb(L-1) later; when the loop opens rstb
  // falls and armed_q stays or falls with the next hold).
  assign rstb_o = rstb_seq & armed_q;

  if (RACE_SKEW_T > 15) begin : gen_skew_check
    $error("mango_ctrl: RACE_SKEW_T must be 0..15 (the divider's p range)");
  end
  if (CARRY_LATENCY < 1) begin : gen_latency_check
    $error("mango_ctrl: CARRY_LATENCY must be at least 1");
  end

endmodule
