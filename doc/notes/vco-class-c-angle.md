# vco: the pair does not reach class C at the stress-limited amplitude

At the calibrated tail code the pair's devices carry more than 5 % of their
peak current for 322 degrees of the cycle at tt, 266 at fast and 343 at
slow (osc bench, schematic), not well under 180 degrees.

Cause: the stress limit holds the tank to about 0.18 V a side, so the gates
swing about 0.15 V. The pair carries about 0.5 mA a side in 48 um and sits in
moderate inversion (gm/I about 13 /V at the operating point, tt), where a
0.15 V swing cannot switch the current off for most of the cycle; the tail
capacitor's rise of the common source then has little to work with. With
this coil (2 nH, Q of 10) the tank starts only from about 0.8 mA at tt, and
the amplitude limit leaves the oscillator at about 1.4 times that. A lower
gate bias only pulls the tail node down (0.03 V at 0.4 vdd, design-time
transient at tt) and starves the DAC. A wider pair adds capacitance faster
than gm: 144 um needed more current to start than 48 um (design-time
transients at tt, ideal tail current).

Not fixed. Class C at this swing needs a gate swing well above the pair's
overdrive: a gate drive stepped up from the tank (a tapped coil or a
transformer, as in the class-C oscillator thesis, chapter 1, section 6.2
and chapter 2, section 2.1), or a tank of higher resistance at the same Q
(a larger inductance), so that less current gives the same amplitude. Both
change the coil, which stays the specification's pi model. The osc bench
prints the angle (conduction_deg) at every corner.
