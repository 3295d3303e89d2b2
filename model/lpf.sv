// ----------------------------------------------------------------------------
// lpf.sv  R1-C1-C2 loop filter with preset to vmid
// ----------------------------------------------------------------------------
// C2 dv/dt = i - (v - v1) / R1,  C1 dv1/dt = (v - v1) / R1,
// and while preset both relax to vmid with preset_ns. Explicit steps of
// STEP_NS, far below R1 C2 (9 ns). Units: uA, kOhm, pF, ns, so uA ns / pF
// is mV and V / kOhm is mA.

`timescale 1ns/1ps

module model_lpf #(
  parameter real STEP_NS = 0.05,
  parameter real VDD     = 1.2
) (
  input  real  current_ua,
  input  logic preset,
  output real  vctrl,
  output real  v_c1
);

  real i_r1;

  initial begin
    wait (model_params.loaded);
    vctrl = model_params.vmid_v;
    v_c1  = model_params.vmid_v;
    forever begin
      #(STEP_NS);
      i_r1  = 1000.0 * (vctrl - v_c1) / model_params.r1_kohm;
      vctrl = vctrl + 1.0e-3 * (current_ua - i_r1) * STEP_NS / model_params.c2_pf;
      v_c1  = v_c1 + 1.0e-3 * i_r1 * STEP_NS / model_params.c1_pf;
      if (preset) begin
        vctrl = vctrl + (model_params.vmid_v - vctrl) * STEP_NS / model_params.preset_ns;
        v_c1  = v_c1 + (model_params.vmid_v - v_c1) * STEP_NS / model_params.preset_ns;
      end
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > VDD) vctrl = VDD;
    end
  end

endmodule
