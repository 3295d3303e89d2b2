// ----------------------------------------------------------------------------
// logic_disturbance_tb.sv  reference disturbances seen by measure and watchdog
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_disturbance_tb;

  logic              clk = 1'b0, cnt = 1'b0, rst_n = 1'b0, restart = 1'b0;
  logic              ref_slow = 1'b0, arm = 1'b0;
  logic [7:0]        gray;
  logic signed [1:0] step;
  logic              block_done, window_done, window_ambiguous, window_disturbed, ref_lost, disturbed;
  logic signed [7:0] block_rot, window_rot;
  logic [7:0]        window_count;

  real cnt_period = 10.0;
  real clk_stretch_ns = 0.0;   // added once to the next clk100 period
  int  clk_fast_cycles = 0;    // clk100 periods of 4 ns
  int  toggles = 0;

  pesspll_gray u_gray (.cnt(cnt), .rst_n(rst_n), .gray(gray));

  pesspll_measure u_measure (
    .clk(clk), .rst_n(rst_n), .restart(restart), .gray(gray), .sgn_i(1'b1), .sgn_q(1'b1),
    .step(step), .block_done(block_done), .block_rot(block_rot), .window_done(window_done),
    .window_count(window_count), .window_rot(window_rot), .window_ambiguous(window_ambiguous),
    .window_disturbed(window_disturbed));

  pesspll_watchdog u_watchdog (
    .cnt(cnt), .rst_n(rst_n), .arm(arm), .ref_slow(ref_slow), .ref_lost(ref_lost),
    .disturbed(disturbed));

  // clocks
  always #(cnt_period / 2.0) cnt = ~cnt;

  initial forever begin
    real period;
    period = 10.0;
    if (clk_fast_cycles > 0) begin
      period = 4.0;
      clk_fast_cycles--;
    end
    period = period + clk_stretch_ns;
    clk_stretch_ns = 0.0;
    #(period / 2.0) clk = 1'b1;
    #(period / 2.0) clk = 1'b0;
  end

  always @(disturbed) if (rst_n) toggles++;

  // one 64-cycle window from a restart: its count and its disturbed flag
  task automatic window(input real period_ns, input real stretch_ns, input int fast_cycles,
                        output int count, output int flagged);
    cnt_period = period_ns;
    repeat (4) @(posedge clk);
    restart <= 1'b1;
    @(posedge clk);
    restart <= 1'b0;
    repeat (20) @(posedge clk);
    clk_stretch_ns  = stretch_ns;
    clk_fast_cycles = fast_cycles;
    @(posedge window_done);
    #0.1;
    count   = window_count;
    flagged = window_disturbed;
  endtask

  // toggles of the watchdog's disturbed line over 40 levels of level_ns,
  // one of which lasts odd_ns instead
  task automatic levels(input real period_ns, input real level_ns, input real odd_ns, output int seen);
    cnt_period = period_ns;
    arm        = 1'b1;
    repeat (6) #(level_ns) ref_slow = ~ref_slow;
    toggles = 0;
    for (int i = 0; i < 40; i++) #(i == 20 ? odd_ns : level_ns) ref_slow = ~ref_slow;
    seen = toggles;
    arm = 1'b0;
    #200.0;
  endtask

  initial begin
    int count, flagged, seen;
    #23.0;
    rst_n = 1'b1;
    #100.0;

    // cnt from 7.45 to 5.85 GHz, quiet: 0 to 2 a clk100 cycle
    window(8.59, 0.0, 0, count, flagged);
    $display("measure_fast_count = %0d", count);
    $display("measure_fast_flagged = %0d", flagged);
    window(10.94, 0.0, 0, count, flagged);
    $display("measure_slow_count = %0d", count);
    $display("measure_slow_flagged = %0d", flagged);

    // clk100 held 30 ns: cnt steps 4
    window(10.0, 30.0, 0, count, flagged);
    $display("measure_gap_count = %0d", count);
    $display("measure_gap_flagged = %0d", flagged);

    // clk100 at 250 MHz for 6 cycles: cnt stands still for two
    window(10.0, 0.0, 6, count, flagged);
    $display("measure_extra_flagged = %0d", flagged);

    // watchdog levels of 40 ns at both ends of the range
    levels(8.59, 40.0, 40.0, seen);
    $display("watchdog_fast_toggles = %0d", seen);
    levels(10.94, 40.0, 40.0, seen);
    $display("watchdog_slow_toggles = %0d", seen);

    // one level of 120 ns (two missing edges), one of 6 ns (two extra)
    levels(8.59, 40.0, 120.0, seen);
    $display("watchdog_missing_toggles = %0d", seen);
    levels(10.0, 40.0, 6.0, seen);
    $display("watchdog_extra_toggles = %0d", seen);
    $finish;
  end

endmodule
