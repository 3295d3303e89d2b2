# vco: Kvco changed tenfold across the control window

The first varactor was one inversion-mode NMOS a side with its gate on the
tank (at vdd) and its channel on vctrl. Its C-V transition sits where
vdd - vctrl is near the threshold, about vctrl = 0.8 V, so Kvco at code 36
ran 17.6, 63.5, 144 and 181 MHz/V from 0.3 to 0.9 V at tt (loop bench's
open-loop runs, schematic). The loop's bandwidth then depended on where the
band search left vctrl.

Fix: four slices a side, each gate coupled from the tank by 37 fF of cmim
and biased through 20 kohm of rppd from its own tap of a vdd divider (0.6,
0.73, 0.87 and 1.0 vdd). Each slice's transition falls at a different vctrl,
and the tank's swing at the gates (about 0.15 V) smooths the steps between
them. The slice at vdd is 0.43 um wide against 0.26 um for the others,
because nothing else still moves above 0.8 V. The osc bench prints Kvco at
six points of the window and its spread over the part that lock can use.
