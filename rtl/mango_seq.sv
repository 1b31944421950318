// mango_seq.sv - start-up sequencer of mango_ctrl (architecture.md, Logic; docs/logic.md).
//
//   Idle -start-> Bias -BIAS_SETTLE_CYC-> Cfg -dsm synced-> Search -band-> Align -HOLD_SETTLE_CYC->
//   Acq -lock detector-> Track
// Cfg runs the divider so that the dsm, on clk_fb, can take its FCW and mode through the toggle
// handshake; the search starts only once it has (a search never races against an old FCW). A band
// override (BAND_OVR) goes from Cfg to Align with the override's band: no search. Align parks vtune
// at 0.5 VDD with the divider held, then the loop closes with the divider released on a reference
// edge, so acquisition starts from mid-window with the fb edge near the ref edge.
// Rules (docs/logic.md):
//  - every accepted FCW write after start, in any state (band_err and Park included), aborts the
//    step, clears band_err and lol and goes to Cfg: the search restarts once the dsm has the new
//    FCW (second review case 2). Before start it only sets the FCW for the next start.
//  - band_err (no band passes, or the divider gave no clock in Cfg): the last good lock is kept:
//    its FCW and band go back to the dsm and the loop (Cfg, Align, Acq with no search), band_err
//    stays set; with no earlier lock the loop parks open at 0.5 VDD (Park).
//  - loss of lock (Track) or no lock within ACQ_TIMEOUT_CYC (Acq) sets lol; with auto_relock a new
//    search starts (Cfg), otherwise the loop stays closed and the detector may lock it again.
//  - the dsm: search mode from Idle to Align (carry live, dither off, E frozen, DR-3), the running
//    mode in Acq and Track: normal, DTC off (CTRL.dtc_en = 0: E frozen, carry live) or integer
//    (CTRL.int_mode, which also races in integer mode: it changes the channel, so it is taken at
//    each entry to Cfg).
// Every output to the analog part is a flop: mmd_hold_o sets mmd_rst asynchronously, so it drives
// nothing else; its twin flop mmd_hold_ref_o (same input) tells the race when the divider runs.
module mango_seq
  import mango_ctrl_pkg::*;
  import mango_dsm_pkg::*;
