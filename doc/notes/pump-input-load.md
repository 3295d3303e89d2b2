# pump: input pair loading the hold capacitors

A 10 um by 0.5 um input pair added about 27 fF to each 12 fF hold capacitor,
which cut the sampler's gain to about 0.3 V/rad and slowed its tracking.

Fix: a 2 um by 0.5 um pair (about 5 fF), with the degeneration resistor
reduced to 67 kohm so that Gm stays near 18 uS.
