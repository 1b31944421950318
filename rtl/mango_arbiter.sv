// mango_arbiter.sv - arbiter flop: which of two edges in different clocks came first.
// Protects: the race decision of the band search (DR-5). The other side's decisive edge sets a
// level (other_i, a flop of its own clock); on this clock's decisive edge (capture_i high before
// it) the arbiter flop samples that level: 1 if the other edge came first. When the two edges
// fall inside the flop's aperture it may go metastable; either answer is right then, and the
// second flop, one clk_i period later, gives it that period to resolve. decided_o and first_o
// change on the same edge and then hold until clr_ni: read first_o once decided_o has come
// through a two-flop synchroniser (it has been stable for a whole period of the reading clock).
module mango_arbiter (
  input  logic clk_i,       // this side's edges (clk_fb)
  input  logic clr_ni,      // clears a decision; asserted while this clock is still
  input  logic capture_i,   // the next clk_i edge is this side's decisive edge
  input  logic other_i,     // the other side's decisive edge has come (asynchronous level)
  output logic decided_o,   // a decision stands
  output logic first_o      // the other side's edge came first
);

  logic captured_q, arb_q, decided_q, first_q;

  always_ff @(posedge clk_i or negedge clr_ni) begin
    if (!clr_ni) begin
      captured_q <= 1'b0;
      arb_q      <= 1'b0;
      decided_q  <= 1'b0;
      first_q    <= 1'b0;
    end else begin
      if (capture_i && !captured_q) begin
        captured_q <= 1'b1;
        arb_q      <= other_i;       // the arbiter flop: may go metastable
      end
      if (captured_q && !decided_q) begin
        decided_q <= 1'b1;
        first_q   <= arb_q;          // resolved for one clk_i period
      end
    end
  end

  assign decided_o = decided_q;
  assign first_o   = first_q;

endmodule
