// mango_race.sv - one race of the band search: RACE_EDGES reference edges against RACE_EDGES
// divider edges from one restart of the divider (architecture.md, Band search; DR-5).
//
// The sequencer holds the divider (hold_i, the registered request that mmd_rst follows) and
// releases it on a reference edge k0; the divider leaves reset on the next ck_vco edge
// (mango_release). Here:
//   reference side: counts reference edges after k0; at edge k0 + RACE_EDGES, ref_done_q rises.
//   divider side:   counts fb edges after the release (cleared by mmd_rst); the arbiter flop
//                   samples ref_done_q at fb edge RACE_EDGES, counted from fb0: the divider's
//                   edge 0 comes with the release (blocks/retime.sp), so fb0 .. fb(RACE_EDGES)
//                   span RACE_EDGES divider cycles.
// slow_o = 1 when the reference's edge came first: RACE_EDGES divider cycles took longer than
// RACE_EDGES reference periods, so the oscillator runs below N * f_ref. The start skew (release
// after k0 by up to one VCO period and a clock-to-Q, edge 0 about 0.5 T after the release, the
// DTC's delay on fb) delays the divider side by x ~ 1.9-2.7 ns: untrimmed, slow_o would read 1 up
// to x / 640 ns (0.3-0.4 %) above the target, the same offset in every race; mango_ctrl shortens
// one cycle of each run by RACE_SKEW_T VCO periods for it (docs/logic.md, docs/notes/90, 26).
// Without RACE_EDGES fb edges by reference edge k0 + RACE_EDGES + RACE_TIMEOUT_CYC (the divider
// 12 % slow, or not running) the race ends slow.
module mango_race #(
  parameter int unsigned RACE_EDGES       = 64,
  parameter int unsigned RACE_TIMEOUT_CYC = 8
) (
  input  logic clk_ref,
  input  logic rst_ni,
  input  logic arm_i,       // clk_ref: a search step is on (the race runs only then)
  input  logic hold_i,      // clk_ref: divider held (a race runs from its fall to the next rise)
  input  logic clk_fb,
  input  logic mmd_rst_i,   // the released divider reset: clears the divider side
  output logic done_o,      // clk_ref: the race is decided (until hold_i rises)
  output logic slow_o       // clk_ref, with done_o: the oscillator is below the target
);

  localparam int unsigned RefLast = RACE_EDGES + RACE_TIMEOUT_CYC;
  localparam int unsigned RefW    = $clog2(RefLast + 1);
  localparam int unsigned FbW     = $clog2(RACE_EDGES + 2);

  // ---- reference side ----
  logic [RefW-1:0] ref_cnt_q;
  logic            ref_done_q, done_q, slow_q;
  logic            fb_decided_sync, fb_decided, fb_first;

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_cnt_q  <= '0;
      ref_done_q <= 1'b0;
      done_q     <= 1'b0;
      slow_q     <= 1'b0;
    end else if (hold_i || !arm_i) begin
      ref_cnt_q  <= '0;
      ref_done_q <= 1'b0;
      done_q     <= 1'b0;
      slow_q     <= 1'b0;
    end else begin
      if (ref_cnt_q != RefW'(RefLast)) ref_cnt_q <= ref_cnt_q + 1'b1;
      if (ref_cnt_q == RefW'(RACE_EDGES - 1)) ref_done_q <= 1'b1;
      if (!done_q) begin
        if (fb_decided_sync) begin
          done_q <= 1'b1;
          slow_q <= fb_first;              // stable since before fb_decided_sync rose
        end else if (ref_cnt_q == RefW'(RefLast)) begin
          done_q <= 1'b1;
          slow_q <= 1'b1;                  // no decision from the divider: far too slow
        end
      end
    end
  end

  assign done_o = done_q;
  assign slow_o = slow_q;

  // ---- divider side ----
  logic [FbW-1:0] fb_cnt_q;
  logic           fb_clr_n;

  assign fb_clr_n = rst_ni & ~mmd_rst_i;   // both flop outputs; fb is still while either holds

  always_ff @(posedge clk_fb or negedge fb_clr_n) begin
    if (!fb_clr_n)                              fb_cnt_q <= '0;
    else if (fb_cnt_q != FbW'(RACE_EDGES + 1)) fb_cnt_q <= fb_cnt_q + 1'b1;
  end

  // The arbiter flop takes ref_done_q at fb edge RACE_EDGES (fb_cnt_q = RACE_EDGES before it: fb0
  // made it 1).
  mango_arbiter u_arbiter (
    .clk_i    (clk_fb),
    .clr_ni   (fb_clr_n),
    .capture_i(fb_cnt_q == FbW'(RACE_EDGES)),
    .other_i  (ref_done_q),
    .decided_o(fb_decided),
    .first_o  (fb_first)
  );

  // The decision's flag comes over through a synchroniser; fb_first is read once it has.
  mango_sync u_decided_sync (
    .clk_i (clk_ref),
    .rst_ni(rst_ni),
    .d_i   (fb_decided),
    .q_o   (fb_decided_sync)
  );

endmodule
