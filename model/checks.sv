// ----------------------------------------------------------------------------
// checks.sv  assertions on the model's invariants
// ----------------------------------------------------------------------------
// Every failure is printed and counted in failures.

`timescale 1ns/1ps

module model_checks #(
  parameter int TAIL_START = 8,
  parameter int SETTLED_SAMPLES = 16   // reference cycles inside the window
) (
  input  logic       rst_n,
  input  logic       ref200,
  input  logic       ref_run,
  input  logic       en,
  input  logic       running,
  input  logic       active,        // obuf driving its outputs
  input  logic       lock,
  input  logic       park,
  input  logic       up,
  input  logic       dn,
  input  logic [5:0] band,
  input  logic [4:0] tail,
  input  real        vctrl,
  input  real        error_rad,
  input  real        freq_ghz
);

  localparam real PI = 3.14159265358979;
  int  failures = 0;
  int  settled_samples = 0;
  bit  window_failed = 0;
  real window_rad;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("model: assertion failed at %0.1f ns: %s", $realtime, what);
  endtask

  initial begin
    wait (model_params.loaded);
    if (int'(model_params.tail_start) != TAIL_START)
      fail($sformatf("the logic starts the tail at %0d, the parameters at %0d", TAIL_START, int'(model_params.tail_start)));
  end

  // lock never before the sampler has settled
  always @(posedge ref200) begin
    #0.6;
    window_rad = 2.0 * PI * freq_ghz * 1.0e-3 * model_params.wincmp_ps;
    if (running && error_rad < window_rad && error_rad > -window_rad) settled_samples++;
    else settled_samples = 0;
  end

  always @(posedge lock)
    if (settled_samples < SETTLED_SAMPLES)
      fail($sformatf("lock flagged after %0d settled samples", settled_samples));

  // park before any change of band, tail or en while the output runs
  // a reset cuts the output at once, by intent
  always @(band or tail)
    if (active && rst_n) fail($sformatf("codes changed to band %0d tail %0d while the output runs", band, tail));

  always @(negedge en)
    if (active && rst_n) fail("en fell while the output runs");

  // stress-safe tail
  always @(tail)
    if (tail > int'(model_params.tail_max_safe)) fail($sformatf("tail code %0d above tail_max_safe", tail));

  // The calibration must not count while the oscillator is still starting:
  // the logic's fixed start-up wait has to cover bias_us + osc_start_us.
  logic [4:0] tail_last = '0;
  real        t_enable = 0.0;
  always @(posedge en) t_enable = $realtime;
  always @(tail) begin
    if (rst_n && en && tail > tail_last
        && $realtime - t_enable < 1000.0 * (model_params.bias_us + model_params.osc_start_us))
      fail($sformatf("tail raised to %0d while the oscillator was starting", tail));
    tail_last = tail;
  end

  // helper
  always @(up or dn)
    if (up && dn) fail("up and dn together");

  // control window while locked, once a lock
  always @(posedge lock) window_failed = 0;

  always #10.0
    if (lock && !window_failed && (vctrl < model_params.vctrl_min_v || vctrl > model_params.vctrl_max_v)) begin
      window_failed = 1;
      fail($sformatf("vctrl %0.3f V outside the control window while locked", vctrl));
    end

  // codes parked within two watchdog windows of the reference stopping
  always @(negedge ref_run)
    if (en && running) fork
      begin : parked_check
        real limit_ns;
        limit_ns = 2.0 * 64.0 * 64.0 / freq_ghz + 100.0;
        #(limit_ns);
        if (!ref_run && en && (!park || lock))
          fail("codes not parked within the watchdog's window after the reference stopped");
      end
    join_none

endmodule
