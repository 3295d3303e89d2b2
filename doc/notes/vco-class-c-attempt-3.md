# vco: class C, attempt 3 (transformer-coupled gate drive)

Attempts 1 and 2 (the pending list's row review-class-c) left the pair at 210
to 343 degrees: with capacitive gate coupling the gates swing at most about 0.8 of
the drains, and at 0.2 to 0.3 V a side that is below the pair's overdrive.
Attempt 3 steps the gate drive up from the tank, as the class-C oscillator
thesis does (chapter 2, section 2.1, the high-swing class-C oscillator on a
transformer resonator; chapter 1, section 6.2, the gate bias lowered by
feedback once the oscillator runs).

## What was built (design-time, not in the top level)

- circuits/coil.spice, `coiltx`: two coupled windings, each a pi model of
  Q = 10 at 6.4 GHz. Primary 2.5 nH differential (the tank coil, tap from
  tankreg), secondary 5.5 nH (the gates, tap gc), k = 0.8, 15 fF and 8 fF of
  winding capacitance an end, 10 fF between the stacked turns. `coil` is
  unchanged.
- benches/classc_vco.spice, `vcotx`: vco with three ports more (gp, gn, gc)
  and its pair, gate coupling and gate bias replaced (vco.spice's lines from
  "cross-coupled pair" to the line before "tail capacitor"): a 48 um pair on
  the secondary (no coupling capacitor, no gate resistor), and a feedback gate bias (a PMOS
  pair compares the tail node with 0.18 vdd and integrates on 1 pF at gc; gc
  held at vss in standby). Every other section is a copy of vco's, with one
  change: the fixed tank capacitor XCp is 5 um square (37.5 fF) instead of
  9.8 um (144 fF), the budget that the larger primary takes. It is kept out
  of circuits/ and circuits/vco.spice is unchanged: the top level and every
  bench instantiate vco's 18 ports and the 3-terminal coil, and the osc
  bench's device test counts every device of vco.spice.
- circuits/tankreg.spice: the tap at 0.72 vdd from a 320 um PMOS pass device
  under a one-stage amplifier, 10 pF on the tap, Miller compensation, on
  while the oscillator is in standby.
- benches/tankreg.sp, benches/classc.sp, benches/classc_start.sp: plain
  decks; classc.sp has the osc bench's tank loads (sampler holding, pkdet,
  divq and qbuf running) and bias, and prints frequency, amplitude, the
  conduction angle of each device (share of the cycle above 5 % of its peak,
  as the osc bench's conduction_deg), gate over drain swing, tail node, gc,
  the drain's low point over the tail node, and the largest voltage on any
  terminal pair, over the pair and gate-bias devices and over all of vcotx.

## Figures

All are design-time runs on the schematic (classc.sp unless named; tankreg.sp
for the regulator), one ngspice each, with bias's ib_vco and an ideal 20 uA
into tankreg. The settled runs start gc and the tail node from .ic near
their final values, run 130 to 150 ns and are measured over the last 4 ns
(the gate bias's loop settles in about 100 ns from standby: classc_start.sp
below). Angle: each device's share of the cycle above 5 % of its own peak.
Stress: the largest voltage on any terminal pair, first over the pair and
the gate-bias devices (core), then over every device of vcotx (all). The
osc bench was not run on this variant.

Band 32 (the calibration's first band), tail code chosen for about pkdet's
class-C trip (0.42 / 0.40 / 0.44 V a side at tt / slow / fast):

| corner | code | f GHz | A V a side | angle M1 / M2 | gate / drain swing | tail node, gc V | vct V | drain low over tail V | stress core / all V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 6.497 | 0.418 | 132.6 / 132.7 | 1.385 | 0.213, 0.436 | 0.863 | 0.168 | 1.436 (gate-drain) / 1.514 (varactor gate gv4n to bulk) |
| slow | 7 | 6.411 | 0.400 | 145.8 / 141.6 | 1.387 | 0.200, 0.480 | 0.819 | 0.158 | 1.305 / 1.444 (gv4n) |
| fast | 0 | 6.582 | 0.424 | 127.3 / 124.7 | 1.387 | 0.225, 0.401 | 0.906 | 0.192 | 1.530 (gate-drain) / 1.572 (gv4n) |

The same tank with the tap at 0.75 vdd: fast, code 0, 0.425 V a side, 1.575 V
gate to drain; hence 0.72 vdd. At tt, code 0 and 8 (0.75 vdd): 0.381 and
0.452 V a side, 134 and 130 degrees: the angle hardly moves with the
amplitude; it moves with the band and the corner.

The bank's ends. The osc bench's calibration runs at band 32 and keeps its
tail code for every band; the tank's resistance rises about as f squared
(the coil's R is fixed), so the amplitude follows the band:

| run | f GHz | A V a side | angle | stress core / all V |
|---|---|---|---|---|
| tt, band 0, code 4 (band 32's) | 7.150 | 0.502 | 125 / 124 | 1.753 / 1.753 (gate-drain): over 1.6 |
| fast, band 0, code 0 (band 32's) | 7.183 | 0.493 | 120 / 122 | 1.790 / 1.790: over |
| tt, band 63, code 4 | 6.003 | 0.363 | 148 / 148 | 1.229 / 1.459 |
| slow, band 63, code 7 | 5.882 | 0.329 | 167 / 172: not class C | 1.140 / 1.374 |
| tt, band 63, code 12 (calibrated there) | 6.011 | 0.419 | 144 / 144 | 1.397 / 1.497 |
| slow, band 63, code 20 (calibrated there) | 5.888 | 0.404 | 160 / 166: not class C | 1.272 / 1.424 |
| tt, band 0, less tail current (ibadj 1.8 uA) | 7.149 | 0.469 | 124 / 125 | 1.620 / 1.620 |
| fast, band 0, less tail current (ibadj 3 uA) | 7.175 | 0.509 | 120 / 118 | 1.786 / 1.786: the drain's low point 0.07 V over the tail node, the amplitude no longer follows the current |
| slow, band 63, code 16, secondary 7 nH (step-up 1.59) | 5.740 | 0.400 | 148 / 147 | 1.419 / 1.428 |
| fast, band 0, ibadj 5 uA, secondary 7 nH (step-up 1.64), 250 ns | 6.839 | 0.395 | 125 / 123 | 1.475 / 1.558, not settled: tail node 0.35 V against 0.23, gc 0.48 V; gate to drain is vct + (1 + 1.64) A - gc, so the 0.12 V that gc still has to fall gives about 1.59 V |

Tuning (20 to 24 ns runs from .ic, gc near its band-32 value, frequency over
15 cycles from 20 ns; vctrl at the window's ends, 0.3 and 0.9 V):

| corner | band 0 at 0.3 / 0.9 V | band 63 at 0.3 / 0.9 V |
|---|---|---|
| tt | 7.095 / 7.151 GHz | 5.979 / 6.022 GHz |
| slow | 7.047 / 7.092 GHz | 5.845 / 5.892 GHz |
| fast | 7.136 / 7.200 GHz | 6.103 / 6.150 GHz |

The varactor moves 43 to 64 MHz over the window (72 to 107 MHz/V); the bank
steps about 18 MHz a code, so neighbouring codes overlap by 2 to 3 codes.
Flatness of Kvco was not measured.

Start-up (classc_start.sp, band 32, 400 ns; tankreg on throughout, the
oscillator's en rising at 5 ns from standby with gc at vss, a 5 mV kick).
The gate bias's tail-node filter first had 50 kohm; at slow the loop was
underdamped (after the start a swing down to 0.381 V at 250 ns, 5.2 % under
the end, about 150 ns period), so it is 20 kohm now. The settled runs above
used 50 kohm; the filter carries no DC, so their operating points hold.

| corner | code | filter | amplitude within 5 % of its last 10 ns | A at the end | gc, tail node at the end | vct low / high | stress core / all V, whole run |
|---|---|---|---|---|---|---|---|
| tt | 4 | 20 kohm | about 90 ns after en (no growth until gc has risen, about 75 ns; a first peak of 0.465 V), flat from about 170 ns | 0.418 | 0.436, 0.213 | 0.731 / 0.963 | 1.437 / 1.537 (gv4n) |
| slow | 7 | 20 kohm | about 120 ns (growth from about 95 ns, a first peak of 0.436 V), then within 0.397 to 0.410 V | 0.400 | 0.480, 0.200 | 0.689 / 0.945 | 1.304 / 1.463 (gv4n) |
| slow | 7 | 50 kohm | 260 ns by the 5 % rule (the swing above) | 0.402 | 0.483, 0.203 | 0.689 / 0.945 | 1.305 / 1.462 |
| fast | 0 | 50 kohm | about 70 ns (growth from about 45 ns, a first peak of 0.486 V) | 0.424 | 0.401, 0.225 | 0.793 / 0.987 | 1.543 / 1.601 (gv4n) |

gc starting from vss costs 45 to 95 ns before the tank grows: a preset of
gc near 0.6 V in standby would cut it. Fast was not rerun with 20 kohm.

tankreg (tankreg.sp; a load of 0, 0.5 and 2.5 mA with 10 ns edges):

| corner | vct target (0.72 vdd) | vct off / 0.5 mA / 2.5 mA | on a 2 mA step up / down | pass gate at 2.5 mA |
|---|---|---|---|---|
| tt | 0.864 | 0.875 / 0.866 / 0.857 | -69 / +77 mV, back within 20 ns | 0.634 V |
| slow | 0.821 | 0.837 / 0.824 / 0.809 | -91 / +100 mV | 0.544 V |
| fast | 0.907 | 0.915 / 0.908 / 0.902 | -51 / +60 mV | 0.729 V |

## Why it works, and where it stops

The step-up works as the thesis says: the secondary swings 1.36 to 1.45 times
the drains (k = 0.8, 5.5 nH over 2.5 nH, lifted a little by the gates'
capacitance), the gate bias sits 0.18 to 0.28 V above the tail node, and at
band 32 the pair conducts 125 to 146 degrees at 0.40 to 0.42 V a side at
every corner, where attempt 2 gave 210 to 223. The feedback gate bias holds
the tail node at 0.18 vdd within 5 mV at band 32 and starts the tank from
standby in 70 to 120 ns.

It stops on two bounds that pull against each other.

- Gate to drain. The drain's peak and the gate's trough coincide, so a
  device sees vct + A + beta A - gc, with beta the step-up. gc is set by the
  current the pair must carry and cannot rise much; vct cannot fall much,
  because the drain's trough, vct - A, must stay above the tail node's peak
  for the conducting device (0.10 to 0.25 V of room in these runs, least at
  band 0). At fast, 0.72 vdd and 0.424 V a side give 1.53 V; pkdet's class-C
  trip at fast, 0.444 V, would give about 1.58 V.
- The angle. It widens where the tank's resistance is low for the current
  it needs: low bands (the coil's R is fixed, so the tank's resistance falls
  about as f squared) and slow. At band 63 it is 144 degrees at tt but 160
  to 172 at slow, even with the tail code calibrated at that band.

More step-up narrows slow's angle and raises fast's stress by about A per
unit of beta (0.42 V for 1.0); less does the reverse. A 7 nH secondary
(step-up 1.6) brings slow's band 63 to 147 to 148 degrees at 0.40 V a side,
and puts fast's band 0 near 1.59 V gate to drain at 0.395 V (its gate
bias had not settled in 250 ns: in deep class C the tail node moves little
with gc, and the loop slows). One beta does not meet
both ends of the bank at both corners, with the bank as wide as it is here:
5.85 to 7.20 GHz over the corners, because the bank and varactor are vco's,
sized for the 2 nH coil's larger total capacitance, and the tank's
resistance changes by 1.45 over that span. A tail code held from band 32
adds its own 20 % of amplitude either way (1.75 to 1.79 V at band 0).

## What it would cost the rest of the design

- Interface: vco takes three ports more (gp, gn, gc) and the coil three
  terminals more; the top level, the osc bench (its device list and the
  .ic), the model bench's decks and the start-up bench instantiate the
  present 18-port vco and 3-terminal coil. The coil becomes a transformer
  (two windings, k about 0.8): a layout the specification's single pi coil
  does not describe.
- Capacitance budget: the fixed capacitor falls from 144 to 37.5 fF to keep
  band 32 near 6.5 GHz with the larger primary; the gates' capacitance is
  reflected onto the tank times beta squared (about 1.9). There is nothing
  left to take out, so the bank cannot be narrowed by adding fixed
  capacitance without a smaller coil, which lowers the tank's resistance
  and needs more current.
- Tuning range: 5.85 to 7.20 GHz over the corners (the specification's
  6.15 to 6.45 GHz is met with 47 MHz at fast's low end and 0.6 GHz above);
  a bank of about half its present span would cut the amplitude's spread
  over the bands to about 10 % and is the bank's owner's change.
- The calibration's trip: the tail code has to be found at the band in use
  (after the band search, or again after it), not at band 32; pkdet's trip
  about 0.40 to 0.42 V a side at every corner (not 0.44 V at fast); the
  DAC's base lower (44 ib gives 0.38 to 0.42 V at codes 0 to 4 on this
  tank, so the logic's codes 8 to 24 overshoot; about 36 ib would centre
  them); and each trial waits for the gate bias's loop, about 100 ns, where
  the logic's CAL_SETTLE waits 60 ns.
- Power: tail 0.96 mA at tt (code 4) against 1.1 to 1.4 mA today; tankreg
  drops 0.34 V at that current (0.33 mW) and takes about 55 uA itself;
  the gate bias about 30 uA.
- Stress outside the core: with about 0.42 V a side the varactor's top slice
  gate (gv4n, biased at vdd) reaches 1.51 to 1.60 V to bulk, and the bank's
  off switch nodes (pulled to vdd) follow it; both need their bias at the
  tank's common mode (design review, M6; the architecture's vco row), which
  are the varactor's and the bank's sections.
- The sampler sees about 0.42 V a side instead of about 0.2 V: the
  sampling gain, and so the loop's bandwidth, rise by about 2.
- tankreg: a tail step of 2 mA in 10 ns moves vct by 50 to 100 mV for about
  20 ns; enabling the oscillator from standby lifts vct to 0.96 to 0.99 V
  for a few ns (the varactor taps' charge through their coupling caps,
  which the PMOS pass device cannot sink) and pulls it to 0.73 to 0.79 V as
  the tail turns on; neither came near the stress limit in the start-up
  runs.

Not done: the osc bench on this variant (its 20+ CPU-minutes a corner, and
it needs the new ports), the third crossing (ff, 1.26 V, 105 C), mismatch,
Kvco's flatness, start-up at the bank's ends, and a step-up and bank pair
that meets both ends of the bank at every corner. The design as built keeps
attempt 1's core; whether any of this goes in is the integrator's choice.
