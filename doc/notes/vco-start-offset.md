# vco: start phase charged the coupling capacitors

The behavioural oscillator first drove vdd ± 0.3 V·sin(phase0) already at the
operating point, so the sampler's coupling capacitors started charged to that
instantaneous differential voltage. It appeared as an offset of the held pair
that decayed with the coupling node's bias time constant and shifted the early
lock trajectory.

Fix: at the operating point both tank sides sit at vdd, and the swing starts
at full amplitude just after time 0.
