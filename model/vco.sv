// ----------------------------------------------------------------------------
// vco.sv  class-C oscillator: phase, frequency and amplitude
// ----------------------------------------------------------------------------
// f = (f0 + band lsb + kvco (dv + curv dv^2 / 2)) (1 + drift (T - temp_c))
// with dv = vctrl - vmid; A = amp0 + tail amp_per_code once started. The tail
// code does not pull the frequency in this model. Phase is in VCO cycles and
// advances in steps of STEP_NS; others extrapolate it with freq_ghz.

`timescale 1ns/1ps

module model_vco #(
  parameter real STEP_NS     = 0.05,
  parameter real START_PHASE = 0.37   // divider state at start, cycles
) (
  input  logic       en,
  input  logic [5:0] band,
  input  logic [4:0] tail,
  input  real        vctrl,
  input  real        temp_offset_c,   // from temp_c
  input  real        kick_mhz,        // disturbance for tests
  output real        phase,
  output real        freq_ghz,
  output real        t_update,
  output real        amplitude,
  output logic       running
);

  real t_enable, dv, f_mhz;

  initial begin
    phase     = START_PHASE;
    freq_ghz  = 0.0;
    t_update  = 0.0;
    amplitude = 0.0;
    running   = 1'b0;
    t_enable  = 0.0;
    wait (model_params.loaded);
    forever begin
      #(STEP_NS);
      phase    = phase + freq_ghz * ($realtime - t_update);
      t_update = $realtime;
      running  = en && ($realtime - t_enable) >= 1000.0 * (model_params.bias_us + model_params.osc_start_us)
                 && (model_params.amp_code0_v + model_params.amp_v_per_code * tail) > 0.0;
      dv       = vctrl - model_params.vmid_v;
      f_mhz    = 1000.0 * model_params.f_code0_ghz + model_params.band_lsb_mhz * band
                 + model_params.kvco_mhz_v * (dv + model_params.kvco_curv * dv * dv / 2.0) + kick_mhz;
      f_mhz    = f_mhz * (1.0 + 1.0e-6 * model_params.drift_ppm_c * temp_offset_c);
      freq_ghz  = running ? f_mhz / 1000.0 : 0.0;
      amplitude = running ? model_params.amp_code0_v + model_params.amp_v_per_code * tail : 0.0;
    end
  end

  // every start from the same phase, so that a run does not depend on the
  // ones before it
  always @(posedge en) begin
    t_enable = $realtime;
    phase    = START_PHASE;
  end

endmodule
