# pesspll datasheet

## 1. Description

pesspll is a sub-sampling PLL that gives the DRAM PHY quadrature clocks of 3.2 GHz (mode A) or
3.1 GHz (mode B) from a 200 MHz reference, on IHP SG13G2 at 1.2 V ±5 % over −40 to 105 °C. An LC
oscillator with a class-C style core (an NMOS pair with capacitively coupled gates and a tail
capacitor) runs at 6.4 or 6.2 GHz, the 32nd or 31st harmonic of the reference. Its tank is sampled
directly on the reference's falling edge, and the held differential voltage drives a gated
transconductance pump into a passive second-order filter. No divider is in the phase path, so the
dividers' and pump's noise are not multiplied by N². A CML divide-by-two makes the quadrature
outputs, and a second divide-by-two and a TSPC divide-by-16 give the control logic a 100 MHz count.

The control logic (rtl/, synthesisable SystemVerilog) starts the PLL, calibrates the oscillator's
tail current, searches the band of both modes, helps the loop pull in, flags lock and loss of lock,
parks the outputs around every code change and keeps both modes' codes through standby. A
real-number model of the analog blocks (model/) runs around the same RTL in Icarus.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv_nmos,
sg13_lv_pmos, rppd, cap_cmim), simulated with junction areas and the estimated wire loads of
circuits/wires.spice. No block is drawn yet, so no figure in this datasheet comes from an extracted
layout. Each figure names its run and says whether it comes from the schematic or the model.

## 2. Block diagram

```
 refin ─50Ω─► refbuf ─clk_s, clk_sb, eq─► sampler ─vsp,vsn─► pump ─► lpf ─vctrl─► vco ◄── coil (pi, Q 10)
                │        pgate ─────────────┬────────────────┘  ▲              │ outp, outn
                │                           └─► wincmp ─settled─┼──► logic     ├─► pkdet ─cmp────► logic
                │                                    bias ──────┘ vmid, ib_*   │
                └─ ref200 ─► logic (clk100 = ref200 / 2)                       └─► divq ─I,Q─┬─► obuf ─► clk_i±, clk_q±
                                                   logic ◄── cnt ◄── tspc16 ◄── div2 ◄── qbuf ◄┘
                                                   logic ◄── sgn_i, sgn_q ◄── iqsamp ◄── qbuf (dummy div2 on Q)
   logic ─► band[5:0], tail[4:0], preset, up, dn, park, en, en_pump; lock, lol; APB register port
```

## 3. Ports

The IP's own pins are refin, the four clock outputs and the supply. The table lists the ports of the
analog top level (circuits/pesspll.spice) that face the control logic as well.

| port | direction | function |
|---|---|---|
| refin | in | 200 MHz reference, square with real edges through the pad's 50 Ω, or a sine of at least 0.65 V/ns at its crossing |
| clk_ip, clk_in | out | I clock, CML, into 150 fF a side |
| clk_qp, clk_qn | out | Q clock, CML, into 150 fF a side |
| en | in | enables bias, refbuf, vco, dividers and obuf |
| en_pump | in | enables the pump; low during band search and standby |
| park | in | parks obuf with the I and Q outputs low (retimed inside by divq's clocks) |
| preset | in | ties vctrl and C1's node to vmid |
| up, dn | in | helper currents of 10 µA into or out of vctrl, during the pump window only |
| band0 … band5 | in | bank code, binary; a higher code adds capacitance and lowers the frequency |
| tail0 … tail4 | in | tail current code: a base of 44 ib_vco plus one ib_vco (20 µA at tt) a code |
| clk100 | in | the logic's 100 MHz clock (reference / 2), clocking pkdet and iqsamp |
| ref200 | out | buffered reference for the logic |
| cnt | out | oscillator / 64: 100 MHz in mode A, 96.875 MHz in mode B |
| cmp | out | high when the tank's amplitude is above lvl (about 0.18 V a side at tt) |
| settled | out | high when the held phase error lies within wincmp's window (about ±20 mV; 2.4 to 2.6 ps on its wider side over corners, wincmp bench), decided inside the pump window |
| sgn_i, sgn_q | out | signs of the I and Q clocks, sampled on clk100 |
| vdd, vss | supply | 1.2 V ±5 %; analog and logic share it |

The control logic's top module is pesspll_ctrl (rtl/pesspll_ctrl.sv). Its clock domains are given
below, followed by its ports.

| domain | clock | holds |
|---|---|---|
| control | clk100 = ref200 / 2, made in the logic | sequencer, calibration, band search, helper, lock detector |
| counter | cnt, the oscillator / 64 from tspc16 | Gray counter of cnt edges, reference watchdog |
| register | pclk | APB register port |

Signals cross between domains only through two-flop synchronisers: static control bits, the Gray
count, toggles for single events, and the codes, which are static while they are read. The divider
that makes clk100 has its reset released on ref200, and the clk100 domain's reset is released on
clk100. With neither clock running, every output keeps its reset value.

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
| en | out | pclk, clk100 | enables bias, refbuf (its input bias stays on), oscillator, dividers and obuf |
| en_pump | out | clk100 | enables the pump |
| lock | out | clk100, cnt | locked |
| lol | out | clk100, cnt | loss of lock, sticky until STATUS is read |

The analog side shares en between refbuf and the blocks that standby stops, so the logic's own clock
stops in standby. en is therefore formed outside clk100: it falls when the sequencer has parked the
output and disarmed the watchdog while the standby bit is set, and it rises as soon as the standby
bit is cleared from pclk. lock, lol, park, up and dn are also gated directly by the watchdog, since
a lost reference stops clk100.

## 4. Register map

The register port is APB with a 4-bit address and 8-bit data. Writes to read-only registers and
reads of unused addresses (0x7 to 0xF) have no effect and return 0. Status and codes are
synchronised into pclk, so a read shows them two pclk cycles late, and as 0 until pclk has run two
cycles after reset.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CTRL | read, write | 0x0C | 0 mode (0: 6.4 GHz, 1: 6.2 GHz), 1 standby, 2 helper enable, 3 output enable |
| 0x1 | STATUS | read; a read that returns lol clears it | 0x00 | 0 lock, 1 lol, 2 calibration failure, 3 band failure, 4 reference lost, 5 mode A valid, 6 mode B valid, 7 mode in use |
| 0x2 | STATE | read | 0x00 | 3:0 sequencer state: 0 to 8 as in section 5, 9 park, 10 disarm, 11 standby, 12 reference lost, 13 failure |
| 0x3 | BAND_A | read | 0x20 | 5:0 band code of mode A |
| 0x4 | TAIL_A | read | 0x08 | 4:0 tail code of mode A |
| 0x5 | BAND_B | read | 0x20 | 5:0 band code of mode B |
| 0x6 | TAIL_B | read | 0x08 | 4:0 tail code of mode B |

Output enable low keeps obuf parked after lock. Helper enable low leaves the loop to pull in alone.

lol is sticky. A STATUS read clears only the lol that it returned: a read that returns lol low
clears nothing, and a loss of lock that sets lol again after the read's sample survives the clear
and is returned by the next read, so a loss of lock is never cleared unread. The clear reaches
the logic within four clk100 cycles of the access.

## 5. Start-up sequence

After reset is released the logic runs the whole sequence below without any register access. A mode
written to CTRL within the bias wait is the selected mode; both modes are calibrated and searched,
the other mode first, so the selected mode's codes are the last applied. vctrl and C1 stay preset to
vmid until acquisition begins, and the output stays parked until lock.

The table gives each step, its duration in clk100 cycles, and its times from reset release in the
model's cold start (model/scenarios.sv with model/params_default.txt, mode A selected; model, not
transistors).

