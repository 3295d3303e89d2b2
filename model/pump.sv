// ----------------------------------------------------------------------------
// pump.sv  gated transconductor and helper currents
// ----------------------------------------------------------------------------
// After each reference edge, while en_pump, in uA:
// i = -clamp(gm held, pump_sat) for pump_window_ns, or while up or dn the
// helper (up - dn) alone for helper_window_ns (pgate's width).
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

  real drive, help_ua;
  logic helping;

  initial current_ua = 0.0;

  always @(posedge ref200) begin
    #0.01;
    drive = model_params.gm_us * held_v;
    if (drive >  model_params.pump_sat_ua) drive =  model_params.pump_sat_ua;
    if (drive < -model_params.pump_sat_ua) drive = -model_params.pump_sat_ua;
    helping    = en_pump && (up || dn);
    help_ua    = model_params.helper_ua * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
    // a helper pulse turns the transconductor off; the helper follows
    // pgate itself, the transconductor its own window
    if (helping) begin
      current_ua = help_ua;
      #(model_params.helper_window_ns);
    end else begin
      current_ua = en_pump ? -drive : 0.0;
      #(model_params.pump_window_ns);
    end
    current_ua = 0.0;
  end

endmodule
