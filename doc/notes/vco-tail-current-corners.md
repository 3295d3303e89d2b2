# vco: one tail code range could not serve every corner

The amplitude target is small enough that the tank runs near its start-up
limit, and the tail current it needs for 0.15 vdd a side at band 32 moves
with the corner: 1.03 mA at ff, 1.26 V, -40 C; 1.10 mA at tt; 1.16 mA at
ff, 1.26 V, 105 C; 1.24 mA at ss, 1.14 V, 105 C (design-time transients with
an ideal tail current, schematic). With ib_vco at vdd/4 across rppd the DAC
gives 11 % more at fast and 9 % less at slow, the opposite of that need, so
slow needed a code near 27 while the logic counts only from 8 to 24, and
code 24 at fast took the drains near 1.6 V.

Fix: ib_vco is 10 uA from the constant-gm core (proportional to absolute
temperature over rppd) and 10 uA at vdd/4 across rppd. The constant-gm half
moves with the corners as the need does; the flat half keeps a code that was
calibrated at one temperature end within the stress limit at the other (the
second review's case S1). The base mirror is 38 ib and the LSB one ib. The
osc bench prints the calibrated code at the corner and at both temperature
ends, and the stress and start-up on each end's code at the other end.
