// mango_cdc_gray.sv - Gray-coded counter of source clock edges, read in the destination clock.
// Protects: a running count (fb edges, for the lock detector) read by another clock. Its register
// changes one bit an edge, so a two-flop synchroniser reads either the old or the new count,
// never a mix of the two; the destination decodes it to binary. Wraps modulo 2^WIDTH.
module mango_cdc_gray #(
  parameter int unsigned WIDTH = 8
) (
  input  logic             clk_src_i,   // counted edges
  input  logic             rst_src_ni,
  input  logic             clk_dst_i,
  input  logic             rst_dst_ni,
  output logic [WIDTH-1:0] count_o      // binary, destination domain, two to three edges late
);

  // ---- source: binary counter, Gray register ----
  logic [WIDTH-1:0] bin_q, bin_d, gray_q;

  assign bin_d = bin_q + 1'b1;

  always_ff @(posedge clk_src_i or negedge rst_src_ni) begin
    if (!rst_src_ni) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_d;
      gray_q <= bin_d ^ (bin_d >> 1);
    end
  end

  // ---- destination: synchronise the Gray word, decode ----
  logic [WIDTH-1:0] gray_sync, bin_dst, count_q;

  mango_sync #(
    .WIDTH(WIDTH)
  ) u_gray_sync (
    .clk_i (clk_dst_i),
    .rst_ni(rst_dst_ni),
    .d_i   (gray_q),
    .q_o   (gray_sync)
  );

  always_comb begin
    bin_dst[WIDTH-1] = gray_sync[WIDTH-1];
    for (int i = int'(WIDTH) - 2; i >= 0; i--) begin
      bin_dst[i] = bin_dst[i+1] ^ gray_sync[i];
    end
  end

  always_ff @(posedge clk_dst_i or negedge rst_dst_ni) begin
    if (!rst_dst_ni) count_q <= '0;
    else             count_q <= bin_dst;
  end

  assign count_o = count_q;

endmodule
