# loop: meas results keep seven digits

In ngspice a meas result is kept as printed, with seven significant digits:
an absolute crossing time near 600 ns is rounded to 0.1 ps, so tc - ts built
from two meas of absolute times quantised the phase error to 0.1 ps and the
ripple read 2e-10. The same rounding limits a frequency from a span of 3800
periods to about 2e-7.

Fix: measure each difference in one meas, trig on the clock and targ on the
tank crossing (or trig at a fixed time), so the printed value is the small
difference itself.
