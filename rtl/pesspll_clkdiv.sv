// ----------------------------------------------------------------------------
// pesspll_clkdiv.sv  clk100 = ref200 / 2 and its reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pesspll_clkdiv (
  input  logic ref200,
  input  logic rst_n,
  output logic clk100,
  output logic rst100_n
);

  logic rst200_n;

  // the divider's reset is released on ref200, or clk100 never starts
  pesspll_reset_sync u_rst200 (.clk(ref200), .rst_n(rst_n), .rst_n_out(rst200_n));

  always_ff @(posedge ref200 or negedge rst200_n)
    if (!rst200_n) clk100 <= 1'b0;
    else           clk100 <= ~clk100;

  pesspll_reset_sync u_rst100 (.clk(clk100), .rst_n(rst200_n), .rst_n_out(rst100_n));

endmodule
