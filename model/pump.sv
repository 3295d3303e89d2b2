// ----------------------------------------------------------------------------
// pump.sv  gated transconductor and helper currents
// ----------------------------------------------------------------------------
// For pump_window_ns after each reference edge:
// i = -clamp(gm held, pump_sat) + helper (up - dn), in uA, while en_pump.
// No reference edge, no current.

`timescale 1ns/1ps

module model_pump (
  input  logic ref200,
  input  logic en_pump,
  input  logic up,
  input  logic dn,
  input  real  held_v,
  output real  current_ua
);

  real drive;

  initial current_ua = 0.0;

  always @(posedge ref200) begin
    #0.01;
    drive = model_params.gm_us * held_v;
    if (drive >  model_params.pump_sat_ua) drive =  model_params.pump_sat_ua;
    if (drive < -model_params.pump_sat_ua) drive = -model_params.pump_sat_ua;
    current_ua = en_pump ? -drive + model_params.helper_ua * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;
    #(model_params.pump_window_ns);
    current_ua = 0.0;
  end

endmodule
