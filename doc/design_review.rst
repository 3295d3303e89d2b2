.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and their tests
.. ----------------------------------------------------------------------------

=======================
pesspll design review
=======================

The plan was reviewed twice before design work, by reading, and the first transistor loop was
reviewed once more by running its blocks open and closed at tt, slow, fast and two crossings. Each
finding below names the failing case, its severity, the fix taken in the design and the test or run
that must show it fixed. The status column says what exists today; its figures come from the
sign-off run of commit 403f2af (.ci/run in a clean clone), on the schematic, or from the model where the row is the model's. "Not built yet" means that the
part or its test does not exist, and the item stands in signoff/pending.

1. First review of the plan
===========================

The table lists the findings of the first review against the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Loop sized on the crossover: the −3 dB point lands near 6 MHz with 1.5 dB peaking
     - major
     - sized on the closed-loop magnitude with the measured pump on-time: R1 16 kΩ, C1 18 pF, C2 0.4 pF, Gm 20 µS
     - model.bw_mhz and model.peaking_db at every corner; a unit test of the measurement
     - met at every corner: model.bw_mhz 4.79, 4.34, 5.33 MHz and model.peaking_db 1.00, 0.92, 1.11 dB at tt, slow, fast (model bench); the lock range's high end at fast reads 6.22 MHz and stays open; the measurement has unit tests
   * - R2
     - Loop gain spread about 4× over corners
     - major
     - pump gated by the reference's hold phase; Gm set by an rppd degeneration; lvl an rppd ratio of vdd
     - the model bench prints K_d, Kvco and loop gain per corner
     - printed: K_d 2.90, 2.50, 3.52 µA/rad and Kvco 74.7, 70.7, 76.4 MHz/V at tt, slow, fast (model bench); the spread is the sampler gain and Kvco, since the tank sits on the start-up tail code
   * - R3
     - div2 loads I alone: 2.5 to 4 ps of systematic skew
     - major
     - qbuf copies on I and Q, a second div2 as the matched dummy on Q
     - quad bench: zero-mismatch skew beside the 20-sample worst
     - circuits in; the quad bench is not built yet
   * - R4
     - Tank kick of the hold capacitors missed by a sampler-only spur bench
     - major
     - hold caps 12 fF (C_tank/50), dummy pair, both pairs equalised before reconnecting
     - spur bench with the transistor oscillator and mismatch samples; unit test of the spur measurement
     - circuits in (sampler); the spur bench is not built yet
   * - R5
     - Closed transistor loop may not fit CI
     - major
     - start near lock, print the cost; two runs where over 30 minutes
     - loop.wall_s and loop.closed_run_s; rows lock_count and lock_sign
     - the closed run lasts 420 ns and the loop bench 88 to 98 minutes a corner in the sign-off run, far past the aim; the two-run form is not built (loop-honest-start, ci-time)
   * - R6
     - Preset on vctrl alone leaves C1 charging through R1
     - major
     - vmid buffer in bias; preset switches on vctrl and on C1's node
     - model.relock_* at every corner
     - met: preset time constant 1.0 to 2.8 ns (model bench, from the window's low end); model.relock_standby_us 1.625, 1.665, 1.225 µs and model.relock_mode_us 1.53, 1.91, 0.88 µs at tt, slow, fast, with the start-up wait cut to the measured 0.3 µs (doc/notes/logic-start-up-wait.md)
   * - R7
     - Lock and loss-of-lock chatter with the sampling phase
     - major
     - lock on net rotation within a quadrant, count error ≤ 1 and settled; lol on a real slip
     - logic bench cases
     - met in the logic bench: sampling_phase_sweep, cycle_slip and chattering_signs pass (logic bench, RTL and model)
   * - R8
     - Band search residual beyond the varactor's reach
     - major
     - end on the nearer code by the signed fine error; reach rule
     - logic bench case; osc bench prints reach and drift; model case warmed from −40 to 105 °C
     - met in the logic bench: search_below_code_32, search_above_code_28 and warm_minus40_to_105 pass; the osc bench prints reach and drift
   * - R9
     - A lost reference goes unseen
     - major
     - refbuf offset and hysteresis; watchdog against cnt; pready always 1
     - row reference_loss; logic bench cases
     - reference_loss met at every corner (refloss bench); reference_lost and reference_too_fast pass in the logic bench
   * - R10
     - Class-C tank above the kit's 1.6 V
     - critical
     - about 0.3 V a side; tail code counted up from the start-up code
     - row oscillator_stress
     - met at tt, slow, fast and ff, 1.14 V, 105 °C: osc.stress_v 1.474, 1.408, 1.546, 1.538 V (osc bench); at ss, 1.26 V, −40 °C the tail calibration fails (168 mV a side at code 24, pkdet not tripped; osc bench by signoff sim at that crossing) and the bench gives no figure
   * - R11
     - Standby cuts an output pulse
     - major
     - obuf park latch clocked by divq steers the tail
     - row glitch_free; a model assertion
     - obuf circuit in; the model asserts no code change while unparked (model_invariants met); the glitch bench is not built yet

2. Second review of the plan
============================

The second review added three cases. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - A tail code calibrated cold on a constant-gm current rises with temperature by about 1.6×, so the drains pass 1.6 V and the bandwidth leaves 3 to 6 MHz
     - critical
     - the tail DAC is fed from vdd/4 across rppd (bias output ib_vco), flat in temperature
     - osc bench: stress, start-up and bandwidth at each temperature end with the tail code calibrated at the other
     - rows tail_temperature_stress and tail_temperature_start on the osc bench; the loop bandwidth on the other end's code is not run
   * - S2
     - A reference dropout or standby request during the first search relocks on codes never found
     - major
     - a valid bit for each mode; with the bit clear, standby exit, reference return and mode change rerun start-up
     - logic bench: dropout during the first search, standby during the first search
     - met in the logic bench: dropout_in_first_search and standby_in_first_search pass
   * - S3
     - The band search ends on one of the last two codes tried, which often do not bracket the target
     - major
     - keep the signed fine errors of the closest code found low and the closest found high, and end on the smaller
     - logic bench: targets just below code 32 and just above a multiple of four
     - met in the logic bench: search_below_code_32 and search_above_code_28 end on the nearer code; the fault search_last_code fails them

3. Review of the first transistor loop
======================================

The first loop on transistors was run open and closed at tt, slow, fast and the two crossings
(ff, 1.14 V, 105 °C and ss, 1.26 V, −40 °C). Each finding was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - L1
     - wincmp is clocked by eq, which also shorts the hold pair; the held error has decayed before the comparator decides, so settled never rises and lock can never be flagged
     - critical
     - clock wincmp inside the pump window, after the hold and before eq
     - wincmp decisions on a swept held error at the hold nodes' common mode at every corner; the loop bench prints settled while locked
     - met: wincmp clocked by pgate, window vdd/70; wincmp bench at every corner: window 2.40, 2.50, 2.62 ps at tt, slow, fast (limit 3), no false or missed decision; the loop bench reads settled high in all of the last 20 periods at every corner (lock_settled), with the pump's cascode mirrors
   * - L2
     - The dummy pair's hold nodes lack the pump's and wincmp's gates and wire, so the tank runs 12.4 MHz lower while the main pair tracks, a −34 dBc spur at 6.4 GHz
     - major
     - replicas of every gate and wire of the main hold nodes on the dummy's
     - a short deck at each corner (track-to-hold split under 2 MHz); later the spur bench
     - dummy hold nodes carry replicas of the pump's and wincmp's input devices; split −0.72, −0.23, −1.18, −0.83 MHz at tt, slow, fast and ff, 1.14 V, 105 °C (osc bench); the spur bench is not built yet
   * - L3
     - The bank spans 5.94 to 7.30 GHz at tt and misses 6.15 GHz at fast; a 50 MHz step at the carry from 31 to 32
     - major
     - recentre and narrow the bank to about 0.9 GHz with equal steps at the carries, covering the crossings
     - osc rows at every corner; the crossings as rows of the project's configuration
     - met at tt, slow, fast and ff, 1.14 V, 105 °C: the bank spans 5.82 to 6.77 GHz at tt with the carry step 18.0 MHz, and 6.03 to 6.96 GHz at fast (osc bench); at ss, 1.26 V, −40 °C the tail calibration fails (168 mV a side at code 24; osc bench by signoff sim at that crossing) and the bench gives no figure
   * - L4
     - Kvco changes tenfold across the control window (17.6 to 181 MHz/V at tt)
     - major
     - centre the varactor's C–V transition on vmid; Kvco within ±20 % over the window that lock uses
     - osc bench prints Kvco along the window; model bench bandwidth and peaking at both ends of the lock range
     - open: four staggered varactor slices give 62 to 76 MHz/V at vmid, but the spread within the reach is 66.5 % at tt, 35.9 % at fast and 32.8 % at ff, 1.14 V, 105 °C (row kvco_flatness)
   * - L5
     - The drain reaches 1.77 V to bulk at fast on tail code 12; the pair conducts for about 250° at tt
     - critical
     - amplitude with vdd + A + one tail LSB ≤ 1.5 V at 1.26 V, a finer tail LSB, a lower gate bias
     - oscillator_stress at every corner and tail code; osc bench prints amplitude and conduction angle
     - stress met where measured (osc.stress_v 1.474, 1.408, 1.546 V at tt, slow, fast, 1.538 V at ff, 1.14 V, 105 °C); the pair still conducts for 251 to 343 degrees, so class C is open (review-class-c)
   * - L6
     - The loop bench starts from the holding voltage of a closed probe run, with the helper tied off
     - major
     - start from vmid on vctrl and C1, the band search's code and a phase error, with the RTL's helper and lock detection in the run
     - the lock rows from that start; the bench prints the start's frequency error
     - partial: band code by the search rule at vmid, tail code by the calibration rule, start error printed (2.8, 6.9, 0.56 MHz); the closed run starts 0.3 rad from the phase the probe holds, steps of 12.3, 4.6, 15.3 ps; the model comparison starts from the transistors' phase and C1 at the first sampling instant after 20 ns, past the blocks' own start-up, at 11.6, 14.8, 12.9 % (loop bench; doc/notes/loop-start-transient.md); the start from vmid with the RTL through d_cosim is not built (loop-honest-start)
   * - L7
     - The closed run ends while the slow pole (about 400 ns) still moves, so hold_pp measures drift
     - major
     - judge hold against a settled lock point; set ζ near 1.1 with the zero higher
     - the lock runs print their final drift; the model bench prints ζ, the slow pole and the bandwidth at every corner
     - met: the closed run extends until the lock point drifts under 0.2 ps (0.031, 0.158, 0.029 ps at 420 ns); ζ 1.24, 1.31, 1.17 and slow pole 233, 296, 179 ns at tt, slow, fast (model bench)
