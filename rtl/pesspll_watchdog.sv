// ----------------------------------------------------------------------------
// pesspll_watchdog.sv  reference edges counted against cnt
// ----------------------------------------------------------------------------
// ref_slow toggles every fourth clk100 cycle (40 ns a level). ref200 / 2
// itself would alias with cnt in mode A, where both run at 100 MHz.

`timescale 1ns/1ps

module pesspll_watchdog #(
  parameter int WINDOW    = 64,  // cnt cycles a window
  parameter int EDGES_MIN = 11,  // 16 expected, 13.7 to 17.5 from 7.45 to 5.85 GHz
  parameter int EDGES_MAX = 21,  // a halved or doubled reference gives 8 or 32
  parameter int LEVEL_MIN = 2,   // a level lasts 3.7 to 4.7 cnt cycles, 2 to 6 as seen
  parameter int LEVEL_MAX = 7
) (
  input  logic cnt,
  input  logic rst_n,
  input  logic arm,        // from clk100, static
  input  logic ref_slow,   // from clk100
  output logic ref_lost,
  output logic disturbed   // toggles on a level outside LEVEL_MIN to LEVEL_MAX
);

  logic       arm_s, ref_s, ref_last;
  logic [5:0] cycle;
  logic [4:0] edges;
  logic       edge_seen;
  logic [2:0] level;
  logic       primed;

  pesspll_sync #(.WIDTH(2)) u_sync (
    .clk(cnt), .rst_n(rst_n), .d({arm, ref_slow}), .q({arm_s, ref_s}));

  assign edge_seen = ref_s ^ ref_last;

  // edges in a window
  always_ff @(posedge cnt or negedge rst_n)
    if (!rst_n) begin
      ref_last <= 1'b0;
      cycle    <= '0;
      edges    <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_last <= ref_s;
      if (!arm_s) begin
        cycle    <= '0;
        edges    <= '0;
        ref_lost <= 1'b0;
      end else if (cycle == 6'(WINDOW - 1)) begin
        cycle    <= '0;
        edges    <= '0;
        ref_lost <= (edges < 5'(EDGES_MIN)) || (edges > 5'(EDGES_MAX));
      end else begin
        cycle <= cycle + 6'd1;
        if (edge_seen && edges != 5'd31) edges <= edges + 5'd1;
      end
    end

  // Each level is timed as well: a few missing or extra reference edges stay
  // inside a window's limits yet upset a count, so they are reported apart.
  // level holds the cnt cycles since the last edge, less one.
  always_ff @(posedge cnt or negedge rst_n)
    if (!rst_n) begin
      level     <= '0;
      primed    <= 1'b0;
      disturbed <= 1'b0;
    end else if (!arm_s) begin
      level     <= '0;
      primed    <= 1'b0;
    end else if (edge_seen) begin
      level     <= '0;
      primed    <= 1'b1;
      if (primed && level < 3'(LEVEL_MIN - 1)) disturbed <= ~disturbed;
    end else if (level != 3'd7) begin
      level     <= level + 3'd1;
      if (primed && level == 3'(LEVEL_MAX - 1)) disturbed <= ~disturbed;
    end

endmodule
