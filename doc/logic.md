# pesspll control logic

## 1. Description

The control logic (rtl/, top module pesspll_ctrl) starts the PLL, calibrates the class-C tail
current, searches the band of both modes, helps the loop pull in, flags lock and loss of lock, and
keeps both modes' codes through standby. It is synthesisable SystemVerilog for sg13g2_stdcell, with
asynchronous resets and synchronous logic in three clock domains:

| domain | clock | holds |
|---|---|---|
| control | clk100 = ref200 / 2, made in the logic | sequencer, calibration, band search, helper, lock detector |
| counter | cnt, the oscillator / 64 from tspc16 | Gray counter of cnt edges, reference watchdog |
| register | pclk | APB register port |

Signals cross between domains only through two-flop synchronisers: static control bits, the Gray
count, toggles for single events, and the codes, which are static while they are read. The divider
that makes clk100 has its reset released on ref200, and the clk100 domain's reset is released on
clk100. With neither clock running, every output keeps its reset value.

## 2. Ports

The table lists the ports of pesspll_ctrl. The analog names match circuits/pesspll.spice, where
band[5:0] and tail[4:0] appear as band0 … band5 and tail0 … tail4.

| port | direction | domain | function |
|---|---|---|---|
| ref200 | in | – | buffered reference from refbuf |
| rst_n | in | async | reset, active low; holds en low |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | pclk | APB register port |
| prdata[7:0] | out | pclk | read data, valid in the access phase |
| pready | out | – | tied high: no wait states |
| cnt | in | – | oscillator / 64 from tspc16 |
| cmp | in | clk100 | pkdet: tank amplitude above lvl |
| settled | in | async | wincmp: held phase error inside its window |
| sgn_i, sgn_q | in | clk100 | iqsamp: signs of the I and Q clocks |
| clk100 | out | – | 100 MHz, the logic's clock, also clocking pkdet and iqsamp |
| band[5:0] | out | clk100 | bank code; a higher code lowers the frequency |
| tail[4:0] | out | clk100 | tail current code |
| preset | out | clk100 | vctrl and C1 to vmid |
| up, dn | out | clk100 | helper current into or out of vctrl |
| park | out | clk100, cnt | parks obuf |
| en | out | pclk, clk100 | enables bias, refbuf, oscillator, dividers and obuf |
| en_pump | out | clk100 | enables the pump |
| lock | out | clk100, cnt | locked |
| lol | out | clk100, cnt | loss of lock, sticky until STATUS is read |

The analog side shares en between refbuf and the blocks that standby stops, so the logic's own clock
stops in standby. en is therefore formed outside clk100: it falls when the sequencer has parked the
output and disarmed the watchdog while the standby bit is set, and it rises as soon as the standby
bit is cleared from pclk. lock, lol, park, up and dn are also gated directly by the watchdog, since
a lost reference stops clk100.

## 3. Registers

The register port is APB with a 4-bit address and 8-bit data. Writes to read-only registers and
reads of unused addresses (0x7 to 0xF) have no effect and return 0. Status and codes are
synchronised into pclk, so a read shows them two pclk cycles late, and as 0 until pclk has run two
cycles after reset.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CTRL | read, write | 0x0C | 0 mode (0: 6.4 GHz, 1: 6.2 GHz), 1 standby, 2 helper enable, 3 output enable |
| 0x1 | STATUS | read; a read clears lol | 0x00 | 0 lock, 1 lol, 2 calibration failure, 3 band failure, 4 reference lost, 5 mode A valid, 6 mode B valid, 7 mode in use |
| 0x2 | STATE | read | 0x00 | 3:0 sequencer state: 0 to 8 as in section 4, 9 park, 10 disarm, 11 standby, 12 reference lost, 13 failure |
| 0x3 | BAND_A | read | 0x20 | 5:0 band code of mode A |
| 0x4 | TAIL_A | read | 0x08 | 4:0 tail code of mode A |
| 0x5 | BAND_B | read | 0x20 | 5:0 band code of mode B |
| 0x6 | TAIL_B | read | 0x08 | 4:0 tail code of mode B |

Output enable low keeps obuf parked after lock. Helper enable low leaves the loop to pull in alone.

## 4. Start-up sequence

After reset is released the logic runs the whole sequence below without any register access. A mode
written to CTRL within the bias wait is the selected mode; both modes are calibrated and searched,
the other mode first, so the selected mode's codes are the last applied. vctrl and C1 stay preset to
vmid until acquisition begins, and the output stays parked until lock.

