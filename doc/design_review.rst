.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and their tests
.. ----------------------------------------------------------------------------

=======================
pesspll design review
=======================

The plan was reviewed twice before design work, by reading, and the first transistor loop was
reviewed once more by running its blocks open and closed at tt, slow, fast and two crossings. The
landed design was then reviewed by held-out runs of its blocks, logic and model, and the plan revised
for those findings was reviewed once more by hand estimates. Each finding below names the failing
case, its severity, the fix taken in the design and the test or run that must show it fixed. The
status column says what exists today. In sections 1 to 3 its figures come from the sign-off run of
commit 403f2af (.ci/run in a clean clone), on the schematic, or from the model where the row is the
model's; sections 4 and 5 name their runs. "Not built yet" means that the part or its test does not
exist, and the item stands in signoff/pending. Open means that the fix is not made.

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
     - sized on the closed-loop magnitude with the measured pump on-time: R1 23 kΩ, C1 12.4 pF, C2 0.21 pF, Gm 20 µS
     - model.bw_mhz and model.peaking_db at every corner; a unit test of the measurement
     - met, sized on the pump's charge per held volt through the sampler: model.bw_mhz 5.16, 4.04, 5.21 MHz, peaking 0.96, 0.97, 1.12 dB at tt, slow, fast (model bench, sign-off run of commit 42613f3; doc/notes/pump-window-held-error.md); the lock range's high end stays open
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
     - met: preset 0.87 to 2.07 ns; model.relock_mode_us 1.37, 1.57, 0.91 µs at tt, slow, fast (model bench, sign-off run of commit 9b46bda); the standby exit is N11's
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

4. Review of the logic, model and corners
=========================================

