# loop: the closed run's phase step measured from the wrong lock point

The lock_sign row read -1 at slow in the CI run of commit e6fa77a (loop
bench, schematic), after the pump's cascode mirrors went in; tt and fast
read 1. The row compares the filter's charge over the first ten reference
periods with the mean phase error over them, both from the lock point the
run ends at.

Cause: the bench placed the closed run's first sampling instant 0.3 rad
(7.46 ps) from the lock point that a sine fit to the open-loop runs gives:
the phase at which the held voltage crosses zero. The closed loop holds where
the pump's charge is zero instead, and that differs by the pump's offset,
the sampler's pull on the tank and the refined vctrl's remaining frequency
error. In the slow run the open-loop fit gave -26.93 ps and the 50 ns probe
run, closed, held at -24.75 ps; the loop then ended at -22.8 ps. The step
that was meant to be 7.46 ps shrank to a picosecond or two (1.9 ps in the
run before), and over so small a step the charge's sign is set by the
slow pole's own drift rather than by the step.

Fix: the probe run (closed, 50 ns from the open-loop point) also gives the
phase it holds over its last four periods, and the closed run starts 0.3 rad
from that (benches/loop.py, held_phase and start_delay; tests in
tests/test_loop.py). In the sign-off run of commit c113292 (loop bench,
schematic) the open-loop fit and the probe's held phase were -22.2 and
-16.6 ps at tt, -26.9 and -24.8 ps at slow, -12.3 and -4.4 ps at fast, so the
old start at fast sat almost on the lock point. The closed runs' steps from
their final lock points were 12.3, 4.6 and 15.3 ps, and lock_sign read 1 at
every corner; at slow the mean error over the first ten periods was +6.2 ps
against +3.8 fC of filter charge.

Still open: the probe's 50 ns do not reach the settled lock point (at tt it
holds at -16.6 ps and the closed run ends at -22.6 ps), and the refined vctrl
leaves about 1 MHz of frequency error that moves the phase by a few ps before
the loop turns it (up by 2.9 ps in the first 20 ns at slow). The step is
therefore not a clean in-lock step, and model_agreement stays pending
(37.9, 88.2 and 34.7 % at tt, slow and fast).
