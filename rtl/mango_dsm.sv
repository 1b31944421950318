// mango_dsm.sv - first-order fractional accumulator of the divider, clocked by the DTC output.
//
// On each clk_fb edge (about 1.5 ns after divider edge k) the 16-bit accumulator adds frac + d,
// d an LFSR bit in {0,1} whose mean the register formula takes out of the FCW:
//   frac = round((N - Nint)*2^16 - 1/2)         (mean of frac + d = (N - Nint)*2^16 to 1/2 LSB)
// Its carry c in {0,1} sets the count of the divider, 16 + p = Nint + c, so p = Nint + c - 16.
// The divider edge that ends the lengthened cycle is acc*T early, and the DTC delay is
// D0 - (E/256)*T, so E = ~acc[15:8] (bitwise complement) cancels all but acc[7:0] (< T/256).
//
// CARRY_LATENCY = L: a carry computed at the fb edge after divider edge k lengthens the divider
// cycle that ends at divider edge k + L (the mmd bench's carry_latency_cycles, counted the same
// way). The E computed with that carry must be used by the DTC at divider edge k + L, so E passes
// L - 1 registers after the one that the carry passes. L = 2: each div23 cell captures p as its
// modout rises, just before divider edge k + 1, for the cycle after that edge (docs/notes/22, 23);
// with L = 1, E met the edge one cycle before the one its carry moved (DR-13).
//
// Timing: p changes about 2 ns after divider edge k and must stand before cell 4 captures it,
// about 4 T before edge k + 1; E must be stable from edge k + 1 to the end of the DTC's phase 1.
module mango_dsm
  import mango_dsm_pkg::*;
