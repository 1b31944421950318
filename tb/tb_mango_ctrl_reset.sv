// tb_mango_ctrl_reset.sv - reset test of rtl/mango_ctrl.sv (Icarus), run by `make -C tb`.
//
// Every output of mango_ctrl is checked for x and z (and for its reset value) from the moment
// rst_ni falls: during reset, then for 200 reference cycles after its release, with clk_fb and
// ck_vco still (the analog part is off after reset, so neither runs). Then every register is read
// over APB: no unknown bit, its reset value, pready high and pslverr low; and a read of an
// address outside the map, a misaligned one and a write to STATUS give pslverr.
// rst_ni is a pulse (high at t = 0, then low): two-state simulators see no edge in a level that is
// low from t = 0 (docs/notes/50).
`timescale 1ns / 1ps
module tb_mango_ctrl_reset;
  import mango_ctrl_pkg::*;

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

  always #5 clk_ref = ~clk_ref;                 // 100 MHz

  mango_ctrl u_dut (
    .clk_ref, .rst_ni,
    .psel_i(psel), .penable_i(penable), .pwrite_i(pwrite), .paddr_i(paddr), .pwdata_i(pwdata),
    .prdata_o(prdata), .pready_o(pready), .pslverr_o(pslverr),
    .clk_fb, .ck_vco,
    .pfd_wide_i(1'b0),   // no PFD here: the verdict held narrow (the logic bench drives it from the model)
    .en_o(en), .rstb_o(rstb), .dtc_en_o(dtc_en), .band_o(band), .icp_o(icp), .hold_o(hold),
    .mmd_rst_o(mmd_rst), .p_o(p), .e_o(e),
    .locked_o(locked), .lol_o(lol), .band_err_o(band_err), .cfg_err_o(cfg_err)
  );

  // All outputs, and their values after reset with the APB idle.
  logic [82:0] outs, outs_reset;
  assign outs = {prdata, pready, pslverr, en, rstb, dtc_en, band, icp, hold, mmd_rst, p, e,
                 locked, lol, band_err, cfg_err};
  assign outs_reset = {32'h0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0, IcpReset, 3'd0, 1'b1, 4'd8,
                       8'hFF, 1'b0, 1'b0, 1'b0, 1'b0};

  int unsigned failures = 0, unknown_seen = 0, wrong_seen = 0, samples = 0;

  // Any x or z bit (bit by bit: Icarus 13 gave $isunknown of a concatenation of variables as 1
  // with every bit known).
  function automatic bit unknown(logic [127:0] v);
    for (int i = 0; i < 128; i++) if (v[i] === 1'bx || v[i] === 1'bz) return 1'b1;
    return 1'b0;
  endfunction

  task automatic check(bit ok, string what);
    if (!ok) failures++;
    $display("%s %s", ok ? "ok  " : "FAIL", what);
  endtask

  task automatic sample_outputs();
    samples++;
    if (unknown(outs)) begin
      if (unknown_seen < 5) $display("  unknown output at %.1f ns: %b", $realtime, outs);
      unknown_seen++;
    end else if (outs !== outs_reset) begin
      if (wrong_seen < 5) $display("  output not at its reset value at %.1f ns: %h (reset %h)",
                                   $realtime, outs, outs_reset);
      wrong_seen++;
    end
  endtask

  // One APB read or write (setup, access); returns prdata and pslverr of the access phase.
  task automatic apb(input bit write, input logic [7:0] addr, input logic [31:0] wdata,
                     output logic [31:0] rdata, output logic err, output logic rdy);
    @(negedge clk_ref);
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = addr; pwdata = wdata;
    @(negedge clk_ref);
    penable = 1'b1;
    #1;
    rdata = prdata; err = pslverr; rdy = pready;
    @(posedge clk_ref);
    #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  logic [31:0] rd;     // the last APB access: prdata, pslverr, pready in its access phase
  logic        err, rdy;
  int unsigned table_bad;

  initial begin
    #2 rst_ni = 1'b0;                           // asynchronous assertion between clock edges
    #0.1;
    sample_outputs();
    check(unknown_seen == 0 && wrong_seen == 0,
          "reset asserted: every output known and at its reset value at once (asynchronous)");
    repeat (5) begin
      @(posedge clk_ref); #1 sample_outputs();
    end
    #3 rst_ni = 1'b1;                           // release between clock edges
    repeat (200) begin
      @(posedge clk_ref); #1 sample_outputs();
      @(negedge clk_ref); #1 sample_outputs();
    end
    check(unknown_seen == 0, $sformatf("no x or z on any output in %0d samples (reset and 2 us after)",
                                       samples));
    check(wrong_seen == 0, $sformatf("outputs at their reset values in %0d samples: en 0, rstb 0, dtc_en 0, band 0, icp %0d, hold 0, mmd_rst 1, p 8 (Nint 24: the trim waits for fb0), e ff, status 0",
                                     samples, IcpReset));

    // ---- registers after reset ----
    apb(1'b0, AddrCtrl, '0, rd, err, rdy);
    check(!unknown({rd, err, rdy}) && rd == 32'h16 && !err && rdy,
          $sformatf("CTRL reads %h (dtc_en, dither_en, auto_relock set; en, int_mode 0)", rd));
    apb(1'b0, AddrFcw, '0, rd, err, rdy);
    check(!unknown({rd, err, rdy}) && rd == 32'(FcwReset) && !err && rdy,
          $sformatf("FCW reads %h (24.0: 2400 MHz)", rd));
    apb(1'b0, AddrBandOvr, '0, rd, err, rdy);
    check(!unknown({rd, err, rdy}) && rd == 32'h0 && !err && rdy,
          $sformatf("BAND_OVR reads %h (off)", rd));
    apb(1'b0, AddrStatus, '0, rd, err, rdy);
    check(!unknown({rd, err, rdy}) && rd == {11'd0, IcpReset, 16'd0} && !err && rdy,
          $sformatf("STATUS reads %h (idle, icp %0d, no flag)", rd, IcpReset));
    table_bad = 0;
    for (int b = 0; b < 16; b++) begin
      apb(1'b0, 8'(AddrIcpFirst + 4 * b), '0, rd, err, rdy);
      if (unknown({rd, err, rdy}) || rd != 32'(IcpTableReset[5 * b +: 5]) || err || !rdy) begin
        table_bad++;
        $display("  ICP_TABLE[%0d] reads %h, pslverr %b", b, rd, err);
      end
    end
    check(table_bad == 0,
          $sformatf("ICP_TABLE[0..15] at 0x10..0x4c read the pump table's reset values (%0d wrong)",
                    table_bad));
    apb(1'b0, AddrChan, '0, rd, err, rdy);
    check(!unknown({rd, err, rdy}) && rd == {3'd0, ChanN0Reset, 8'd0, ChanSlopeReset} && !err,
          $sformatf("CHAN reads %h (slope %0d/16 code a unit of N, N0 %0d/256)", rd,
                    $signed(ChanSlopeReset), ChanN0Reset));
    apb(1'b0, 8'h54, '0, rd, err, rdy);
    check(!unknown({rd, err}) && err && rd == 0, "read of 0x54 (outside the map): pslverr, prdata 0");
    apb(1'b0, 8'h06, '0, rd, err, rdy);
    check(!unknown({rd, err}) && err, "read of 0x06 (misaligned): pslverr");
    apb(1'b1, AddrStatus, 32'hFFFF_FFFF, rd, err, rdy);
    check(!unknown(err) && err, "write to STATUS (read only): pslverr");
    apb(1'b1, AddrFcw, 32'h001F_0000, rd, err, rdy);   // Nint 31: refused
    #20;
    check(cfg_err === 1'b1 && !unknown(outs), "FCW write of Nint 31: cfg_err set, outputs known");
    apb(1'b0, AddrFcw, '0, rd, err, rdy);
    check(rd == 32'(FcwReset), $sformatf("FCW still reads %h (the refused write not applied)", rd));

    $display("failures = %0d", failures);
    if (failures == 0) $display("BENCH PASS");
    else               $display("BENCH FAIL");
    $finish(0);
  end

endmodule