The table gives each step, its duration in clk100 cycles, and its times from reset release in the
model's cold start (model/scenarios.sv with model/params_default.txt, mode A selected; model, not
transistors).

| state (STATE) | step | duration | model, default parameters |
|---|---|---|---|
| BIAS (0) | en high, band 32, tail at its start code 8; bias and oscillator start | 50 cycles | 0 to 0.54 µs (reset synchronisers included) |
| CAL (1) | tail counts up by one code every 7 cycles until cmp is high | 7 cycles a code | 0.54 to 0.61 µs (tail 8 passes at once) |
| SEARCH_SET, SEARCH_MEASURE (2, 3) | binary search of mode B: six trial codes, each counted for 64 cycles | 71 cycles a trial | 0.61 to 4.87 µs |
| SEARCH_END, RECHECK (4, 5) | the nearer code; amplitude re-checked at it, tail raised if needed | 8 cycles or more | 4.87 to 4.95 µs |
| as above | binary search and re-check of mode A | | 4.95 to 9.29 µs |
| PRESET (6) | the selected mode's codes, preset held | 5 cycles | 9.29 to 9.35 µs |
| ACQUIRE (7) | preset released, pump on, helper outside its dead zone | until lock | 9.35 to 10.16 µs |
| LOCKED (8) | lock high; obuf unparked the next cycle | | lock at 10.155 µs |

The cold lock, from reset release to lock, is 10.155 µs in that run (model, default parameters;
limit 12 µs). The model bench repeats it with block measurements at each corner. The plot
doc/model_cold_lock.png shows the run's band code, frequency and vctrl; model/plot_cold.py makes
it from the same scenario.

Each search trial sets the band code, waits 5 cycles, then counts cnt edges over 64 cycles against
64 (mode A) or 62 (mode B), and counts the rotation of the quadrant that (sgn_i, sgn_q) gives.
Harmonics lie 2 counts apart. A count error of one or more decides the direction; a zero count error
leaves it to the sign of the rotation. The trial is kept (a higher code) when the oscillator runs
fast. A count reads one high or low depending on where the window falls, so the rotation measures
the error (0.78 MHz a quadrant in 64 cycles) whenever the count error is zero, or one with the same
sign as the rotation, and no two-quadrant step was seen. A rotation against a count error of one is
aliased, 100 to 200 MHz away. The search then ends on the nearer, by rotation, of the closest code
found fast and the closest found slow; code 0 is measured as a seventh trial when no trial ran fast.
A chosen code with no valid rotation, or with a rotation beyond 24 quadrants (about 19 MHz, the
varactor's reach), is a band failure.

The calibration fails when cmp is still low with the tail at 24, the highest code the stress row
allows. Either failure sets its STATUS bit, clears both valid bits, sets the tail back to 8, holds
preset, turns the pump off and keeps the output parked. Setting and clearing standby starts the
sequence again.

## 5. Lock, loss of lock and the helper

Lock is flagged when, for 32 consecutive cycles, settled has been high and the net quadrant rotation
has stayed within one quadrant, and the last 64-cycle count is within one of its target. The helper
acts on 32-cycle blocks: a block whose rotation exceeds one quadrant drives up (a slow oscillator)
or dn for four cycles a quadrant, at most one block. Inside the dead zone, one quadrant in 32 cycles
or about 1.6 MHz, the helper is silent. The helper's current also crosses R1 and pulls the
oscillator by up to a cycle while it runs, so the block that holds a helper pulse is never judged,
and the helper acts at most every other block.

lol is set, and lock dropped, when the rotation over the last two blocks reaches two quadrants (one
VCO cycle, a real slip) or a 64-cycle count is two or more from its target. A slip returns to
ACQUIRE with the codes kept and the output running. A wrong count clears the mode's valid bit and
runs the start-up sequence for it, with the output parked. One-quadrant chatter of the signs and a
slow drift of iqsamp's sampling phase, which turns the quadrants, set neither flag. lol stays high
until STATUS is read.

A two-quadrant step between two samples has no sign. It is never counted, so a slip faster than two
clk100 cycles would not be seen by the rotation.

## 6. Modes

Mode A locks to the 32nd harmonic (6.4 GHz, outputs at 3.2 GHz), mode B to the 31st (6.2 GHz, 3.1
GHz). Writing the other mode to CTRL while locked or acquiring parks the output, waits 4 cycles,
applies that mode's codes with preset for 5 cycles, and acquires. With that mode's valid bit clear,
the start-up sequence runs from the calibration instead. In the model run of section 4, a mode
change took 1.500 µs from 6.4 to 6.2 GHz and 0.930 µs back (model, default parameters; limit 2 µs).

## 7. Standby

Setting the standby bit parks the output, waits 4 cycles, disarms the watchdog for 8 cycles, and
then lets en fall. The oscillator, dividers, pump, bias and refbuf stop, and with refbuf the logic's
clock. Band and tail codes of both modes are held. The register port keeps working on pclk.

Clearing the standby bit raises en at once. When clk100 runs again the logic waits the bias and
oscillator start-up (50 cycles, preset held), applies the selected mode's codes and acquires. A
standby entered before both modes are valid, during the first search for instance, runs the
start-up sequence on exit. In the model run of section 4, the exit took 1.415 µs from the write to
lock (model, default parameters; limit 2 µs): 0.51 µs is the start-up wait and 0.81 µs the loop
settling from vmid. With the architecture's first-cut loop (R1 15 kΩ, C1 30 pF, the first-cut set
of section 10) the same scenarios gave 2.015 µs, above the limit, because that loop's slow pole
of about 400 ns needs 1.41 µs to settle from vmid.