| state (STATE) | step | duration | model, default parameters |
|---|---|---|---|
| BIAS (0) | en high, band 32, tail at its start code 8; bias and oscillator start | 30 cycles | 0 to 0.335 µs (reset synchronisers included) |
| CAL (1) | tail counts up by one code every 7 cycles until cmp is high | 7 cycles a code | 0.335 to 0.405 µs (tail 8 passes at once) |
| SEARCH_SET, SEARCH_MEASURE (2, 3) | binary search of mode B: six trial codes, each counted for 64 cycles | 71 cycles a trial | 0.405 to 4.665 µs |
| SEARCH_END, RECHECK (4, 5) | the nearer code; amplitude re-checked at it, tail raised if needed | 8 cycles or more | 4.665 to 4.745 µs |
| as above | binary search and re-check of mode A | | 4.745 to 9.085 µs |
| PRESET (6) | the selected mode's codes, preset held | 5 cycles | 9.085 to 9.145 µs |
| ACQUIRE (7) | preset released, pump on, helper outside its dead zone | until lock | 9.145 to 9.915 µs |
| LOCKED (8) | lock high; obuf unparked the next cycle | | lock at 9.915 µs |

The cold lock, from reset release to lock, is 9.915 µs in that run (model, default parameters;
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

A trial whose window saw the reference disturbed is measured again at the same code, up to three
times in a row, and its fourth measurement is taken as it is. A repeat takes a trial's 71 cycles.
Two detectors report a disturbance. The measure block flags a window in which cnt advanced 3 or
more in one clk100 cycle (a clk100 period stretched by missing reference edges) or not at all in
two cycles in a row (periods shortened by extra edges), since the oscillator's range of 5.85 to
7.45 GHz allows only 0 to 2 a cycle. This evidence comes from the window's own count, so it falls in
the window that it spoils. The watchdog's level timing (section 7.3) reports the reference's
missing or extra edges as well.

A chosen code with no valid rotation, or with a rotation beyond 24 quadrants (about 19 MHz, the
varactor's reach), starts that mode's search once more from band 32. Only a second search that ends
so is a band failure. A trial spoiled without either detector's report thus leads at worst to one
more search, of about 4.3 µs like mode B's in the table (case dropout_unflagged_retried, section 15).

The calibration fails when cmp is still low with the tail at 24, the highest code the stress row
allows. Either failure sets its STATUS bit, clears both valid bits, sets the tail back to 8, holds
preset, turns the pump off and keeps the output parked. Setting and clearing standby starts the
sequence again.

## 6. Lock, loss of lock and the helper

Lock is flagged when, for 32 consecutive cycles, settled has been high and the net quadrant rotation
has stayed within one quadrant, and the last 64-cycle count is within one of its target.
On this design the loop holds close to one edge of wincmp's window at tt, and with device
mismatch its holding point can fall outside the window. settled then stays low where the loop holds,
so lock is never flagged, the sequencer stays in acquisition and the output stays parked. No
mismatch run of this has been made yet (signoff/pending, wincmp-mismatch-row).

The helper's first pulse leaves with preset's release, or, on a standby exit that presets, within
the bias wait (section 7.2): the band search's own 64-cycle rotation at vmid on the held code (kept
with each mode's codes) sets it, up for a slow oscillator and dn for a fast one, 3.5 cycles a
quadrant of that window, at most 63 cycles. At tt it leaves C1 within 1 mV of where the loop holds
(0.8 mV; loop bench, sign-off run of commit 42613f3, schematic with the fitted oscillator). The
model asks 4.1 to 4.3 cycles a quadrant at tt and 3.3 to 5.3 over the corners and both directions
(model, design-time runs on the model bench's parameter files of commit 908889e, lock points half a
step from vmid), so in the model the pulse leaves C1 up to 37 mV short at slow. The block
in which the first pulse ends and the next, in which the loop captures, are never judged. After
them the helper acts on 32-cycle blocks: a block whose rotation exceeds one quadrant drives up or dn for
four cycles a quadrant, at most one block. Inside the dead zone, one quadrant in 32 cycles or about
1.6 MHz, the helper is silent. While up or dn is high the pump's transconductor is off, so the
sampler does not pump against the helper; the helper's current still crosses R1 and pulls the
oscillator while it runs, so a block that holds a helper pulse is never judged.

lol is set, and lock dropped, when the rotation over the last two blocks reaches two quadrants (one
VCO cycle, a real slip) or a 64-cycle count is two or more from its target. A slip returns to
ACQUIRE with the codes kept and the output running. A wrong count clears the mode's valid bit and
runs the start-up sequence for it, with the output parked. One-quadrant chatter of the signs and a
slow drift of iqsamp's sampling phase, which turns the quadrants, set neither flag. lol stays high
until STATUS is read.

A two-quadrant step between two samples has no sign. It is never counted, so a slip faster than two
clk100 cycles would not be seen by the rotation.

## 7. Modes, standby and reference loss

### 7.1 Modes

Mode A locks to the 32nd harmonic (6.4 GHz, outputs at 3.2 GHz), mode B to the 31st (6.2 GHz, 3.1
GHz). Writing the other mode to CTRL while locked or acquiring parks the output, waits 4 cycles,
applies that mode's codes with preset for 5 cycles, and acquires. With that mode's valid bit clear,
the start-up sequence runs from the calibration instead. In the model run of section 5, a mode
change took 1.500 µs from 6.4 to 6.2 GHz and 0.930 µs back (model, default parameters; limit 2 µs).

### 7.2 Standby

Setting the standby bit parks the output, waits 4 cycles, disarms the watchdog for 8 cycles, and
then lets en fall. The oscillator, dividers, pump, bias and refbuf's comparator stop, and with refbuf
the logic's clock. refbuf's input bias (25 µA) stays on, so that its sampling edges come at their
final timing from the first reference edge after en rises (doc/notes/refbuf-standby-divider.md).
Band and tail codes of both modes are held, and so is the filter: preset stays low, so vctrl and C1
keep the lock point. The register port keeps working on pclk.

Clearing the standby bit raises en at once. When clk100 runs again the logic waits the bias and
oscillator start-up (30 cycles), with the oscillator on the exit mode's held codes. A standby
entered from lock and left in the same mode then acquires on the held filter, with the pump on and
no helper pulse, so only the phase is left to find. Leakage lowers the held filter by 0.127 mV/µs at
slow (ss, 105 °C; benches/hold.sp, schematic). The register block therefore counts the standby in
pclk cycles, and a standby of HOLD_PCLK cycles or more presets the filter. HOLD_PCLK is a parameter
of pesspll_ctrl, 20000 by default, which is 200 µs at a 100 MHz pclk, or about 25 mV of droop at
slow; it must be set for the chip's pclk. A standby entered before lock, or left into the other
mode, presets too. Such an exit presets vctrl and C1 to vmid for the first 5 cycles of the wait and
then gives the helper's first pulse (section 6) within the wait, with the transconductor off, so
that C1 nears the held code's lock point while the tank starts; what is left of the pulse runs
after the release. If the first 32-cycle block on a held filter turns by 8 quadrants or more (about
12 MHz, or 180 mV of vctrl, as after a long standby with pclk stopped), the logic presets then, and
gives the first pulse at the release. A standby entered before both modes are valid runs the
start-up sequence on exit.

The table gives the model bench's relock from standby at each corner, the worst of eight start
phases of the reference at each of three lock points: where the model's bank puts the searched
codes, and with the bank moved so that the mode A code lies half a mean band step, less half a
rotation quadrant, above and below 32 fref at vmid (model bench, sign-off run of commit 9b46bda;
model fitted to the schematic). Each figure names the lock point at which it was worst, that of the
exit mode's code from its multiple of fref at vmid. The held exit follows a standby that lasts 25
pclk cycles from en's fall, shorter than the bench's HOLD_PCLK of 50; the long exit one that lasts
60 cycles from it. A preset exit
starts from vmid whatever the standby's length, so the long exit's figure stands for any standby of
HOLD_PCLK cycles or more, as far as bias and oscillator start as after a short one.

| exit | tt | slow | fast |
|---|---|---|---|
| held filter, in mode A | 1.341 µs (each lock point) | 1.51 µs at −7.12 MHz | 1.30 µs at +6.73 MHz |
| HOLD_PCLK or more, in mode A | 1.58 µs at −6.96 MHz | 1.82 µs at −7.12 MHz | 1.46 µs at +6.73 MHz |
| from mode A into mode B | 1.22 µs at +2.03 MHz | 1.47 µs at −5.79 MHz | 1.35 µs at −6.91 MHz |
| from mode B into mode A | 1.58 µs at −6.96 MHz | 1.82 µs at −7.12 MHz | 1.46 µs at +6.73 MHz |
| relock_standby (limit 2 µs) | 1.58 µs | 1.82 µs | 1.46 µs |

Over 32 start phases instead of eight (model, design-time runs on the model bench's parameter files
of commit 908889e, logic of commit b1bf9af) the worst reads 1.59 / 2.07 / 1.46 µs at tt / slow / fast: at
slow the long exit at −7.12 MHz passes 2 µs at one start phase, where the first pulse leaves the
model's C1 37 mV short and the loop slips once (signoff/pending, relock-start-phases;
doc/notes/loop-standby-preset-exit.md).

The shortest exit takes 1.05 µs: 0.3 µs of start-up wait, then the first 64-cycle count that lock
needs. A droop of the held filter lengthens the relock. With vctrl and C1 lowered in standby by 20,
40, 60 and 80 mV it took 1.65, 1.80, 1.89 and 2.12 µs at slow (model, design-time runs of
model/scenarios.sv with +standby_droop_mv on the slow model bench's parameter file of commit
ebc22e8, which the sign-off run of commit 42613f3 repeats), so
HOLD_PCLK must stay below about 400 µs of standby at 105 °C.

### 7.3 Reference loss

The watchdog, in the cnt domain, counts the edges of a copy of the reference divided by 8 (toggling
every 4 clk100 cycles) over windows of 64 cnt cycles: 16 edges are expected, 13.7 to 17.5 with the
oscillator anywhere from 7.45 to 5.85 GHz. Fewer than 11 or more than 21 edges in a window mark the
reference lost, so a stopped, halved or doubled reference is caught. lock then falls, park rises and
up and dn fall at once, without clk100, and lol is set if the loop was locked. The pump has no pgate
edges, so vctrl holds and the oscillator runs on in holdover. The register port keeps answering, and
STATUS shows the loss.

The watchdog also times every level of the divided reference in cnt cycles. A level lasts 3.7 to 4.7
cnt cycles with the oscillator anywhere in its range, and one shorter than 2 or longer than 7
toggles a disturbance line to the sequencer, which then measures its current search trial again
(section 5). A few missing or extra reference edges stay inside a window's limits of 11 to 21 edges
but move a level well outside 2 to 7 cnt cycles. A reference stopped for 150 ns, for instance, takes
about 4 of a window's 16 edges and raises no alarm, while it stretches one level to 190 ns, 17 to 22
cnt cycles. The report crosses into clk100 through a synchroniser and reaches the sequencer a few
cycles late, so a disturbance at a window's end can cost a repeat of the next trial as well. The
measure block's own evidence (section 5) falls in the window that the disturbance spoils. Outside
the search the report is not used: in lock, the 64-cycle count and the rotation judge the loop
(section 6).

When the reference returns, the logic holds the output parked until a window has the right count,
then presets the filter to vmid and relocks as after a mode change, with no start-up wait. With a mode's valid bit clear, during the first
search for instance, the start-up sequence runs instead. A reference that runs fast or slow speeds
or slows clk100 too, and in lock the 64-cycle count usually sees it before the watchdog: lol is set,
the mode's valid bit is cleared, and its calibration and search run again once the reference is
right. The codes are parked within two watchdog windows (about 1.4 µs at the bank's lowest
frequency) of the last reference edge.

## 8. Analog operation

The reference enters refbuf through a coupling capacitor onto a comparator with about 50 mV of
offset and 30 mV of hysteresis, so a stopped reference leaves every output still. refbuf makes four
phases in each 5 ns period: eq shorts the sampler's hold pair for about 0.2 ns after the reference
rises, clk_s then tracks the tank until the reference falls (the sampling instant), and pgate opens
the pump from 0.2 ns after that instant until the reference rises again. The pump's pulse width is
thus the reference's half period less a guard, so the loop's gain does not depend on gate delays.
The pump's mirrors keep it conducting for about 3.4 ns in all (doc/notes/pump-window-memory.md), but
eq clears the held error as pgate falls, so its charge per held volt is Gm times 2.2 to 2.5 ns (the
model bench's window run through the sampler; doc/notes/pump-window-held-error.md). The loop is sized
on that charge.

The sampler is coupled to the tank by 60 fF a side and holds on 12 fF (C_tank/50). A dummy pair
tracks while the main pair holds, so the tank always sees one pair, and each pair is shorted across
before it reconnects. The dummy's hold nodes carry replicas of the pump's input device and of
wincmp's two input devices with their wire loads, so the tank sees the same load in both phases.
wincmp decides on the held error inside the pump window, after the hold and before eq, and raises
settled when the error lies within its window.

The pump is a PMOS pair degenerated by rppd (Gm about 20 µS), so Gm·R1 tracks the filter's resistor;
both of its output devices are mirrors, so it works over the whole control window (0.3 to 0.9 V).
The helper's up and dn currents of 6.9 µA pass through the same gate, so with no reference edges there
is no current at all; while either is high the transconductor's tails are off. The filter is R1 =
23 kΩ in series with C1 = 12.4 pF, with C2 = 0.21 pF across (plus about 60 fF of loads), on rppd and
cap_cmim. preset closes transmission gates from vctrl and from C1's node to vmid, with Ron·C of 0.8
and 1.4 ns. In standby nothing drives the filter, and leakage lowers it by 0.127 mV/µs at slow
(ss, 105 °C; benches/hold.sp, schematic).

The oscillator is an NMOS cross-coupled pair (48 µm a side) whose gates are coupled from the opposite
drains by 250 fF of cap_cmim and biased at 0.7 vdd through rppd, over a tail DAC with a 2 pF tail
capacitor. The tail DAC mirrors ib_vco (20 µA at tt: 17 µA from the constant-gm core and 3 µA from
vdd/4 across rppd) with a base of 44 ib and one ib a code. The bank has six binary bits of 3.6 fF a
unit across the tank, with bits 0 to 4 drawn larger than binary so that the carry from code 31 to 32
is never the largest step; each band input carries 0.4 pF to vss, so that the switches' gates hold
still at the tank's frequency whatever logic drives them (without it the tank ran 17 MHz slow with
kit cells on the band lines; doc/notes/vco-band-line-coupling.md). Four gate-coupled inversion-mode varactor slices a side (sg13_lv_nmos with
rfmode=1), biased from taps at 0.6, 0.73, 0.87 and 1.0 vdd, stagger their C–V transitions across the
control window. The coil is a 2 nH pi model with a Q of 10 at 6.4 GHz and its centre tap at vdd.

The tank's amplitude is held to about 0.18 V a side at tt by the device-stress limit: vdd plus the
amplitude plus one tail step must stay within 1.5 V at the fast corner. At that amplitude the pair
conducts for most of the cycle (section 12), so the core is not yet in class C; the cause and the
candidate fixes are in doc/notes/vco-class-c-angle.md.

## 9. Blocks

The table gives each block with its supply power at tt and the run that measured it. Design-time
decks are in benches/; their figures come from the schematic with estimated wire loads. The blocks
changed in this revision (vco, pump, lpf, sampler, wincmp, bias) were not measured one by one again;
the whole analog supply power is the loop bench's 14.49 mW at tt (sign-off run of commit 403f2af).

| block | function | power at tt | run |
|---|---|---|---|
| bias | constant-gm reference, 20 µA outputs, vmid buffer, lvl | 0.59 mW | benches/bias.sp, before this revision's ib_vco change |
| refbuf | reference input and sampling phases; its input bias divider, 25 µA, also in standby | 0.37 mW | benches/refbuf.sp, before the divider stayed on |
| vco | core, bank, tail DAC (about 1.0 mA at code 8), varactor slices | not measured alone | – |
| sampler | sampling switches, dummy pair with replica loads, equalisers | no static power | – |
| pump | gated transconductor with wide-swing cascode mirrors, helper currents | not measured | benches/pump.sp: Gm 19.4 µS and offset under 0.05 µA at tt (doc/notes/pump-offset.md) |
| lpf | loop filter with preset switches | none | – |
| wincmp | window comparator on the held error, clocked by pgate | not measured | wincmp bench (signoff): window 2.40 to 2.62 ps over corners |
| pkdet, cmp | tank peak detector and comparator | 0.045 mW | benches/pkdet.sp |
| divq | CML divide-by-two, I and Q | 2.55 mW | benches/chain.sp |
| qbuf | matched CML buffers on I and Q | 1.00 mW | benches/chain.sp |
| div2, dummy | CML divide-by-two and CML-to-CMOS, twice | 1.21 + 1.20 mW | benches/chain.sp |
| tspc16 | TSPC divide-by-16 | 0.10 mW | benches/chain.sp |
| iqsamp | two comparators on I and Q | 0.008 mW | estimate from benches/cmp.sp |
| obuf | pre-drivers, parkable CML output buffers into 150 fF | 5.85 mW | benches/obuf.sp |

## 10. Loop parameters

The model bench (benches/model.py) measures the blocks with short transistor runs at each corner and
fits the loop from them. The table gives its figures from the sign-off run of commit 42613f3, on
the schematic with estimated wire loads. K_d = A_s·Gm·τ·f_ref, with A_s the sampler's gain and τ the pump's charge per held volt over
Gm, measured with the sampler delivering the error from a 6.4 GHz tank source
(doc/notes/pump-window-held-error.md). The loop is modelled in the oscillator's phase with that
on-time and the charge's delay (doc/notes/loop-dynamics.md). A lock point is that of the band that
the model's bank fit picks for the mode, where that band's fitted frequency curve meets 6.4 or 6.2
GHz. Mode B's three band runs are made by `make modes` (design-time runs at commit 824931b), not by
the sign-off run, and its loop takes mode A's K_d.

| parameter | tt | slow | fast |
|---|---|---|---|
| band code for 6.4 GHz by the model's bank fit, tail code | 23, 8 | 11, 8 | 38, 8 |
| tank amplitude a side | 0.229 V | 0.219 V | 0.246 V |
| sampler gain A_s | 0.217 V/rad | 0.201 V/rad | 0.234 V/rad |
| pump Gm, on-time τ, charge's delay | 19.8 µS, 2.51 ns, 1.30 ns | 18.7 µS, 2.17 ns, 1.56 ns | 22.1 µS, 2.33 ns, 1.26 ns |
| K_d | 2.16 µA/rad | 1.63 µA/rad | 2.41 µA/rad |
| helper current up, down; on-time (pgate) | 7.30, 7.05 µA; 2.24 ns | 7.45, 7.25 µA; 2.15 ns | 7.50, 7.20 µA; 2.31 ns |
| Kvco at vmid | 74.1 MHz/V | 69.9 MHz/V | 75.3 MHz/V |
| R1, C1, C2 | 23.1 kΩ, 12.6 pF, 0.28 pF | 25.8 kΩ, 13.9 pF, 0.30 pF | 20.6 kΩ, 11.3 pF, 0.25 pF |
| fn, ζ, zero | 1.41 MHz, 1.29, 0.55 MHz | 1.13 MHz, 1.27, 0.45 MHz | 1.58 MHz, 1.16, 0.68 MHz |
| slow pole | 239 ns | 291 ns | 179 ns |
| −3 dB of \|H\| and peaking at vmid | 5.16 MHz, 0.96 dB | 4.04 MHz, 0.97 dB | 5.21 MHz, 1.12 dB |
| the same at the lock point (vctrl) | 5.11 MHz, 0.96 dB (0.719 V) | 4.06 MHz, 0.96 dB (0.578 V) | 5.92 MHz, 1.03 dB (0.800 V) |
| mode B: band, its frequency at vmid, Kvco at vmid (make modes) | 36, 6.199 GHz, 73.4 MHz/V | 23, 6.200 GHz, 69.7 MHz/V | 53, 6.193 GHz, 73.5 MHz/V |
| mode B: −3 dB and peaking at vmid (make modes) | 5.16 MHz, 0.96 dB | 4.04 MHz, 0.97 dB | 5.10 MHz, 1.14 dB |
| mode B: the same at its lock point (vctrl) (make modes) | 5.16 MHz, 0.96 dB (0.631 V) | 4.05 MHz, 0.97 dB (0.577 V) | 5.26 MHz, 1.12 dB (0.728 V) |
| −3 dB at the lock range's low and high ends | 5.28, 5.04 MHz | 5.37, 2.77 MHz | 3.99, 6.37 MHz |
| peaking at the ends | 0.94, 0.97 dB | 0.80, 1.26 dB | 1.36, 0.98 dB |

The lock range's high end misses the 3 to 6 MHz row at slow (2.77 MHz) and at fast (6.37 MHz). The
measured drift (20.1 to 23.3 MHz) widens the range to most of the window, where Kvco falls to 48.5 MHz/V
at slow and rises to 90.5 MHz/V at fast, so the loop gain spreads about 2 to 1 over the corners and
the lock range (kvco_flatness, signoff/pending).

## 11. Electrical figures

The table lists every row of the specification with its figure at each corner, the run that made it
and its source. "Sign-off run" is `signoff run signoff/pesspll.toml` of commit 0285a9c, through
.ci/run in a clean clone with an empty HOME, as CI runs it (36.5 minutes, 147.5 CPU-minutes on 8
cores). The rows of the model bench and the loop bench come instead from the sign-off run of commit 42613f3
(named so below), since the pump's measured on-time, the filter, the helper, refbuf's standby bias
and the standby exit changed after the earlier run; rows that name the sign-off run of commit 9b46bda
come from that run, after the standby exits that preset changed. No figure comes from an extracted
layout.

| row | limit | tt | slow | fast | run, source |
|---|---|---|---|---|---|
| tuning_low (osc.fmin_ghz) | ≤ 6.15 GHz | 5.833 | 5.638 | 6.056 | osc bench, schematic |
| tuning_high (osc.fmax_ghz) | ≥ 6.45 GHz | 6.789 | 6.599 | 6.994 | osc bench, schematic |
| band_overlap (osc.overlap_min_mhz) | ≥ 0 MHz | 23.1 | 15.6 | 25.9 | osc bench, schematic |
| oscillator_stress (osc.stress_v) | ≤ 1.6 V | 1.488 | 1.420 | 1.565 | osc bench, schematic |
| cold_lock (model.cold_lock_us) | ≤ 12 µs | 10.075 | 10.485 | 9.885 | model bench, model, sign-off run of commit 9b46bda |
| relock_standby (model.relock_standby_us) | ≤ 2 µs | 1.58 | 1.82 | 1.46 | model bench, model, sign-off run of commit 9b46bda; worst of eight start phases at three lock points, over the held, the long and the other-mode exits (section 7.2) |
| relock_mode (model.relock_mode_us) | ≤ 2 µs | 1.37 | 1.57 | 0.91 | model bench, model, sign-off run of commit 9b46bda; worst of eight start phases, on the bank as measured |
| model_invariants (model.assert_failures) | 0 | 0 | 0 | 0 | model bench, model, sign-off run of commit 9b46bda |
| loop_bandwidth (model.bw_mhz) | 3 to 6 MHz | 5.16 | 4.04 | 5.21 | model bench, model fitted to the schematic, sign-off run of commit 42613f3 |
| loop_peaking (model.peaking_db) | ≤ 1.5 dB | 0.96 | 0.97 | 1.12 | model bench, model fitted to the schematic, sign-off run of commit 42613f3 |
| jitter (model.jitter_ps) | ≤ 1.5 ps at slow | | 0.437 | | model bench, noise budget on the schematic (an estimate), sign-off run of commit 42613f3 |
| lock_typical, lock_corners (loop.hold_pp_ps) | ≤ 2 ps | 0.062 | 0.103 | 0.103 | settling run, schematic with fitted oscillator, sign-off run of commit 42613f3 |
| lock_typical_settle, lock_corners_settle (loop.settle_ns) | ≤ 1000 ns | 697.4 | 207.4 | 692.4 | settling run, schematic with fitted oscillator, sign-off run of commit 42613f3 |
| lock_count (loop.count_error) | 0 | 0 | 0 | 0 | in-lock run, schematic, sign-off run of commit 42613f3 |
| lock_sign (loop.correction_sign) | 1 | 1 | 1 | 1 | in-lock run, schematic, sign-off run of commit 42613f3 |
| power (loop.power_mw) | ≤ 33 mW at tt | 14.52 | 12.47 | 15.47 | in-lock run, schematic, sign-off run of commit 42613f3 |
| model_agreement (loop.model_err_pct) | ≤ 20 % | 68.0 | 36.7 | 42.9 | loop bench, the model against the settling run and the in-lock run, the larger; sign-off run of commit 9b46bda |
| reference_loss (refloss.edges) | 0 | 0 | 0 | 0 | refloss bench, schematic |
| logic_bench, logic_cases, logic_reset | 0, ≥ 12, 0 | 0, 27, 0 | | | logic bench, RTL and model in Icarus, sign-off run of commit 9b46bda |
| ref_spur, quadrature, divider range, output_swing, glitch_free | see limits | not built | | | – |
| power_logic and the logic's flow rows | see limits | not built | | | – |

The project's own rows add the crossings of the ranges, the tail code calibrated at one temperature
end and run at the other (stress 1.505 / 1.342 / 1.598 V, start 0.173 / 0.131 / 0.241 V), Kvco's
flatness (18.6 / 55.3 / 35.0 %), the sampler's track-to-hold split (−0.92 / −0.32 / −1.49 MHz), the
loop response at the ends of the lock range, wincmp's window (2.39 / 2.66 / 2.67 ps on its wider side,
no false or missed decision), and settled (0 low) and drift (0.062 / 0.103 / 0.102 ps, sign-off
run of commit 42613f3) in lock; the
sign-off report (build/signoff/pesspll/spec/table.md) lists them all, and signoff/pending lists those
missed.

