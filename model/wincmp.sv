// ----------------------------------------------------------------------------
// wincmp.sv  window comparator on the held error
// ----------------------------------------------------------------------------
// settled = |held| < gain x window, the window being wincmp_ps of VCO phase.
// Clocked inside the pump window, after the sample is held.

`timescale 1ns/1ps

module model_wincmp (
  input  logic ref200,
  input  real  held_v,
  input  real  freq_ghz,
  output logic settled
);

  localparam real PI = 3.14159265358979;
  real window_v;

  initial settled = 1'b0;

  always @(posedge ref200) begin
    #0.5;
    window_v = model_params.sampler_gain_v_rad * 2.0 * PI * freq_ghz * 1.0e-3 * model_params.wincmp_ps;
    settled  = (held_v < window_v) && (held_v > -window_v);
  end

endmodule
