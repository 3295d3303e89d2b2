// ----------------------------------------------------------------------------
// pesspll_sequencer.sv  start-up, calibration, band search, helper, lock
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pesspll_sequencer #(
  parameter int TAIL_START   = 8,   // start-up tail code
  parameter int TAIL_MAX     = 24,  // highest code the stress row allows
  parameter int WAIT_START   = 30,  // 0.3 us: the tank settles 0.2 us after en at worst
  parameter int CAL_SETTLE   = 6,   // tail step to a settled cmp
  parameter int BAND_SETTLE  = 4,   // band step to settled counts and signs
  parameter int PRESET_WAIT  = 5,   // four preset time constants
  parameter int PARK_WAIT    = 4,   // obuf retimes park within a divq cycle
  parameter int DISARM_WAIT  = 8,   // watchdog disarmed before en falls
  parameter int REACH        = 24,  // varactor reach, quadrants in 64 cycles
  parameter int STALE        = 8    // first block's rotation that a held filter cannot
                                    // have kept: 12 MHz, 180 mV of vctrl
) (
  input  logic              clk,
  input  logic              rst_n,

  // requests, static and synchronised
  input  logic              mode_req,      // 0: 6.4 GHz, 1: 6.2 GHz
  input  logic              standby_req,
  input  logic              standby_long,  // static at the exit
  input  logic              helper_en,
  input  logic              out_en,
  input  logic              lol_clear,     // pulse
  input  logic        [1:0] lol_clear_count,

  // detectors, synchronised
  input  logic              cmp,
  input  logic              settled,
  input  logic              ref_lost,
  input  logic              ref_disturbed, // pulse

  // measurements
  output logic              restart,
  input  logic signed [1:0] step,
  input  logic              block_done,
  input  logic signed [7:0] block_rot,
  input  logic              window_done,
  input  logic        [7:0] window_count,
  input  logic signed [7:0] window_rot,
  input  logic              window_ambiguous,
  input  logic              window_disturbed,

  // to the analog side
  output logic [5:0]        band,
  output logic [4:0]        tail,
  output logic              preset,
  output logic              up,
  output logic              dn,
  output logic              park,
  output logic              en_pump,
  output logic              lock,
  output logic              lol,
  output logic        [1:0] lol_count,     // Gray, one step a rise of lol
  output logic              standby_ack,
  output logic              watchdog_arm,

  // status
  output logic              mode,
  output logic              cal_fail,
  output logic              band_fail,
  output logic [1:0]        valid,
  output logic [5:0]        band_a,
  output logic [4:0]        tail_a,
  output logic [5:0]        band_b,
  output logic [4:0]        tail_b,
  output logic [3:0]        state_code
);

  typedef enum logic [3:0] {
    BIAS, CAL, SEARCH_SET, SEARCH_MEASURE, SEARCH_END, RECHECK, PRESET,
    ACQUIRE, LOCKED, PARK, DISARM, STANDBY, REFLOST, FAIL
  } state_t;

  typedef enum logic [1:0] {NEXT_STANDBY, NEXT_PRESET, NEXT_CAL} next_t;

  state_t            state;
  next_t             park_next;
  logic [7:0]        wait_count;
  logic              search_mode;
  logic [2:0]        search_bit;
  logic              search_extra;
  logic              search_retried;
  logic              trial_disturbed;
  logic [1:0]        trial_repeats;
  logic [5:0]        search_result;
  logic              have_high, have_low;
  logic [5:0]        high_code, low_code;
  logic [6:0]        high_error, low_error;
  logic              count_ok;
  logic [5:0]        settled_run;
  logic signed [7:0] settled_rot;
  logic signed [7:0] last_rot;
  logic [5:0]        helper_count;
  logic              helper_block;
  logic              capture_block; // the block after the first pulse's, in which the loop captures
  logic [7:0]        helper_width;
  logic signed [6:0] search_rot;    // the found code's rotation at vmid, quadrants a window
  logic signed [6:0] rot_a, rot_b;  // held with each mode's codes
  logic signed [6:0] rot_held;
  logic [7:0]        first_width;
  logic              filter_held;   // the filter holds the lock point of the standby's mode
  logic              held_exit;     // acquiring on the held filter, its first block not yet seen
  logic              keep_filter;   // a standby's exit that may acquire on the held filter

  // measurement decoded
  logic signed [8:0] count_error;
  logic              count_near, count_far;
  logic              fast, fine_valid;
  logic [6:0]        error_size;
  logic signed [8:0] slip_sum;
  logic              other_first;
  logic              count_ok_now;
  logic              pick_high;
  logic [6:0]        picked_error;
  logic              repeat_trial;
  logic [5:0]        band_held;
  logic [4:0]        tail_held;
  logic [1:0]        lol_count_next;

  assign count_error    = $signed({1'b0, window_count}) - (search_mode ? 9'sd62 : 9'sd64);
  assign count_near     = count_error >= -9'sd1 && count_error <= 9'sd1;
  assign count_far      = !count_near;
  assign fast           = count_error > 0 || (count_error == 0 && window_rot >= 0);

  // A count reads one high or low with the window's phase, so a count error
  // of one still lets the rotation measure, if the rotation agrees with it.
  // A rotation against the count is aliased, 100 to 200 MHz away.
  assign fine_valid     = !window_ambiguous
                        && (count_error == 0
                            || (count_error ==  9'sd1 && window_rot >= 0)
                            || (count_error == -9'sd1 && window_rot <= 0));
  assign error_size     = !fine_valid ? 7'd127 : (window_rot < 0 ? 7'(-window_rot) : 7'(window_rot));
  assign slip_sum       = 9'(block_rot) + 9'(last_rot);
  assign other_first    = !valid[~mode];
  assign count_ok_now   = window_done ? count_near : count_ok;
  assign helper_width   = (block_rot < 0 ? 8'(-block_rot) : 8'(block_rot)) << 2;
  // 3.5 cycles a quadrant of a window: a window quadrant is 0.78 MHz, 9.5 mV
  // of C1 at 82 MHz/V, and the helper alone (the pump's transconductor is off
  // while it runs) moves C1 by 2.67 mV a cycle (tt, the loop bench's settling
  // run, schematic with the fitted oscillator); the model's blocks ask 4.2
  assign first_width    = ((rot_held < 0 ? 8'(-rot_held) : 8'(rot_held)) * 8'd7) >> 1;
  assign pick_high      = have_high && (!have_low || high_error <= low_error);
  assign picked_error   = pick_high ? high_error : low_error;
  assign band_held      = mode ? band_b : band_a;
  assign tail_held      = mode ? tail_b : tail_a;
  assign rot_held       = mode ? rot_b : rot_a;
  assign lol_count_next = {lol_count[0], ~lol_count[1]};
  assign keep_filter    = filter_held && mode_req == mode && !standby_long;

  // A trial whose window lost or gained reference edges is measured again,
  // at most three times in a row
  assign repeat_trial   = (window_disturbed || trial_disturbed || ref_disturbed) && trial_repeats != 2'd3;

  // a binary search of search_mode from band 32
  task automatic begin_search;
    search_bit    <= 3'd5;
    search_extra  <= 1'b0;
    search_result <= '0;
    have_high     <= 1'b0;
    have_low      <= 1'b0;
    trial_repeats <= '0;
    band          <= 6'd32;
    wait_count    <= 8'(BAND_SETTLE);
    state         <= SEARCH_SET;
  endtask

  // release into acquisition: pump on, measurements restarted, and the
  // helper's first pulse given by up, dn and its length in cycles, or given
  // already (first_pulse): the blocks until the pulse has ended and the next,
  // in which the loop captures, are never judged
  task automatic acquire(input logic up_first, input logic dn_first, input logic [5:0] length,
                         input logic on_held_filter, input logic first_pulse);
    state        <= ACQUIRE;
    preset       <= 1'b0;
    en_pump      <= 1'b1;
    restart      <= 1'b1;
    count_ok     <= 1'b0;
    settled_run  <= '0;
    settled_rot  <= '0;
    up           <= up_first;
    dn           <= dn_first;
    helper_count <= length;
    helper_block  <= first_pulse;
    capture_block <= up_first || dn_first;
    held_exit     <= on_held_filter;
  endtask

  // search_mode doubles as the lock mode outside the search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= BIAS;
      park_next       <= NEXT_CAL;
      wait_count      <= 8'(WAIT_START);
      mode            <= 1'b0;
      search_mode     <= 1'b0;
      search_bit      <= '0;
      search_extra    <= 1'b0;
      search_retried  <= 1'b0;
      trial_disturbed <= 1'b0;
      trial_repeats   <= '0;
      search_result   <= '0;
      have_high       <= 1'b0;
      have_low        <= 1'b0;
      high_code       <= '0;
      low_code        <= '0;
      high_error      <= '0;
      low_error       <= '0;
      settled_run     <= '0;
      settled_rot     <= '0;
      count_ok        <= 1'b0;
      last_rot        <= '0;
      helper_count    <= '0;
      helper_block    <= 1'b0;
      capture_block   <= 1'b0;
      search_rot      <= '0;
      filter_held     <= 1'b0;
      held_exit       <= 1'b0;
      rot_a           <= '0;
      rot_b           <= '0;
      restart         <= 1'b0;
      band            <= 6'd32;
      tail            <= 5'(TAIL_START);
      preset          <= 1'b1;
      up              <= 1'b0;
      dn              <= 1'b0;
      park            <= 1'b1;
      en_pump         <= 1'b0;
      lock            <= 1'b0;
      lol             <= 1'b0;
      lol_count       <= '0;
      standby_ack     <= 1'b0;
      watchdog_arm    <= 1'b0;
      cal_fail        <= 1'b0;
      band_fail       <= 1'b0;
      valid           <= 2'b00;
      band_a          <= 6'd32;
      band_b          <= 6'd32;
      tail_a          <= 5'(TAIL_START);
      tail_b          <= 5'(TAIL_START);
    end else begin
      restart <= 1'b0;
      // a clear takes only the rise of lol that the read returned
      if (lol_clear && lol_clear_count == lol_count) lol <= 1'b0;
      if (wait_count != 0) wait_count <= wait_count - 8'd1;

      // standby first, then a lost reference
      if (standby_req && !(state == PARK && park_next == NEXT_STANDBY)
          && state != DISARM && state != STANDBY) begin
        state       <= PARK;
        park_next   <= NEXT_STANDBY;
        wait_count  <= 8'(PARK_WAIT);
        park        <= 1'b1;
        lock        <= 1'b0;
        up          <= 1'b0;
        dn          <= 1'b0;
        filter_held <= state == LOCKED;
        held_exit   <= 1'b0;
      end else if (ref_lost && watchdog_arm && state != REFLOST && state != FAIL) begin
        state       <= REFLOST;
        filter_held <= 1'b0;
        held_exit   <= 1'b0;
        if (lock) begin
          lol       <= 1'b1;
          lol_count <= lol_count_next;
        end
        park       <= 1'b1;
        en_pump    <= 1'b0;
        preset     <= 1'b0;
        up         <= 1'b0;
        dn         <= 1'b0;
      end else begin
        case (state)

          // bias and oscillator start-up
          // A standby exit in the mode it was entered from lock keeps the
          // filter where the loop held it, so the loop has only the phase to
          // find: no preset, and no helper pulse sized at vmid.
          // Any other exit with held codes presets vctrl and C1 for
          // PRESET_WAIT cycles and then gives the helper's first pulse within
          // the bias wait, with the transconductor off: the pulse needs the
          // bias and pgate, not the oscillator, so C1 nears the held code's
          // lock point while the tank starts, and the pulse's rest, if any,
          // runs on after the release.
          BIAS: begin
            if (&valid && !filter_held && wait_count == 8'(WAIT_START - PRESET_WAIT)) begin
              preset       <= 1'b0;
              en_pump      <= helper_en && rot_held != 0;
              up           <= helper_en && rot_held < 0;
              dn           <= helper_en && rot_held > 0;
              helper_count <= first_width > 8'd63 ? 6'd63 : 6'(first_width);
            end else if (helper_count != 0) begin
              helper_count <= helper_count - 6'd1;
            end else if (&valid && !filter_held) begin
              up      <= 1'b0;
              dn      <= 1'b0;
              en_pump <= 1'b0;
            end
            if (wait_count == 0) begin
              watchdog_arm <= 1'b1;
              mode         <= mode_req;
              filter_held  <= 1'b0;
              if (&valid && filter_held && mode_req == mode) begin
                search_mode <= mode;
                band        <= band_held;
                tail        <= tail_held;
                acquire(1'b0, 1'b0, '0, 1'b1, 1'b0);
              end else if (&valid && preset) begin
                // a bias wait shorter than the preset's: the first pulse at the release
                state      <= PRESET;
                wait_count <= 8'd0;
              end else if (&valid) begin
                search_mode <= mode;
                acquire(up && helper_count != 0, dn && helper_count != 0,
                        helper_count == 0 ? 6'd0 : helper_count - 6'd1, 1'b0, helper_en && rot_held != 0);
              end else begin
                state      <= CAL;
                band       <= 6'd32;
                tail       <= 5'(TAIL_START);
                wait_count <= 8'(CAL_SETTLE);
                cal_fail   <= 1'b0;
                band_fail  <= 1'b0;
              end
            end
          end

          // tail counts up until the amplitude passes lvl
          CAL: if (wait_count == 0) begin
            if (cmp) begin
              search_mode    <= other_first ? ~mode : mode;
              search_retried <= 1'b0;
              begin_search();
            end else if (tail >= 5'(TAIL_MAX)) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              tail       <= tail + 5'd1;
              wait_count <= 8'(CAL_SETTLE);
            end
          end

          // binary search, one trial code a window
          SEARCH_SET: if (wait_count == 0) begin
            restart         <= 1'b1;
            trial_disturbed <= 1'b0;
            state           <= SEARCH_MEASURE;
          end

          SEARCH_MEASURE: begin
            if (ref_disturbed) trial_disturbed <= 1'b1;
            if (window_done && !restart && repeat_trial) begin
              trial_repeats <= trial_repeats + 2'd1;
              wait_count    <= 8'(BAND_SETTLE);
              state         <= SEARCH_SET;
            end else if (window_done && !restart) begin
              trial_repeats <= '0;
              // a fast VCO needs more bank capacitance, a higher code
              if (fast) begin
                have_high  <= 1'b1;
                high_code  <= band;
                high_error <= error_size;
                if (!search_extra) search_result <= band;
              end else begin
                have_low   <= 1'b1;
                low_code   <= band;
                low_error  <= error_size;
              end

              if (search_extra || search_bit == 0) begin
                // code 0 is never a trial: measure it when no trial ran fast
                if (!search_extra && !fast && !have_high) begin
                  search_extra <= 1'b1;
                  band         <= 6'd0;
                  wait_count   <= 8'(BAND_SETTLE);
                  state        <= SEARCH_SET;
                end else begin
                  state <= SEARCH_END;
                end
              end else begin
                search_bit <= search_bit - 3'd1;
                band       <= (fast ? band : search_result) | (6'd1 << (search_bit - 3'd1));
                wait_count <= 8'(BAND_SETTLE);
                state      <= SEARCH_SET;
              end
            end
          end

          // the nearer of the closest codes found fast and slow
          SEARCH_END: begin
            band       <= pick_high ? high_code : low_code;
            search_rot <= pick_high ? 7'(picked_error) : -(7'(picked_error));
            if (picked_error > 7'(REACH) && !search_retried) begin
              search_retried <= 1'b1;
              begin_search();
            end else if (picked_error > 7'(REACH)) begin
              state     <= FAIL;
              band_fail <= 1'b1;
            end else begin
              state      <= RECHECK;
              wait_count <= 8'(CAL_SETTLE);
            end
          end

          // amplitude at the found code
          RECHECK: if (wait_count == 0) begin
            if (cmp) begin
              if (search_mode) begin
                band_b <= band;
                tail_b <= tail;
                rot_b  <= search_rot;
              end else begin
                band_a <= band;
                tail_a <= tail;
                rot_a  <= search_rot;
              end
              valid[search_mode] <= 1'b1;
              if (search_mode != mode && !valid[mode]) begin
                search_mode    <= mode;
                search_retried <= 1'b0;
                begin_search();
              end else begin
                state      <= PRESET;
                wait_count <= 8'(PRESET_WAIT);
              end
            end else if (tail >= 5'(TAIL_MAX)) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              tail       <= tail + 5'd1;
              wait_count <= 8'(CAL_SETTLE);
            end
          end

          // the selected mode's codes, vctrl and C1 at vmid
          PRESET: begin
            search_mode <= mode;
            band        <= band_held;
            tail        <= tail_held;
            preset      <= 1'b1;
            en_pump     <= 1'b0;
            // The helper's first pulse leaves with the release, sized by
            // the search's own rotation at vmid on this code, a window
            // earlier than any block could ask for it and twice as fine.
            if (wait_count == 0)
              acquire(helper_en && rot_held < 0, helper_en && rot_held > 0,
                      first_width > 8'd63 ? 6'd63 : 6'(first_width), 1'b0, helper_en && rot_held != 0);
          end

          // helper outside its dead zone; lock on a quiet block
          // The helper runs 4 cycles a quadrant of the last block, at most
          // a block: a whole block each time would overshoot the dead zone.
          // Its current also crosses R1, which pulls the oscillator by up to a
          // cycle while it runs, so the block that holds a helper pulse is
          // never judged, or the helper would answer its own kick.
          ACQUIRE: begin
            if (helper_count != 0) helper_count <= helper_count - 6'd1;
            else begin
              up <= 1'b0;
              dn <= 1'b0;
            end
            if (mode_req != mode) begin
              state      <= PARK;
              park_next  <= NEXT_PRESET;
              wait_count <= 8'(PARK_WAIT);
              park       <= 1'b1;
              up         <= 1'b0;
              dn         <= 1'b0;
            end else if (!restart) begin
              if (window_done) count_ok <= count_near;

              // lock once settled and quiet for 32 cycles, at any cycle
              if (!settled) begin
                settled_run <= '0;
                settled_rot <= '0;
              end else begin
                if (settled_run != 6'd32) settled_run <= settled_run + 6'd1;
                if (settled_rot > -8'sd100 && settled_rot < 8'sd100) settled_rot <= settled_rot + 8'(step);
              end
              if (settled && settled_run == 6'd32 && count_ok_now
                  && settled_rot >= -8'sd1 && settled_rot <= 8'sd1) begin
                state    <= LOCKED;
                lock     <= 1'b1;
                up       <= 1'b0;
                dn       <= 1'b0;
                last_rot <= '0;
              end else if (block_done && held_exit && (block_rot >= 8'(STALE) || block_rot <= -8'(STALE))) begin
                // leakage over a long standby has moved the held filter:
                // preset it to vmid and start as on a mode change
                held_exit  <= 1'b0;
                state      <= PRESET;
                wait_count <= 8'(PRESET_WAIT);
                preset     <= 1'b1;
                en_pump    <= 1'b0;
              end else if (block_done) begin
                held_exit    <= 1'b0;
                // a pulse still running holds the next block too
                helper_block <= helper_count != 0 || capture_block;
                if (helper_count == 0) capture_block <= 1'b0;
                if (!helper_block && helper_count == 0) begin
                  up           <= helper_en && block_rot <= -8'sd2;
                  dn           <= helper_en && block_rot >=  8'sd2;
                  helper_count <= helper_width > 8'd31 ? 6'd31 : 6'(helper_width);
                  helper_block <= helper_en && (block_rot <= -8'sd2 || block_rot >= 8'sd2);
                end
              end
            end
          end

          // loss of lock: a net slip of two quadrants, or a wrong count
          LOCKED: begin
            park <= !out_en;
            if (mode_req != mode) begin
              state      <= PARK;
              park_next  <= NEXT_PRESET;
              wait_count <= 8'(PARK_WAIT);
              park       <= 1'b1;
              lock       <= 1'b0;
            end else if (window_done && count_far) begin
              lol                <= 1'b1;
              lol_count          <= lol_count_next;
              lock               <= 1'b0;
              valid[mode]        <= 1'b0;
              state              <= PARK;
              park_next          <= NEXT_CAL;
              wait_count         <= 8'(PARK_WAIT);
              park               <= 1'b1;
            end else if (block_done) begin
              last_rot <= block_rot;
              if (slip_sum >= 9'sd2 || slip_sum <= -9'sd2) begin
                lol         <= 1'b1;
                lol_count   <= lol_count_next;
                lock        <= 1'b0;
                state       <= ACQUIRE;
                restart     <= 1'b1;
                count_ok    <= 1'b0;
                settled_run <= '0;
                settled_rot <= '0;
              end
            end
          end

          // obuf parked before any code change
          PARK: if (wait_count == 0) begin
            case (park_next)
              NEXT_STANDBY: begin
                state        <= DISARM;
                wait_count   <= 8'(DISARM_WAIT);
                watchdog_arm <= 1'b0;
                en_pump      <= 1'b0;
              end
              NEXT_PRESET: begin
                mode <= mode_req;
                if (valid[mode_req]) begin
                  state      <= PRESET;
                  wait_count <= 8'(PRESET_WAIT);
                end else begin
                  state      <= CAL;
                  band       <= 6'd32;
                  tail       <= 5'(TAIL_START);
                  preset     <= 1'b1;
                  en_pump    <= 1'b0;
                  wait_count <= 8'(CAL_SETTLE);
                end
              end
              default: begin
                mode       <= mode_req;
                state      <= CAL;
                band       <= 6'd32;
                tail       <= 5'(TAIL_START);
                preset     <= 1'b1;
                en_pump    <= 1'b0;
                wait_count <= 8'(CAL_SETTLE);
              end
            endcase
          end

          // en falls once the watchdog can no longer see the reference stop
          DISARM: if (wait_count == 0) begin
            state       <= STANDBY;
            standby_ack <= 1'b1;
          end

          // the filter held, or preset at the start of the bias wait after a
          // long standby, in which leakage may have moved it, or into the
          // other mode; the oscillator starts on the exit mode's held codes
          STANDBY: if (!standby_req) begin
            standby_ack <= 1'b0;
            mode        <= mode_req;
            filter_held <= keep_filter;
            preset      <= !keep_filter;
            if (&valid) begin
              band <= mode_req ? band_b : band_a;
              tail <= mode_req ? tail_b : tail_a;
            end
            state       <= BIAS;
            wait_count  <= 8'(WAIT_START);
          end

          // holdover until the watchdog sees the reference again
          // lock falls a cycle after lol rises, so lol never dips; the
          // watchdog holds the lock output low meanwhile
          REFLOST: begin
            lock <= 1'b0;
            if (!ref_lost) begin
              mode <= mode_req;
              if (&valid) begin
                state      <= PRESET;
                wait_count <= 8'(PRESET_WAIT);
              end else begin
                state      <= CAL;
                band       <= 6'd32;
                tail       <= 5'(TAIL_START);
                preset     <= 1'b1;
                wait_count <= 8'(CAL_SETTLE);
              end
            end
          end

          // codes parked until standby or reset
          FAIL: begin
            valid   <= 2'b00;
            tail    <= 5'(TAIL_START);
            preset  <= 1'b1;
            en_pump <= 1'b0;
            park    <= 1'b1;
            lock    <= 1'b0;
          end

          default: state <= FAIL;
        endcase
      end
    end

  assign state_code = state;

endmodule
