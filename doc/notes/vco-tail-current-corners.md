# vco: one tail code range could not serve every corner

The amplitude target is small enough that the tank runs near its start-up
limit, and the tail current it needs for 0.15 vdd a side at band 32 moves
with the corner: 1.03 mA at fast, 1.07 mA at tt, 1.22 mA at slow, 1.13 mA at
ss, 1.26 V, -40 C (design-time transients with an ideal tail current,
schematic). The logic counts the tail code from 8 to 24 only. Three things
spread the codes past that range:

- ib_vco at vdd/4 across rppd gave 11 % more current at fast and 9 % less
  at slow, the opposite of the need;
- with the pair's gates at 0.63 vdd the tail node sat at 0.16 V at slow, and
  the DAC's mirrors gave 13 % less than at tt (operating point, code 16);
- slow then needed a code near 28, while code 24 at fast took a drain near
  1.6 V.

Fix: ib_vco is 17 uA from the constant-gm core (proportional to absolute
temperature over rppd) and 3 uA at vdd/4 across rppd, the gates sit at
0.7 vdd, which keeps the tail node above 0.2 V at slow, and the base mirror
is 44 ib. With a base of 38 ib, tt at -40 C did not trip pkdet by code 24
(osc bench, tt, its calibration at -40 C): the constant-gm part falls 22 %
from 27 to -40 C while the need falls less. With 44 ib fast trips at the
start-up code, 8, about 40 mV above its threshold, still within the stress
limit.

What is left: no linear DAC over the logic's codes 8 to 24 spans the need
from ss cold to ff hot while code 24 stays within the stress limit at fast.
At ss, 1.26 V, -40 C code 24 reaches 168 mV a side against a threshold
near 190 mV and the calibration fails; at ff, 1.14 V, 105 C the start-up
code already gives 319 mV against 171 mV (osc bench at both crossings,
schematic). A wider code range in the logic, or a tail reference that
follows the tank's need over process as well as temperature, is needed.

## Fix (design review, finding M4)

- ib_vco is all vdd/4 across rppd: 19.26, 19.18 and 19.05 uA at -40, 27
  and 105 C at tt, 16.2 uA at slow and 22.7 uA at fast (benches/bias.sp,
  schematic, design-time). rppd's +170 ppm/K leaves 1.1 % over the range,
  where the constant-gm share had swung 62 %. Over process it still runs
  against the need (every kit resistor is low at bcs), so the DAC's span
  covers process instead.
- The logic's calibration is a binary search of codes 1 to 31 from code 16
  (benches/calrule.py), and the tail DAC is (32 + 2 code) ib, 34 to 94 ib.
  The cuts before it are in doc/notes/vco-tail-dac-span.md.

Where the search ends (osc bench, schematic, `signoff sim` design runs,
pkdet's trip lying between the two amplitudes):

| condition | code | amplitude at the code below and at the code | codes the search applied |
|---|---|---|---|
| tt | 14 | 168.7, 179.5 mV | 16 8 12 14 13 |
| slow | 24 | 159.5, 170.1 mV | 16 24 20 22 23 |
| fast | 8 | 189.7, 198.0 mV | 16 8 4 6 7 |
| ss, 1.26 V, -40 C | 16 | 165.3, 172.5 mV | 16 8 12 14 15 |
| ff, 1.14 V, 105 C | 13 | 176.7, 188.5 mV | 16 8 12 14 13 |
| ff, 1.26 V, 105 C | 10 | 188.3, 202.1 mV | 16 8 12 10 9 |

At each corner's temperature ends the search ends on 14 (-40 C) and 16
(105 C) at tt, 20 and 24 at slow, 8 and 10 at fast. Holding a code through the other end's
temperature: tail_temperature_stress 1.385 V at tt, 1.343 V at slow and 1.437 V at fast,
tail_temperature_start 0.185, 0.180 and 0.172 V. With the current
flat, the tank's amplitude moves less with temperature, and so does its
frequency: drift_mhz reads 0.80 MHz at tt and 2.55 MHz at slow (was 16.3
and 17.2 MHz), which narrows the reach that kvco_flatness judges (2.8 % at
tt, 14.2 % at slow, was 18.2 and 54.9 %).

oscillator_stress: 1.389 V at tt, 1.346 V at slow, 1.516 V at fast, 1.456 V
at ss, 1.26 V, -40 C, 1.342 and 1.506 V at ff, 1.14 and 1.26 V, 105 C (the
last at code 16, the search's first trial).
