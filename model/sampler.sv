// ----------------------------------------------------------------------------
// sampler.sv  sampling detector: held voltage against VCO phase
// ----------------------------------------------------------------------------
// At each reference edge: error = wrap(2 pi frac(phase) - offset), and
// held = gain sin(error). Any harmonic of the reference gives the same curve.

`timescale 1ns/1ps

module model_sampler (
  input  logic ref200,
  input  logic running,
  input  real  phase,
  input  real  freq_ghz,
  input  real  t_update,
  output real  held_v,
  output real  error_rad
);

  localparam real PI = 3.14159265358979;
  real cycles;

  initial begin
    held_v    = 0.0;
    error_rad = 0.0;
  end

  always @(posedge ref200)
    if (running) begin
      cycles    = phase + freq_ghz * ($realtime - t_update);
      error_rad = 2.0 * PI * (cycles - $floor(cycles)) - model_params.sampler_offset_rad;
      error_rad = error_rad - 2.0 * PI * $floor((error_rad + PI) / (2.0 * PI));
      held_v    = model_params.sampler_gain_v_rad * $sin(error_rad);
    end else begin
      held_v = 0.0;
    end

endmodule
