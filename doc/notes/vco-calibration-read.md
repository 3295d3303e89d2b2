# vco: the calibration read pkdet before its comparator had decided

The osc bench first read pkdet's output 0.3 ns after the clock edge. With
40 mV between pk and its replica the comparator took about 0.4 ns to resolve
(design-time rerun of a calibration deck at tt, tail code 0), so the read
returned the latch's power-up state, high, and tail code 0 passed for a
calibrated code.

Fix: the bench reads the decision 1 ns after the edge and fails on a level
between 0.2 and 0.8 vdd. Each calibration run also starts the tank near the
trip amplitude (0.17 V a side), so that a code settles within the 5.8 ns
before the edge, as the logic's six-cycle wait lets it settle in silicon.
