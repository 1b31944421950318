// mango_sync.sv - two-flop synchroniser.
// Protects: a level (or a Gray-coded bus, where one bit changes at a time) that another clock
// changes, read here. The first flop may go metastable; it has a whole clk_i period to resolve
// before the second takes it. A bus of independent bits must not pass here: use the toggle
// handshake (mango_cdc_toggle) or the Gray counter (mango_cdc_gray).
module mango_sync #(
  parameter int unsigned WIDTH       = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [WIDTH-1:0] d_i,      // from the other clock domain
  output logic [WIDTH-1:0] q_o
);

  logic [WIDTH-1:0] meta_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= RESET_VALUE;
      sync_q <= RESET_VALUE;
    end else begin
      meta_q <= d_i;
      sync_q <= meta_q;
    end
  end

  assign q_o = sync_q;

endmodule
