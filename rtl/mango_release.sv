// mango_release.sv - the divider's restart, released on the VCO clock (DR-5).
// Protects: the release of mmd_rst, which the sequencer requests on a reference edge, from landing
// anywhere in the VCO cycle: the 2/3 chain must leave reset away from the end of its phase b
// (docs/notes/20; the mmd bench releases 0.25 T after a rising zero crossing of the clock and
// measures edge 0, the release's own divider edge, 0.45 T later and edge 1 24.52 T later at p = 8,
// within 3.2 ps over chain states at tt: docs/notes/26). The hold is set
// asynchronously by hold_i (a flop of clk_ref, glitch-free); its release waits for the next falling
// edge of ck_vco, which follows the rising zero crossing of ta - tb by ckvco_delay_s, plus this
// flop's clock-to-Q. Timing to check in the flow and the mmd bench: that this lands the release in
// the chain's phase a, as the bench's 0.25 T does.
// When hold_i falls inside the flop's recovery window the release may come one VCO period later
// (0.4 ns): part of the race's start skew (docs/logic.md).
module mango_release (
  input  logic ck_vco,     // VCO clock (cml2cmos); only this flop uses it
  input  logic hold_i,     // clk_ref domain request: hold the divider
  output logic mmd_rst_o   // divider and retime held while high
);

  logic rst_q;

  always_ff @(negedge ck_vco or posedge hold_i) begin
    if (hold_i) rst_q <= 1'b1;
    else        rst_q <= 1'b0;
  end

  assign mmd_rst_o = rst_q;

endmodule
