// mango_lockdet.sv - lock and loss-of-lock detector (architecture.md, Logic; DR-26).
// Two tests. Counting: fb edges in windows of LOCK_WINDOW_CYC reference cycles (the fb count comes over as a
// Gray count, mango_cdc_gray). In lock fb and ref edges fall together, so a sample may or may not have taken
// the latest fb edge: a window reads LOCK_WINDOW_CYC +- 1 while the running sum of the windows' errors, from
// the first window counted, stays within +-1. Counting sees only cycle slips, so lock is also qualified by
// the phase error: wide_i, the width discriminator's verdict (blocks/lockdisc.sp: the last cycle's up XOR dn
// lasted longer than about 0.4 ns), synchronised into clk_ref by the caller. Hence:
//   locked:  LOCK_WINDOWS windows in a row each within +-1, their running sum within +-1, and no cycle of
//            them read wide;
//   lost:    once locked, a window off by 2 or more, the running sum off by 2 or more (a slip: one whole fb
//            cycle gained or lost against the reference), or WIDE_RUN_CYC cycles in a row read wide (an
//            oscillator off frequency with its tuning railed, whose phase ramps without slipping for tens of
//            us: 0.5 MHz off moves it 2 ps a cycle);
//            before lock, the same run once ACQ_SETTLE_CYC cycles have passed since the loop closed (the
//            acquisition's budget: a loop still wide then will not lock; its phase error is wide through a
//            normal pull-in, so the run does not count earlier).
// With the defaults, 32 x 10 ns windows: 4 good windows take 1.28 us (the lock-time budget); an oscillator
// 0.5 MHz off reads wide 2 us after its phase error passed zero, and lost 0.32 us later.
module mango_lockdet #(
  parameter int unsigned LOCK_WINDOW_CYC = 32,
  parameter int unsigned LOCK_WINDOWS    = 4,
  parameter int unsigned CNT_WIDTH       = 8,    // the Gray count's width
  parameter int unsigned WIDE_RUN_CYC    = 32,   // cycles in a row read wide: lost
  parameter int unsigned ACQ_SETTLE_CYC  = 400   // 4 us: before lock, a wide run counts only after this
) (
  input  logic                 clk_ref,
  input  logic                 rst_ni,
  input  logic                 en_i,       // the loop is closed; low clears the detector
  input  logic [CNT_WIDTH-1:0] fb_count_i, // fb edges, modulo 2^CNT_WIDTH, clk_ref domain
  input  logic                 wide_i,     // the last PFD cycle's up XOR dn was wide (synchronised)
  output logic                 locked_o,
  output logic                 lost_o      // one cycle: lock was lost
);

  localparam int unsigned WinW  = $clog2(LOCK_WINDOW_CYC);
  localparam int unsigned GoodW = $clog2(LOCK_WINDOWS + 1);

  logic [WinW-1:0]      win_q, win_d;
  logic [CNT_WIDTH-1:0] last_q, last_d;    // fb count at the window's start
  logic                 run_q, run_d;      // a window is open
  logic [GoodW-1:0]     good_q, good_d;
  logic signed [CNT_WIDTH:0] sum_q, sum_d; // running sum of the window errors, -1..1
  logic                 locked_q, locked_d, lost_q, lost_d;
  logic                 clean_q, clean_d;  // no cycle of the open window read wide

  localparam int unsigned RunW    = $clog2(WIDE_RUN_CYC + 1);
  localparam int unsigned SettleW = $clog2(ACQ_SETTLE_CYC + 1);

  logic [RunW-1:0]      run_wide_q, run_wide_d;   // cycles in a row read wide, saturating
  logic [SettleW-1:0]   settle_q, settle_d;       // cycles since the loop closed, saturating
  logic                 wide_lost, win_clean;

  logic [CNT_WIDTH-1:0]    delta;
  logic signed [CNT_WIDTH:0] err;          // fb edges in the window minus LOCK_WINDOW_CYC
  logic signed [CNT_WIDTH:0] sum_next;
  logic                    win_ok, sum_ok, win_end;

  assign delta    = fb_count_i - last_q;
  assign err      = $signed({1'b0, delta}) - $signed((CNT_WIDTH + 1)'(LOCK_WINDOW_CYC));
  assign sum_next = err + sum_q;
  assign win_ok   = (err >= -1) && (err <= 1);
  assign sum_ok   = (sum_next >= -1) && (sum_next <= 1);
  assign win_end  = run_q && (win_q == WinW'(LOCK_WINDOW_CYC - 1));
  assign win_clean = clean_q && !wide_i;   // this window, this cycle included, read no wide cycle
  // the run reaches WIDE_RUN_CYC with this cycle; before lock only once the acquisition's budget is spent
  assign wide_lost = wide_i && (run_wide_q >= RunW'(WIDE_RUN_CYC - 1)) &&
                     (locked_q || settle_q == SettleW'(ACQ_SETTLE_CYC));

  always_comb begin
    win_d    = win_q;
    last_d   = last_q;
    run_d    = run_q;
    good_d   = good_q;
    sum_d    = sum_q;
    locked_d = locked_q;
    lost_d   = 1'b0;
    clean_d  = clean_q && !wide_i;
    run_wide_d = !wide_i ? '0 : (run_wide_q == RunW'(WIDE_RUN_CYC)) ? run_wide_q : run_wide_q + 1'b1;
    settle_d   = (settle_q == SettleW'(ACQ_SETTLE_CYC)) ? settle_q : settle_q + 1'b1;

    if (!en_i) begin
      run_d      = 1'b0;
      win_d      = '0;
      good_d     = '0;
      sum_d      = '0;
      locked_d   = 1'b0;
      clean_d    = 1'b1;
      run_wide_d = '0;
      settle_d   = '0;
    end else if (!run_q) begin
      run_d   = 1'b1;                      // the first window starts here
      win_d   = '0;
      last_d  = fb_count_i;
      clean_d = !wide_i;
    end else if (wide_lost) begin          // a wide run: lost (and the windows start again)
      win_d      = '0;
      last_d     = fb_count_i;
      good_d     = '0;
      sum_d      = '0;
      clean_d    = 1'b1;
      run_wide_d = '0;
      locked_d   = 1'b0;
      lost_d     = 1'b1;
    end else begin
      win_d = win_q + 1'b1;
      if (win_end) begin
        win_d   = '0;
        last_d  = fb_count_i;
        clean_d = 1'b1;
        if (win_ok && sum_ok) begin
          sum_d = sum_next;
          if (!locked_q && win_clean) begin
            if (good_q == GoodW'(LOCK_WINDOWS - 1)) locked_d = 1'b1;
            good_d = good_q + 1'b1;
          end else if (!locked_q) begin
            good_d = '0;                   // a wide cycle in the window: lock waits (once locked, the run)
          end
        end else begin
          sum_d  = '0;
          good_d = '0;
          if (locked_q) begin
            locked_d = 1'b0;
            lost_d   = 1'b1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      win_q    <= '0;
      last_q   <= '0;
      run_q    <= 1'b0;
      good_q   <= '0;
      sum_q    <= '0;
      locked_q <= 1'b0;
      lost_q   <= 1'b0;
      clean_q    <= 1'b1;
      run_wide_q <= '0;
      settle_q   <= '0;
    end else begin
      win_q    <= win_d;
      last_q   <= last_d;
      run_q    <= run_d;
      good_q   <= good_d;
      sum_q    <= sum_d;
      locked_q <= locked_d;
      lost_q   <= lost_d;
      clean_q    <= clean_d;
      run_wide_q <= run_wide_d;
      settle_q   <= settle_d;
    end
  end

  assign locked_o = locked_q;
  assign lost_o   = lost_q;

endmodule
