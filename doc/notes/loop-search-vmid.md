# loop bench: band search at half the supply, not at vmid

The first band search by the logic's rule ran its open-loop runs with vctrl
at vdd/2, taken for vmid. bias makes vmid from its own divider and buffer:
0.5825 V at slow (vdd/2 is 0.570 V) and 0.6387 V at fast (0.630 V). At about
100 MHz/V that is 1 MHz of error in the frequencies the search compares, so
near the midpoint between two codes it could pick the other one, and the
printed start error was not the start's.

Fix: the bench takes vmid from the model bench's filter run (bias and lpf at
the corner) and runs the search, the calibration's amplitude runs and the
start at that voltage.
