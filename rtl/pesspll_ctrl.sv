// ----------------------------------------------------------------------------
// pesspll_ctrl.sv  control logic top
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pesspll_ctrl #(
  parameter int TAIL_START = 8,
  parameter int TAIL_MAX   = 24,
  parameter int HOLD_PCLK  = 20000   // pclk cycles of standby after which the exit presets the filter
) (
  // reference, reset, register port
  input  logic       ref200,
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // from the analog side
  input  logic       cnt,
  input  logic       cmp,
  input  logic       settled,
  input  logic       sgn_i,
  input  logic       sgn_q,

  // to the analog side
  output logic       clk100,
  output logic [5:0] band,
  output logic [4:0] tail,
  output logic       preset,
  output logic       up,
  output logic       dn,
  output logic       park,
  output logic       en,
  output logic       en_pump,
  output logic       lock,
  output logic       lol
);

  logic              rst100_n, rstcnt_n;
  logic              mode_p, standby_p, standby_long_p, helper_en_p, out_en_p, lol_clear_toggle;
  logic              mode_req, standby_req, standby_long, helper_en, out_en, lol_clear_s, lol_clear_last, lol_clear;
  logic [1:0]        lol_clear_count_p, lol_clear_count, lol_count;
  logic              cmp_s, settled_s, sgn_i_s, sgn_q_s;
  logic              ref_lost, ref_lost_s;
  logic              ref_disturbed, ref_disturbed_s, ref_disturbed_last;
  logic              watchdog_arm, standby_ack;
  logic [1:0]        ref_slow_count;
  logic              ref_slow;
  logic [7:0]        gray;
  logic              restart, block_done, window_done, window_ambiguous, window_disturbed;
  logic signed [7:0] block_rot, window_rot;
  logic signed [1:0] step;
  logic [7:0]        window_count;
  logic              up_q, dn_q, park_q, lock_q, lol_q;
  logic              mode_active, cal_fail, band_fail;
  logic [1:0]        valid;
  logic [5:0]        band_a, band_b;
  logic [4:0]        tail_a, tail_b;
  logic [3:0]        state_code;

  // clocks and resets
  pesspll_clkdiv u_clkdiv (.ref200(ref200), .rst_n(rst_n), .clk100(clk100), .rst100_n(rst100_n));
  pesspll_reset_sync u_rstcnt (.clk(cnt), .rst_n(rst_n), .rst_n_out(rstcnt_n));

  // register port
  pesspll_regs #(.HOLD_PCLK(HOLD_PCLK)) u_regs (
    .pclk(pclk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .mode(mode_p), .standby(standby_p), .standby_long(standby_long_p), .helper_en(helper_en_p), .out_en(out_en_p),
    .lol_clear_toggle(lol_clear_toggle), .lol_clear_count(lol_clear_count_p),
    .lock(lock), .lol(lol), .lol_count(lol_count), .cal_fail(cal_fail), .band_fail(band_fail),
    .ref_lost(ref_lost), .valid(valid), .mode_active(mode_active), .state_code(state_code),
    .band_a(band_a), .tail_a(tail_a), .band_b(band_b), .tail_b(tail_b));

  // into clk100
  // standby_long settles during the standby, long before its exit
  pesspll_sync #(.WIDTH(14), .RESET_VALUE(14'b00011000000000)) u_sync100 (
    .clk(clk100), .rst_n(rst100_n),
    .d({mode_p, standby_p, standby_long_p, helper_en_p, out_en_p, lol_clear_toggle, lol_clear_count_p,
        cmp, settled, sgn_i, sgn_q, ref_lost, ref_disturbed}),
    .q({mode_req, standby_req, standby_long, helper_en, out_en, lol_clear_s, lol_clear_count,
        cmp_s, settled_s, sgn_i_s, sgn_q_s, ref_lost_s, ref_disturbed_s}));

  // The clear's count is read a cycle after its toggle, when both have
  // passed the synchroniser
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      lol_clear_last     <= 1'b0;
      lol_clear          <= 1'b0;
      ref_disturbed_last <= 1'b0;
    end else begin
      lol_clear_last     <= lol_clear_s;
      lol_clear          <= lol_clear_s ^ lol_clear_last;
      ref_disturbed_last <= ref_disturbed_s;
    end

  // reference watchdog in cnt
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) ref_slow_count <= '0;
    else           ref_slow_count <= ref_slow_count + 2'd1;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n)                 ref_slow <= 1'b0;
    else if (&ref_slow_count)      ref_slow <= ~ref_slow;

  pesspll_watchdog u_watchdog (
    .cnt(cnt), .rst_n(rstcnt_n), .arm(watchdog_arm), .ref_slow(ref_slow), .ref_lost(ref_lost),
    .disturbed(ref_disturbed));

  // counts and rotation
  pesspll_gray u_gray (.cnt(cnt), .rst_n(rstcnt_n), .gray(gray));

  pesspll_measure u_measure (
    .clk(clk100), .rst_n(rst100_n), .restart(restart), .gray(gray),
    .sgn_i(sgn_i_s), .sgn_q(sgn_q_s), .step(step),
    .block_done(block_done), .block_rot(block_rot),
    .window_done(window_done), .window_count(window_count), .window_rot(window_rot),
    .window_ambiguous(window_ambiguous), .window_disturbed(window_disturbed));

  pesspll_sequencer #(.TAIL_START(TAIL_START), .TAIL_MAX(TAIL_MAX)) u_sequencer (
    .clk(clk100), .rst_n(rst100_n),
    .mode_req(mode_req), .standby_req(standby_req), .standby_long(standby_long), .helper_en(helper_en),
    .out_en(out_en),
    .lol_clear(lol_clear), .lol_clear_count(lol_clear_count),
    .cmp(cmp_s), .settled(settled_s), .ref_lost(ref_lost_s),
    .ref_disturbed(ref_disturbed_s ^ ref_disturbed_last),
    .restart(restart), .step(step), .block_done(block_done), .block_rot(block_rot),
    .window_done(window_done), .window_count(window_count), .window_rot(window_rot),
    .window_ambiguous(window_ambiguous), .window_disturbed(window_disturbed),
    .band(band), .tail(tail), .preset(preset), .up(up_q), .dn(dn_q), .park(park_q),
    .en_pump(en_pump), .lock(lock_q), .lol(lol_q), .lol_count(lol_count), .standby_ack(standby_ack),
    .watchdog_arm(watchdog_arm),
    .mode(mode_active), .cal_fail(cal_fail), .band_fail(band_fail), .valid(valid),
    .band_a(band_a), .tail_a(tail_a), .band_b(band_b), .tail_b(tail_b), .state_code(state_code));

  // A lost reference stops clk100, so the watchdog acts on the outputs directly
  assign lock = lock_q & ~ref_lost;
  assign lol  = lol_q | (lock_q & ref_lost);
  assign park = park_q | ref_lost;
  assign up   = up_q & ~ref_lost;
  assign dn   = dn_q & ~ref_lost;

  // en stays high until the sequencer has parked and disarmed, so standby
  // can stop refbuf and clk100; clearing standby restarts them from pclk
  assign en = rst_n & ~(standby_p & standby_ack);

endmodule
