// ----------------------------------------------------------------------------
// pkdet.sv  peak detector and its clocked comparator
// ----------------------------------------------------------------------------
// The detected peak follows the tank amplitude with TAU_NS, an estimate until
// the pkdet bench gives its settling; cmp = peak > lvl at each clk rise.

`timescale 1ns/1ps

module model_pkdet #(
  parameter real STEP_NS = 0.05,
  parameter real TAU_NS  = 10.0
) (
  input  logic clk,
  input  real  amplitude,
  output logic cmp
);

  real peak;

  initial begin
    peak = 0.0;
    cmp  = 1'b0;
    forever begin
      #(STEP_NS);
      peak = peak + (amplitude - peak) * STEP_NS / TAU_NS;
    end
  end

  always @(posedge clk) cmp <= #0.2 peak > model_params.lvl_v;

endmodule
