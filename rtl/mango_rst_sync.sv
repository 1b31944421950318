// mango_rst_sync.sv - reset synchroniser: asserted asynchronously, released on the second clk_i
// edge after rst_ni rises.
// Protects: the release of every clk_ref flop's reset from landing in its recovery window (rst_ni
// comes from the chip's power-on reset, asynchronous to clk_ref). The clk_fb domain uses the same
// released reset: clk_fb is still while it is released, because the reset holds the divider
// (mmd_rst_o) and the bias (en_o) off, and they stay off until the sequencer starts them.
module mango_rst_sync (
  input  logic clk_i,
  input  logic rst_ni,   // asynchronous
  output logic rst_no    // asserted with rst_ni, released synchronously to clk_i
);

  logic [1:0] sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) sync_q <= 2'b00;
    else         sync_q <= {sync_q[0], 1'b1};
  end

  assign rst_no = sync_q[1];

endmodule
