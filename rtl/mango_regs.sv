// mango_regs.sv - APB3 register block of mango_ctrl, on clk_ref (bit map: docs/logic.md).
// Zero wait states (pready = 1); pslverr on an address outside the map, a misaligned address or a
// write to STATUS. An FCW write with Nint outside 16..30 (N outside 16.0-30.99, or any of bits
// 31:21 set) sets cfg_err and is not applied: the FCW register keeps the last good value and the
// sequencer sees no write. A good FCW write clears cfg_err and is passed on (fcw_wr_o), which
// restarts the search after start (second review case 2; mango_seq).
// The pump code is the band's table entry plus the channel term (DR-6): one table for every corner.
module mango_regs
  import mango_ctrl_pkg::*;
(
  input  logic        clk_ref,
  input  logic        rst_ni,
  // APB3 slave
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,
  // CTRL to the sequencer
  output logic        en_o,
  output logic        dtc_en_o,
  output logic        dither_en_o,
  output logic        int_mode_o,
  output logic        auto_relock_o,
  output logic        start_o,        // one cycle: CTRL written with start = 1
  // FCW and band override to the sequencer
  output logic [20:0] fcw_o,          // the FCW register: the last accepted write
  output logic        fcw_wr_o,       // one cycle, with fcw_o holding the write: an accepted write
  output logic        ovr_en_o,
  output logic [3:0]  ovr_band_o,
  output logic        cfg_err_o,
  // pump code
  input  logic [3:0]  band_i,         // the band in force
  input  logic [12:0] n_act_i,        // N in force, Q5.8 (the FCW in force, frac's top byte)
  output logic [4:0]  icp_o,
  // status from the sequencer
  input  logic        locked_i,
  input  logic        lol_i,
  input  logic        band_err_i,
  input  seq_state_e  state_i
);

  // ------------------------------------------------------------------------------------------
  // Decode
  // ------------------------------------------------------------------------------------------
  logic       access, wr, known, is_icp, is_status, bad;
  logic [3:0] icp_idx;

  assign access    = psel_i && penable_i;
  assign is_icp    = (paddr_i >= AddrIcpFirst) && (paddr_i <= AddrIcpLast);
  assign is_status = paddr_i == AddrStatus;
  assign known     = (paddr_i[1:0] == 2'b00) &&
                     (paddr_i == AddrCtrl || paddr_i == AddrFcw || paddr_i == AddrBandOvr ||
                      is_status || is_icp || paddr_i == AddrChan);
  assign bad       = !known || (pwrite_i && is_status);
  assign wr        = access && pwrite_i && !bad;
  assign icp_idx   = 4'(paddr_i[7:2] - 6'd4);        // 0x10 -> 0 .. 0x4C -> 15

  // FCW check: Nint = bits 20:16 within 16..30, nothing above.
  logic fcw_good;
  assign fcw_good = (pwdata_i[31:21] == '0) &&
                    (pwdata_i[FcwNintLsb +: 5] >= NintMin) && (pwdata_i[FcwNintLsb +: 5] <= NintMax);

  // ------------------------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------------------------
  logic              en_q, dtc_en_q, dither_en_q, int_mode_q, auto_relock_q, start_q;
  logic [20:0]       fcw_q;
  logic              fcw_wr_q, cfg_err_q;
  logic              ovr_en_q;
  logic [3:0]        ovr_band_q;
  logic [15:0][4:0]  icp_tab_q;
  logic [7:0]        slope_q;
  logic [12:0]       n0_q;

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q          <= CtrlReset[CtrlEn];
      dtc_en_q      <= CtrlReset[CtrlDtcEn];
      dither_en_q   <= CtrlReset[CtrlDitherEn];
      int_mode_q    <= CtrlReset[CtrlIntMode];
      auto_relock_q <= CtrlReset[CtrlAutoRelock];
      start_q       <= CtrlReset[CtrlStart];
      fcw_q         <= FcwReset;
      fcw_wr_q      <= 1'b0;
      cfg_err_q     <= 1'b0;
      ovr_en_q      <= 1'b0;
      ovr_band_q    <= 4'd0;
      icp_tab_q     <= IcpTableReset;   // band b in bits 5b+4:5b, as icp_tab_q[b]
      slope_q       <= ChanSlopeReset;
      n0_q          <= ChanN0Reset;
    end else begin
      start_q  <= 1'b0;
      fcw_wr_q <= 1'b0;
      if (wr) begin
        unique case (paddr_i)
          AddrCtrl: begin
            en_q          <= pwdata_i[CtrlEn];
            dtc_en_q      <= pwdata_i[CtrlDtcEn];
            dither_en_q   <= pwdata_i[CtrlDitherEn];
            int_mode_q    <= pwdata_i[CtrlIntMode];
            auto_relock_q <= pwdata_i[CtrlAutoRelock];
            start_q       <= pwdata_i[CtrlStart];
          end
          AddrFcw: begin
            cfg_err_q <= !fcw_good;
            if (fcw_good) begin
              fcw_q    <= pwdata_i[20:0];
              fcw_wr_q <= 1'b1;
            end
          end
          AddrBandOvr: begin
            ovr_band_q <= pwdata_i[3:0];
            ovr_en_q   <= pwdata_i[BandOvrEn];
          end
          AddrChan: begin
            slope_q <= pwdata_i[7:0];
            n0_q    <= pwdata_i[ChanN0Lsb +: 13];
          end
          default: begin
            if (is_icp) icp_tab_q[icp_idx] <= pwdata_i[4:0];
          end
        endcase
      end
    end
  end

  // ------------------------------------------------------------------------------------------
  // Pump code: table entry of the band in force plus the channel term (mango_ctrl_pkg::icp_sum).
  // The term, round(slope * (N0 - N)), is computed serially once CHAN is written or N in force changes
  // (an FCW write, the fallback), not every cycle (DR-27: the 8 x 14 multiply recomputed each cycle was
  // about 6,600 um2 of mango_regs' 19,700 in Yosys with the kit's cells). Shift-add, one bit of the
  // signed slope a cycle, bit 7 subtracted: prod_q = {A[14:0], Q[7:0]}, A the partial sum, Q the slope
  // bits still to go, which the product's low bits replace. icp_q holds while the product runs (8
  // cycles, 80 ns: every change of N starts a bias settle or a search first) and after reset until the
  // first product, which runs at once (n_seen_q resets to 0): icp_o holds IcpReset throughout.
  // ------------------------------------------------------------------------------------------
  logic               chan_wr_q;     // CHAN written last cycle: its new slope and N0 are in the flops
  logic [12:0]        n_seen_q;      // the N that prod_q (or the product under way) is for
  logic [3:0]         step_q;        // 0 idle; 1..8 bit step_q - 1 of the slope this cycle
  logic [22:0]        prod_q;        // {A, Q}; when idle, slope * (N0 - N) with 12 fractional bits
  logic               term_start;
  logic signed [14:0] dn;            // N0 - N, Q5.8, sign-extended to A's width
  logic signed [14:0] a_sum;

  assign term_start = chan_wr_q || (n_act_i != n_seen_q);
  assign dn         = 15'($signed({1'b0, n0_q}) - $signed({1'b0, n_act_i}));
  assign a_sum      = !prod_q[0]           ? $signed(prod_q[22:8]) :
                      (step_q == 4'd8)      ? $signed(prod_q[22:8]) - dn :   // bit 7 weighs -128
                                              $signed(prod_q[22:8]) + dn;

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      chan_wr_q <= 1'b0;
      n_seen_q  <= '0;
      step_q    <= 4'd0;
      prod_q    <= '0;
    end else begin
      chan_wr_q <= wr && (paddr_i == AddrChan);
      if (term_start) begin          // (again) from the first bit, on the flops' present values
        n_seen_q <= n_act_i;
        step_q   <= 4'd1;
        prod_q   <= {15'd0, slope_q};
      end else if (step_q != 4'd0) begin
        prod_q <= {a_sum[14], a_sum, prod_q[7:1]};   // arithmetic shift right of {A + bit * dn, Q}
        step_q <= (step_q == 4'd8) ? 4'd0 : step_q + 4'd1;
      end
    end
  end

  logic [4:0] icp_q;

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni)                             icp_q <= IcpReset;
    else if (step_q == 4'd0 && !term_start)  icp_q <= icp_sum(icp_tab_q[band_i],
                                                         term_clamp(($signed(prod_q[21:0]) + 22'sd2048) >>> 12));
  end

  // ------------------------------------------------------------------------------------------
  // Read data (valid in the access phase of a read; 0 otherwise)
  // ------------------------------------------------------------------------------------------
  logic [31:0] rdata;

  always_comb begin
    rdata = '0;
    unique case (paddr_i)
      AddrCtrl: begin
        rdata[CtrlEn]         = en_q;
        rdata[CtrlDtcEn]      = dtc_en_q;
        rdata[CtrlDitherEn]   = dither_en_q;
        rdata[CtrlIntMode]    = int_mode_q;
        rdata[CtrlAutoRelock] = auto_relock_q;     // start reads 0
      end
      AddrFcw:     rdata[20:0] = fcw_q;
      AddrBandOvr: begin
        rdata[3:0]       = ovr_band_q;
        rdata[BandOvrEn] = ovr_en_q;
      end
      AddrStatus: begin
        rdata[StatusLocked]         = locked_i;
        rdata[StatusLol]            = lol_i;
        rdata[StatusBandErr]        = band_err_i;
        rdata[StatusCfgErr]         = cfg_err_q;
        rdata[StatusBandLsb +: 4]   = band_i;
        rdata[StatusStateLsb +: 4]  = state_i;
        rdata[StatusIcpLsb +: 5]    = icp_q;
      end
      AddrChan: begin
        rdata[7:0]              = slope_q;
        rdata[ChanN0Lsb +: 13]  = n0_q;
      end
      default: begin
        if (is_icp && paddr_i[1:0] == 2'b00) rdata[4:0] = icp_tab_q[icp_idx];
      end
    endcase
  end

  assign prdata_o  = (psel_i && !pwrite_i && !bad) ? rdata : '0;
  assign pready_o  = 1'b1;
  assign pslverr_o = access && bad;

  assign en_o          = en_q;
  assign dtc_en_o      = dtc_en_q;
  assign dither_en_o   = dither_en_q;
  assign int_mode_o    = int_mode_q;
  assign auto_relock_o = auto_relock_q;
  assign start_o       = start_q;
  assign fcw_o         = fcw_q;
  assign fcw_wr_o      = fcw_wr_q;
  assign ovr_en_o      = ovr_en_q;
  assign ovr_band_o    = ovr_band_q;
  assign cfg_err_o     = cfg_err_q;
  assign icp_o         = icp_q;

endmodule
