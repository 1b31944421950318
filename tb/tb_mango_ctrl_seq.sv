// tb_mango_ctrl_seq.sv - mango_ctrl's sequencer, search and lock detector against an ideal
// oscillator and divider (Icarus), run by `make -C tb`. Not the logic bench (that one closes the
// loop around the C++ model, tb/logic_bench.cpp): here the loop is a first-order frequency lag.
//
// Oscillator: f = F0 + band * FSTEP + KV * (vtune - 0.6 V): 16 bands 23 MHz apart (2.27-2.62 GHz at
// 0.5 VDD), 90 MHz/V, so a band covers +-21.6 MHz over 0.3-0.7 VDD and the fourth tap (0.62 VDD) is
// 13 MHz above its centre (second review case 3's numbers: a band step of 23 MHz). vtune follows
// the pump's hold tap (tau 30 ns) or, with the loop closed, the vtune of the target frequency
// (tau 0.4 us), within 0.05-0.95 VDD. Divider, as blocks/mmd.sp and retime.sp restart it: the release
// (mmd_rst low on a falling ck_vco edge) is divider edge 0; each cycle then counts 16 + p rising
// ck_vco edges, p taken as the chain takes it at CARRY_LATENCY L: with L = 1 the running cycle's p
// (read late in the cycle), with L >= 2 the p that stood at the divider edge L - 2 edges before the
// cycle's start (the release's p for the first L - 1 cycles). fb rises 0.38 ns (0.93 T: the chain's
// 0.43 T after its count, mmd bench) plus the DTC's 1.7 ns (mid of the measured 1.3-2.1 ns) after each
// count, edge 0's counted from the release's half period before the next rising edge, so edge 0's fb
// comes 0.43 T + 1.7 ns after the release: the race's start skew x is 5.1 T on average.
`timescale 1ns / 1fs
module tb_mango_ctrl_seq #(
  parameter int unsigned RACE_SKEW_T   = 5,   // mango_ctrl's default; 0 shows docs/notes/90
  parameter int unsigned CARRY_LATENCY = 2    // mango_ctrl's default (the chain's); run at 1 too
);
  import mango_ctrl_pkg::*;

  localparam real F0_HZ  = 2.270e9;   // band 0 at 0.5 VDD
  localparam real FSTEP  = 23e6;
  localparam real KV     = 90e6;      // Hz/V
  localparam real VDD    = 1.2;
  localparam real D0_NS  = 0.38 + 1.7;
  localparam real TAU_HOLD_NS = 30.0;
  localparam real TAU_LOOP_NS = 400.0;
  localparam real FREF   = 100e6;

  logic        clk_ref = 1'b0, rst_ni = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        clk_fb = 1'b0, ck_vco = 1'b0;
  logic        en, rstb, dtc_en, mmd_rst, locked, lol, band_err, cfg_err;
  logic [3:0]  band, p;
  logic [4:0]  icp;
  logic [2:0]  hold;
  logic [7:0]  e;

  always #5 clk_ref = ~clk_ref;

  mango_ctrl #(
    .CARRY_LATENCY(CARRY_LATENCY),
    .RACE_SKEW_T  (RACE_SKEW_T)
  ) u_dut (
    .clk_ref, .rst_ni,
    .psel_i(psel), .penable_i(penable), .pwrite_i(pwrite), .paddr_i(paddr), .pwdata_i(pwdata),
    .prdata_o(prdata), .pready_o(pready), .pslverr_o(pslverr),
    .clk_fb, .ck_vco,
    .pfd_wide_i(1'b0),   // the ideal loop's phase error stays narrow (the logic bench drives it from the model)
    .en_o(en), .rstb_o(rstb), .dtc_en_o(dtc_en), .band_o(band), .icp_o(icp), .hold_o(hold),
    .mmd_rst_o(mmd_rst), .p_o(p), .e_o(e),
    .locked_o(locked), .lol_o(lol), .band_err_o(band_err), .cfg_err_o(cfg_err)
  );

  // ------------------------------------------------------------------------------------------
  // Ideal oscillator, divider, loop
  // ------------------------------------------------------------------------------------------
  real vtune = 0.6, f0_hz = F0_HZ, f_hz = F0_HZ, n_target = 24.0, f_kick_hz = 0.0;

  function automatic real f_of(int b, real v);
    return f0_hz + b * FSTEP + KV * (v - 0.5 * VDD);
  endfunction

  function automatic real tap_v(logic [2:0] h);
    case (h)
      3'd1:    return 0.30 * VDD;
      3'd2:    return 0.50 * VDD;
      3'd3:    return 0.70 * VDD;
      3'd4:    return 0.62 * VDD;
      default: return 0.50 * VDD;
    endcase
  endfunction

  // The frequency the loop aims at: N * f_ref, with N from the dsm's mean count.
  always begin
    real half_ns, v_goal, tau;
    if (!en) begin
      ck_vco = 1'b0;
      @(posedge en);
    end
    f_hz    = f_of(band, vtune) + f_kick_hz;
    half_ns = 0.5e9 / f_hz;
    #(half_ns) ck_vco = ~ck_vco;
    if (hold != 3'd0) begin
      v_goal = tap_v(hold);
      tau    = TAU_HOLD_NS;
    end else if (rstb) begin
      v_goal = 0.5 * VDD + (n_target * FREF - f_kick_hz - (f0_hz + band * FSTEP)) / KV;
      if (v_goal < 0.05 * VDD) v_goal = 0.05 * VDD;
      if (v_goal > 0.95 * VDD) v_goal = 0.95 * VDD;
      tau = TAU_LOOP_NS;
    end else begin
      v_goal = vtune;
      tau    = 1.0;
    end
    vtune = vtune + (v_goal - vtune) * half_ns / tau;
  end

  // Divider: edge 0 at the release, then 16 + p VCO periods a cycle, counted on ck_vco rising edges.
  int unsigned div_cnt = 0;
  int unsigned fb_edges = 0;
  int unsigned n_cyc = 24;            // L >= 2: the running cycle's count
  int unsigned p_seen[$];             // L >= 3: p at the last L - 2 divider edges

  task automatic fb_after(real dly_ns);
    clk_fb <= #(dly_ns) 1'b1;
    clk_fb <= #(dly_ns + 2.0) 1'b0;
    fb_edges++;
  endtask

  always @(negedge mmd_rst) begin     // edge 0: its count "ended" half a period before the next rising edge
    fb_after(D0_NS - 0.5e9 / f_hz);
    p_seen.delete();
    repeat ((CARRY_LATENCY > 2) ? CARRY_LATENCY - 2 : 0) p_seen.push_back(p);
    n_cyc = 16 + p;
  end

  always @(posedge ck_vco or posedge mmd_rst) begin
    if (mmd_rst) begin
      div_cnt = 0;
    end else begin
      div_cnt++;
      if (div_cnt >= ((CARRY_LATENCY == 1) ? 16 + p : n_cyc)) begin
        div_cnt = 0;
        fb_after(D0_NS);
        p_seen.push_back(p);              // the next cycle counts p of L - 2 edges ago
        n_cyc = 16 + p_seen.pop_front();
      end
    end
  end

  // +trace: each state change, and each race's band, tap, vtune, frequency and decision.
  bit trace;
  initial trace = $test$plusargs("trace");
  always @(u_dut.u_seq.state_q) if (trace)
    $display("  %9.3f us state %0d", $realtime / 1000.0, u_dut.u_seq.state_q);
  always @(posedge u_dut.u_search.u_race.done_o) if (trace)
    $display("  %9.3f us race band %0d hold %0d vtune %.3f V f %.2f MHz (target %.2f): %s",
             $realtime / 1000.0, band, hold, vtune, f_hz / 1e6, n_target * 100.0,
             u_dut.u_search.u_race.slow_o ? "slow" : "fast");

  // ------------------------------------------------------------------------------------------
  // APB and checks
  // ------------------------------------------------------------------------------------------
  logic [31:0] rd;
  logic        err;
  int unsigned failures = 0;

  task automatic check(bit ok, string what);
    if (!ok) failures++;
    $display("%s %s", ok ? "ok  " : "FAIL", what);
  endtask

  task automatic apb(input bit write, input logic [7:0] addr, input logic [31:0] wdata);
    @(negedge clk_ref);
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = addr; pwdata = wdata;
    @(negedge clk_ref);
    penable = 1'b1;
    #1 rd = prdata; err = pslverr;
    @(posedge clk_ref);
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // The register formula (architecture.md): frac = round((N - Nint) * 2^16 - 1/2).
  function automatic logic [31:0] fcw_for(real f_out_hz);
    real n, fr;
    int  nint, frac;
    n    = f_out_hz / FREF;
    nint = $rtoi(n);
    fr   = (n - nint) * 65536.0 - 0.5;
    frac = $rtoi(fr + 0.5);
    if (frac < 0) frac = 0;
    if (frac > 65535) frac = 65535;
    return {11'd0, 5'(nint), 16'(frac)};
  endfunction

  // Set the channel: FCW write; the ideal loop aims at the FCW's N (frac + 1/2 LSB of dither).
  task automatic channel(real f_out_hz);
    logic [31:0] w;
    w = fcw_for(f_out_hz);
    apb(1'b1, AddrFcw, w);
    if (w[20:16] >= 16 && w[20:16] <= 30)
      n_target = w[20:16] + (w[15:0] + 0.5) / 65536.0;
  endtask

  // The band that the rule gives (docs/logic.md): binary search at 0.5 VDD, the nearer of b and
  // b + 1 by the fourth tap, the window test at 0.3 and 0.7 VDD moving to a neighbour; -1 for
  // band_err. Races resolve about +-0.06 % after the skew trim: rule_band(f -+ 2 MHz) brackets
  // the answers that the logic may give.
  function automatic int rule_band(real f_t);
    int b, c, dir;
    b = 0;
    for (int k = 3; k >= 0; k--) if (f_of(b | (1 << k), 0.5 * VDD) < f_t) b = b | (1 << k);
    c = (b < 15 && f_of(b, 0.62 * VDD) < f_t) ? b + 1 : b;
    dir = 0;
    forever begin
      if (!(f_of(c, 0.3 * VDD) < f_t)) begin
        if (dir > 0 || c == 0) return -1;
        dir = -1; c--;
      end else if (!(f_t < f_of(c, 0.7 * VDD))) begin
        if (dir < 0 || c == 15) return -1;
        dir = 1; c++;
      end else begin
        return c;
      end
    end
  endfunction

  function automatic bit band_ok(int b, real f_t);
    return b == rule_band(f_t - 2e6) || b == rule_band(f_t + 2e6);
  endfunction

  // Wait, polling on reference edges, until a flag is high (or max_us); t_wait_us: the time waited.
  typedef enum int {FlagLocked, FlagBandErr, FlagLol, FlagNotLocked} flag_e;
  real t_wait_us;

  function automatic bit flag(flag_e f);
    case (f)
      FlagLocked:    return locked === 1'b1;
      FlagBandErr:   return band_err === 1'b1;
      FlagLol:       return lol === 1'b1;
      FlagNotLocked: return locked !== 1'b1;
      default:       return 1'b0;
    endcase
  endfunction

  task automatic wait_for(flag_e f, real max_us);
    real t0;
    t0 = $realtime;
    while (!flag(f) && ($realtime - t0) < max_us * 1000.0) @(posedge clk_ref);
    t_wait_us = ($realtime - t0) / 1000.0;
  endtask

  function automatic real f_err_khz();
    return (f_hz - n_target * FREF) / 1e3;
  endfunction

  // Each race must run against the FCW in force, in search mode (or integer): checked at every
  // release of the divider during a search.
  int unsigned races = 0, races_bad = 0;
  always @(negedge mmd_rst) if (u_dut.u_seq.state_q == SeqSearch) begin
    races++;
    if ({u_dut.u_dsm.nint_q, u_dut.u_dsm.frac_q} !== u_dut.u_seq.fcw_act_q ||
        !(u_dut.u_dsm.mode == mango_dsm_pkg::DsmSearch || u_dut.u_dsm.mode == mango_dsm_pkg::DsmInteger)) begin
      races_bad++;
      $display("  race at %.3f us against dsm FCW %h mode %0d, FCW in force %h", $realtime / 1000.0,
               {u_dut.u_dsm.nint_q, u_dut.u_dsm.frac_q}, u_dut.u_dsm.mode, u_dut.u_seq.fcw_act_q);
    end
  end

  task automatic wait_state(seq_state_e st, real max_us);
    real t0;
    t0 = $realtime;
    while (u_dut.u_seq.state_q != st && ($realtime - t0) < max_us * 1000.0) @(posedge clk_ref);
  endtask

  // Lock on a channel from the present state; checks lock, time, band and frequency error.
  task automatic lock_case(string name, real f_mhz, real max_us);
    channel(f_mhz * 1e6);
    wait_for(FlagNotLocked, 1.0);
    wait_for(FlagLocked, max_us);
    check(locked === 1'b1 && band_ok(band, f_mhz * 1e6) && !band_err,
          $sformatf("%s: locked %.2f us after the FCW write, band %0d (the rule's: %0d), f error %.1f kHz",
                    name, t_wait_us, band, rule_band(f_mhz * 1e6), f_err_khz()));
  endtask

  // Race threshold: band 8 at 0.5 VDD set eps above the 2441.7 MHz target; the first race of a
  // search (band 8, hold 2) decides. Returns 1 for slow.
  task automatic first_race(real eps, output bit slow);
    f0_hz = 2441.7e6 * (1.0 + eps) - 8 * FSTEP;
    #3 rst_ni = 1'b0;
    #20 rst_ni = 1'b1;
    vtune = 0.6;
    #20;
    channel(2441.7e6);
    apb(1'b1, AddrCtrl, 32'h37);
    @(posedge u_dut.u_search.u_race.done_o);
    slow = u_dut.u_search.u_race.slow_o;
    apb(1'b1, AddrCtrl, 32'h16);                // en off
  endtask

  initial begin
    int races0, n_slow_above, n_fast_below;
    real eps_lo, eps_hi;
    bit  slow;
    #2 rst_ni = 1'b0;
    #20 rst_ni = 1'b1;
    #20;

    // ---- race threshold -----------------------------------------------------------------------
    eps_lo = -1.0; eps_hi = 1.0; n_slow_above = 0; n_fast_below = 0;
    for (int i = -30; i <= 30; i++) begin
      first_race(i * 1e-4, slow);
      if (slow && i * 1e-4 > eps_lo) eps_lo = i * 1e-4;   // highest eps read slow
      if (!slow && i * 1e-4 < eps_hi) eps_hi = i * 1e-4;  // lowest eps read fast
    end
    check(eps_lo < 0.001 && eps_hi > -0.001,
          $sformatf("race (RACE_SKEW_T %0d, CARRY_LATENCY %0d): slow up to %+.2f %%, fast from %+.2f %% of the target (0.01 %% steps; within +-0.1 %%)",
                    RACE_SKEW_T, CARRY_LATENCY, eps_lo * 100, eps_hi * 100));
    f0_hz = F0_HZ;
    #3 rst_ni = 1'b0;
    #20 rst_ni = 1'b1;
    vtune = 0.6;
    #20;

    // ---- lock from reset at 2441.7 MHz ----------------------------------------------------
    channel(2441.7e6);
    apb(1'b1, AddrCtrl, 32'h37);                // en, dtc_en, dither_en, auto_relock, start
    wait_for(FlagLocked, 30.0);
    check(locked === 1'b1 && band_ok(band, 2441.7e6) && t_wait_us < 20.0,
          $sformatf("2441.7 MHz from start: locked after %.2f us (row: 20 us), band %0d (the rule's: %0d), f error %.1f kHz",
                    t_wait_us, band, rule_band(2441.7e6), f_err_khz()));
    check(u_dut.u_dsm.mode == mango_dsm_pkg::DsmNormal, "2441.7 MHz, locked: the dsm in normal mode");

    // ---- DR-3: the ends of the range --------------------------------------------------------
    lock_case("2391 MHz (DR-3)", 2391.0, 20.0);
    lock_case("2489 MHz (DR-3)", 2489.0, 20.0);

    // ---- second review case 3: 19 MHz above band 7's centre (2431 MHz) ----------------------
    lock_case("2450 MHz, 19 MHz above band 7's centre (case 3: band 8, 4 MHz below its centre)", 2450.0, 20.0);
    check(band == 8, "2450 MHz: band 8, not band 7 (whose window, to 21.6 MHz above its centre, passes too)");

    // ---- second review case 2: FCW writes during acquisition and during a search ----------
    channel(2400.0e6);
    wait_state(SeqAcq, 20.0);
    lock_case("2400 MHz, then 2480 MHz written during acquisition (case 2)", 2480.0, 20.0);
    channel(2400.0e6);
    wait_state(SeqSearch, 5.0);
    #2500;                                      // three races into the search
    races0 = races;
    lock_case("2400 MHz, then 2441.7 MHz written during its search (case 2)", 2441.7, 20.0);
    check(races - races0 == 7, $sformatf("the search after the write ran %0d races (4 binary, 1 nearer, 2 window)",
                                         races - races0));

    // ---- an unreachable channel: band_err, the last good lock kept --------------------------
    channel(2700.0e6);
    wait_for(FlagBandErr, 20.0);
    check(band_err === 1'b1, $sformatf("2700 MHz (no band reaches it): band_err %.2f us after the write", t_wait_us));
    n_target = 24.0 + (27328 + 0.5) / 65536.0;  // the loop goes back to 2441.7 MHz
    wait_for(FlagLocked, 10.0);
    check(locked === 1'b1 && band_err === 1'b1 && band_ok(band, 2441.7e6) &&
          u_dut.u_seq.fcw_act_q == fcw_for(2441.7e6),
          $sformatf("2700 MHz: the last good lock (2441.7 MHz, band %0d) kept: locked again %.2f us later, band_err still set",
                    band, t_wait_us));
    lock_case("2420 MHz written after band_err (case 2)", 2420.0, 20.0);
    check(!band_err, "2420 MHz: band_err cleared by the write");

    // ---- an FCW outside N 16-30.99: cfg_err, nothing lost ---------------------------------
    apb(1'b1, AddrFcw, 32'h001F_8000);          // N = 31.5
    repeat (200) @(posedge clk_ref);
    apb(1'b0, AddrFcw, '0);
    check(cfg_err === 1'b1 && locked === 1'b1 && rd == fcw_for(2420.0e6) && u_dut.u_seq.state_q == SeqTrack,
          "N = 31.5 written: cfg_err set, still locked, the FCW register keeps 2420 MHz, no search");

    // ---- loss of lock and relock ------------------------------------------------------------
    f_kick_hz = 100e6;                          // the oscillator jumps 100 MHz: beyond the loop's reach
    wait_for(FlagLol, 5.0);
    check(lol === 1'b1 && locked !== 1'b1, $sformatf("a 100 MHz jump: lol %.2f us later", t_wait_us));
    wait_for(FlagLocked, 20.0);
    check(locked === 1'b1 && !lol && f_err_khz() < 500 && f_err_khz() > -500,
          $sformatf("relocked %.2f us later on band %0d (auto_relock), f error %.1f kHz", t_wait_us, band, f_err_khz()));
    f_kick_hz = 0.0;

    // ---- DR-8: the ends of the fraction, with dither -------------------------------------------
    lock_case("2400.000 MHz, frac 0, dither on (DR-8)", 2400.0, 20.0);
    check(u_dut.u_dsm.frac_q == 16'h0000, "2400.000 MHz: frac 0 in the dsm");
    lock_case("2499.999 MHz, frac 0xffff, dither on (DR-8)", 2499.9992, 20.0);
    check(u_dut.u_dsm.frac_q == 16'hFFFF, "2499.999 MHz: frac 0xffff in the dsm");

    // ---- DTC off and integer mode (CTRL), taken at start ----------------------------------------
    apb(1'b1, AddrCtrl, 32'h35);                // en, dither_en, auto_relock, start; dtc_en 0
    wait_for(FlagNotLocked, 1.0);
    lock_case("2441.7 MHz, DTC off (DR-3: the carry stays live)", 2441.7, 20.0);
    check(u_dut.u_dsm.mode == mango_dsm_pkg::DsmDtcOff, "DTC off, locked: the dsm in DTC-off mode");
    apb(1'b1, AddrCtrl, 32'h3F);                // integer mode, start
    n_target = 24.0;
    wait_for(FlagNotLocked, 1.0);
    wait_for(FlagLocked, 20.0);
    check(locked === 1'b1 && band_ok(band, 2400e6) && u_dut.u_dsm.mode == mango_dsm_pkg::DsmInteger,
          $sformatf("FCW 2441.7 MHz in integer mode: locked at 2400 MHz (%.2f us), band %0d (the rule's: %0d), dsm in integer mode",
                    t_wait_us, band, rule_band(2400e6)));
    apb(1'b1, AddrCtrl, 32'h37);

    // ---- band override: no search ------------------------------------------------------------
    apb(1'b1, AddrBandOvr, 32'h1A);             // override, band 10
    races0 = races;
    lock_case("band override 10 at 2500 MHz", 2500.0, 20.0);
    check(band == 10 && races == races0, $sformatf("band override: band %0d, %0d races", band, races - races0));
    apb(1'b1, AddrBandOvr, 32'h0);

    check(races_bad == 0, $sformatf("every one of %0d races ran against the FCW in force, in search mode", races));

    $display("failures = %0d", failures);
    if (failures == 0) $display("BENCH PASS");
    else               $display("BENCH FAIL");
    $finish(0);
  end

endmodule
