// mango_search.sv - band search, nearer-band race and window test (architecture.md, Band search;
// DR-5; second review case 3). Every step is one race (mango_race) of a band at a pump hold tap:
//   1. binary search, vtune held at 0.5 VDD (hold 2): bit 3 down to bit 0, a bit stays set when
//      its band is slow. It ends on b with f_b(0.5) < target <= f_b+1(0.5) (band 0 is the lowest).
//   2. nearer band: b at the fourth tap (hold 4, ~0.62 VDD, half a band step above centre); slow
//      means the target lies above b's half-way point to b + 1: take b + 1. Skipped at b = 15.
//   3. window test of the chosen band c: slow at 0.3 VDD (hold 1) and fast at 0.7 VDD (hold 3),
//      i.e. f_c(0.3) < target < f_c(0.7). Too fast at 0.3: try c - 1; too slow at 0.7: try c + 1;
//      a turn back, or no band beyond, ends in band_err (err_o with done_o).
// A step holds the divider, sets band and tap, waits HOLD_SETTLE_CYC (at least 4 cycles, so the
// last race's decision has cleared through its synchroniser), then releases it on a reference edge
// and waits for the decision. The dsm is in search mode throughout (mango_seq): the carry stays
// live (DR-3) and every restart clears the accumulator, so each race counts the same pattern.
// abort_i (an FCW write, start, en low) stops at once: a search never mixes two targets.
module mango_search
  import mango_ctrl_pkg::*;
