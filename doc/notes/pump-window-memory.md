# pump: on-time longer than the pump window

The loop was first sized with the pump's on-time equal to pgate's width,
2.24 ns. The model bench gates the pump by refbuf into the filter at held
inputs of +0.1 and -0.1 V and divides the difference of the charges per period
by Gm times 0.2 V: the effective on-time at tt is 3.51 ns, with the charge's
centroid 2.48 ns after the sampling instant. When the tails switch off, the
mirror gates (o1, o2 and p6) decay through their own diodes, and the output
keeps about 3 uA for the whole track phase; at the next window the same nodes
must charge again before the output follows. K_d was therefore 1.6 times the
plan's, and the filter first sized here (20 kohm, 15 pF) gave a closed-loop
-3 dB of 13 MHz at tt (Kvco 102 MHz/V at vmid) instead of 4.5 MHz.

Fix: the filter is sized on the measured on-time (now 16 kohm, 18 pF, 0.4 pF
with Gm 20 uS, note loop-dynamics), and the model takes pump_window_ns from
that measurement at each corner, with the centroid's delay in the loop's
phase. With the 20 uS pump the on-time reads 3.44 ns at tt, 3.30 ns at slow
and 3.44 ns at fast (model bench, schematic). The on-time now depends on the
mirrors' speed as well as on the reference, so its spread over corners is
printed by the model bench (pump_window_ns) and enters the loop-gain spread.

With the cascoded mirrors (pump-offset.md) the pump bench's gated runs read
an on-time of 3.35 ns at tt, 3.22 ns at slow and 3.35 ns at fast (pump
bench, schematic); the model bench has not been rerun on that pump.
