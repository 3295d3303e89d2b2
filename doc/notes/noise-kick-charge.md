# noise: kick charge read with the tank's current

The charge of each kick was the integral of the kick source's current over
±50 ps. The 6 fF kick capacitor also carries the tank's own current (about
70 µA peak at 0.3 V a side), which over 100 ps adds up to ±3.6 fC to the 7 fC
kick: the charges read 5.5 and -9.6 fC on alternate kicks of one source, and
the sensitivity would have been scaled by up to 30 % at each kick.

Fix: the current is integrated over exactly one period centred on the kick,
over which the tank's current through the capacitor cancels. A test puts a
known pulse on a sinusoidal current and reads its charge to 1 %.
