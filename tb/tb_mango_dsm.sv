// tb_mango_dsm.sv - self-checking bench of rtl/mango_dsm.sv (Icarus), run by `make -C tb`.
//
// Three dsm instances, CARRY_LATENCY 1, 2 and 3, see the same inputs. A reference written from
// architecture.md (acc += frac + d, carry, E = ~acc[15:8] through L registers, the four modes,
// the Nint range; after a search restart the first edge takes two steps at L >= 2, docs/logic.md)
// runs beside each; every fb edge compares p, e, cfg_err and the accumulator of each instance with
// it, and each case also checks a closed form: the carry count over a fixed count of cycles,
// exactly.
`timescale 1ns / 1ps
module tb_mango_dsm;
  import mango_dsm_pkg::*;

  localparam int unsigned NumDut = 3;
  localparam logic [22:0] Seed  = 23'h2A_5A5A;   // the dsm's LFSR_SEED default

  // ------------------------------------------------------------------------------------------
  // Stimulus: fb at 100 MHz (gated while a restart holds the divider), inputs change on the
  // falling edge, outputs are read just before it.
  // ------------------------------------------------------------------------------------------
  logic        clk_fb = 1'b0, clk_en = 1'b1;
  logic        rst_ni = 1'b1;
  logic [20:0] fcw = {5'd24, 16'd0};
  dsm_mode_e   mode = DsmNormal;
  logic        dither_en = 1'b1;
  logic        restart = 1'b0;

  always #5 if (clk_en) clk_fb = ~clk_fb;

  logic [3:0] p   [NumDut];
  logic [7:0] e   [NumDut];
  logic       err [NumDut];

  mango_dsm #(.CARRY_LATENCY(1)) u_dsm_l1 (.clk_fb, .rst_ni, .fcw, .mode, .dither_en, .restart,
                                           .p(p[0]), .e(e[0]), .cfg_err(err[0]));
  mango_dsm #(.CARRY_LATENCY(2)) u_dsm_l2 (.clk_fb, .rst_ni, .fcw, .mode, .dither_en, .restart,
                                           .p(p[1]), .e(e[1]), .cfg_err(err[1]));
  mango_dsm #(.CARRY_LATENCY(3)) u_dsm_l3 (.clk_fb, .rst_ni, .fcw, .mode, .dither_en, .restart,
                                           .p(p[2]), .e(e[2]), .cfg_err(err[2]));

  // ------------------------------------------------------------------------------------------
  // Reference, from the plan's equations.
  // ------------------------------------------------------------------------------------------
  int unsigned acc_r [NumDut], c_r [NumDut], lfsr_r, nint_r, frac_r, d_ones;
  bit          first_r [NumDut];                 // no edge yet since a search restart cleared acc
  int unsigned race_carries [NumDut];            // carries the chain counts in a race's 64 cycles
  logic [7:0]  e_r [NumDut][3];                  // e_r[k][j]: register j of the latency-(k+1) chain
  logic        err_r;
  int unsigned carries_r, carries_dut, edges, failures, bad_case;
  int unsigned p_out_of_range = 0;
  logic [4:0]  bad_nints [4] = '{5'd0, 5'd15, 5'd31, 5'd8};   // outside 16..30

  function automatic bit nint_ok(int unsigned n);
    return n >= 16 && n <= 30;
  endfunction

  task automatic ref_reset();
    lfsr_r = Seed; nint_r = 24; frac_r = 0; err_r = 0;
    for (int k = 0; k < NumDut; k++) begin acc_r[k] = 0; c_r[k] = 0; first_r[k] = 1'b1; end
    for (int k = 0; k < NumDut; k++) for (int j = 0; j < 3; j++) e_r[k][j] = 8'hFF;
  endtask

  // One fb edge of the reference.
  task automatic ref_edge();
    int unsigned d, s;
    bit carry_live, e_live, dither_live;
    logic [7:0] e_new;
    carry_live  = mode != DsmInteger;
    e_live      = mode == DsmNormal;
    dither_live = dither_en && mode != DsmSearch && mode != DsmInteger;
    err_r = !nint_ok(fcw[20:16]);
    if (!err_r) begin
      nint_r = fcw[20:16];
      frac_r = fcw[15:0];
    end
    d = dither_live ? (lfsr_r >> 22) & 1 : 0;
    lfsr_r = ((lfsr_r << 1) | (((lfsr_r >> 22) ^ (lfsr_r >> 17)) & 1)) & 32'h7F_FFFF;
    for (int k = 0; k < NumDut; k++) begin     // latency k + 1: k registers before the output
      if (carry_live) begin
        s        = acc_r[k] + frac_r * ((first_r[k] && mode == DsmSearch && k > 0) ? 2 : 1) + d;
        c_r[k]   = s >> 16;
        acc_r[k] = s & 16'hFFFF;
      end else begin
        c_r[k] = 0;
      end
      first_r[k] = 1'b0;
      e_new = ~acc_r[k][15:8];
      for (int j = k; j >= 0; j--) begin
        if (j < k || e_live) e_r[k][j] = (j == 0) ? e_new : e_r[k][j - 1];
      end
      // the race's cycles 1 .. 64 count fb edges 0 .. 64 - L (cycle 1 at L >= 2: the release's p)
      if (edges <= 64 - (k + 1)) race_carries[k] += c_r[k];
    end
    d_ones    += d;
    carries_r += c_r[0];
  endtask

  // Compare every instance with the reference after each fb edge.
  task automatic compare();
    for (int k = 0; k < NumDut; k++) begin
      if (p[k] !== 4'(nint_r - 16 + c_r[k]) || e[k] !== e_r[k][k] || err[k] !== err_r) begin
        if (bad_case < 5)
          $display("  mismatch L=%0d edge %0d: p %0d (ref %0d), e %02h (ref %02h), cfg_err %b (ref %b)",
                   k + 1, edges, p[k], nint_r - 16 + c_r[k], e[k], e_r[k][k], err[k], err_r);
        bad_case++;
      end
    end
    // white box: the accumulator itself, which E does not show while it is frozen
    if ({u_dsm_l1.acc_q, u_dsm_l2.acc_q, u_dsm_l3.acc_q} !==
        {16'(acc_r[0]), 16'(acc_r[1]), 16'(acc_r[2])}) begin
      if (bad_case < 5)
        $display("  mismatch edge %0d: acc %04h %04h %04h (ref %04h %04h %04h)", edges,
                 u_dsm_l1.acc_q, u_dsm_l2.acc_q, u_dsm_l3.acc_q, 16'(acc_r[0]), 16'(acc_r[1]),
                 16'(acc_r[2]));
      bad_case++;
    end
    if (p[0] == 4'(nint_r - 15)) carries_dut++;
    else if (p[0] != 4'(nint_r - 16)) p_out_of_range++;
  endtask

  // The reference takes every fb edge out of reset, as the dsm does; the comparison runs before
  // each falling edge, and the stimulus changes inputs 1 ns after it.
  bit checking = 1'b0;
  always @(posedge clk_fb) if (rst_ni) begin
    ref_edge();
    edges++;
  end
  always @(negedge clk_fb) if (checking) compare();

  // N fb edges with the inputs as they stand; returns 1 ns after the N-th falling edge.
  task automatic run(int unsigned n);
    repeat (n) @(posedge clk_fb);
    @(negedge clk_fb);
    #1;
  endtask

  task automatic start_case();
    carries_r = 0; carries_dut = 0; d_ones = 0; edges = 0; bad_case = 0;
    for (int k = 0; k < NumDut; k++) race_carries[k] = 0;
  endtask

  task automatic check(bit ok, string what);
    if (!ok) failures++;
    $display("%s %s", ok ? "ok  " : "FAIL", what);
  endtask

  task automatic end_case(string name);
    check(bad_case == 0, $sformatf("%s: p, e (L = 1, 2, 3), cfg_err and acc equal the reference at %0d edges (%0d mismatches)",
                                   name, edges, bad_case));
  endtask

  // Exact carry count of a run from acc = A0 with frac F and D dither ones over N edges.
  function automatic longint unsigned exact_carries(longint unsigned a0, longint unsigned f,
                                                    longint unsigned n, longint unsigned d);
    return (a0 + f * n + d) >> 16;
  endfunction

  // Carry-count case: N edges at (Nint, frac), dither as given, from the present accumulator.
  task automatic carry_case(string name, int unsigned nint, int unsigned frac, bit dith, int unsigned n);
    longint unsigned a0, exact;
    real mean_err;
    fcw = {5'(nint), 16'(frac)}; dither_en = dith; mode = DsmNormal;
    start_case();
    a0 = acc_r[0];
    run(n);
    exact    = exact_carries(a0, frac, n, d_ones);
    mean_err = real'(carries_dut) - real'(n) * (real'(frac) + (dith ? 0.5 : 0.0)) / 65536.0;
    end_case(name);
    check(carries_dut == exact && carries_r == exact,
          $sformatf("%s: %0d carries in %0d edges = floor((acc0 %0d + %0d*%0d + %0d dither ones)/2^16) = %0d",
                    name, carries_dut, n, a0, n, frac, d_ones, exact));
    check(mean_err > -1.0 && mean_err < 1.0 + a0 / 65536.0,
          $sformatf("%s: carries - N*(frac + mean d)/2^16 = %.3f (within one carry: the mean is right)",
                    name, mean_err));
  endtask

  initial begin
    logic [7:0] e_hold [NumDut];
    int unsigned acc_before;
    failures = 0;
    ref_reset();

    // --- reset -------------------------------------------------------------------------------
    #2 rst_ni = 1'b0;
    #1;
    start_case();
    compare();
    end_case("reset: p = 24 - 16 = 8, e = ~acc[15:8] = ff, no cfg_err");
    @(negedge clk_fb);
    #1 rst_ni = 1'b1;
    checking = 1'b1;

    // --- normal mode, 2441.7 MHz: frac = round(0.417*2^16 - 1/2) = 27328 ------------------------
    carry_case("normal 2441.7 MHz, dither", 24, 27328, 1'b1, 4096);
    carry_case("normal 2441.7 MHz, no dither", 24, 27328, 1'b0, 4096);

    // --- DR-8: the ends of the fraction, carry 0 or 1 and the mean right ----------------------
    carry_case("frac = 0 (2400.000 MHz), dither", 24, 16'h0000, 1'b1, 1 << 18);
    carry_case("frac = 0xffff (2499.998 MHz), dither", 24, 16'hFFFF, 1'b1, 1 << 18);
    carry_case("frac = 0, no dither", 24, 16'h0000, 1'b0, 4096);
    carry_case("frac = 0xffff, no dither", 24, 16'hFFFF, 1'b0, 4096);
    check(p_out_of_range == 0, $sformatf("frac = 0 and 0xffff: p - (Nint - 16) outside {0, 1} at %0d edges of all cases so far",
                                         p_out_of_range));

    // --- DTC off: carry live, E frozen; E right on the first edge back in normal ---------------
    fcw = {5'd24, 16'd27328}; dither_en = 1'b1; mode = DsmDtcOff;
    for (int k = 0; k < NumDut; k++) e_hold[k] = e[k];
    start_case();
    acc_before = acc_r[0];
    run(1000);
    end_case("DTC off");
    begin
      bit frozen;
      frozen = 1'b1;
      for (int k = 0; k < NumDut; k++) frozen &= e[k] == e_hold[k];
      check(frozen, "DTC off: e held at its value on entry for 1000 edges");
      check(carries_dut == exact_carries(acc_before, 27328, 1000, d_ones),
            $sformatf("DTC off: %0d carries in 1000 edges, exact count (carry live)", carries_dut));
    end
    mode = DsmNormal;
    start_case();
    run(8);
    end_case("DTC off -> normal: e = ~acc[15:8] delayed from the first edge");

    // --- search: carry live, dither off, E frozen, accumulator cleared at each restart --------
    mode = DsmSearch; fcw = {5'd24, 16'd27328};
    for (int k = 0; k < NumDut; k++) e_hold[k] = e[k];
    run(37);                                      // leave the accumulator somewhere
    for (int r = 0; r < 3; r++) begin
      int unsigned fr;
      fr  = (r == 2) ? 58982 : 27328;             // 2441.7 MHz; 2490 MHz, where 63 steps hold a carry less
      fcw = {5'd24, 16'(fr)};
      clk_en = 1'b0;                              // the MMD is held: no fb edges
      #3 restart = 1'b1;
      #40;
      for (int k = 0; k < NumDut; k++) begin      // the reference's restart
        acc_r[k] = 0; c_r[k] = 0; first_r[k] = 1'b1;
      end
      start_case();
      compare();
      check(u_dsm_l1.acc_q == 0 && u_dsm_l2.acc_q == 0 && u_dsm_l3.acc_q == 0 && p[0] == 4'd8,
            $sformatf("search, restart %0d: accumulator 0 and p = 8 while the divider is held", r));
      #20 restart = 1'b0;
      #8 clk_en = 1'b1;
      run(64);
      end_case($sformatf("search, restart %0d, 64 edges", r));
      check(carries_dut == exact_carries(0, fr, 64, 0) && d_ones == 0,
            $sformatf("search, restart %0d, frac %0d: %0d carries at L = 1 in the 64 edges from the release, no dither",
                      r, fr, carries_dut));
      check(race_carries[0] == exact_carries(0, fr, 64, 0) &&
            race_carries[1] == exact_carries(0, fr, 64, 0) &&
            race_carries[2] == exact_carries(0, fr, 63, 0),
            $sformatf("search, restart %0d, frac %0d: the race's 64 cycles count %0d, %0d, %0d carries at L = 1, 2, 3 (floor(64 frac / 2^16) = %0d; L = 3 drops a step: %0d)",
                      r, fr, race_carries[0], race_carries[1], race_carries[2], exact_carries(0, fr, 64, 0),
                      exact_carries(0, fr, 63, 0)));
      begin
        bit frozen;
      frozen = 1'b1;
        for (int k = 0; k < NumDut; k++) frozen &= e[k] == e_hold[k];
        check(frozen, $sformatf("search, restart %0d: e frozen", r));
      end
    end
    // a restart outside search leaves the accumulator alone
    mode = DsmNormal;
    run(5);
    acc_before = acc_r[0];
    clk_en = 1'b0;
    #3 restart = 1'b1;
    #20 restart = 1'b0;
    #8 clk_en = 1'b1;
    check(u_dsm_l1.acc_q == 16'(acc_before), "normal: a restart does not clear the accumulator");

    // --- integer: carry held at 0 ------------------------------------------------------------
    mode = DsmInteger; fcw = {5'd24, 16'hFFFF}; dither_en = 1'b1;
    for (int k = 0; k < NumDut; k++) e_hold[k] = e[k];
    start_case();
    run(1000);
    end_case("integer");
    begin
      bit frozen;
      frozen = 1'b1;
      for (int k = 0; k < NumDut; k++) frozen &= e[k] == e_hold[k];
      check(carries_dut == 0 && frozen, $sformatf("integer, frac = 0xffff: %0d carries in 1000 edges (p = 8 always), e frozen",
                                                  carries_dut));
    end

    // --- Nint range: 16..30 applied, anything else flagged and not applied ---------------------
    carry_case("Nint = 16 (p = 0/1)", 16, 16'h8000, 1'b1, 512);
    carry_case("Nint = 30, frac = 0xffff (p = 14/15)", 30, 16'hFFFF, 1'b1, 512);
    for (int i = 0; i < 4; i++) begin
      fcw = {5'd24, 16'd27328}; mode = DsmNormal;
      run(3);
      fcw = {bad_nints[i], 16'h1234};
      start_case();
      run(200);
      end_case($sformatf("Nint = %0d", bad_nints[i]));
      check(err[0] && err[1] && err[2] && nint_r == 24 && frac_r == 27328,
            $sformatf("Nint = %0d: cfg_err set, the last good FCW (24 . 27328) stays: %0d carries in 200 edges",
                      bad_nints[i], carries_dut));
    end
    fcw = {5'd24, 16'd27328};
    start_case();
    run(4);
    end_case("good FCW again");
    check(!err[0] && !err[1] && !err[2], "good FCW again: cfg_err clear");

    $display("failures = %0d", failures);
    if (failures == 0) $display("BENCH PASS");
    else               $display("BENCH FAIL");
    $finish(0);
  end

endmodule