## 8. Reference loss

The watchdog, in the cnt domain, counts the edges of a copy of the reference divided by 8 (toggling
every 4 clk100 cycles) over windows of 64 cnt cycles: 16 edges are expected, 13.7 to 17.5 with the
oscillator anywhere from 7.45 to 5.85 GHz. Fewer than 11 or more than 21 edges in a window mark the
reference lost, so a stopped, halved or doubled reference is caught. lock then falls, park rises and
up and dn fall at once, without clk100, and lol is set if the loop was locked. The pump has no pgate
edges, so vctrl holds and the oscillator runs on in holdover. The register port keeps answering, and
STATUS shows the loss.

When the reference returns, the logic holds the output parked until a window has the right count,
then relocks as from standby, with no start-up wait. With a mode's valid bit clear, during the first
search for instance, the start-up sequence runs instead. A reference that runs fast or slow speeds
or slows clk100 too, and in lock the 64-cycle count usually sees it before the watchdog: lol is set,
the mode's valid bit is cleared, and its calibration and search run again once the reference is
right. The codes are parked within two watchdog windows (about 1.4 µs at the bank's lowest
frequency) of the last reference edge.

## 9. Real-number model

model/ holds one SystemVerilog module for each analog block, in Icarus, around pesspll_ctrl (top
module pesspll_model):

| block | model |
|---|---|
| refbuf | ref200 edges every 1 / fref, moved by a shift; none while stopped or disabled |
| vco | f = (f_code0 + band·band_lsb + kvco·(dv + kvco_curv·dv²/2))·(1 + drift·ΔT), dv = vctrl − vmid; amplitude = amp_code0 + tail·amp_v_per_code after bias_us + osc_start_us |
| dividers | cnt high in the second half of each 64 VCO cycles |
| iqsamp | signs of cos and sin of half the VCO phase at clk100's edge plus a delay |
| pkdet | peak following the amplitude with 10 ns, compared with lvl_v at clk100's edge |
| sampler | held = gain·sin(2π·frac(VCO phase) − offset) at each reference edge |
| wincmp | settled = \|held\| < gain · 2π·f·wincmp_ps |
| pump | −clamp(Gm·held, pump_sat) + helper·(up − dn), for pump_window_ns after each reference edge |
| lpf | R1, C1, C2 and the preset to vmid, integrated in steps of 50 ps |
| obuf | park retimed, so the output runs while not parked |

The oscillator's phase advances in 50 ps steps; other blocks extrapolate it to their own edges. The
tail code does not pull the frequency, and the 10 ns of pkdet is an estimate until its bench gives
one. The parameters live in the module model_params, which pesspll_model instantiates under that
name, so the sources compile in any order. They are read from model/params_default.txt (found beside
model/params.sv, or named by +defaults=FILE), then from the file that +params=FILE names; an unknown
name, a line without a number, a name given twice, or a defaults file that lacks one of the model's
names ends the run.

The model asserts its invariants and counts every failure: lock is never flagged before the sampler
has been inside the wincmp window for 16 reference cycles; band, tail and en never change while obuf
is unparked and the oscillator runs (a reset excepted); the codes are parked and lock is low within
two watchdog windows of the reference stopping; no tail code exceeds tail_max_safe; the tail is
never raised while the oscillator is still starting (the logic's 0.5 µs start-up wait must cover
bias_us + osc_start_us); up and dn are never high together; vctrl stays inside the control window
while locked; and the logic's start tail code equals tail_start.

