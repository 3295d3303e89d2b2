# vco: the first cut of the tail DAC's span tripped too high

With ib_vco made flat in temperature (vdd/4 across rppd), the tail DAC was
first cut at 22 + 1.5 code ib, from the tank's need as the earlier note
lists it with an ideal tail current (1.03 mA at fast to 1.22 mA at slow)
and ib at 20 uA. The logic's search then ended on code 24 at tt and on 26
at ss, 1.26 V, -40 C (design-time search sessions of the osc bench's
calibration, schematic): at tt code 23 gave 171.0 mV a side and code 24
180.9 mV against pkdet's trip near 175 mV, and code 16 only 102 mV.

Cause: the need in the DAC's own units is larger than the ideal-source
figures: ib_vco is 19.2 uA at tt, not 20 (bias.sp), and with the tail
node near 0.25 V the mirrors give about 0.89 of their ratio (a DC run of
the DAC with the tail node held: 1.056 mA at code 15 where 1.19 mA is the
ratio's). At tt the trip needs about 57.5 ib of the DAC's count.

A second cut at 28 + 2 code ib tripped at 26 at slow (158.0 mV at 25,
166.9 mV at 26) and at 10 at fast (188.0 mV at 9, 199.8 mV at 10), so the
need spans about 48 ib (fast) to 80 ib (slow) in the DAC's count.

Fix: 32 + 2 code ib, which puts fast near code 8, tt near 13 and slow
near 24, seven codes from either end of 1 to 31.
