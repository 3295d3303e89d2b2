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