model/scenarios.sv (module model_scenarios) runs a cold start, a standby exit and both mode changes,
and prints cold_lock_us, relock_standby_us, relock_mode_us (the worse direction) and
assert_failures. With +step=RAD +stepfile=FILE it also advances the reference by RAD of VCO phase in
lock and writes the phase error (time in ns, error in rad) at each of the next 600 reference edges;
the error starts at −RAD. It ends with an error when the parameters are bad, when lock never comes,
or, after printing its figures, when any assertion failed. Compile it with `iverilog -g2012 -c
model/sources.f model/scenarios.sv`, or with the files of rtl/ and model/ in any order.

## 10. Verification

The logic bench (tb/logic.py, signoff bench logic) runs 21 cases in Icarus, each a reset and a cold
start around the model with model/params_default.txt, then the reset test. Each case starts at the
same phase of the clocks and of the oscillator, so a case does not depend on those before it; the
case with a fast reference runs last, since it leaves the reference at another phase. Two cases use
the architecture's first-cut set instead (bank step 14 MHz, a flat Kvco of 70 MHz/V, R1 15 kΩ, C1
30 pF, C2 0.6 pF, helper 15 µA). The table gives the result of the run at this revision (model; no
transistors).

| case | checks | result |
|---|---|---|
| cold_start_a, cold_start_b | lock on the right harmonic, output unparked, both modes valid | pass, 10.15 and 10.45 µs |
| band_not_found | bank below 6.4 GHz: band failure, no lock, codes parked | pass |
| calibration_fails | amplitude short of lvl at tail 24: calibration failure, no lock, codes parked | pass |
| standby_and_exit | en low and codes held in standby, relock on the same codes | pass, 1.40 µs |
| mode_a_to_b, mode_b_to_a | relock on the other harmonic | pass, 1.51 and 0.94 µs |
| reference_lost | lock low, park and lol high, vctrl held, STATUS read while lost; relock on return; lol cleared by a read | pass, relock 1.58 µs |
| dropout_in_first_search | reference stopped 2 µs during the first search: start-up reruns, both modes valid | pass |
| standby_in_first_search | standby during the first search: no mode valid, start-up reruns on exit | pass |
| search_below_code_32, search_above_code_28 | targets at codes 31.9 and 28.1 end on 32 and 28 | pass |
| search_counts_one_off | every count read one away from its target: the search still ends on the nearer code, 42 | pass |
| sampling_phase_sweep | iqsamp's delay swept over 325 ps in lock: no lol | pass, 4 sign changes |
| cycle_slip | a 20 MHz, 50 ns kick slips one cycle: lol set | pass, 1.00 cycle |
| warm_minus40_to_105 | locked at −40 °C, warmed to 105 °C at −10 ppm/°C: lock kept | pass, vctrl 0.730 V at 105 °C |
| chattering_signs | sampling instant on a quadrant edge, dithered by 5 ps: no lol | pass, 515 sign changes |
| register_map | CTRL read back, output enable parks and unparks, STATE, codes, read-only and unused addresses | pass |
| first_cut_a_then_b, first_cut_b_then_a | first-cut set: cold start, then the other mode | pass, 11.23 and 11.44 µs, relock 1.73 and 1.70 µs |
| reference_too_fast | reference at 300 MHz while locked: lock low, park and lol high, loss in STATUS; lock again at 200 MHz | pass, 5.94 µs (mode A searched again) |

The bench printed failures = 0 and cases = 21. The reset test (tb/reset_tb.sv) checks every output
of pesspll_ctrl for X and Z in reset and after it, with the clocks stopped and running, and printed
reset_unknown_outputs = 0. The fault tests/faults/search_last_code.patch (the search keeps its last
trial code) fails search_below_code_32 and search_above_code_28.

The scenarios were also run on the parameter files that the model bench wrote from its block
measurements at slow and at fast during design, which lack lvl_v and take this file's: cold lock
10.505 and 10.005 µs, standby exit 1.535 and 1.305 µs, mode change 1.010 and 1.500 µs, no assertion
failed (model). The model bench itself and its corner runs are the model bench's, and are not
repeated here.

Not run: the logic through the OpenROAD flow (timing, routing, power), and the model against the
transistors' phase-step response (the loop bench).
