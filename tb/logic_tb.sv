// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the logic around the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  localparam real PI = 3.14159265358979;
  localparam real PCLK_HALF_NS = 10.0;

  // register map
  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, BAND_A = 4'h3, BAND_B = 4'h5;
  localparam logic [7:0] RUN_A = 8'h0c, RUN_B = 8'h0d, STANDBY_A = 8'h0e;
  localparam int STATUS_LOCK = 0, STATUS_LOL = 1, STATUS_CAL_FAIL = 2, STATUS_BAND_FAIL = 3,
                 STATUS_REF_LOST = 4;

  logic       rst_n, pclk = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0, prdata;
  logic       pready, lock, lol;
  logic       ref_run = 1'b1;
  real        ref_shift_ns = 0.0, temp_offset_c = 0.0, kick_mhz = 0.0;
  real        iq_delay_ns = 0.0, iq_dither_ps = 0.0;

  string defaults_path, params_path, case_name;
  int    failures = 0, cases = 0, case_errors, assert_base;
  int    sign_changes = 0;
  real   t_mark, read_time;
  real   dropout_ns [4] = '{20.0, 60.0, 150.0, 400.0};

  pesspll_model dut (.*);

  // a long standby in 5 us of this bench's 50 MHz pclk, not in the product's 200 us
  defparam dut.u_ctrl.HOLD_PCLK = 250;

  always #(PCLK_HALF_NS) pclk = ~pclk;

  always @(dut.sgn_i or dut.sgn_q) sign_changes++;

  // ---- register port ----
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    #1.0;
    if (pready !== 1'b1) error("pready not high");
    data      = prdata;
    read_time = $realtime;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // ---- case bookkeeping ----
  task automatic error(input string what);
    case_errors++;
    $display("  %s: %s (at %0.1f ns)", case_name, what, $realtime);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) error(what);
  endtask

  task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
    $fdisplay(32'h8000_0002, "logic bench: case %s at %0.1f us", name, $realtime / 1000.0);
    dut.model_params.load(defaults_path, params_path);
    ref_run       = 1'b1;
    ref_shift_ns  = 0.0;
    temp_offset_c = 0.0;
    kick_mhz      = 0.0;
    iq_delay_ns   = 0.0;
    iq_dither_ps  = 0.0;
    rst_n         = 1'b0;
    #200.0;
    #(100.0 - ($realtime - 100.0 * $floor($realtime / 100.0)));   // same clock phases every case
    assert_base   = dut.u_checks.failures;
  endtask

  task automatic end_case(input string details);
    int new_asserts;
    new_asserts = dut.u_checks.failures - assert_base;
    if (new_asserts != 0) error($sformatf("%0d model assertions failed", new_asserts));
    cases++;
    if (case_errors != 0) failures++;
    $display("case %-24s %s  %s", case_name, case_errors == 0 ? "PASS" : "FAIL", details);
  endtask

  // time to lock in us, or -1 after timeout_us
  task automatic wait_lock(input real timeout_us, output real us);
    real t0;
    t0 = $realtime;
    us = -1.0;
    fork : waiting
      begin
        wait (lock === 1'b1);
        us = ($realtime - t0) / 1000.0;
        disable waiting;
      end
      begin
        #(timeout_us * 1000.0);
        disable waiting;
      end
    join
  endtask

  // request to the next rising lock, in us, or -1 after timeout_us
  task automatic wait_relock(input real timeout_us, output real us);
    real t0;
    t0 = $realtime;
    us = -1.0;
    fork : waiting
      begin
        wait (lock !== 1'b1);
        wait (lock === 1'b1);
        us = ($realtime - t0) / 1000.0;
        disable waiting;
      end
      begin
        #(timeout_us * 1000.0);
        disable waiting;
      end
    join
  endtask

  task automatic cold_start(input bit mode_b, output real us);
    rst_n = 1'b1;
    if (mode_b) apb_write(CTRL, RUN_B);
    wait_lock(20.0, us);
  endtask

  function automatic real target_ghz(input bit mode_b);
    return (mode_b ? 31.0 : 32.0) * dut.model_params.fref_mhz / 1000.0;
  endfunction

  // within 0.5 MHz: the right harmonic, pulled in
  function automatic bit on_frequency(input bit mode_b);
    return (dut.freq_ghz - target_ghz(mode_b)) < 0.5e-3 && (dut.freq_ghz - target_ghz(mode_b)) > -0.5e-3;
  endfunction

  // VCO phase against the locked harmonic, in cycles
  function automatic real phase_offset(input bit mode_b);
    return dut.phase + dut.freq_ghz * ($realtime - dut.t_update) - target_ghz(mode_b) * $realtime;
  endfunction

  // saw_preset rises with any preset while watching, and bias_pulse_band
  // takes the band of a helper pulse that begins in the bias wait (-1: none)
  bit watching = 1'b0, saw_preset;
  int bias_pulse_band;
  always @(posedge dut.preset) if (watching) saw_preset = 1'b1;
  always @(posedge (dut.up || dut.dn))
    if (watching) begin
      #0.1;
      if (dut.u_ctrl.u_sequencer.state_code == 4'd0 && !dut.preset) bias_pulse_band = dut.band;
    end

  task automatic watch_preset;
    saw_preset      = 1'b0;
    bias_pulse_band = -1;
    watching        = 1'b1;
  endtask

  // a preset exit gives the helper's first pulse within the bias wait, on the
  // exit mode's band, where the search left that mode a rotation at vmid
  task automatic check_bias_pulse(input bit mode_b);
    logic signed [6:0] rot;
    rot = mode_b ? dut.u_ctrl.u_sequencer.rot_b : dut.u_ctrl.u_sequencer.rot_a;
    if (rot != 0)
      check(bias_pulse_band == (mode_b ? dut.u_ctrl.u_sequencer.band_b : dut.u_ctrl.u_sequencer.band_a),
            $sformatf("first pulse in the bias wait on band %0d (-1: none), rotation %0d at vmid",
                      bias_pulse_band, rot));
  endtask

  // ---- cases ----
  task automatic case_cold(input bit mode_b);
    real us;
    logic [7:0] status;
    begin_case(mode_b ? "cold_start_b" : "cold_start_a");
    cold_start(mode_b, us);
    check(us > 0.0, "no lock");
    #20.0;
    check(on_frequency(mode_b), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    check(dut.park === 1'b0, "output still parked after lock");
    apb_read(STATUS, status);
    check(status[STATUS_LOCK] && !status[STATUS_LOL] && status[6:5] == 2'b11,
          $sformatf("status %b: lock, no lol, both modes valid expected", status));
    end_case($sformatf("lock after %0.2f us", us));
  endtask

  task automatic case_no_band;
    real us;
    logic [7:0] status;
    begin_case("band_not_found");
    dut.model_params.set("f_code0_ghz", 6.30);     // the whole bank below 6.4 GHz
    cold_start(0, us);
    check(us < 0.0, "locked without a band");
    apb_read(STATUS, status);
    check(status[STATUS_BAND_FAIL] && !status[STATUS_CAL_FAIL], $sformatf("status %b: band failure expected", status));
    check(dut.park && !dut.en_pump && dut.preset && dut.tail == 5'd8, "codes not parked");
    end_case("");
  endtask

  task automatic case_cal_fail;
    real us;
    logic [7:0] status;
    begin_case("calibration_fails");
    dut.model_params.set("amp_code0_v", 0.05);      // 0.122 V at the top code, below lvl
    dut.model_params.set("amp_v_per_code", 0.003);
    cold_start(0, us);
    check(us < 0.0, "locked without amplitude");
    apb_read(STATUS, status);
    check(status[STATUS_CAL_FAIL], $sformatf("status %b: calibration failure expected", status));
    check(dut.park && !dut.en_pump && dut.tail == 5'd8, "codes not parked");
    end_case("");
  endtask

  // cold lock in mode A, a standby of standby_ns with the filter lowered by
  // droop_v, an exit written as exit_control; us to lock, and whether a
  // preset rose on the way
  task automatic standby_exit(input real standby_ns, input real droop_v, input logic [7:0] exit_control,
                              output real us);
    logic [5:0] band;
    logic [4:0] tail;
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    band = dut.band;
    tail = dut.tail;
    apb_write(CTRL, STANDBY_A);
    #(standby_ns);
    check(!dut.en && !lock && dut.park, "not in standby");
    check(dut.band == band && dut.tail == tail, "codes not held in standby");
    dut.u_lpf.vctrl = dut.u_lpf.vctrl - droop_v;
    dut.u_lpf.v_c1  = dut.u_lpf.v_c1 - droop_v;
    watch_preset();
    fork
      apb_write(CTRL, exit_control);
      wait_lock(5.0, us);
    join
    watching = 1'b0;
    check(us > 0.0, "no lock after the exit");
    #20.0;
    check(on_frequency(exit_control[0]), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
  endtask

  task automatic case_standby;
    real us;
    begin_case("standby_and_exit");
    standby_exit(1000.0, 0.0, RUN_A, us);
    check(!saw_preset, "the exit preset the filter that held the lock point");
    end_case($sformatf("relock after %0.2f us", us));
  endtask

  // leakage moved the held filter 0.2 V: the first block presets
  task automatic case_standby_stale_filter;
    real us;
    begin_case("standby_exit_stale_filter");
    standby_exit(1000.0, 0.2, RUN_A, us);
    check(saw_preset, "no preset of a filter 0.2 V from its lock point");
    end_case($sformatf("relock after %0.2f us", us));
  endtask

  // a standby longer than HOLD_PCLK: the exit presets the filter
  task automatic case_standby_long;
    real us;
    begin_case("standby_long_exit");
    standby_exit(6000.0, 0.0, RUN_A, us);
    check(saw_preset, "no preset after a standby longer than the filter holds");
    check_bias_pulse(0);
    end_case($sformatf("relock after %0.2f us", us));
  endtask

  // left into the other mode: its codes need the preset
  task automatic case_standby_other_mode;
    real us;
    begin_case("standby_exit_other_mode");
    standby_exit(1000.0, 0.0, RUN_B, us);
    check(saw_preset, "no preset for the other mode's codes");
    check_bias_pulse(1);
    end_case($sformatf("lock after %0.2f us", us));
  endtask

  task automatic case_mode(input bit to_b);
    real us;
    begin_case(to_b ? "mode_a_to_b" : "mode_b_to_a");
    cold_start(!to_b, us);
    check(us > 0.0, "no cold lock");
    #1000.0;
    fork
      apb_write(CTRL, to_b ? RUN_B : RUN_A);
      wait_relock(5.0, us);
    join
    check(us > 0.0, "no relock in the other mode");
    #20.0;
    check(on_frequency(to_b), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    end_case($sformatf("relock after %0.2f us", us));
  endtask

  task automatic case_reference_lost;
    real us, vctrl;
    logic [7:0] status;
    begin_case("reference_lost");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    #1000.0;
    vctrl   = dut.vctrl;
    ref_run = 1'b0;
    #1500.0;
    check(!lock && dut.park && lol, "lock, park and lol not acted on");
    check(dut.vctrl - vctrl < 0.01 && vctrl - dut.vctrl < 0.01, "vctrl did not hold");
    apb_read(STATUS, status);
    check(status[STATUS_REF_LOST] && !status[STATUS_LOCK], $sformatf("status %b: reference loss expected", status));
    ref_shift_ns = 1.3;
    ref_run      = 1'b1;
    wait_lock(5.0, us);
    check(us > 0.0, "no relock after the reference returned");
    #20.0;
    check(on_frequency(0), "relocked off frequency");
    apb_read(STATUS, status);
    check(status[STATUS_LOL], "lol not sticky");
    #200.0;
    apb_read(STATUS, status);
    check(!status[STATUS_LOL], "lol not cleared by the read");
    end_case($sformatf("relock after %0.2f us", us));
  endtask

  // a reference at 1.5 times its frequency: too many edges for the watchdog
  task automatic case_reference_fast;
    real us;
    logic [7:0] status;
    begin_case("reference_too_fast");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    #1000.0;
    dut.model_params.set("fref_mhz", 300.0);
    #1500.0;
    check(!lock && dut.park && lol, "lock, park and lol not acted on");
    apb_read(STATUS, status);
    check(status[STATUS_REF_LOST], $sformatf("status %b: reference loss expected", status));
    // the wrong count may clear the mode's codes first: then it is searched again
    dut.model_params.set("fref_mhz", 200.0);
    wait_lock(20.0, us);
    check(us > 0.0, "no relock at the right frequency");
    #20.0;
    check(on_frequency(0), "relocked off frequency");
    end_case($sformatf("relock after %0.2f us", us));
  endtask

  task automatic case_dropout_first_search;
    real us;
    begin_case("dropout_in_first_search");
    rst_n = 1'b1;
    #2500.0;
    check(dut.u_ctrl.u_sequencer.state == 2 || dut.u_ctrl.u_sequencer.state == 3, "not searching at the dropout");
    ref_run = 1'b0;
    #2000.0;
    ref_shift_ns = 2.1;
    ref_run      = 1'b1;
    wait_lock(25.0, us);
    check(us > 0.0, "no lock after the dropout");
    #20.0;
    check(on_frequency(0), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    check(dut.u_ctrl.valid == 2'b11, "a mode not valid after start-up");
    end_case("");
  endtask

  // The reference stopped inside the window of mode A's trial at band 48. At
  // 150 ns the watchdog sees 11 or 12 of its 16 edges and stays quiet, while
  // the window counts about 15 extra cnt cycles. retry_expected is 1 or 0
  // when the search must or must not run again, -1 when either will do.
  task automatic case_dropout_second_search(input string name, input real offset_ns, input real length_ns,
                                            input bit unflagged, input int retry_expected);
    real us;
    logic [7:0] status;
    bit retried = 0;
    begin_case(name);
    if (unflagged) begin
      // detectors silenced: the search fails, and its one retry must find the band
      force dut.u_ctrl.u_sequencer.window_disturbed = 1'b0;
      force dut.u_ctrl.u_sequencer.ref_disturbed    = 1'b0;
    end
    rst_n = 1'b1;
    fork : searching
      begin
        wait (dut.u_ctrl.valid[1] === 1'b1 && dut.u_ctrl.u_sequencer.state == 3 && dut.band == 6'd48);
        disable searching;
      end
      begin
        #15000.0;
        error("no trial at band 48 in mode A's search");
        disable searching;
      end
    join
    #(offset_ns);
    ref_run = 1'b0;
    #(length_ns);
    ref_run = 1'b1;
    fork : relocking
      wait_lock(20.0, us);
      forever @(posedge dut.u_ctrl.u_sequencer.search_retried) retried = 1;
    join_any
    disable relocking;
    release dut.u_ctrl.u_sequencer.window_disturbed;
    release dut.u_ctrl.u_sequencer.ref_disturbed;
    check(us > 0.0, "no lock after the dropout");
    if (retry_expected >= 0)
      check(retried == retry_expected, retried ? "the search retried" : "the search not retried");
    #20.0;
    check(on_frequency(0), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    apb_read(STATUS, status);
    check(status[6:5] == 2'b11 && !status[STATUS_BAND_FAIL] && !status[STATUS_CAL_FAIL] && !status[STATUS_REF_LOST],
          $sformatf("status %b: both modes valid, no failure expected", status));
    if (retried) end_case($sformatf("lock %0.2f us after the dropout, search retried", us));
    else         end_case($sformatf("lock %0.2f us after the dropout", us));
  endtask

  task automatic case_standby_first_search;
    real us;
    begin_case("standby_in_first_search");
    rst_n = 1'b1;
    #2500.0;
    check(dut.u_ctrl.u_sequencer.state == 2 || dut.u_ctrl.u_sequencer.state == 3, "not searching at the request");
    apb_write(CTRL, STANDBY_A);
    #1000.0;
    check(!dut.en, "standby not entered");
    check(dut.u_ctrl.valid == 2'b00, "a half-searched mode marked valid");
    fork
      apb_write(CTRL, RUN_A);
      wait_lock(25.0, us);
    join
    check(us > 0.0, "no lock after standby");
    #20.0;
    check(on_frequency(0), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    check(dut.u_ctrl.valid == 2'b11, "a mode not valid after start-up");
    end_case("");
  endtask

  // target between two codes: the search must end on the nearer
  task automatic case_bracket(input string name, input real target_code, input int expected);
    real us;
    logic [7:0] band;
    begin_case(name);
    dut.model_params.set("f_code0_ghz", 6.4 - target_code * dut.model_params.band_lsb_mhz / 1000.0);
    cold_start(0, us);
    check(us > 0.0, "no lock");
    apb_read(BAND_A, band);
    check(band == expected, $sformatf("band %0d, %0d expected", band, expected));
    end_case($sformatf("target code %0.1f, band %0d", target_code, band));
  endtask

  task automatic case_phase_sweep;
    real us;
    logic [7:0] status;
    begin_case("sampling_phase_sweep");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    apb_read(STATUS, status);
    sign_changes = 0;
    repeat (130) begin
      #80.0;
      iq_delay_ns = iq_delay_ns + 0.0025;   // past one 312.5 ps period
      if (!lock || lol) break;
    end
    #80.0;
    check(lock && !lol, "lock lost or lol set while the sampling phase moved");
    check(sign_changes >= 4, $sformatf("only %0d sign changes: the sweep did not turn the quadrants", sign_changes));
    end_case($sformatf("swept %0.1f ps, %0d sign changes", 1000.0 * iq_delay_ns, sign_changes));
  endtask

  task automatic case_slip;
    real us, phase_before, phase_after;
    logic [7:0] status;
    begin_case("cycle_slip");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    #1000.0;
    apb_read(STATUS, status);
    check(!status[STATUS_LOL], "lol set before the slip");
    phase_before = phase_offset(0);
    kick_mhz = 20.0;                      // one cycle of extra phase
    #50.0;
    kick_mhz = 0.0;
    #3000.0;
    phase_after = phase_offset(0);
    check(phase_after - phase_before > 0.9 && phase_after - phase_before < 1.1,
          $sformatf("slip of %0.2f cycles, one expected", phase_after - phase_before));
    apb_read(STATUS, status);
    check(status[STATUS_LOL], "lol not set by a slip");
    end_case($sformatf("slipped %0.2f cycles", phase_after - phase_before));
  endtask

  // A slip kicked at the start of a 32-cycle block is judged at the block's
  // end, so lol rises a fixed time after the kick
  task automatic kick_slip(output real kick_time, output real lol_time);
    @(posedge dut.u_ctrl.block_done);
    kick_time = $realtime;
    lol_time  = -1.0;
    kick_mhz  = 20.0;                     // one cycle of extra phase
    #50.0;
    kick_mhz  = 0.0;
    fork : slipping
      begin
        wait (lock !== 1'b1);
        lol_time = $realtime;
        disable slipping;
      end
      begin
        #1000.0;
        disable slipping;
      end
    join
  endtask

  // One STATUS read swept from before to after a slip's lol rises, with lol
  // already set by an earlier slip and with lol clear. The slip is lost when
  // a later read finds lol clear and the swept read did not return it after
  // it rose.
  task automatic case_read_around_slip;
    real        us, kick_time, lol_time, kick_to_lol, offset, target, swept_time;
    logic [7:0] status, swept, later;
    int         early = 0, late = 0, timings = 0;
    begin_case("status_read_around_slip");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    #1000.0;
    apb_read(STATUS, status);

    kick_slip(kick_time, lol_time);
    kick_to_lol = lol_time - kick_time;
    check(lock !== 1'b1 && lol_time > kick_time, "lock not dropped by the first slip");
    wait_lock(5.0, us);
    check(us > 0.0, "no relock after the first slip");
    #300.0;
    apb_read(STATUS, status);
    check(status[STATUS_LOL], "lol not set by the first slip");

    for (int k = 0; k < 12 && case_errors == 0; k++) begin
      offset = -75.0 + 15.0 * k;
      if (k % 2 == 1) begin
        // an unread lol from an earlier slip
        kick_slip(kick_time, lol_time);
        wait_lock(5.0, us);
        check(us > 0.0, "no relock after a slip");
        #300.0;
      end else begin
        apb_read(STATUS, status);
        apb_read(STATUS, status);
        check(!status[STATUS_LOL], "lol not cleared by a read that returned it");
      end

      fork
        kick_slip(kick_time, lol_time);
        begin
          @(posedge dut.u_ctrl.block_done);
          // apb_read takes its data 1 ns after the second pclk edge from its start
          target = $realtime + kick_to_lol + offset - 4.0 * PCLK_HALF_NS - 1.0;
          if (target > $realtime) #(target - $realtime);
          apb_read(STATUS, swept);
        end
      join
      swept_time = read_time;
      check(lol_time > kick_time, "lock not dropped by a slip");
      wait_lock(5.0, us);
      check(us > 0.0, "no relock after a slip");
      #300.0;
      apb_read(STATUS, later);

      if (k % 2 == 1) check(swept[STATUS_LOL], "lol of the earlier slip lost before the swept read");
      if (!later[STATUS_LOL] && !(swept[STATUS_LOL] && swept_time > lol_time))
        error($sformatf("slip lost: read %0.1f ns from lol returned %b, the next read %b",
                        swept_time - lol_time, swept[STATUS_LOL], later[STATUS_LOL]));
      if (swept_time < lol_time) early++;
      else                       late++;
      timings++;
    end
    check(early >= 3 && late >= 3, $sformatf("%0d reads before lol rose and %0d after", early, late));
    end_case($sformatf("%0d reads, %0d before lol rose, %0d after", timings, early, late));
  endtask

  task automatic case_temperature;
    real us;
    logic [7:0] status;
    begin_case("warm_minus40_to_105");
    dut.model_params.set("temp_c", -40.0);
    cold_start(0, us);
    check(us > 0.0, "no cold lock at -40 C");
    apb_read(STATUS, status);
    repeat (145) begin
      #200.0;
      temp_offset_c = temp_offset_c + 1.0;
      if (!lock || lol) break;
    end
    check(lock && !lol, $sformatf("lock lost at %0.0f C", -40.0 + temp_offset_c));
    end_case($sformatf("vctrl %0.3f V at 105 C", dut.vctrl));
  endtask

  task automatic case_chatter;
    real us, angle, to_edge;
    logic [7:0] status;
    begin_case("chattering_signs");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    #1000.0;
    apb_read(STATUS, status);
    // move the sampling instant onto a quadrant edge, then dither it
    @(posedge dut.clk100);
    angle   = PI * (dut.phase + dut.freq_ghz * ($realtime - dut.t_update));
    to_edge = (PI / 2.0) * $ceil(angle / (PI / 2.0)) - angle;
    iq_delay_ns  = to_edge / (PI * dut.freq_ghz);
    iq_dither_ps = 5.0;
    sign_changes = 0;
    #10000.0;
    check(lock && !lol, "lock lost or lol set by chattering signs");
    check(sign_changes >= 100, $sformatf("only %0d sign changes: no chatter", sign_changes));
    end_case($sformatf("%0d sign changes in 10 us", sign_changes));
  endtask

  // The architecture's first cut: a 14 MHz bank step, a flat Kvco of 70 MHz/V,
  // R1 15 kOhm and C1 30 pF, whose slow pole makes the loop settle slowly.
  task automatic use_first_cut;
    dut.model_params.set("vmid_v", 0.60);
    dut.model_params.set("f_code0_ghz", 6.741);
    dut.model_params.set("band_lsb_mhz", -14.0);
    dut.model_params.set("kvco_mhz_v", 70.0);
    dut.model_params.set("kvco_curv", 0.0);
    dut.model_params.set("amp_code0_v", 0.06);
    dut.model_params.set("amp_v_per_code", 0.010);
    dut.model_params.set("lvl_v", 0.22);
    dut.model_params.set("sampler_gain_v_rad", 0.50);
    dut.model_params.set("sampler_offset_rad", 0.0);
    dut.model_params.set("gm_us", 18.0);
    dut.model_params.set("pump_window_ns", 2.3);
    dut.model_params.set("pump_sat_ua", 20.0);
    dut.model_params.set("helper_ua", 15.0);
    dut.model_params.set("r1_kohm", 15.0);
    dut.model_params.set("c1_pf", 30.0);
    dut.model_params.set("c2_pf", 0.6);
    dut.model_params.set("preset_ns", 12.0);
    dut.model_params.set("wincmp_ps", 3.0);
  endtask

  task automatic case_first_cut(input bit mode_b);
    real us, relock_us;
    begin_case(mode_b ? "first_cut_b_then_a" : "first_cut_a_then_b");
    use_first_cut();
    cold_start(mode_b, us);
    check(us > 0.0, "no cold lock");
    #20.0;
    check(on_frequency(mode_b), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    #1000.0;
    fork
      apb_write(CTRL, mode_b ? RUN_A : RUN_B);
      wait_relock(5.0, relock_us);
    join
    check(relock_us > 0.0, "no relock in the other mode");
    #20.0;
    check(on_frequency(!mode_b), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    end_case($sformatf("lock after %0.2f us, relock after %0.2f us", us, relock_us));
  endtask

  // The count of a window is the floor or the ceiling of the true count, by
  // where the window falls. This case makes it read away from the target
  // every time: one high for any fast error, one low for any slow error.
  logic [7:0] count_away;
  always @(posedge dut.clk100) begin
    real target_ghz, error_counts;
    int  away;
    target_ghz   = (dut.u_ctrl.u_sequencer.search_mode ? 31.0 : 32.0) * dut.model_params.fref_mhz / 1000.0;
    error_counts = (dut.freq_ghz - target_ghz) / (dut.model_params.fref_mhz / 2000.0);
    away         = error_counts > 0.0 ? $rtoi($ceil(error_counts)) : $rtoi($floor(error_counts));
    count_away   = (dut.u_ctrl.u_sequencer.search_mode ? 8'd62 : 8'd64) + away[7:0];
  end

  task automatic case_counts_one_off;
    real us;
    logic [7:0] band;
    begin_case("search_counts_one_off");
    force dut.u_ctrl.u_sequencer.window_count = count_away;
    cold_start(0, us);
    release dut.u_ctrl.u_sequencer.window_count;
    check(us > 0.0, "no lock");
    #20.0;
    check(on_frequency(0), $sformatf("locked at %0.6f GHz", dut.freq_ghz));
    apb_read(BAND_A, band);
    check(band == 8'd42, $sformatf("band %0d, 42 expected", band));
    end_case($sformatf("band %0d", band));
  endtask

  // every register read back, writes to read-only ones ignored
  task automatic case_registers;
    real us;
    logic [7:0] value;
    begin_case("register_map");
    cold_start(0, us);
    check(us > 0.0, "no cold lock");
    apb_read(CTRL, value);
    check(value == RUN_A, $sformatf("CTRL %h after reset", value));
    apb_write(CTRL, 8'h04);                 // output disabled
    #200.0;
    check(dut.park === 1'b1, "output enable low left the output running");
    apb_read(CTRL, value);
    check(value == 8'h04, $sformatf("CTRL read %h, 04 written", value));
    apb_write(CTRL, RUN_A);
    #200.0;
    check(dut.park === 1'b0 && lock, "output enable high did not unpark");
    apb_read(4'h2, value);
    check(value == 8'd8, $sformatf("STATE %0d while locked, 8 expected", value));
    for (int address = 3; address <= 6; address++) begin
      apb_read(4'(address), value);
      check(value == (address == 3 ? {2'b0, dut.u_ctrl.band_a} : address == 4 ? {3'b0, dut.u_ctrl.tail_a}
                    : address == 5 ? {2'b0, dut.u_ctrl.band_b} : {3'b0, dut.u_ctrl.tail_b}),
            $sformatf("code register %0d read %0d", address, value));
      apb_write(4'(address), 8'hff);
      apb_read(4'(address), value);
      check(value != 8'hff, $sformatf("code register %0d took a write", address));
    end
    for (int address = 7; address <= 15; address++) begin
      apb_read(4'(address), value);
      check(value == 8'h00, $sformatf("unused address %0d read %h", address, value));
    end
    check(lock && !lol, "register accesses disturbed the lock");
    end_case("");
  endtask

  initial begin
    if (!$value$plusargs("defaults=%s", defaults_path)) defaults_path = "";
    if (!$value$plusargs("params=%s", params_path)) params_path = "";
    dut.model_params.load(defaults_path, params_path);
    rst_n = 1'b0;

    // design-time sweep, not part of the bench: dropouts of four lengths at
    // twelve points of the trial at band 48
    if ($test$plusargs("dropout_sweep")) begin
      foreach (dropout_ns[length])
        for (int offset = 5; offset < 720; offset += 60)
          case_dropout_second_search($sformatf("dropout_%0dns_at_%0dns", int'(dropout_ns[length]), offset),
                                     real'(offset), dropout_ns[length], 0, -1);
      $display("failures = %0d", failures);
      $display("cases = %0d", cases);
      $finish;
    end

    case_cold(0);
    case_cold(1);
    case_no_band();
    case_cal_fail();
    case_standby();
    case_standby_other_mode();
    case_standby_stale_filter();
    case_standby_long();
    case_mode(1);
    case_mode(0);
    case_reference_lost();
    case_dropout_first_search();
    case_standby_first_search();
    case_dropout_second_search("dropout_in_second_search", 200.0, 150.0, 0, 0);
    case_dropout_second_search("dropout_unflagged_retried", 200.0, 150.0, 1, 1);
    case_bracket("search_below_code_32", 31.9, 32);
    case_bracket("search_above_code_28", 28.1, 28);
    case_counts_one_off();
    case_phase_sweep();
    case_slip();
    case_read_around_slip();
    case_temperature();
    case_chatter();
    case_registers();
    case_first_cut(0);
    case_first_cut(1);
    case_reference_fast();     // last: it leaves the reference at another phase

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
