// ----------------------------------------------------------------------------
// pesspll_model.sv  real-number model of pesspll around its logic
// ----------------------------------------------------------------------------
// The test inputs (reference on/off and shift, temperature, VCO kick,
// iqsamp's sampling delay and dither) stand for the outside world.

`timescale 1ns/1ps

module pesspll_model (
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       lock,
  output logic       lol,

  input  logic       ref_run,
  input  real        ref_shift_ns,
  input  real        temp_offset_c,
  input  real        kick_mhz,
  input  real        iq_delay_ns,
  input  real        iq_dither_ps
);

  localparam int TAIL_START = 8;
  localparam int TAIL_MAX   = 24;

  logic       ref200, clk100, cnt, cmp, settled, sgn_i, sgn_q;
  logic [5:0] band;
  logic [4:0] tail;
  logic       preset, up, dn, park, en, en_pump;
  logic       running, parked, active;
  real        phase, freq_ghz, t_update, amplitude, vctrl, v_c1, held_v, error_rad, current_ua;

  // parameters, by this instance name
  model_params model_params ();

  // logic
  pesspll_ctrl #(.TAIL_START(TAIL_START), .TAIL_MAX(TAIL_MAX)) u_ctrl (
    .ref200(ref200), .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable),
    .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .cnt(cnt), .cmp(cmp), .settled(settled), .sgn_i(sgn_i), .sgn_q(sgn_q),
    .clk100(clk100), .band(band), .tail(tail), .preset(preset), .up(up), .dn(dn),
    .park(park), .en(en), .en_pump(en_pump), .lock(lock), .lol(lol));

  // reference
  model_refbuf u_refbuf (.en(en), .ref_run(ref_run), .shift_ns(ref_shift_ns), .ref200(ref200));

  // oscillator and dividers
  model_vco u_vco (
    .en(en), .band(band), .tail(tail), .vctrl(vctrl), .temp_offset_c(temp_offset_c),
    .kick_mhz(kick_mhz), .phase(phase), .freq_ghz(freq_ghz), .t_update(t_update),
    .amplitude(amplitude), .running(running));

  model_dividers u_dividers (.phase(phase), .cnt(cnt));

  model_iqsamp u_iqsamp (
    .clk(clk100), .phase(phase), .freq_ghz(freq_ghz), .t_update(t_update),
    .delay_ns(iq_delay_ns), .dither_ps(iq_dither_ps), .sgn_i(sgn_i), .sgn_q(sgn_q));

  model_pkdet u_pkdet (.clk(clk100), .amplitude(amplitude), .cmp(cmp));

  // detector, pump and filter
  model_sampler u_sampler (
    .ref200(ref200), .running(running), .phase(phase), .freq_ghz(freq_ghz),
    .t_update(t_update), .held_v(held_v), .error_rad(error_rad));

  model_wincmp u_wincmp (.ref200(ref200), .held_v(held_v), .freq_ghz(freq_ghz), .settled(settled));

  model_pump u_pump (
    .ref200(ref200), .en_pump(en_pump), .up(up), .dn(dn), .held_v(held_v),
    .current_ua(current_ua));

  model_lpf u_lpf (.current_ua(current_ua), .preset(preset), .vctrl(vctrl), .v_c1(v_c1));

  // outputs
  model_obuf u_obuf (.park(park), .running(running), .parked(parked), .active(active));

  model_checks #(.TAIL_START(TAIL_START)) u_checks (
    .rst_n(rst_n), .ref200(ref200), .ref_run(ref_run), .en(en), .running(running), .active(active),
    .lock(lock), .park(park), .up(up), .dn(dn), .band(band), .tail(tail), .vctrl(vctrl),
    .error_rad(error_rad), .freq_ghz(freq_ghz));

endmodule