#(
  parameter int unsigned BIAS_SETTLE_CYC = 100,   // 1 us (architecture, Lock time)
  parameter int unsigned HOLD_SETTLE_CYC = 15,    // 0.15 us
  parameter int unsigned CFG_TIMEOUT_CYC = 64,    // the divider must clock the dsm within 0.64 us
  parameter int unsigned ACQ_TIMEOUT_CYC = 1000   // 10 us: twice acquisition and detection (5.3)
) (
  input  logic        clk_ref,
  input  logic        rst_ni,
  // from the registers
  input  logic        ctrl_en_i,
  input  logic        dtc_on_i,        // CTRL.dtc_en: the DTC corrects (else E frozen)
  input  logic        dither_en_i,
  input  logic        int_mode_i,
  input  logic        auto_relock_i,
  input  logic        start_i,
  input  logic [20:0] fcw_i,
  input  logic        fcw_wr_i,
  input  logic        ovr_en_i,
  input  logic [3:0]  ovr_band_i,
  // the dsm's configuration, mirrored to clk_fb by the toggle handshake
  output logic [20:0] dsm_fcw_o,
  output dsm_mode_e   dsm_mode_o,
  output logic        dsm_dither_o,
  input  logic        dsm_synced_i,
  // band search
  output logic        search_start_o,
  output logic        search_abort_o,
  input  logic        search_done_i,
  input  logic        search_err_i,
  input  logic [3:0]  search_band_i,
  input  hold_e       search_hold_i,
  input  logic        search_mmd_hold_i,
  // lock detector
  output logic        lockdet_en_o,
  input  logic        lockdet_locked_i,
  input  logic        lockdet_lost_i,
  // to the analog part (flops)
  output logic        en_o,
  output logic        rstb_o,
  output logic        dtc_en_o,
  output logic [3:0]  band_o,
  output hold_e       hold_o,
  output logic        mmd_hold_o,      // to mango_release's asynchronous set only
  output logic        mmd_hold_ref_o,  // its twin, for the clk_ref logic (the race)
  // status
  output logic        locked_o,
  output logic        lol_o,
  output logic        band_err_o,
  output logic [12:0] n_act_o,        // N in force, Q5.8, for the pump code
  output seq_state_e  state_o
);

  localparam int unsigned CntMax = (BIAS_SETTLE_CYC > ACQ_TIMEOUT_CYC) ?
                                   BIAS_SETTLE_CYC : ACQ_TIMEOUT_CYC;
  localparam int unsigned CntW   = $clog2(CntMax + 1);

  seq_state_e  state_q, state_d;
  logic [CntW-1:0] cnt_q, cnt_d;
  logic [20:0] fcw_act_q, fcw_act_d;      // the FCW in force
  logic [3:0]  band_q, band_d;            // the band in force (Align, Acq, Track)
  logic        direct_q, direct_d;        // Cfg goes to Align with no search
  logic        fallback_q, fallback_d;    // the last good lock is being restored
  logic        int_q, int_d;              // CTRL.int_mode, taken at Cfg
  logic        band_err_q, band_err_d, lol_q, lol_d;
  logic [20:0] last_fcw_q, last_fcw_d;    // last good lock
  logic [3:0]  last_band_q, last_band_d;
  logic        last_valid_q, last_valid_d;
  logic        search_start;

  always_comb begin
    state_d      = state_q;
    cnt_d        = (cnt_q == CntW'(CntMax)) ? cnt_q : cnt_q + 1'b1;
    fcw_act_d    = fcw_act_q;
    band_d       = band_q;
    direct_d     = direct_q;
    fallback_d   = fallback_q;
    int_d        = int_q;
    band_err_d   = band_err_q;
    lol_d        = lol_q;
    last_fcw_d   = last_fcw_q;
    last_band_d  = last_band_q;
    last_valid_d = last_valid_q;
    search_start = 1'b0;

    unique case (state_q)
      SeqIdle: ;
      SeqBias: begin
        if (cnt_q == CntW'(BIAS_SETTLE_CYC - 1)) begin
          state_d  = SeqCfg;
          cnt_d    = '0;
          direct_d = ovr_en_i;
          int_d    = int_mode_i;
        end
      end
      SeqCfg: begin
        if (dsm_synced_i) begin
          cnt_d = '0;
          if (direct_q) begin
            state_d = SeqAlign;
            band_d  = fallback_q ? last_band_q : ovr_band_i;
          end else begin
            state_d      = SeqSearch;
            search_start = 1'b1;
          end
        end else if (cnt_q == CntW'(CFG_TIMEOUT_CYC - 1)) begin
          state_d = SeqPark;                       // no divider clock: replaced below
        end
      end
      SeqSearch: begin
        if (search_done_i) begin
          cnt_d = '0;
          if (search_err_i) begin
            state_d = SeqPark;                     // replaced below
          end else begin
            state_d = SeqAlign;
            band_d  = search_band_i;
          end
        end
      end
      SeqAlign: begin
        if (cnt_q == CntW'(HOLD_SETTLE_CYC - 1)) begin
          state_d = SeqAcq;
          cnt_d   = '0;
        end
      end
      SeqAcq: begin
        if (lockdet_locked_i) begin
          state_d      = SeqTrack;
          lol_d        = 1'b0;
          last_fcw_d   = fcw_act_q;
          last_band_d  = band_q;
          last_valid_d = 1'b1;
        end else if (lockdet_lost_i || cnt_q == CntW'(ACQ_TIMEOUT_CYC - 1)) begin
          lol_d = 1'b1;     // the lock detector's wide run once the acquisition's budget is spent (DR-26:
                            // mango_lockdet), or the time-out: no lock
          if (auto_relock_i) begin
            state_d  = SeqCfg;
            cnt_d    = '0;
            direct_d = ovr_en_i;
            int_d    = int_mode_i;
          end
        end
      end
      SeqTrack: begin
        if (lockdet_lost_i) begin
          lol_d = 1'b1;
          cnt_d = '0;
          if (auto_relock_i) begin
            state_d  = SeqCfg;
            direct_d = ovr_en_i;
            int_d    = int_mode_i;
          end else begin
            state_d = SeqAcq;
          end
        end
      end
      SeqPark: ;
      default: state_d = SeqIdle;
    endcase

    // band_err: back to the last good lock if there is one (once), else park.
    if (state_d == SeqPark && state_q != SeqPark) begin
      band_err_d = 1'b1;
      if (last_valid_q && !fallback_q) begin
        state_d    = SeqCfg;
        cnt_d      = '0;
        fallback_d = 1'b1;
        direct_d   = 1'b1;
        fcw_act_d  = last_fcw_q;
      end
    end

    // start and accepted FCW writes (second review case 2), then en.
    if (state_q == SeqIdle) begin
      if (fcw_wr_i) fcw_act_d = fcw_i;
      if (start_i && ctrl_en_i) begin
        state_d    = SeqBias;
        cnt_d      = '0;
        fcw_act_d  = fcw_i;
        band_err_d = 1'b0;
        lol_d      = 1'b0;
        fallback_d = 1'b0;
      end
    end else if (fcw_wr_i || start_i) begin
      fcw_act_d    = fcw_i;
      band_err_d   = 1'b0;
      lol_d        = 1'b0;
      fallback_d   = 1'b0;
      search_start = 1'b0;
      if (state_q != SeqBias) begin
        state_d  = SeqCfg;
        cnt_d    = '0;
        direct_d = ovr_en_i;
        int_d    = int_mode_i;
      end
    end
    if (!ctrl_en_i) begin
      state_d      = SeqIdle;
      search_start = 1'b0;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= SeqIdle;
      cnt_q        <= '0;
      fcw_act_q    <= FcwReset;
      band_q       <= 4'd0;
      direct_q     <= 1'b0;
      fallback_q   <= 1'b0;
      int_q        <= 1'b0;
      band_err_q   <= 1'b0;
      lol_q        <= 1'b0;
      last_fcw_q   <= FcwReset;
      last_band_q  <= 4'd0;
      last_valid_q <= 1'b0;
    end else begin
      state_q      <= state_d;
      cnt_q        <= cnt_d;
      fcw_act_q    <= fcw_act_d;
      band_q       <= band_d;
      direct_q     <= direct_d;
      fallback_q   <= fallback_d;
      int_q        <= int_d;
      band_err_q   <= band_err_d;
      lol_q        <= lol_d;
      last_fcw_q   <= last_fcw_d;
      last_band_q  <= last_band_d;
      last_valid_q <= last_valid_d;
    end
  end

  // ------------------------------------------------------------------------------------------
  // The dsm's configuration: search mode until the loop closes, then the running mode.
  // ------------------------------------------------------------------------------------------
  dsm_mode_e race_mode, run_mode;

  always_comb begin
    if (int_q)         race_mode = DsmInteger;
    else               race_mode = DsmSearch;
    if (int_q)         run_mode  = DsmInteger;
    else if (dtc_on_i) run_mode  = DsmNormal;
    else               run_mode  = DsmDtcOff;
    if (state_q == SeqAcq || state_q == SeqTrack) dsm_mode_o = run_mode;
    else                                          dsm_mode_o = race_mode;
  end

  assign dsm_fcw_o    = fcw_act_q;
  assign dsm_dither_o = dither_en_i;

  // ------------------------------------------------------------------------------------------
  // Outputs to the analog part: decoded from the state, registered (one cycle behind it).
  // ------------------------------------------------------------------------------------------
  logic       en_d, rstb_d, dtc_en_d, mmd_hold_d;
  logic [3:0] band_out_d;
  hold_e      hold_d;
  logic       en_q, rstb_q, dtc_en_q;
  // The twin flops take the same input and must stay two (docs/notes/92): mmd_hold_q sets mmd_rst
  // asynchronously and drives nothing else, mmd_hold_ref_q is the clk_ref logic's copy. Synthesis merges
  // flops that compute the same value (DR-27). Each has its own always_ff with keep: read_slang puts a
  // process's attribute on the flop it makes, and Yosys's opt_merge leaves a cell with keep alone (keep on
  // the variable alone holds the net, not the flop: both nets then hung on one merged flop). keep on the
  // variables holds their names for the flow's netlist check.
  (* keep = 1 *) logic mmd_hold_q;
  (* keep = 1 *) logic mmd_hold_ref_q;
  logic [3:0] band_out_q;
  hold_e      hold_q;

  always_comb begin
    en_d       = 1'b1;
    rstb_d     = 1'b0;
    dtc_en_d   = 1'b1;
    band_out_d = band_q;
    hold_d     = HoldMid;
    mmd_hold_d = 1'b1;
    unique case (state_q)
      SeqIdle: begin
        en_d     = 1'b0;
        dtc_en_d = 1'b0;
        hold_d   = HoldNone;
      end
      SeqBias:  dtc_en_d = 1'b0;                  // the DTC waits for its bias
      SeqCfg:   mmd_hold_d = 1'b0;                // the divider clocks the dsm's handshake
      SeqSearch: begin
        band_out_d = search_band_i;
        hold_d     = search_hold_i;
        mmd_hold_d = search_mmd_hold_i;
      end
      SeqAlign: ;
      SeqAcq, SeqTrack: begin
        rstb_d     = 1'b1;
        hold_d     = HoldNone;
        mmd_hold_d = 1'b0;
      end
      SeqPark: ;
      default: ;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q           <= 1'b0;
      rstb_q         <= 1'b0;
      dtc_en_q       <= 1'b0;
      band_out_q     <= 4'd0;
      hold_q         <= HoldNone;
    end else begin
      en_q           <= en_d;
      rstb_q         <= rstb_d;
      dtc_en_q       <= dtc_en_d;
      band_out_q     <= band_out_d;
      hold_q         <= hold_d;
    end
  end

  (* keep = 1 *)
  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) mmd_hold_q <= 1'b1;
    else         mmd_hold_q <= mmd_hold_d;
  end

  (* keep = 1 *)
  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) mmd_hold_ref_q <= 1'b1;
    else         mmd_hold_ref_q <= mmd_hold_d;
  end

  assign en_o       = en_q;
  assign rstb_o     = rstb_q;
  assign dtc_en_o   = dtc_en_q;
  assign band_o     = band_out_q;
  assign hold_o     = hold_q;
  assign mmd_hold_o     = mmd_hold_q;
  assign mmd_hold_ref_o = mmd_hold_ref_q;

  assign search_start_o = search_start;
  assign search_abort_o = fcw_wr_i || start_i || !ctrl_en_i;
  assign lockdet_en_o   = state_q == SeqAcq || state_q == SeqTrack;

  assign locked_o   = state_q == SeqTrack;
  assign lol_o      = lol_q;
  assign band_err_o = band_err_q;
  assign n_act_o    = fcw_act_q[20:8];
  assign state_o    = state_q;

endmodule
