// mango_rst_sync.sv - reset synchroniser: asserted asynchronously, released on the second clk_i
// edge after rst_ni rises.
// Protects: the release of every clk_ref flop's reset from landing in its recovery window (rst_ni
// comes from the chip's power-on reset, asynchronous to clk_ref). The clk_fb domain uses the same
// released reset: clk_fb is still while it is released, because the reset holds the divider
// (mmd_rst_o) and the bias (en_o) off, and they stay off until the sequencer starts them.
// The flops hold the reset active high and rst_no is their inverse, so rst_no falls when rst_ni
// falls even in a two-state simulator whose flops start at 0 (Verilator): every flop reset on
// negedge rst_no then sees an edge, the clk_fb domain's too, whose clock does not run during reset
// (docs/notes/93; rst_ni itself must be a pulse, docs/notes/50).
module mango_rst_sync (
  input  logic clk_i,
  input  logic rst_ni,   // asynchronous
  output logic rst_no    // asserted with rst_ni, released synchronously to clk_i
);

  logic [1:0] rst_q;     // 1: in reset

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rst_q <= 2'b11;
    else         rst_q <= {rst_q[0], 1'b0};
  end

  assign rst_no = ~rst_q[1];

endmodule
