# obuf: three stacked levels at 1.2 V

A CML latch clocked directly by divq's outputs (common mode 1.0 V) cannot
work: the clock pair needs its gates below the data pair's sources, about
0.55 V. A park steering pair under the buffer's input pair has the same
problem. Fix: AC-couple I and Q (730 fF cmim, 5 kohm to a 0.87 V bias taken
from the ib pin above the mirror diode) so the input pairs and latch clock
pairs sit at 0.87 V, and steer at the top: the I-side drain of the input pair
feeds oin in run and oip in park, switched by the latch's own 1.2 / 0.8 V
levels. The wide input pairs and the coupling caps load divq with about 94 fF
a side.
