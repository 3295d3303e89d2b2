# pkdet: the preamplifier's first cut settled too slowly

The second cut (first pair 48u x 3u on pk and ref, loads of 88 kohm, second
pair into 156 kohm) gave 5.65 mV rms of trip spread, but started from rest
with the tank at 0.20 V a side (20 mV over its trip) cmp was still low at the
edges at 6, 16 and 26 ns, and high only by 96 ns; the old pkdet decided at
the 6 ns edge (design-time decks at tt: pkdet from its operating point, a
constant amplitude from t = 0, clock edges at 6 + k 10 ns). The osc bench's
calibration runs (8.2 ns, cmp read 2 ns after the 6 ns edge) rely on that,
and a late decision would make its emulated calibration read too large an
amplitude.

Cause: pk is charged only by the followers at 2.4 uA each, in weak
inversion, and the first pair's 144 um2 gates (about 0.5 pF) were its hold
capacitance; behind it the pairs' outputs, at rest saturated by the
imbalance of pk and ref, recovered through 88 and 156 kohm with poles of
several ns each.

Fix: a first pair of 24u x 1.5u (36 um2: 0.65 mV rms at its input, about
1.8 mV of amplitude) and both pairs at three times the current into a third
of the resistance, the same gain in weak inversion: 55 uA in all. From rest
at 0.19 V a side (13 mV over the trip) cmp is high at the 16 ns edge, pk - ref
at 23 % of its final value at 6 ns and 95 % at 16 ns; at 0.16 V it stays
low. It still does not decide at 6 ns: the osc bench's calibration runs
must read a later edge (16 ns or more). The logic waits six clk100 periods
(60 ns) on each trial, which is ample.