The loop bench makes the specification's two runs at each corner. It takes the tail code by the
calibration's rule and the band code by the logic's search at vmid on transistor oscillator runs
(band 22, 11 and 37; start error +7.08, −0.48 and +1.74 MHz at tt, slow and fast), and fits the
settling run's oscillator to three runs about vmid at that code. The settling run (benches/settle.sp)
starts from vmid with a phase error of 1.42 rad at tt from where it ends, the logic in d_cosim acting
through kit standard cells; the helper's first pulse, sized by the search's rotation (+9, 0 and +2
quadrants a window), starts the pull-in, and the run lasts until the lock point drifts under 0.2 ps
with lock flagged before the judged last periods (1300, 900 and 1100 ns; lock flagged 1139.8, 659.8
and 899.9 ns after the release; sign-off run of commit 42613f3). The in-lock run
(benches/inlock.sp) starts the whole transistor deck from the settling run's end with a 0.5 rad step
and runs ten reference cycles: the tank starts 3.3, 1.2 and 5.7 MHz off at that vctrl and a second
placing run leaves under 0.07 MHz. doc/lock_tt.png shows the settling run at tt. Loop power is the
analog blocks' supply power over the in-lock run.

## 12. Oscillator

The osc bench (benches/osc.py) runs every band code at both ends of the control window with the
oscillator's real loads (sampler with dummy, pump and wincmp inputs, pkdet, divq, qbuf), after a
calibration by the logic's rule. The table gives its figures from the sign-off run of commit
403f2af (osc bench, schematic).