The landed design (commit 83dc71d) was reviewed by held-out runs: the oscillator at tt, fast, ss at 1.26 V and
−40 °C and ff at 1.26 V and 105 °C; the divider chain and obuf at the tank's real amplitude from 5.6 to 7.0 GHz
at tt and slow; the logic and its model in Icarus on eleven cases of its own bench's kind; yosys on the RTL;
and the project's closed-loop magnitude code on second-order loops of known bandwidth and peaking. The table
lists its findings. Status is that of the branch at this commit.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - M1
     - CI of commit 403f2af took 108 of the 120 minutes allowed on 8 cores and about 500 CPU-minutes; the loop bench ran 69 to 83 minutes a corner with several ngspice runs beside each bench
     - critical
     - the specification's two runs; never more ngspice at once than cores; no run that no row judges
     - CI prints its wall time and CPU minutes, at most 40 and 200
     - met: .ci/run of commit 0285a9c in a clean clone with an empty HOME on 8 cores printed 36.5 minutes and 147.5 CPU-minutes; every bench runs one ngspice at a time, the osc bench runs only calibration, bank and stress at the crossings, and the model, wincmp and loop benches run shorter decks (doc/notes/osc-bench-cost.md, model-bench-cost.md, wincmp-bench-cost.md, loop-run-cost.md)
   * - M2
     - The lock rows start 0.3 rad from the phase that a closed probe holds, so settle reads 179 to 184 ns where about 1 µs is expected from vmid; model_agreement starts 20 ns into the run (37.9, 88.2, 34.7 % from the start)
     - major
     - the two runs, the model repeating each run's own start and step with the run's codes
     - lock rows named by their runs; lock_count and lock_sign from ten in-lock cycles; model_agreement from an in-lock phase step
     - lock rows met, model_agreement open: from vmid with the RTL in d_cosim the settling run settles in 807 / 587 / 787 ns (tt / slow / fast) with the lock point held to 0.055 / 0.191 / 0.049 ps, once the helper's first pulse leaves with the release and the pump's transconductor is off while it runs (doc/notes/loop-settle-from-vmid.md); the in-lock runs give lock_count 0, lock_sign 1 and power 14.52 mW at tt; model_agreement reads 68.1 / 43.6 / 38.5 % (sign-off run of commit 0285a9c)
   * - M3
     - The osc bench reads pkdet 6 ns into each calibration run, before the gate bias has recovered from the start, and takes the conduction angle on one device (327° against 231° on the other)
     - major
     - a balanced start, decisions after the logic's own wait of 60 ns a step, both devices
     - osc rows at ss, 1.26 V, −40 °C; a unit test with unequal devices
     - open: the osc bench still decides at 6 ns and measures one device
   * - M4
     - ib_vco is 85 % PTAT, so tail codes 8 to 24 (1.31 : 1) cannot span 1.62 : 1; at fast code 8 already exceeds the trip, at ff, 1.26 V, 105 °C it gives 1.562 V drain to bulk, at ss cold code 24 never trips; pkdet's mismatch (about 17 mV rms) dwarfs the 4 mV margin
     - critical
     - a temperature-flat tail reference, codes spanning process with margin, a binary search from either side, pkdet sized for mismatch
     - osc rows at every corner and crossing; calibrated amplitude against its target; 20-sample run of pkdet's trip
     - open: the calibration fails at ss, 1.26 V, −40 °C (tuning_low_slow_cold and the rows beside it, vco-tail-start-code)
   * - M5
     - Settled, the pair conducts 265° at tt and 247° at fast, 237° at tail code 31; the 48 µm pair needs about 0.5 V of gate swing, and a third of the tank's loss is outside the coil
     - major
     - centre tap below vdd for about 0.45 V a side, a feedback gate bias, less loss outside the coil
     - osc.conduction_deg at most 150° at every corner and crossing, as a row; oscillator_stress; start-up at every corner
     - open: conduction 251 to 343° (review-class-c); attempt 2 (regulated tap, 1.5 nH coil, feedback gate bias; design-time runs not in the design) gave 210 to 227° at the calibrated codes and 176 to 209° at code 16; the conduction row is not written yet
   * - M6
     - Each varactor slice switches near its tap less a threshold and the top tap is vdd, so Kvco falls to 20.9 MHz/V at 0.85 V at tt (66.5 % from its mean)
     - major
     - vctrl on the gates with the channels on low taps, so the transitions can sit anywhere in the window
     - kvco_flatness and the bandwidth rows at both ends of the lock range, every corner
     - open (kvco_flatness)
   * - M7
     - obuf gives 170 to 240 mV at slow against 300 mV (a three-high stack in triode at 1.14 V, a 69 ps output pole); park pulses of 66 ps at tt and 32 ps at slow against 140 ps; its bench drives ±0.1 V where divq gives ±0.2 V
     - major
     - a two-high output stage of about 150 Ω and 2 mA, park outside the signal stack on full-swing retiming clocks, benches driven by divq
     - quad (swing) and glitch (shortest pulse) at every corner; a model assertion on divq's edges
     - open (output_swing, glitch_free, obuf-park-retiming)
   * - M8
     - wincmp's edges sit at −20.9 and +19.2 mV at tt against about 11 mV one sigma, and the pump's track offset holds the loop at −11.8 mV, so about one part in five never raises settled
     - critical
     - keep the transconductor biased and steer its output; a wincmp offset well inside the window; the larger amplitude of M5
     - the wincmp bench with 20 mismatch samples at the loop's holding error (missed_settled 0); the pump's held offset per corner
     - open (pump-track-offset, wincmp-mismatch-row): a steered pump with a dump follower and a wincmp for the 0.42 V tank were built and run at design time (holding error -0.6 / -3.9 / -2.6 mV at tt / slow / fast; 8 of 20 wincmp mismatch samples missed at tt) and not in the design: the held gates leave the oscillator decks without an operating point at fast, and the tank is not yet at 0.42 V
   * - M9
     - A 150 ns reference dropout during mode A's search lets a trial count 78 instead of about 63, the search runs away and the part stays in band failure
     - major
     - repeat a trial whose window saw a reference disturbance; retry the search once before the flag
     - a logic bench case
     - met: cases dropout_in_second_search (lock 4.95 µs after the dropout) and dropout_unflagged_retried (8.58 µs, search retried) (logic bench, model)
   * - M10
     - A STATUS read up to about 60 ns before lol rises returns 0 and its clear then erases the flag (6 of 8 read timings)
     - major
     - clear only what the read returned, or write-1-to-clear
     - a logic bench case sweeping the read's timing around a slip
     - met: a read clears only the lol it returned; case status_read_around_slip, 12 read timings, none lost (logic bench, model)
   * - M11
     - wincmp.sp printed false_settled and missed_settled with no lock point found, errors then measured from 0; refloss's count and wincmp's window had no known-answer test
     - major
     - wincmp's window and counts come from benches/wincmpmeas.py, which prints no figure without a zero crossing of the held voltage or with a short or garbled table, and the deck runs no fine sweep without one; refloss prints its count only when every output of both runs was counted
     - tests/test_wincmp.py (held-error ramps with known windows in both orders, false and missed decisions, a missing lock point, garbled tables); tests/test_refloss.py (a stand-in refbuf with 22 known edges, a quiet one, a missing and a garbled one)
     - fixed by the wincmp measurement script and the refloss count check: at tt, without the M14 loads, wincmp reads the same 80 decisions and figures as the deck printed before, within rounding (window 2.399 ps, inner side 2.366 ps, sampler gain 0.210 V/rad, no false or missed decision), and refloss 0 edges as before (both benches by signoff sim, schematic, before and after the change); the slow and fast corners were not rerun
   * - M12
     - REACH_DRIFT = 10 MHz in the model bench sets the lock-range ends of the bandwidth rows; start-up times and pkdet's τ are typed in; every relock starts at one reference phase, and sweeping it gives 1.05 to 1.51 µs (mode) and 1.19 to 1.42 µs (standby)
     - major
     - the model bench measures drift and start-up at its corner; relock rows take the worst of at least eight start phases
     - the model bench prints the worst phase beside each relock
     - met: drift 21.5 / 17.2 MHz and bias start-up measured at the corner; relocks the worst of eight phases, 1.78 µs standby and 1.53 µs mode at slow (sign-off run of commit 0285a9c, model bench; 1.96 and 1.92 µs in that of commit d00f2d9); osc_start_us is still typed in (osc-start-measured)
   * - M13
     - pgate is the reference's low half less about 200 ps, so a 45/55 % duty moves τ by ±10 % where the loop allows about 5 %; the refbuf bench's sine has 0.50 V/ns at its crossing against the datasheet's 0.65 V/ns
     - major
     - a pump window independent of the duty within 45 to 55 %; the duty range stated
     - the model bench at 45 and 55 % duty and at the minimum sine slope, bandwidth and peaking held
     - open (refbuf-pulse-width): a refbuf timing every phase from the reference's fall alone was built and run at design time (pgate 2224 to 2276 ps over duties, slopes, corners and crossings; the loop bench's settling runs met at tt, slow and fast) and not in the design: the whole deck's operating point with it fails at fast
   * - M14
     - eq and pgate carried no wire load, clk_s and clk_sb only 4 fF to refbuf's edge where the driver is sized for 25 fF, and vmid, the ib lines and obuf's internal nets none
     - minor
     - one wires.spice line a net from a floorplan written in that file: clk_s, clk_sb and eq 12 fF, pgate 16 fF, vmid 30 fF, the ib lines 16 to 68 fF, obuf's pre-driver, gate, latch, park and bias nets 2 to 20 fF, each loaded in its block's file
     - the rows with those loads in
     - in progress: the loads are in; with them wincmp holds its rows at tt, slow and fast (window 2.415 / 2.334, 2.574 / 2.515, 2.587 / 2.504 ps, wider and inner side, no false or missed decision; wincmp bench by signoff sim, schematic), refloss reads 0 edges at tt, slow and fast (refloss bench by signoff sim, schematic), and the model bench's filter, pkdet, pump, window and wincmp decks at tt move by under 3 % (run by hand, schematic); the osc, model and loop benches were not run whole with them
   * - M15
     - yosys's own reader rejects the unpacked array ports band_code[2] and tail_code[2]; clk100 comes from a flip-flop; ref200, cnt and pclk are mutually asynchronous and lock, lol, park, up and dn cross domains
     - major
     - plain vectors at ports, a generated-clock constraint, asynchronous clock groups, the crossings named as exceptions
     - the flow bench's slack and violation rows
     - in progress: plain vectors at every port, read by yosys and read_slang (tests/test_logic_bench.py); the constraints and the flow script are not built (logic_setup_slack and the rows beside it)

