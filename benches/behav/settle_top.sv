// settle_top.sv - bench Verilog of the settle run: the accumulator (rtl/mango_dsm.sv, unchanged) and the
// behavioural divider chain, in one XSPICE d_cosim top (one instance a deck: a second crashed ngspice 45),
// with one input vector and one output vector (Verilator reorders separate ports; the shim reads at most 32 bits
// a port).
//
// osc is the behavioural oscillator (XSPICE d_osc on the band's fitted tuning curve). Its rising edges
// stand for ck_vco's falling edges; the deck's buffers and bridges put ck_vco, div_rt and e at the measured
// delays (benches/settle.py).
//   divider: counts osc periods; the period that starts at divider edge j is 16 + p, with the p that the
//            accumulator set after divider edge j - LAT (LAT = the chain's carry_latency_cycles less one,
//            benches/settle.py: L = 2, the chain's, means the p set after edge k lengthens the period from
//            edge k + 1, LAT 1; LAT 0 means p is read late in the running period). div is high for one osc period, from the
//            divider edge's osc edge: the retime pulse, one VCO period wide.
//   ck_vco:  ckx = NOT osc inside a window, held high outside it (the level it has just before a falling
//            edge, so opening and closing make no edge of their own). The window opens PRE osc periods
//            before the divider edge (PRE a build parameter), so the DTC's input stage sees ck_vco's edges
//            before div_rt arms it, and closes at the first ckx rise after the comparator's decision as the
//            deck's fast retiming gives it (clk_dec: fb caught and retimed 101 ps after an osc rising edge,
//            so that no input event comes within a few ps of another; docs/notes/157), or 12 periods after
//            the divider edge if none came. The close follows fb by events, T/2 to 3T/2 after it, whatever
//            the DTC's latency; the accumulator's clock (clk_fb, fb retimed ~1.1 ns later) is not on this
//            path. Between conversions nothing in the DTC switches at the VCO rate, and the analog solver
//            sees no ck_vco edge (the oscillator's own edges are events only; docs/notes/157).
// Simulation only (a bench model, not product RTL).
`timescale 1fs / 1fs
module settle_top #(
  parameter int unsigned DSM_LATENCY = 0,  // 0: mango_dsm's own CARRY_LATENCY default; else this value
  parameter int unsigned PRE = 1           // window opening: osc periods before the divider edge (0-3)
) (
  // {clk_fb, osc, rst_ni, mmd_rst, lat[1:0], clk_dec, 0, dither_en, mode[1:0], fcw[20:0]}
  input  logic [31:0] d_in,
  // {cfg_err, e[7:0], p[3:0], div, ckx}
  output logic [14:0] d_out
);

  localparam logic [4:0] Timeout = 5'd12;  // osc periods after the divider edge: a guard. The decision comes ~6-9
                                           // periods after it (div_rt a period after it, fb 1.8-2.7 ns later, a
                                           // period more with a start latch), clk_dec up to 1.25 T after fb; only
                                           // the first conversions after the DTC's enable take longer (~5 ns at tt)

  logic        clk_fb, clk_dec, osc, rst_ni, mmd_rst, dither_en;
  logic [1:0]  lat, pre;
  logic [20:0] fcw;
  logic [3:0]  p;
  logic [7:0]  e;
  logic        cfg_err;

  assign clk_fb    = d_in[31];
  assign osc       = d_in[30];
  assign rst_ni    = d_in[29];
  assign mmd_rst   = d_in[28];
  assign lat       = d_in[27:26];
  assign clk_dec   = d_in[25];
  assign pre       = 2'(PRE);
  assign dither_en = d_in[23];
  assign fcw       = d_in[20:0];

  if (DSM_LATENCY == 0) begin : gen_dsm_default
    mango_dsm u_dsm (
      .clk_fb   (clk_fb),
      .rst_ni   (rst_ni),
      .fcw      (fcw),
      .mode     (mango_dsm_pkg::dsm_mode_e'(d_in[22:21])),
      .dither_en(dither_en),
      .restart  (mmd_rst),
      .p        (p),
      .e        (e),
      .cfg_err  (cfg_err)
    );
  end else begin : gen_dsm_latency
    mango_dsm #(
      .CARRY_LATENCY(DSM_LATENCY)
    ) u_dsm (
      .clk_fb   (clk_fb),
      .rst_ni   (rst_ni),
      .fcw      (fcw),
      .mode     (mango_dsm_pkg::dsm_mode_e'(d_in[22:21])),
      .dither_en(dither_en),
      .restart  (mmd_rst),
      .p        (p),
      .e        (e),
      .cfg_err  (cfg_err)
    );
  end

  // ---- divider: cnt_q = osc rising edges since the last divider edge --------------------------------
  logic [4:0] cnt_q, n_q;          // count and this period's modulus (16..31)
  logic [3:0] p1_q;                // p standing at the last divider edge
  logic       div_q;
  logic       open_q;              // toggles at each window opening
  logic       dec_at_open_q;       // dec_q as it stood at the opening
  logic       dec_q;               // toggles at each decision (clk_dec rise)
  logic       close_q;             // follows open_q when the window closes
  logic       run;

  assign run = rst_ni & ~mmd_rst;

  always_ff @(posedge clk_dec or negedge rst_ni) begin
    if (!rst_ni) dec_q <= 1'b0;
    else         dec_q <= ~dec_q;
  end

  // modulus of the period that starts at this divider edge (LAT 1 or 2; LAT 0 sets it later)
  logic [3:0] p_lat;
  assign p_lat = (lat == 2'd1) ? p : p1_q;

  always_ff @(posedge osc or negedge run) begin
    if (!run) begin
      cnt_q        <= '0;
      n_q          <= 5'd16 + {1'b0, p};
      p1_q         <= p;
      div_q        <= 1'b0;
      open_q       <= 1'b0;
      dec_at_open_q <= 1'b0;
    end else begin
      if (cnt_q == n_q - 5'd1) begin
        cnt_q <= '0;                          // this osc edge is the divider edge
        p1_q  <= p;
        if (lat != 2'd0) n_q <= 5'd16 + {1'b0, p_lat};
      end else begin
        cnt_q <= cnt_q + 5'd1;
        // LAT 0: the running period's modulus from the p set after its own first edge (p changes
        // ~6 osc periods after the edge; read at 12, before the window opens at n - PRE >= 13)
        if (lat == 2'd0 && cnt_q == 5'd11) n_q <= 5'd16 + {1'b0, p};
      end
      div_q <= (cnt_q == n_q - 5'd1);       // high for one osc period from the divider edge
      if (cnt_q == n_q - 5'd1 - {3'd0, pre}) begin
        open_q       <= ~open_q;
        dec_at_open_q <= dec_q;
      end
    end
  end

  // ---- window: closes at an osc falling edge (ckx rising) once the decision came since the opening -
  logic win;
  assign win = open_q ^ close_q;

  always_ff @(negedge osc or negedge run) begin
    if (!run) close_q <= 1'b0;
    // after the divider edge, cnt_q in [Timeout, opening) only while the window overstays
    else if (win && (dec_q != dec_at_open_q || (cnt_q >= Timeout && cnt_q < n_q - 5'd1 - {3'd0, pre})))
      close_q <= open_q;
  end

  logic ckx;
  assign ckx = win ? ~osc : 1'b1;

  assign d_out = {cfg_err, e, p, div_q, ckx};

endmodule
