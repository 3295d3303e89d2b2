// ----------------------------------------------------------------------------
// iqsamp.sv  signs of divq's I and Q sampled on clk100
// ----------------------------------------------------------------------------
// divq's phase is half the VCO's; Q lags I by a quarter of its period. The
// sampling instant sits delay_ns after clk100 rises, dithered by up to
// dither_ps (seeded) to make the signs chatter at a quadrant edge.

`timescale 1ns/1ps

module model_iqsamp (
  input  logic clk,
  input  real  phase,
  input  real  freq_ghz,
  input  real  t_update,
  input  real  delay_ns,
  input  real  dither_ps,
  output logic sgn_i,
  output logic sgn_q
);

  localparam real PI = 3.14159265358979;
  int  seed = 7;
  real t, angle;

  initial begin
    sgn_i = 1'b0;
    sgn_q = 1'b0;
  end

  always @(posedge clk) begin
    t     = $realtime + delay_ns + 1.0e-3 * dither_ps * ($dist_uniform(seed, -1000, 1000) / 1000.0);
    angle = PI * (phase + freq_ghz * (t - t_update));
    sgn_i <= #0.2 $cos(angle) > 0.0;
    sgn_q <= #0.2 $sin(angle) > 0.0;
  end

endmodule