#(
  parameter int unsigned CARRY_LATENCY = 2,           // divider edges, the mmd bench's (note 23)
  parameter logic [22:0] LFSR_SEED     = 23'h2A_5A5A, // any non-zero state
  parameter logic [4:0]  NINT_RESET    = 5'd24        // the FCW in force before a good one is seen
) (
  input  logic        clk_fb,     // DTC output: one rising edge per divider cycle
  input  logic        rst_ni,
  input  logic [20:0] fcw,        // Nint[4:0] . frac[15:0], already in the clk_fb domain
  input  dsm_mode_e   mode,
  input  logic        dither_en,
  input  logic        restart,    // divider restart (mmd_rst), high while the MMD is held
  output logic [3:0]  p,          // divider count 16 + p
  output logic [7:0]  e,          // DTC code
  output logic        cfg_err     // the FCW presented has Nint outside 16..30: not applied
);

  // The divider counts 16 + p with p in 0..15, carry included: Nint + c <= 31 needs Nint <= 30.
  localparam logic [4:0] NintMin = 5'd16;
  localparam logic [4:0] NintMax = 5'd30;

  // --------------------------------------------------------------------------------------------
  // FCW check: a bad Nint is flagged and the last good FCW stays in force.
  // --------------------------------------------------------------------------------------------
  logic [4:0]  nint_q, nint_d;
  logic [15:0] frac_q, frac_d;
  logic [4:0]  nint_in;
  logic [15:0] frac_in;
  logic        fcw_ok;
  logic        cfg_err_q;

  assign nint_in = fcw[20:16];
  assign frac_in = fcw[15:0];
  assign fcw_ok  = (nint_in >= NintMin) && (nint_in <= NintMax);

  always_comb begin
    nint_d = fcw_ok ? nint_in : nint_q;
    frac_d = fcw_ok ? frac_in : frac_q;
  end

  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) begin
      nint_q    <= NINT_RESET;
      frac_q    <= '0;
      cfg_err_q <= 1'b0;
    end else begin
      nint_q    <= nint_d;
      frac_q    <= frac_d;
      cfg_err_q <= ~fcw_ok;
    end
  end

  assign cfg_err = cfg_err_q;

  // --------------------------------------------------------------------------------------------
  // Mode decode (DR-3): only integer mode holds the carry; search runs without dither.
  // --------------------------------------------------------------------------------------------
  logic carry_live, e_live, dither_live, restart_clears;

  always_comb begin
    carry_live  = 1'b1;
    e_live      = 1'b0;
    dither_live = dither_en;
    unique case (mode)
      DsmNormal:  e_live      = 1'b1;
      DsmDtcOff:  ;
      DsmSearch:  dither_live = 1'b0;
      DsmInteger: begin
        carry_live  = 1'b0;
        dither_live = 1'b0;
      end
      default: ;
    endcase
  end

  // --------------------------------------------------------------------------------------------
  // Dither: PRBS23 (x^23 + x^18 + 1), one step per divider cycle; d has mean 1/2 (to 6e-8).
  // --------------------------------------------------------------------------------------------
  logic [22:0] lfsr_q, lfsr_d;
  logic        d;

  assign lfsr_d = {lfsr_q[21:0], lfsr_q[22] ^ lfsr_q[17]};
  assign d      = dither_live & lfsr_q[22];

  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) lfsr_q <= LFSR_SEED;
    else         lfsr_q <= lfsr_d;
  end

  // --------------------------------------------------------------------------------------------
  // Accumulator and carry. A divider restart in search mode clears both at once, while the MMD
  // is held and clk_fb is still, so every race starts from acc = 0 with a count of Nint.
  // restart is a flop output of the sequencer (glitch-free); mode is static during a search.
  // The release is divider edge 0 (blocks/retime.sp): cycle 1 counts the p standing at it, whose
  // carry (0) is that of the first step from acc = 0, and the p set on fb0, the first fb edge,
  // counts in cycle CARRY_LATENCY. So that a race's 64 cycles hold 64 steps (floor(64 frac / 2^16)
  // carries, docs/logic.md), fb0 takes the second step together with the first (acc = 2 frac,
  // carry < 2 from acc = 0) when L >= 2; L = 1 counts fb0's p in cycle 1 and takes one step. With
  // L >= 3 cycles 2 .. L - 1 also count the release's p: steps 3 .. L are not counted.
  // --------------------------------------------------------------------------------------------
  logic [15:0] acc_q, acc_d;
  logic        c_q, c_d;
  logic        first_q;         // no fb edge yet since the accumulator was cleared
  logic [15:0] sum;
  logic        sum_c;
  logic [16:0] step;            // frac, or 2 frac on fb0 after a search restart (L >= 2)
  logic        clr_ni;

  assign restart_clears = restart & (mode == DsmSearch);
  assign clr_ni         = rst_ni & ~restart_clears;

  assign step = (first_q && (mode == DsmSearch) && (CARRY_LATENCY > 1)) ? {frac_d, 1'b0}
                                                                         : {1'b0, frac_d};
  assign {sum_c, sum} = {1'b0, acc_q} + step + {16'd0, d};

  always_comb begin
    acc_d = carry_live ? sum : acc_q;
    c_d   = carry_live & sum_c;
  end

  always_ff @(posedge clk_fb or negedge clr_ni) begin
    if (!clr_ni) begin
      acc_q   <= '0;
      c_q     <= 1'b0;
      first_q <= 1'b1;
    end else begin
      acc_q   <= acc_d;
      c_q     <= c_d;
      first_q <= 1'b0;
    end
  end

  // Nint is 16..30, so Nint - 16 = Nint[3:0] and p = Nint[3:0] + c stays within 0..15.
  assign p = nint_q[3:0] + {3'd0, c_q};

  // --------------------------------------------------------------------------------------------
  // DTC code: ~acc[15:8] through CARRY_LATENCY registers; the last one is the output and holds
  // while E is frozen, the ones before keep following the accumulator, so E is right on the
  // first edge after a return to normal mode.
  // --------------------------------------------------------------------------------------------
  logic [CARRY_LATENCY-1:0][7:0] e_q, e_d;
  logic [CARRY_LATENCY:0][7:0]   e_chain;  // [0]: this edge's code, [i + 1]: register i
  logic [7:0]                    e_new;

  assign e_new   = ~acc_d[15:8];
  assign e_chain = {e_q, e_new};

  always_comb begin
    for (int unsigned i = 0; i < CARRY_LATENCY; i++) begin
      e_d[i] = (i + 1 < CARRY_LATENCY || e_live) ? e_chain[i] : e_q[i];
    end
  end

  always_ff @(posedge clk_fb or negedge rst_ni) begin
    if (!rst_ni) e_q <= {CARRY_LATENCY{8'hFF}};  // ~acc[15:8] of the reset accumulator
    else         e_q <= e_d;
  end

  assign e = e_q[CARRY_LATENCY-1];

  // CARRY_LATENCY = 0 would need E before the carry that it corrects exists.
  if (CARRY_LATENCY < 1) begin : gen_latency_check
    $error("mango_dsm: CARRY_LATENCY must be at least 1");
  end

endmodule
