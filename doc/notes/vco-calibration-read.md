# vco: the calibration read pkdet before its comparator had decided

The osc bench first read pkdet's output 0.3 ns after the clock edge. With
40 mV between pk and its replica the comparator took about 0.4 ns to resolve
(design-time rerun of a calibration deck at tt, tail code 0), so the read
returned the latch's power-up state, high, and tail code 0 passed for a
calibrated code. Read 1 ns after the edge, slow still stopped with the
output at 0.86 V, half way (osc bench, slow, tail code 10, about 15 mV of
amplitude below the threshold).

A run started above the threshold (0.17 V a side) was also wrong at slow:
near its start-up limit the tank decays slowly, and code 8 still read above
the threshold at 5 ns while it settled at 127 mV.

Fix: the bench reads the decision 2 ns after the edge and fails on a level
between 0.2 and 0.8 vdd. Each calibration run starts the tank below the
threshold (0.12 V a side), as the previous code leaves it when the logic
counts up, and pkdet decides at 6 ns. Note that
pkdet's comparator needs up to 2 ns to resolve close to the threshold at
slow; the logic samples cmp a clock cycle (10 ns) after the edge.
