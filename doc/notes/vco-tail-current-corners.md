# vco: one tail code range could not serve every corner

The amplitude target is small enough that the tank runs near its start-up
limit, and the tail current it needs for 0.15 vdd a side at band 32 moves
with the corner: 1.03 mA at fast, 1.07 mA at tt, 1.22 mA at slow
(design-time transients with an ideal tail current, schematic). The logic
counts the tail code from 8 to 24 only. Three things spread the codes past
that range:

- ib_vco at vdd/4 across rppd gave 11 % more current at fast and 9 % less
  at slow, the opposite of the need;
- with the pair's gates at 0.63 vdd the tail node sat at 0.16 V at slow, and
  the DAC's mirrors gave 13 % less than at tt (operating point, code 16);
- slow then needed a code near 28, while code 24 at fast took a drain near
  1.6 V.

Fix: ib_vco is 17 uA from the constant-gm core (proportional to absolute
temperature over rppd) and 3 uA at vdd/4 across rppd, and the gates sit at
0.7 vdd, which keeps the tail node above 0.2 V at slow. Code 24 then gives
1.35 mA at fast and 1.24 mA at slow (operating point, schematic). The flat
part is kept small: a code calibrated cold carries more current hot, and
the osc bench judges the stress and start-up at each temperature end on the
other end's code (the second review's case S1).
