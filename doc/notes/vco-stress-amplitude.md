# vco: the drains passed the kit's 1.6 V

The first cut ran about 0.45 V a side around its vdd centre tap. On tail
code 12 at fast a drain reached 1.77 V to bulk at band code 0, and tail code
31 gave 2.55 V (design review, finding L5); the calibration could also stop
one coarse tail step (100 uA, about 40 mV) above its trip.

Cause: the amplitude target was set for the sampler's gain and the divider's
clock, not for stress. With the centre tap at vdd the drain-to-bulk voltage
is vdd plus the amplitude, and the tail DAC's step was a large part of it.

Fix: pkdet trips at 0.15 vdd a side (lvl at 0.957 vdd), so that vdd, the
amplitude and one tail step stay near 1.5 V at 1.26 V, and the DAC's step is
one ib (about 20 uA, 5 mV of amplitude). The osc bench emulates the logic's
count from its start-up code and judges every code it applies, the code a
failed calibration leaves (the logic's TAIL_MAX) at the bank's highest
frequency, and each temperature end on the other end's code.
