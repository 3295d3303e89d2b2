# wincmp: window wider than 3 ps at fast

With the threshold taps vdd/60 apart the window read -2.88 to +3.18 ps at
fast (25.5 and 24.6 mV), with one decision high at +3.1 ps (wincmp bench,
schematic, tank 0.2 V a side). The taps had been left wide on purpose: the
loop held lock at tt with about -24 mV of held error, from the pump's output
offset, and a narrower window would have lost settled there
(loop-settled-offset.md).

Cause: the taps are a ratio of vdd, so the window in volts is widest at
fast (21 mV of taps at 1.26 V), and the latches add 2 to 4.5 mV to each side
(25.5 mV read at fast). The sampler's gain, which turns volts into phase,
is no higher at fast than at tt.

Fix: once the pump's offset was gone (pump-offset.md), the taps moved to
vdd/70 apart (R2 1.7 kohm, R3 lengthened by 0.3 um to keep the taps centred
on the hold caps' common mode).

Result (wincmp bench by signoff sim at each corner, schematic, the cascoded
pump):

| corner | window, ps | window, mV | sampler gain, V/rad | false / missed |
|---|---|---|---|---|
| tt | -2.40 to +2.37 | 20.9 and 19.2 | 0.210 | 0 / 0 |
| slow | -2.50 to +2.39 | 19.4 and 17.7 | 0.189 | 0 / 0 |
| fast | -2.49 to +2.62 | 22.4 and 19.7 | 0.207 | 0 / 0 |

The wider side is 2.62 ps at fast against 3 ps, and the inner side 2.37 ps
at tt against 1 ps. Device mismatch (about 11 mV one sigma on a threshold
at tt) is not in this bench.
