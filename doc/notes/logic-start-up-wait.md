# logic: a start-up wait budgeted, never measured

relock_standby read 2.055 us at slow (model bench, model; CI run of commit
e6fa77a), over its 2 us limit. Of that, 0.5 us was the sequencer's fixed
start-up wait (WAIT_START, 50 clk100 cycles) after en rises, sized on the
architecture's first guesses of 0.3 us for the bias and 0.2 us for the
oscillator; the model's bias_us and osc_start_us held the same guesses.

Measurement: benches/startup.py runs the model bench's oscillator deck
(tank, bias, sampler with refbuf, pump, wincmp, pkdet, divq, qbuf, obuf with
the PHY load; band 32, tail code 8) with en rising at 2 ns, for 400 ns. At
slow (schematic): vmid within 2 mV of its final value 36 ns after en; the
bias core's start-up device lets the core run from about 14 ns; the tank
grows from about 50 ns and is within 5 % of its 171 mV a side at 78 ns; its
frequency, over 20 ns windows, is within 0.5 MHz of its final 6065.4 MHz
from 198 ns (a 2 MHz bump at 160 to 180 ns as the dividers start). The
supply current keeps rising until about 320 ns, while the tank's frequency
stays within 0.2 MHz of its final value from 200 ns on; which blocks draw
that current was not run apart.

The same deck at tt and fast (vctrl 0.6 V; 0.582 V, vmid, at slow) gives
vmid in 23 and 15 ns, the amplitude in 44 and 30 ns, and the frequency
within 0.5 MHz in 118 ns at both: slow is the longest.

Fix: WAIT_START is 30 cycles (0.3 us), covering the 0.2 us with 0.1 us to
spare; the model's bias_us and osc_start_us are 0.04 and 0.16 us from the
same run, so the model's assertion that the tail never moves while the
oscillator starts still guards the wait.