5. Review of the revised plan
=============================

The plan as revised for M1 to M15 was reviewed once more by hand estimates from the measured facts. Each
finding changed the plan again.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - P1
     - A centre tap fed through rppd sits near 0.755 V at slow; with 0.43 V a side the conducting drain bottoms at 0.33 V at its peak current, so the pair enters triode and the amplitude may never reach lvl
     - critical
     - tankreg, a regulated tap near 0.9 V that does not move with the tail code
     - the osc bench prints the drain's minimum against the tail node at slow; conduction and calibration rows at slow
     - open: tankreg is not built
   * - P2
     - With no tail current the tap charges to vdd; on leaving standby the envelope grows in 2 to 3 ns while an RC-fed tap needs about 9 ns to fall, so the drains can reach 1.73 V
     - critical
     - tankreg stays on in standby
     - stress in transients from enable and from standby exit
     - open: tankreg is not built
   * - P3
     - At 0.45 V a side the swing averages the C–V over ±A, so slices spread over the lock range alone give 0.64 of the centre's gain at its ends
     - major
     - spread the transitions over the lock range widened by the swing; Kvco reported at the calibrated amplitude
     - kvco_flatness and the bandwidth rows at both ends, every corner
     - open (kvco_flatness)
   * - P4
     - A steered pump shares charge onto vctrl: 20 fF of dump node 90 mV from vctrl holds the loop outside wincmp's window, and a dump at vmid is up to 0.3 V off at the lock range's ends, so settled never rises
     - critical
     - the dump node held at vctrl by a unity follower within 20 mV
     - lock rows and settled at both ends of the lock range
     - open: the steered pump with its dump follower (8 to 16 mV from vctrl over the window at zero input, pump bench, design-time run) is built and not in the design, as M8
   * - P5
     - A phase step's response needs 90 to 250 ns on the whole deck; the settling run with the 6.4 GHz step may take 30 to 60 minutes a corner; 50 ns hold five cnt edges on harmonic 31, 32 or 33 alike
     - major
     - time each run first; the model repeats the settling run's own start and the in-lock run's step; the count from the tank's crossings (320 against 310 or 330 in ten cycles) or cnt's period
     - each run's cost printed; lock_count fails on a run one harmonic off
     - in progress: runs timed (doc/notes/loop-run-cost.md, loop-run-cost-inlock.md); the count from the tank's crossings, with a unit test in which a run one harmonic off fails; model_agreement judged on both steps (sign-off run of commit d00f2d9)


6. Review of the two runs and the calibration work
==================================================

The table lists the finding of that review that the design answers so far, N11, with its remainder
(N11 b). The others (N1 to N10)
are not entered here yet; signoff/pending holds those that stand open.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - N11
     - Every standby exit presets vctrl and C1 to vmid, so a lock point half a band step away relocks in 2.02 µs at slow
     - major
     - the filter held through a standby from lock; preset after HOLD_PCLK or a stale first block
     - relock_standby at three lock points, eight phases, every corner
     - met for the held exit: 1.341, 1.51, 1.30 µs (model bench, sign-off run of commit 9b46bda; doc/notes/loop-standby-preset.md)
   * - N11 b
     - Long or other-mode standby exits preset to vmid: 2.18 µs at fast
     - minor
     - first pulse within the bias wait; capture block unjudged
     - relock_standby over all exits
     - met: 1.58, 1.82, 1.46 µs (sign-off run of commit 9b46bda; loop-standby-preset-exit.md)
