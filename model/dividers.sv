// ----------------------------------------------------------------------------
// dividers.sv  divq, div2 and tspc16 as cnt
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_dividers (
  input  real  phase,     // VCO cycles
  output logic cnt
);

  real half_periods;

  initial cnt = 1'b0;

  // cnt is high in the second half of every 64 VCO cycles
  always @(phase) begin
    half_periods = $floor(phase / 32.0);
    cnt = (half_periods - 2.0 * $floor(half_periods / 2.0)) > 0.5;
  end

endmodule
