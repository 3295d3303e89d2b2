# pkdet: first preamplifier pair out of saturation

With the followers moved to 0.9 um2 at 2.4 uA, pk rose from 0.68 to 0.76 V and
the first pair's resistor tail (77 um of rppd) drew about 11 uA; across its
200 um loads (104 kohm) that left its drains at 0.54 V, 0.14 V over the tail
node, and the pair's gain fell from about 7 to 0.17 (design-time
characterisation deck at tt: pk - ref and both pairs' outputs at three
constant amplitudes).

Cause: a resistor tail sets the pair's current from pk's level, so raising pk
raised the drop across the loads with it.

Fix: a longer tail (120 um, about 9 uA) and shorter loads (170 um, 88 kohm):
about 0.41 V across each load at the trip, a gain of about 8 at tt; the
second pair's tail sits at 0.49 V.
