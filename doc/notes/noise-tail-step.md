# noise: tail step read at the wrong tail voltage

The pushing (frequency per tail current) divides the frequency step that one
tail LSB makes in the kick run by the current step of that LSB. The current
step was first taken as the tail current over the code, then from two DC
operating points with the tank held at vdd. In that DC point the pair, with
its gates at vb, sets the tail node far from where it sits in oscillation,
and at slow (tail code 12) the DAC's step read 20 % below the mean LSB: the
pushing came out 89 MHz/mA against 71 MHz/mA from the mean LSB.

Fix: the tail node is held at its mean over the last 2 ns before the first
kick, and the DAC's step is the change of the current into that node
between the code and its neighbour. The pair's current into the node is the
same at both codes and drops out of the step. The tail group's noise is read
at the same node.