#(
  parameter int unsigned HOLD_SETTLE_CYC  = 15,   // 0.15 us: the tap settles vtune (architecture)
  parameter int unsigned RACE_EDGES       = 64,   // 640 ns races
  parameter int unsigned RACE_TIMEOUT_CYC = 8
) (
  input  logic       clk_ref,
  input  logic       rst_ni,
  input  logic       clk_fb,
  input  logic       mmd_rst_i,    // the released divider reset (clears the race's divider side)
  input  logic       hold_i,       // the registered divider hold that mmd_rst follows (mango_seq)
  input  logic       start_i,      // begin a search (the dsm holds the target's FCW)
  input  logic       abort_i,
  output logic       done_o,       // one cycle: the search has ended
  output logic       err_o,        // with done_o: no band passed the window test
  output logic [3:0] band_o,       // the band of the step; with done_o and !err_o the one found
  output hold_e      hold_o,       // the pump tap of the step
  output logic       mmd_hold_o    // request: hold the divider
);

  localparam int unsigned SettleCyc = (HOLD_SETTLE_CYC > 4) ? HOLD_SETTLE_CYC : 4;
  localparam int unsigned SettleW   = $clog2(SettleCyc + 1);

  typedef enum logic [2:0] {
    SrchIdle = 3'd0,
    SrchBin  = 3'd1,   // binary search, hold 2
    SrchNear = 3'd2,   // b at hold 4
    SrchWlo  = 3'd3,   // window test at hold 1: must be slow
    SrchWhi  = 3'd4    // window test at hold 3: must be fast
  } srch_e;

  typedef enum logic [1:0] {
    DirNone = 2'd0,
    DirDown = 2'd1,
    DirUp   = 2'd2
  } dir_e;

  srch_e            srch_q, srch_d;
  dir_e             dir_q, dir_d;
  logic [3:0]       base_q, base_d;     // binary search: bits decided so far
  logic [3:0]       bit_q, bit_d;       // binary search: the bit on trial (one-hot)
  logic [3:0]       cand_q, cand_d;     // nearer race and window test: the band on trial
  logic             racing_q, racing_d; // 0: divider held, settling; 1: released, racing
  logic [SettleW-1:0] settle_q, settle_d;
  logic             done_q, done_d, err_q, err_d;
  logic             race_done, race_slow, step_end;

  mango_race #(
    .RACE_EDGES      (RACE_EDGES),
    .RACE_TIMEOUT_CYC(RACE_TIMEOUT_CYC)
  ) u_race (
    .clk_ref,
    .rst_ni,
    .arm_i (racing_q),
    .hold_i,
    .clk_fb,
    .mmd_rst_i,
    .done_o(race_done),
    .slow_o(race_slow)
  );

  // A step ends when its race is decided (racing_q: the release was requested; race_done is
  // cleared while hold_i is high, which every step begins with).
  assign step_end = racing_q && race_done && !hold_i;

  always_comb begin
    srch_d   = srch_q;
    dir_d    = dir_q;
    base_d   = base_q;
    bit_d    = bit_q;
    cand_d   = cand_q;
    racing_d = racing_q;
    settle_d = settle_q;
    done_d   = 1'b0;
    err_d    = 1'b0;

    // settling, then release
    if (srch_q != SrchIdle && !racing_q) begin
      if (settle_q == SettleW'(SettleCyc - 1)) racing_d = 1'b1;
      else                                     settle_d = settle_q + 1'b1;
    end

    if (srch_q != SrchIdle && step_end) begin
      racing_d = 1'b0;                    // the next step holds the divider again
      settle_d = '0;
      unique case (srch_q)
        SrchBin: begin
          if (race_slow) base_d = base_q | bit_q;
          bit_d = bit_q >> 1;
          if (bit_q == 4'b0001) begin
            cand_d = race_slow ? (base_q | bit_q) : base_q;
            if ((base_q | (race_slow ? bit_q : 4'd0)) == 4'd15) srch_d = SrchWlo;   // no b + 1
            else                                                 srch_d = SrchNear;
          end
        end
        SrchNear: begin
          if (race_slow) cand_d = cand_q + 1'b1;
          srch_d = SrchWlo;
        end
        SrchWlo: begin
          if (race_slow) begin
            srch_d = SrchWhi;
          end else if (dir_q == DirUp || cand_q == 4'd0) begin
            srch_d = SrchIdle;            // too fast here, and the band below failed or is none
            done_d = 1'b1;
            err_d  = 1'b1;
          end else begin
            dir_d  = DirDown;
            cand_d = cand_q - 1'b1;
          end
        end
        SrchWhi: begin
          if (!race_slow) begin
            srch_d = SrchIdle;            // f_c(0.3) < target < f_c(0.7): the band is kept
            done_d = 1'b1;
          end else if (dir_q == DirDown || cand_q == 4'd15) begin
            srch_d = SrchIdle;
            done_d = 1'b1;
            err_d  = 1'b1;
          end else begin
            dir_d  = DirUp;
            cand_d = cand_q + 1'b1;
            srch_d = SrchWlo;
          end
        end
        default: srch_d = SrchIdle;
      endcase
    end

    if (start_i) begin
      srch_d   = SrchBin;
      dir_d    = DirNone;
      base_d   = 4'd0;
      bit_d    = 4'b1000;
      cand_d   = 4'd0;
      racing_d = 1'b0;
      settle_d = '0;
    end

    if (abort_i) begin
      srch_d   = SrchIdle;
      racing_d = 1'b0;
      settle_d = '0;
      done_d   = 1'b0;
      err_d    = 1'b0;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      srch_q   <= SrchIdle;
      dir_q    <= DirNone;
      base_q   <= 4'd0;
      bit_q    <= 4'b1000;
      cand_q   <= 4'd0;
      racing_q <= 1'b0;
      settle_q <= '0;
      done_q   <= 1'b0;
      err_q    <= 1'b0;
    end else begin
      srch_q   <= srch_d;
      dir_q    <= dir_d;
      base_q   <= base_d;
      bit_q    <= bit_d;
      cand_q   <= cand_d;
      racing_q <= racing_d;
      settle_q <= settle_d;
      done_q   <= done_d;
      err_q    <= err_d;
    end
  end

  // Step outputs (flops, or muxes of flops that change only between steps).
  always_comb begin
    unique case (srch_q)
      SrchBin:  begin band_o = base_q | bit_q; hold_o = HoldMid;  end
      SrchNear: begin band_o = cand_q;         hold_o = HoldNear; end
      SrchWlo:  begin band_o = cand_q;         hold_o = HoldLow;  end
      SrchWhi:  begin band_o = cand_q;         hold_o = HoldHigh; end
      default:  begin band_o = cand_q;         hold_o = HoldMid;  end
    endcase
  end

  assign mmd_hold_o = !racing_q;
  assign done_o     = done_q;
  assign err_o      = err_q;

endmodule
