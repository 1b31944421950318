// mango_ctrl_pkg.sv - register map, pump hold codes and sequencer states of mango_ctrl.
// The register map of docs/logic.md is generated from this package by rtl/regmap.py (addresses, bit
// positions and reset values read from the localparams below; `make lint` checks that the two agree).
package mango_ctrl_pkg;

  // ------------------------------------------------------------------------------------------
  // APB register byte addresses (32-bit registers, word aligned).
  // ------------------------------------------------------------------------------------------
  localparam logic [7:0] AddrCtrl     = 8'h00;  // en, dtc_en, dither_en, int_mode, auto_relock,
                                                // start
  localparam logic [7:0] AddrFcw      = 8'h04;  // Nint[20:16] . frac[15:0]
  localparam logic [7:0] AddrBandOvr  = 8'h08;  // band[3:0], override enable [4]
  localparam logic [7:0] AddrStatus   = 8'h0C;  // read only
  localparam logic [7:0] AddrIcpFirst = 8'h10;  // ICP_TABLE[0] .. [15] at 0x10 .. 0x4C
  localparam logic [7:0] AddrIcpLast  = 8'h4C;
  localparam logic [7:0] AddrChan     = 8'h50;  // channel term of the pump code

  // CTRL bit positions
  localparam int unsigned CtrlEn         = 0;
  localparam int unsigned CtrlDtcEn      = 1;
  localparam int unsigned CtrlDitherEn   = 2;
  localparam int unsigned CtrlIntMode    = 3;
  localparam int unsigned CtrlAutoRelock = 4;
  localparam int unsigned CtrlStart      = 5;
  localparam logic [5:0]  CtrlReset      = 6'b01_0110;   // dtc_en, dither_en, auto_relock set

  // FCW fields: Nint [20:16], frac [15:0]
  localparam int unsigned FcwNintLsb     = 16;

  // BAND_OVR fields: band [3:0], enable [4]
  localparam int unsigned BandOvrEn      = 4;

  // STATUS bit positions (read only)
  localparam int unsigned StatusLocked   = 0;
  localparam int unsigned StatusLol      = 1;
  localparam int unsigned StatusBandErr  = 2;
  localparam int unsigned StatusCfgErr   = 3;
  localparam int unsigned StatusBandLsb  = 4;    // band [7:4]
  localparam int unsigned StatusStateLsb = 8;    // sequencer state [11:8]
  localparam int unsigned StatusIcpLsb   = 16;   // icp [20:16]

  // CHAN fields: slope [7:0], N0 [28:16]
  localparam int unsigned ChanN0Lsb      = 16;

  // Reset values: the FCW of 2400 MHz; the pump table and its channel term (DR-6) of
  // model/icp_table.txt, which `make -C model icp-table CHAR=../tests/cases/tt` generates from the
  // tt run that folder names (characterise.full in the model bench, the oscillator of docs/notes/158,
  // carry latency 2, 2026-12-23),
  // with the search of this logic (the edge-0 restart, docs/notes/120): each band's entry
  // gives the sampled loop 2.0 MHz at the measured Kvco, the channel term Icp ~ 1/N^2 about N0.
  // One table for every corner, in force from reset; software may write others. Regenerate both
  // here and in that file together (the logic bench checks that they agree).
  localparam logic [20:0]      FcwReset       = {5'd24, 16'h0000};
  // ICP_TABLE: band b in bits 5b+4:5b (a flat vector: Icarus has no packed array parameters)
  localparam logic [79:0]      IcpTableReset  = {5'd6, 5'd6, 5'd5, 5'd5,     // bands 15 .. 12
                                                 5'd5, 5'd6, 5'd5, 5'd5,     // bands 11 .. 8
                                                 5'd6, 5'd5, 5'd4, 5'd4,     // bands 7 .. 4
                                                 5'd4, 5'd3, 5'd3, 5'd3};    // bands 3 .. 0
  localparam logic [7:0]       ChanSlopeReset = 8'sh15;            // +1.3125 code a unit of N0 - N
                                                                   // (Q3.4)
  localparam logic [12:0]      ChanN0Reset    = {5'd24, 8'd102};   // 24.398 (Q5.8)
  // icp_o from reset: band 0's entry plus the channel term at the reset FCW, round(1.3125 * 0.398) = 1,
  // the code mango_regs computes: icp_o holds still after reset (the logic bench checks it against the
  // model's table).
  localparam logic [4:0]       IcpReset       = 5'd4;

  // FCW range: the divider counts 16 + p, p in 0..15 with the carry, so Nint is 16..30.
  localparam logic [4:0] NintMin = 5'd16;
  localparam logic [4:0] NintMax = 5'd30;

  // ------------------------------------------------------------------------------------------
  // Pump hold codes (blocks/cp.sp hold2..hold0): the tap that vctrl is forced to.
  // ------------------------------------------------------------------------------------------
  typedef enum logic [2:0] {
    HoldNone = 3'd0,   // loop closed
    HoldLow  = 3'd1,   // 0.3 VDD: lower window test
    HoldMid  = 3'd2,   // 0.5 VDD: binary search, parking
    HoldHigh = 3'd3,   // 0.7 VDD: upper window test
    HoldNear = 3'd4    // fourth tap, ~0.62 VDD: nearer of b and b+1 (second review case 3)
  } hold_e;

  // ------------------------------------------------------------------------------------------
  // Sequencer states (STATUS[11:8] reads them).
  // ------------------------------------------------------------------------------------------
  typedef enum logic [3:0] {
    SeqIdle   = 4'd0,  // everything off
    SeqBias   = 4'd1,  // bias settling
    SeqCfg    = 4'd2,  // divider running, the dsm taking its FCW and mode
    SeqSearch = 4'd3,  // band search and window test (mango_search)
    SeqAlign  = 4'd4,  // vtune to 0.5 VDD, divider held, before the loop closes
    SeqAcq    = 4'd5,  // loop closed, waiting for the lock detector
    SeqTrack  = 4'd6,  // locked
    SeqPark   = 4'd7   // band_err with no earlier lock to go back to: loop open at 0.5 VDD
  } seq_state_e;

  // Pump code from the band's table entry and the channel term (docs/logic.md, DR-6):
  //   icp = clamp(table[band] + term, 0, 31),   term = round(slope * (N0 - N))
  // slope signed Q3.4 codes per unit of N, N0 and N in Q5.8 (N's frac truncated to 8 bits). mango_regs
  // computes the product serially, once CHAN is written or N changes (DR-27); term_clamp rounds it (12
  // fractional bits) into -32..32: beyond it icp clamps to the same code.
  function automatic logic signed [6:0] term_clamp(logic signed [21:0] term);
    if (term < -22'sd32)     return -7'sd32;
    else if (term > 22'sd32) return 7'sd32;
    else                     return term[6:0];
  endfunction

  function automatic logic [4:0] icp_sum(logic [4:0] entry, logic signed [6:0] term);
    logic signed [7:0] sum;
    sum = $signed({3'b000, entry}) + 8'(term);
    if (sum < 0)        return 5'd0;
    else if (sum > 31)  return 5'd31;
    else                return sum[4:0];
  endfunction

endpackage