| figure | tt | slow | fast | ff, 1.14 V, 105 °C |
|---|---|---|---|---|
| calibrated tail code | 8 | 12 | 8 | 8 |
| amplitude a side | 0.194 V | 0.174 V | 0.234 V | 0.319 V |
| conduction angle (above 5 % of the peak current) | 288° | 343° | 257° | 251° |
| bank step, largest and smallest | 19.7, 11.2 MHz | 18.5, 11.6 MHz | 20.9, 10.8 MHz | 19.8, 10.9 MHz |
| step at the carry from 31 to 32 | 18.0 MHz | 16.2 MHz | 20.3 MHz | 19.5 MHz |
| Kvco mean along the window | 62.3 MHz/V | 56.4 MHz/V | 73.7 MHz/V | 69.6 MHz/V |
| Kvco spread within the needed reach | 66.5 % | 13.9 % | 35.9 % | 32.8 % |
| drift of a held code, −40 to 105 °C | 11.6 MHz | 3.0 MHz | 19.4 MHz | 18.7 MHz |
| sampler track-to-hold split | −0.74 MHz | −0.23 MHz | −1.20 MHz | −0.83 MHz |
| stress on the other temperature end's tail code | 1.498 V | 1.339 V | 1.579 V | 1.418 V |

At ss and −40 °C, at 1.14 V as at 1.26 V, no tail code from 8 to 24 trips pkdet (168 mV a side at
code 24 at 1.26 V), so the calibration fails there, the logic searches no band and leaves the output
parked, and the bench gives no figure; doc/notes/vco-tail-current-corners.md gives
the cause. The bench's decks carry a 1 TΩ shunt from every node to ground, without which ngspice
found no operating point at that crossing (vctrl, C1 and the hold nodes have no DC path with the
pump and the sampler's switches off; doc/notes/osc-floating-nodes.md). Kvco is flat within ±20 % only at slow, and the pair conducts for most of the cycle at
every corner, so the core is not yet in class C (doc/notes/vco-class-c-angle.md).

## 13. Noise

The noise budget (model/noise.py) takes the oscillator's impulse sensitivity function from 28 small
charge kicks in one transient, the device noise from .noise at the cycle's bias points, and shapes
each source through the loop with the corner's measured parameters. The result is an estimate from
simulated sensitivities and device noise: ngspice's devices are silent in transient. The table gives
the rms jitter from 10 kHz to 100 MHz by source (model bench in the sign-off run of commit 403f2af,
schematic).

| source | tt | slow | fast |
|---|---|---|---|
| total | 0.314 ps | 0.325 ps | 0.263 ps |
| oscillator: cross pair | 0.112 ps | 0.136 ps | 0.090 ps |
| oscillator: coil | 0.075 ps | 0.094 ps | 0.058 ps |
| oscillator: tail DAC | 0.115 ps | 0.111 ps | 0.102 ps |
| oscillator: tank devices, loads, gate bias | 0.031, 0.030, 0.016 ps | 0.039, 0.041, 0.036 ps | 0.025, 0.022, 0.016 ps |
| bias current into the oscillator | 0.248 ps | 0.238 ps | 0.208 ps |
| loop: sampler, pump, R1 | 0.019, 0.055, 0.021 ps | 0.021, 0.060, 0.024 ps | 0.016, 0.047, 0.017 ps |

The bias current's flicker noise, multiplied by the tail DAC, is the largest source and exceeds its
0.2 ps share. The reference path, the dividers and obuf are not in the budget yet, and no part of it
is extracted. doc/noise_slow.png shows the phase noise by source at slow.

## 14. Real-number model

model/ holds one SystemVerilog module for each analog block, in Icarus, around pesspll_ctrl (top
module pesspll_model):

| block | model |
|---|---|
| refbuf | ref200 edges every 1 / fref, moved by a shift; none while stopped or disabled; after en, refbuf_skip edges lost and the next late by refbuf_shift_ps, decaying with refbuf_tau_ns |
| vco | f = (f_code0 + band·band_lsb + kvco·(dv + kvco_curv·dv²/2))·(1 + drift·ΔT), dv = vctrl − vmid; amplitude = amp_code0 + tail·amp_v_per_code after bias_us + osc_start_us |
| dividers | cnt high in the second half of each 64 VCO cycles |
| iqsamp | signs of cos and sin of half the VCO phase at clk100's edge plus a delay |
| pkdet | peak following the amplitude with 10 ns, compared with lvl_v at clk100's edge |
| sampler | held = gain·sin(2π·frac(VCO phase) − offset) at each reference edge |
| wincmp | settled = \|held\| < gain · 2π·f·wincmp_ps |
| pump | −clamp(Gm·held, pump_sat) for pump_window_ns after each reference edge, pump_window_ns being the charge per held volt over Gm as the sampler delivers the error; while up or dn, helper·(up − dn) alone for helper_window_ns (pgate's width) |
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
never raised while the oscillator is still starting (the logic's 0.3 µs start-up wait must cover
bias_us + osc_start_us); up and dn are never high together; vctrl stays inside the control window
while locked; and the logic's start tail code equals tail_start.

model/scenarios.sv (module model_scenarios) runs a cold start, then from each of eight start phases
of the reference four standby exits and both mode changes, and prints cold_lock_us,
relock_standby_us, relock_mode_us (the worse direction), each the worst of its phases, and
assert_failures. The four exits are a short standby in mode A left in mode A (the held filter), a
long one in mode A (over the bench's HOLD_PCLK of 50 pclk cycles, set by a defparam, so the exit
presets), a short one in mode A left into mode B, and a short one in mode B left into mode A.
relock_standby_us is printed with the exit (relock_standby_exit: 0 held, 1 long, 2 into the other
mode), the lock point of the exit mode's code (relock_standby_offset_mhz) and the worst of each
exit (relock_standby_held_us, _long_us, _other_us). With +lock_offset_mhz=F it moves the bank so
that, after a new cold start, the mode A code that the search picks lies F (signed) from 32 fref at
vmid, and runs the four exits alone. The model bench runs it three times: on the bank as measured,
and with F of half the bank's mean step, less half a rotation quadrant, above and below.
+no_relocks skips the exits and mode changes. +standby_droop_mv=MV lowers vctrl and C1 by MV in
every standby, as leakage would over a longer one. With +step=RAD +stepfile=FILE it also advances the reference by RAD of VCO phase in
lock and writes the phase error (time in ns, error in rad) at each of the next 600 reference edges;
the error starts at −RAD. +step_dv=V also moves C1 and C2 by V at the first shifted edge, so that
the step starts from a transistor run's state: the loop bench starts both at the first sampling
instant after 20 ns of its closed run, from the phase and the C1 displacement that the transistors
have there, since over the first three periods vctrl runs against the held error while the tank's
amplitude builds up (doc/notes/loop-start-transient.md). It ends with an error when the parameters are bad, when lock never comes,
or, after printing its figures, when any assertion failed. Compile it with `iverilog -g2012 -c
model/sources.f model/scenarios.sv`, or with the files of rtl/ and model/ in any order.

## 15. Verification of the logic

The logic bench (tb/logic.py, signoff bench logic) runs 27 cases in Icarus, each a reset and a cold
start around the model with model/params_default.txt, then the reset test. Each case starts at the
same phase of the clocks and of the oscillator, so a case does not depend on those before it; the
case with a fast reference runs last, since it leaves the reference at another phase. Two cases use
the architecture's first-cut set instead (bank step 14 MHz, a flat Kvco of 70 MHz/V, R1 15 kΩ, C1
30 pF, C2 0.6 pF, helper 15 µA). The bench sets HOLD_PCLK to 250 cycles, 5 µs of its 50 MHz pclk,
so that a long standby fits in one case. The table gives the result of the logic bench in the
sign-off run of commit 9b46bda (RTL and real-number model in Icarus; model, no transistors).

| case | checks | result |
|---|---|---|
| cold_start_a, cold_start_b | lock on the right harmonic, output unparked, both modes valid | pass, 9.81 and 10.23 µs |
| band_not_found | bank below 6.4 GHz: band failure, no lock, codes parked | pass |
| calibration_fails | amplitude short of lvl at tail 24: calibration failure, no lock, codes parked | pass |
| standby_and_exit | en low and codes held in standby, relock on the same codes with no preset | pass, 1.04 µs |
| standby_exit_other_mode | standby in mode A, left into mode B: preset, the first pulse within the bias wait on mode B's band, lock on the 31st harmonic | pass, 1.35 µs |
| standby_exit_stale_filter | vctrl and C1 lowered by 0.2 V in a short standby: the first block presets, lock on frequency | pass, 1.50 µs |
| standby_long_exit | a 6 µs standby, over HOLD_PCLK: the exit presets, the first pulse within the bias wait, lock on frequency | pass, 1.04 µs |
| mode_a_to_b, mode_b_to_a | relock on the other harmonic | pass, 1.33 and 0.84 µs |
| reference_lost | lock low, park and lol high, vctrl held, STATUS read while lost; relock on return; lol cleared by a read | pass, relock 1.61 µs |
| dropout_in_first_search | reference stopped 2 µs during the first search: start-up reruns, both modes valid | pass |
| standby_in_first_search | standby during the first search: no mode valid, start-up reruns on exit | pass |
| dropout_in_second_search | reference stopped for 150 ns, 200 ns into mode A's trial at band 48: the trial is measured again, lock in mode A without a second search, both modes valid, no failure or loss in STATUS | pass, lock 4.83 µs after the dropout |
| dropout_unflagged_retried | the same with both disturbance detectors forced silent: the search fails, its one retry finds the band, lock in mode A, both modes valid, no failure or loss in STATUS | pass, search retried, lock 8.54 µs after the dropout |
| search_below_code_32, search_above_code_28 | targets at codes 31.9 and 28.1 end on 32 and 28 | pass |
| search_counts_one_off | every count read one away from its target: the search still ends on the nearer code, 42 | pass |
| sampling_phase_sweep | iqsamp's delay swept over 325 ps in lock: no lol | pass, 4 sign changes |
| cycle_slip | a 20 MHz, 50 ns kick slips one cycle: lol set | pass, 1.00 cycle |
| status_read_around_slip | one STATUS read at 12 timings from 75 ns before to 90 ns after a slip's lol rises, with lol already set by an earlier slip at every other timing: no slip is lost, each is returned by the swept read or by the next | pass, 6 reads before lol rose and 6 after |
| warm_minus40_to_105 | locked at −40 °C, warmed to 105 °C at −10 ppm/°C: lock kept | pass, vctrl 0.730 V at 105 °C |
| chattering_signs | sampling instant on a quadrant edge, dithered by 5 ps: no lol | pass, 504 sign changes |
| register_map | CTRL read back, output enable parks and unparks, STATE, codes, read-only and unused addresses | pass |
| first_cut_a_then_b, first_cut_b_then_a | first-cut set: cold start, then the other mode | pass, 11.01 and 10.61 µs, relock 1.02 and 1.53 µs |
| reference_too_fast | reference at 300 MHz while locked: lock low, park and lol high, loss in STATUS; lock again at 200 MHz | pass, 5.34 µs (mode A searched again) |

The bench printed failures = 0 and cases = 27. The reset test (tb/reset_tb.sv) checks every output
of pesspll_ctrl for X and Z in reset and after it, with the clocks stopped and running, and printed
reset_unknown_outputs = 0.

The fault tests/faults/search_last_code.patch (the search keeps its last trial code) was applied to
a copy of the same commit and the bench run there the same way: it printed failures = 22 and
cases = 27. With the default parameters the fault ends mode A's search on band 41 instead of 42,
where the part did not lock within the bench's wait, so every case that locks in mode A on the
default set failed. search_below_code_32 and search_above_code_28 ended on bands 31 and 29.
cold_start_b, band_not_found, calibration_fails and both first-cut cases passed.

The scenarios were also run on the parameter files that the model bench wrote from its block
measurements at slow and at fast during design, with the logic's earlier 50-cycle start-up wait,
which lack lvl_v and take this file's: cold lock
10.505 and 10.005 µs, standby exit 1.535 and 1.305 µs, mode change 1.010 and 1.500 µs, no assertion
failed (model). The model bench itself and its corner runs are the model bench's, and are not
repeated here.

Not run: the logic through the OpenROAD flow (timing, routing, power), and the model against the
transistors' phase-step response (the loop bench).

## 16. What is not covered

signoff/pending holds every row, cell and fault not met or not built, with its reason. In short:
the spur, quadrature and glitch benches; the logic's OpenROAD flow; the drawn divq and its layout
fault; a second circuit fault; the settling run from vmid with the logic acting in the deck; the
model's agreement with the transistors' phase step where signoff/pending lists it; the oscillator at
ss and −40 °C, at 1.14 V as at 1.26 V, where no tail code from 8 to 24 trips pkdet and the calibration
fails; the oscillator at ff, 1.26 V, 105 °C, where oscillator_stress fails (band 0 on tail code 8
goes above 1.6 V drain to bulk); Kvco's flatness; class-C conduction; and the bandwidth at the
fast corner's high end of the lock range. The crossings of the ranges were run for the oscillator alone; the other
blocks' shortest benches have not been run there.

## 17. Simulation cost

In the sign-off run of commit 9b46bda (`.ci/run` on a fresh clone, 8 cores, empty HOME) the whole
of CI took 46.0 minutes of wall time and 193.2 CPU-minutes: over the 40 minutes allowed, within the
200 CPU-minutes (30 minutes is the aim, not met; signoff/pending, ci-bench-shares). Its parts: the
470 unit tests in 81 s, the specification configuration in 1978 s and the two planted faults in 699
s. The loop bench took 27.5, 22.6 and 26.0 minutes at tt, slow and fast; its settling run simulates
1300, 900 and 1100 ns at 0.55 to 0.64 s a simulated ns, against about 0.5 in the sign-off run of
commit 42613f3 (38.3 minutes in all), with no change to it, and its in-lock runs 6 to 7 minutes.
The model bench took 7.1, 10.7 and 6.9 minutes at tt, slow and fast, the noise budget 3.7 of slow's
and its three scenario runs, side by side, under a minute of each; mode B's
band runs (`make modes`) add about a minute a corner and are not in the sign-off run. At ss,
1.26 V, −40 °C the osc bench stops at the failed calibration (signoff/pending, tuning_low_slow_cold).
The sign-off run keeps no more ngspice processes at once than the machine's cores.
