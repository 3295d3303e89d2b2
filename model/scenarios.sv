// ----------------------------------------------------------------------------
// scenarios.sv  cold lock, relock, phase step and settling start
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_scenarios;
  import model_measure::*;

  localparam real LOCK_TIMEOUT_NS = 40000.0;
  localparam int  RELOCK_PHASES   = 8;      // reference start phases of each relock
  // A standby counts as long here from 50 cycles of the 50 MHz pclk (1 us),
  // not from the product's HOLD_PCLK of 20000 (200 us at 100 MHz), so that a
  // long standby's exit, with its preset, runs in a few us of simulated time.
  localparam int  HOLD_PCLK_BENCH = 50;
  localparam real SHORT_NS        = 500.0;                           // 25 pclk cycles
  localparam real LONG_NS         = 20.0 * (HOLD_PCLK_BENCH + 10);   // 60 pclk cycles
  localparam real LOCKED_NS       = 1000.0;                          // in lock before each relock

  logic       rst_n, pclk = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0, prdata;
  logic       pready, lock, lol;
  logic       ref_run = 1'b1;
  real        ref_shift_ns = 0.0, temp_offset_c = 0.0, kick_mhz = 0.0;
  real        iq_delay_ns = 0.0, iq_dither_ps = 0.0;

  string defaults_path, params_path, step_path, trace_path;
  real   step_rad, step_dv = 0.0, t_start, t_lock, cold_us, standby_us, mode_ab_us, mode_ba_us;
  real   phase_rad, worst_standby_us = 0.0, worst_standby_phase = 0.0, worst_mode_us = 0.0,
         worst_mode_phase = 0.0;
  real   offset_mhz, worst_standby_offset = 0.0, f_held_mhz, worst_before;
  int    worst_standby_exit = 0;
  real   worst_exit_us [3] = '{0.0, 0.0, 0.0};
  logic  placed = 1'b0;
  int    step_file, trace_file = 0;
  real   us_spare, droop_mv;

  // settling start; a negative vctrl or C1 is left where the preset leaves it
  localparam real PI = 3.14159265358979;
  string settle_path;
  int    settle_file, settle_band, settle_tail, settle_rot, settle_periods;
  real   step_df = 0.0, settle_vctrl, settle_c1, settle_phase, settle_error_mhz, settle_kick, lock_error;
  real   edge_time, cycles_then, cycles_wanted;

  pesspll_model dut (.*);
  defparam dut.u_ctrl.HOLD_PCLK = HOLD_PCLK_BENCH;

  always #10.0 pclk = ~pclk;

  // +trace=FILE: codes, vctrl, frequency and flags every 20 ns
  always #20.0
    if (trace_file != 0)
      $fdisplay(trace_file, "%0.1f %0d %0d %0.5f %0.6f %0b %0b %0b", $realtime, dut.band, dut.tail,
                dut.vctrl, dut.freq_ghz, dut.preset, lock, dut.park);

  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  // reset or request to lock, in us; no lock at all ends the run
  task automatic wait_lock(input string what, output real us);
    t_start = $realtime;
    fork : waiting
      begin
        @(posedge lock);
        disable waiting;
      end
      begin
        #(LOCK_TIMEOUT_NS);
        $fatal(1, "model: no lock within %0.0f us after %s", LOCK_TIMEOUT_NS / 1000.0, what);
      end
    join
    us = elapsed_us(t_start, $realtime);
    $display("model: %s locked after %0.3f us", what, us);
  endtask

  // one relock: a CTRL write and its time to lock, kept where it is the worst so far
  task automatic relock(input logic [7:0] control, input string what, input string label, input real phase_rad,
                        output real us, inout real worst_us, inout real worst_phase);
    fork
      apb_write(4'h0, control);
      wait_lock(what, us);
    join
    $display("%s at phase_rad %0.4f: %0.3f us", label, phase_rad, us);
    if (us > worst_us) begin
      worst_us    = us;
      worst_phase = phase_rad;
    end
  endtask

  // a held code's frequency at vmid less its mode's multiple of fref, MHz
  function automatic real held_offset_mhz(input logic mode_b);
    return 1000.0 * dut.model_params.f_code0_ghz
           + dut.model_params.band_lsb_mhz * (mode_b ? dut.u_ctrl.u_sequencer.band_b : dut.u_ctrl.u_sequencer.band_a)
           - (mode_b ? 31.0 : 32.0) * dut.model_params.fref_mhz;
  endfunction

  function automatic string exit_name(input int kind, input logic to_b);
    case (kind)
      0:       return "standby exit";
      1:       return "long standby exit";
      default: return to_b ? "standby exit into 6.2 GHz" : "standby exit into 6.4 GHz";
    endcase
  endfunction

  // Standby and exit at start phase k of RELOCK_PHASES: step k moves the
  // reference by k / RELOCK_PHASES of a reference period and of a 6.4 GHz
  // cycle while the blocks stand by, so the start spreads over the period and
  // over the sampled phase (phase_rad, of the 6.4 GHz cycle). The standby is
  // entered in mode from_b and left in mode to_b: kind 0 a short standby in
  // the same mode (the filter held), 1 a long one in the same mode (preset),
  // 2 a short one left into the other mode (preset).
  task automatic standby_relock(input int k, input logic from_b, input logic to_b, input int kind);
    phase_rad = 2.0 * 3.14159265358979 * (k % RELOCK_PHASES) / RELOCK_PHASES;
    #(LOCKED_NS);
    apb_write(4'h0, {7'b0000111, from_b});
    wait (!dut.en);
    ref_shift_ns = (k % RELOCK_PHASES) * (1000.0 / dut.model_params.fref_mhz) * (1.0 + 1.0 / 32.0)
                   / RELOCK_PHASES;
    #(kind == 1 ? LONG_NS : SHORT_NS);
    // +standby_droop_mv=MV: the held filter lowered as leakage would over a longer standby
    if ($value$plusargs("standby_droop_mv=%f", droop_mv)) begin
      dut.u_lpf.vctrl = dut.u_lpf.vctrl - 1.0e-3 * droop_mv;
      dut.u_lpf.v_c1  = dut.u_lpf.v_c1 - 1.0e-3 * droop_mv;
    end
    worst_before = worst_standby_us;
    relock({7'b0000110, to_b}, exit_name(kind, to_b), "relock_standby", phase_rad, standby_us, worst_standby_us,
           worst_standby_phase);
    if (standby_us > worst_before) begin
      worst_standby_exit   = kind;
      worst_standby_offset = held_offset_mhz(to_b);
    end
    if (standby_us > worst_exit_us[kind]) worst_exit_us[kind] = standby_us;
  endtask

  // The exits at one placing of the bank, from RELOCK_PHASES start phases of
  // the reference: in mode A the held exit and the long one, then into mode B
  // and back into A. On the bank as measured, both mode changes follow at the
  // last exit's phase. The last step is 0, so the reference ends where it began.
  task automatic relocks();
    for (int k = 1; k <= RELOCK_PHASES; k++) begin
      standby_relock(k, 1'b0, 1'b0, 0);
      standby_relock(k, 1'b0, 1'b0, 1);
      standby_relock(k, 1'b0, 1'b1, 2);
      standby_relock(k, 1'b1, 1'b0, 2);
      if (!placed) begin
        #(LOCKED_NS);
        relock(8'h0d, "change to 6.2 GHz", "relock_mode", phase_rad, mode_ab_us, worst_mode_us, worst_mode_phase);
        #(LOCKED_NS);
        relock(8'h0c, "change to 6.4 GHz", "relock_mode", phase_rad, mode_ba_us, worst_mode_us, worst_mode_phase);
      end
    end
  endtask

  task automatic report_codes();
    $display("model: mode A holds band %0d, %0.3f MHz from 32 fref at vmid; mode B band %0d, %0.3f MHz from 31 fref",
             dut.u_ctrl.u_sequencer.band_a, held_offset_mhz(1'b0), dut.u_ctrl.u_sequencer.band_b,
             held_offset_mhz(1'b1));
  endtask

  // reset and a new cold start, as the bank is moved
  task automatic cold_start_again();
    rst_n = 1'b0;
    #100.0;
    rst_n = 1'b1;
    wait_lock("reset release", us_spare);
  endtask

  initial begin
    if (!$value$plusargs("defaults=%s", defaults_path)) defaults_path = "";
    if (!$value$plusargs("params=%s", params_path)) params_path = "";
    dut.model_params.load(defaults_path, params_path);
    rst_n = 1'b0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model: cannot write %s", trace_path);
    end

    // cold start: mode A, both modes calibrated and searched
    #100.0;
    rst_n = 1'b1;
    wait_lock("reset release", cold_us);
    report_codes();

    // +lock_offset_mhz=F: the bank moved so that the searched mode A code's
    // frequency at vmid lies F (signed) from 32 fref, and a cold start that
    // searches it anew; then only the standby exits run
    placed = $value$plusargs("lock_offset_mhz=%f", offset_mhz);
    if (placed && ($test$plusargs("step=") || $test$plusargs("settlefile=")))
      $fatal(1, "model: +lock_offset_mhz runs the standby exits alone, without +step or +settlefile");
    if (placed) begin
      f_held_mhz = 1000.0 * dut.model_params.f_code0_ghz + dut.model_params.band_lsb_mhz * dut.u_ctrl.u_sequencer.band_a;
      dut.model_params.set("f_code0_ghz", dut.model_params.f_code0_ghz
                           + 1.0e-3 * (32.0 * dut.model_params.fref_mhz + offset_mhz - f_held_mhz));
      cold_start_again();
      report_codes();
    end

    // +no_relocks: straight to the phase step or settling start
    if (!$test$plusargs("no_relocks")) relocks();

    // phase step in lock; +step_dv=V also displaces C1 and C2 by V at the
    // first shifted edge, so that the step can start from a transistor run's state
    if ($value$plusargs("step=%f", step_rad)) begin
      if (!$value$plusargs("stepfile=%s", step_path)) $fatal(1, "model: +step needs +stepfile=FILE");
      if (!$value$plusargs("step_dv=%f", step_dv)) step_dv = 0.0;
      if (!$value$plusargs("step_df=%f", step_df)) step_df = 0.0;
      step_file = $fopen(step_path, "w");
      if (step_file == 0) $fatal(1, "model: cannot write %s", step_path);
      // the reference advances by step_rad of VCO phase from its next edge
      #2000.0;
      @(posedge dut.ref200);
      t_start      = $realtime;
      ref_shift_ns = -step_rad / (2.0 * 3.14159265358979 * dut.freq_ghz);
      fork
        begin
          // the first shifted edge comes a reference period and the shift after t_start
          #(1000.0 / dut.model_params.fref_mhz + ref_shift_ns);
          dut.u_lpf.vctrl = dut.u_lpf.vctrl + step_dv;
          dut.u_lpf.v_c1  = dut.u_lpf.v_c1 + step_dv;
          // +step_df=MHz: the oscillator off by that much from the step on
          kick_mhz        = step_df;
        end
      join_none
      repeat (600) begin
        @(posedge dut.ref200);
        #0.1;
        $fdisplay(step_file, "%0.3f %0.6f", $realtime - t_start, dut.error_rad);
      end
      $fclose(step_file);
      kick_mhz = 0.0;
    end

    // Settling start (+settlefile=FILE): the logic leaves preset in mode A
    // with the given band and tail codes, vctrl and C1, the phase error
    // displaced by settle_phase (rad, VCO ahead positive) from where the
    // model holds, and the oscillator settle_error_mhz from 32 fref; the
    // error is written once a period from the first reference edge on.
    if ($value$plusargs("settlefile=%s", settle_path)) begin
      if (!($value$plusargs("settle_band=%d", settle_band) && $value$plusargs("settle_tail=%d", settle_tail)
            && $value$plusargs("settle_phase=%f", settle_phase)
            && $value$plusargs("settle_error_mhz=%f", settle_error_mhz)
            && $value$plusargs("settle_rot=%d", settle_rot)))
        $fatal(1, "model: +settlefile needs +settle_band, _tail, _rot, _phase and _error_mhz");
      // vctrl and C1 default to where the preset leaves them
      if (!$value$plusargs("settle_vctrl=%f", settle_vctrl)) settle_vctrl = -1.0;
      if (!$value$plusargs("settle_c1=%f", settle_c1)) settle_c1 = -1.0;
      if (!$value$plusargs("settle_periods=%d", settle_periods)) settle_periods = 600;
      settle_file = $fopen(settle_path, "w");
      if (settle_file == 0) $fatal(1, "model: cannot write %s", settle_path);

      // where the model holds in lock
      #2000.0;
      if (!lock) $fatal(1, "model: not in lock before the settling start");
      lock_error = 0.0;
      repeat (20) begin
        @(posedge dut.ref200);
        #0.1;
        lock_error = lock_error + dut.error_rad / 20.0;
      end

      // mode B, mode A's codes replaced, and a change back to mode A,
      // which presets and releases with the helper's first pulse
      fork
        apb_write(4'h0, 8'h0d);
        wait_lock("change to 6.2 GHz before the settling start", us_spare);
      join
      dut.u_ctrl.u_sequencer.band_a = 6'(settle_band);
      dut.u_ctrl.u_sequencer.tail_a = 5'(settle_tail);
      dut.u_ctrl.u_sequencer.rot_a  = 7'(settle_rot);
      apb_write(4'h0, 8'h0c);

      // from the band's change on, the oscillator at the run's start error at
      // vmid, so that through the preset the quadrants turn as on transistors
      wait (dut.band == 6'(settle_band));
      kick_mhz = settle_error_mhz - (1000.0 * dut.model_params.f_code0_ghz
                                     + dut.model_params.band_lsb_mhz * settle_band - 32.0 * dut.model_params.fref_mhz);

      // at preset's release: vctrl, C1 and the frequency error
      @(negedge dut.preset);
      t_start         = $realtime;
      if (settle_vctrl >= 0.0) dut.u_lpf.vctrl = settle_vctrl;
      if (settle_c1 >= 0.0) dut.u_lpf.v_c1 = settle_c1;
      #0.12;
      settle_kick = settle_error_mhz - (1000.0 * dut.freq_ghz - kick_mhz - 32.0 * dut.model_params.fref_mhz);
      kick_mhz    = settle_kick;

      // the phase, placed just before the next reference edge: the nearest
      // cycle count that gives the wanted error there
      edge_time = dut.u_refbuf.next_rise;
      while (edge_time < $realtime + 0.2) edge_time = edge_time + 1000.0 / dut.model_params.fref_mhz;
      #(edge_time - $realtime - 0.01);
      cycles_then   = dut.u_vco.phase + dut.freq_ghz * (edge_time - dut.u_vco.t_update);
      cycles_wanted = (lock_error + settle_phase + dut.model_params.sampler_offset_rad) / (2.0 * PI);
      cycles_wanted = $floor(cycles_then) + cycles_wanted - $floor(cycles_wanted);
      if (cycles_wanted - cycles_then > 0.5) cycles_wanted = cycles_wanted - 1.0;
      if (cycles_wanted - cycles_then < -0.5) cycles_wanted = cycles_wanted + 1.0;
      dut.u_vco.phase = dut.u_vco.phase + (cycles_wanted - cycles_then);
      $display("model: settling start, band %0d, tail %0d, kick %0.3f MHz, lock error %0.4f rad",
               settle_band, settle_tail, settle_kick, lock_error);

      repeat (settle_periods) begin
        @(posedge dut.ref200);
        #0.1;
        $fdisplay(settle_file, "%0.3f %0.6f", $realtime - t_start, dut.error_rad);
      end
      $fclose(settle_file);
      kick_mhz = 0.0;
    end

    #1000.0;
    if (trace_file != 0) $fclose(trace_file);
    $display("cold_lock_us = %0.3f", cold_us);
    $display("relock_standby_us = %0.3f", worst_standby_us);
    $display("relock_standby_phase_rad = %0.4f", worst_standby_phase);
    $display("relock_standby_offset_mhz = %0.3f", worst_standby_offset);
    $display("relock_standby_exit = %0d", worst_standby_exit);
    $display("relock_standby_held_us = %0.3f", worst_exit_us[0]);
    $display("relock_standby_long_us = %0.3f", worst_exit_us[1]);
    $display("relock_standby_other_us = %0.3f", worst_exit_us[2]);
    $display("relock_mode_us = %0.3f", worst_mode_us);
    $display("relock_mode_phase_rad = %0.4f", worst_mode_phase);
    $display("assert_failures = %0d", dut.u_checks.failures);
    if (dut.u_checks.failures != 0) $fatal(1, "model: %0d assertions failed", dut.u_checks.failures);
    $finish;
  end

endmodule
