// mango_cdc_toggle.sv - toggle handshake that mirrors a word from a source clock to a destination
// clock.
// Protects: a multi-bit word (the dsm's FCW and mode) taken by another clock. The source holds
// the word in data_q and flips req; the destination sees req through a two-flop synchroniser,
// takes the held word (stable for at least one destination period by then) and answers with ack,
// one destination edge after the word (so a register fed by data_o has taken it too). The source
// sends nothing new until ack is back: every word arrives whole, none is torn.
// Mirror: whenever the source is idle and data_i differs from what was sent last, data_i is sent.
// synced_o says that the destination holds data_i (what the sequencer waits for before a search).
// The destination needs clock edges to answer: without them the word waits (the source keeps it).
module mango_cdc_toggle #(
  parameter int unsigned      WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0   // what both sides hold from reset
) (
  // source side
  input  logic             clk_src_i,
  input  logic             rst_src_ni,
  input  logic [WIDTH-1:0] data_i,
  output logic             synced_o,   // the destination holds data_i (and has answered)
  // destination side
  input  logic             clk_dst_i,
  input  logic             rst_dst_ni,
  output logic [WIDTH-1:0] data_o
);

  // ---- source ----
  logic [WIDTH-1:0] src_data_q;
  logic             req_q, ack_sync, busy, send;

  assign busy = req_q != ack_sync;
  assign send = !busy && (data_i != src_data_q);

  always_ff @(posedge clk_src_i or negedge rst_src_ni) begin
    if (!rst_src_ni) begin
      src_data_q <= RESET_VALUE;
      req_q      <= 1'b0;
    end else if (send) begin
      src_data_q <= data_i;
      req_q      <= ~req_q;
    end
  end

  assign synced_o = !busy && (data_i == src_data_q);

  // ---- destination ----
  logic             req_sync, seen_q, ack_q;
  logic [WIDTH-1:0] dst_data_q;

  mango_sync u_req_sync (
    .clk_i (clk_dst_i),
    .rst_ni(rst_dst_ni),
    .d_i   (req_q),
    .q_o   (req_sync)
  );

  always_ff @(posedge clk_dst_i or negedge rst_dst_ni) begin
    if (!rst_dst_ni) begin
      seen_q     <= 1'b0;
      ack_q      <= 1'b0;
      dst_data_q <= RESET_VALUE;
    end else begin
      seen_q <= req_sync;
      ack_q  <= seen_q;                               // one edge after the word is taken
      if (req_sync != seen_q) dst_data_q <= src_data_q;
    end
  end

  assign data_o = dst_data_q;

  // ---- acknowledge back to the source ----
  mango_sync u_ack_sync (
    .clk_i (clk_src_i),
    .rst_ni(rst_src_ni),
    .d_i   (ack_q),
    .q_o   (ack_sync)
  );

endmodule
