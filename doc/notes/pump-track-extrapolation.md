# pump_track: a lock point extrapolated from far away

benches/pump_track.sp read the held error where the pump's charge is zero
from two runs at fixed phases, 21 and 15 ps before the first sampling
instant. At slow those phases hold +41 and +80 mV, and the line through them
put the lock point at -15.9 mV; a run at the phase of zero charge found it
at -9 mV (same pump, schematic). The bench's slow figure was the transfer's
curvature, not the pump's offset.

Fix: a third run at the phase where the first two runs' charge, taken as
linear in the phase, is zero (kept within 30 ps of the first), and the lock
point from the third run and whichever of the first two has less charge.
tests/test_pump_bench.py checks that the third run's charge is near zero and
its held error near the printed lock point.
