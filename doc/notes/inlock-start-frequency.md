# in-lock run: the tank 8.7 MHz slow at the closed probe's vctrl

The first in-lock run at tt took the state that today's loop bench gives
(band 22, tail 8, vctrl 0.6564 V from its 50 ns closed probe, held phase
-16.63 ps; design-time run of benches/loop.py preset() and refine(), schematic).
Its placing run found the transistor tank 8.67 MHz slow there. An earlier
trial from a guessed vctrl of 0.575 V, left uncorrected, slipped a whole
cycle within the ten periods: count_error read 1 (319 cycles), which is the
count doing its job, not a wrong harmonic.

The two decks differ in the tank's start. The loop bench kicks the tank
50 mV a side, which through the coil's 4 ohm puts 12 mA into it, so the tank
swings 0.53 V a side over the first nanosecond. The in-lock deck starts the
tank at a zero crossing with its running current
(doc/notes/inlock-tank-start.md). At the same band, tail and vctrl the
in-lock deck's tank runs about 8 MHz below the loop bench's from its first
nanosecond on (band 23 at 0.611 V: 6.373 against 6.378 to 6.382 GHz; band
22: 6.391 at 0.641 V by Kvco against 6.399 GHz), and both stay steady over
50 ns. Which node keeps the difference was not found in the time given: the
bank's switch nodes are pulled to vdd or 0, the gate and varactor biases
settle within a few ns.

Fix, as built: the placing run measures the tank's frequency at the given
vctrl and moves vctrl and C1 by the error over Kvco, then places the step
from a second placing run at the new voltage. At tt that moved vctrl from
0.6564 to 0.7661 V and left -0.31 MHz at the start; the run itself measured
+0.94 MHz over its ten cycles, which the model's comparison gets as a
frequency offset. What stays open: the run then locks 0.11 V above where
the settling run holds, where Kvco is lower, and model_err_inlock_pct reads
21.8 % at tt (limit 20 %).

Found later: the model bench's oscillator runs drive the codes from ideal
sources and the in-lock deck from kit tie cells, and the band lines followed
the tank through the bank switches' Cgd; at tt, band 22, that alone held the
whole deck's tank 17 MHz below the oscillator runs (doc/notes/vco-band-line-coupling.md).
With 0.4 pF on each band line the in-lock run's first placing run read the
tank 3.3 MHz off at tt, 1.2 at slow and 5.7 at fast at the settling run's
end vctrl (design-time loop runs of commit 486d499's decks), against 18.6 to
19.4 MHz before, and the second placing run left 0.07 MHz at tt.
