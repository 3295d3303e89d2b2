# vco: where Kvco departs at slow and fast

Kvco along the window at band 32, on the calibrated tail code, before this
change (osc bench, schematic, design-time runs of the commit before; MHz/V
at the segments' middles):

| corner | 0.35 | 0.45 | 0.55 | 0.65 | 0.75 | 0.85 | mean | spread |
|---|---|---|---|---|---|---|---|---|
| slow (ss, 1.14 V, 105 C, code 11, 0.171 V) | 69.5 | 69.7 | 63.8 | 63.5 | 54.9 | 25.9 | 57.9 | 55.3 % |
| tt (code 8, 0.194 V) | 65.2 | 77.1 | 74.4 | 74.7 | 75.0 | 57.3 | 70.6 | 18.8 % |
| fast (ff, 1.26 V, -40 C, code 8, 0.240 V) | 49.3 | 73.4 | 81.8 | 82.0 | 85.7 | 82.8 | 75.8 | 35.0 % |

The measured drift (14.6 MHz at slow, 20.2 at fast) widens the reach to
0.51 V at slow and 0.48 V at fast, so every segment is judged at every
corner.

- slow departs at the top end: the 0.8 to 0.9 V segment falls to 26 MHz/V
  (and 0.7 to 0.8 V to 55). The top slice (gate tap at vdd) is the only one
  left moving there, and at 1.14 V its transition sits at vctrl = vdd - Vth
  = 1.14 - 0.42 = 0.72 V; the 0.17 V swing spreads it only to about 0.85 V.
- fast departs at the low end: the 0.3 to 0.4 V segment falls to 49 MHz/V.
  The lowest slice's tap is 0.6 vdd = 0.76 V there, so its transition sits
  at about 0.76 - 0.36 = 0.40 V, and nothing is moving below it.

Cause: the slices' 6.4 GHz C-V (kit models, small-signal, design-time)
puts the steepest point at Vgs = 0.36 to 0.42 V at slow and 0.34 to 0.38 V
at fast for l = 0.4 um (the hot slow and cold fast thresholds nearly meet),
so the corners' difference is mostly vdd: every tap is a ratio of vdd, and
the 0.12 V between slow's and fast's supply moves each transition by its
ratio times 0.12 V, the top one by all of it. A threshold-tracking ladder
would not help the top end, which is bounded by vdd - Vth.
