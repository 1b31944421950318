// mango_lockdet.sv - lock and loss-of-lock detector (architecture.md, Logic).
// Counts fb edges in windows of LOCK_WINDOW_CYC reference cycles (the fb count comes over as a
// Gray count, mango_cdc_gray). In lock fb and ref edges fall together, so a sample may or may not
// have taken the latest fb edge: a window reads LOCK_WINDOW_CYC +- 1 while the running sum of the
// windows' errors, from the first window counted, stays within +-1. Hence:
//   locked:  LOCK_WINDOWS windows in a row each within +-1, their running sum within +-1;
//   lost:    once locked, a window off by 2 or more, or the running sum off by 2 or more (a slip:
//            one whole fb cycle gained or lost against the reference).
// With the defaults, 32 x 10 ns windows: 4 good windows take 1.28 us (the lock-time budget).
module mango_lockdet #(
  parameter int unsigned LOCK_WINDOW_CYC = 32,
  parameter int unsigned LOCK_WINDOWS    = 4,
  parameter int unsigned CNT_WIDTH       = 8     // the Gray count's width
) (
  input  logic                 clk_ref,
  input  logic                 rst_ni,
  input  logic                 en_i,       // the loop is closed; low clears the detector
  input  logic [CNT_WIDTH-1:0] fb_count_i, // fb edges, modulo 2^CNT_WIDTH, clk_ref domain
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

  always_comb begin
    win_d    = win_q;
    last_d   = last_q;
    run_d    = run_q;
    good_d   = good_q;
    sum_d    = sum_q;
    locked_d = locked_q;
    lost_d   = 1'b0;

    if (!en_i) begin
      run_d    = 1'b0;
      win_d    = '0;
      good_d   = '0;
      sum_d    = '0;
      locked_d = 1'b0;
    end else if (!run_q) begin
      run_d  = 1'b1;                       // the first window starts here
      win_d  = '0;
      last_d = fb_count_i;
    end else begin
      win_d = win_q + 1'b1;
      if (win_end) begin
        win_d  = '0;
        last_d = fb_count_i;
        if (win_ok && sum_ok) begin
          sum_d = sum_next;
          if (!locked_q) begin
            if (good_q == GoodW'(LOCK_WINDOWS - 1)) locked_d = 1'b1;
            good_d = good_q + 1'b1;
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
    end else begin
      win_q    <= win_d;
      last_q   <= last_d;
      run_q    <= run_d;
      good_q   <= good_d;
      sum_q    <= sum_d;
      locked_q <= locked_d;
      lost_q   <= lost_d;
    end
  end

  assign locked_o = locked_q;
  assign lost_o   = lost_q;

endmodule
