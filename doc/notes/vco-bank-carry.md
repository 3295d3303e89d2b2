# vco: the small bits of the bank fell short of binary

With every bit drawn as an exact binary multiple of a 3.6 fF unit, the
capacitance that a bit adds when it turns on was 1.99 fF a unit for bit 0
and 2.83 fF a unit for bit 5 (tank impedance peak in an AC analysis at tt,
band codes 0, 1, 2, 4, 8, 16, 32 and 63, schematic). The step from code 31
to 32 was 2.4 times the mean step.

Cause: a bit's switch nodes carry a capacitance that does not scale with the
bit (the pull-up resistors, the switch's end junctions), and an off bit is its
cmim in series with that capacitance. The share that stays on the tank when
the bit is off is largest for the smallest bits.

Fix: bits 0 to 3 are drawn 28, 14, 7 and 3 % larger than binary, bit 4 by
1 %, computed from the measured off capacitance of each bit, so that every
bit adds its binary share of bit 5's step. The osc bench prints the carry
step beside the largest and smallest steps (carry_step_mhz, lsb_max_mhz,
lsb_min_mhz).
