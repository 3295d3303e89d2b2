# loop bench: open-loop preset about 1.5 MHz off

The control voltage for 6.4 GHz was first taken from open-loop runs (pump off).
The closed loop then needed about 13 mV more, so it started with a frequency
error near 1.5 MHz that only the integral path (R1 C1, 450 ns) removes: after
300 ns the phase still drifted 0.07 ps a period, 1.3 ps over the held window.
In open loop the sampler samples the tank at every phase in turn, and its kick
pulls the tank by an amount that depends on that phase (the frequency moved by
1.3 MHz over 110 ns as the phase slipped); in lock it samples at one phase.

Fix: a short closed run (50 ns) from the lock point refines the preset: the
time average of vctrl over its last four periods, corrected by the phase's
drift there (benches/loop.py, refine).
