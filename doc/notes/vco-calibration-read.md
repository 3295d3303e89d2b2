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

## The reads before the tank had settled (design review, finding M3)

Those 8.2 ns runs decided 6 ns after each run's start, while the gate bias
still recovered from the start (20 kohm and 300 fF, about 6 ns): at ss,
1.26 V, -40 C code 24 read 168 mV and no trip where the settled tank trips.

Fix: the calibration is now the logic's binary search (benches/calrule.py)
run as one transient in one ngspice session. Each code is applied on a
clk100 edge, pkdet decides on the edge CAL_SETTLE cycles (60 ns) later,
the bench reads cmp 2 ns after that edge, and the next code follows on the
next edge, 70 ns after the last, as the logic reads cmp; the transient is
stopped on that edge and the code's tie resistors changed by alter, so the
tank carries its state from trial to trial. A code's amplitude is read over
the 20 ns before its decision. The step through the tail DAC's new
low-pass settles well inside the read: with the tail node held, code 15 to
16 gives 1.0893 mA after 10 ns, 1.0911 mA after 60 ns and 1.0901 mA after
200 ns, the mirror gates moving by under 0.6 mV (design-time DC-held run of
the DAC and bias, tt).
