# vco: no slice could move above vdd - Vth; the top slices now sit on a shifted control

Failure: with every slice's channel on vctrl and its gate on a tap of vdd,
a slice switches near vctrl = tap - Vth, so nothing moves above about
vdd - Vth = 1.14 - 0.42 = 0.72 V at slow. A slice contributes at 0.8 to
0.9 V at most half of what it gives at 0.7 to 0.8 V, so the top segment
cannot reach the mean with slices of that kind: 26 MHz/V against a mean of
58 at slow (55 % spread), and at fast the lowest tap (0.6 vdd) left the
0.3 to 0.4 V segment at 49 against 76 (35 %; the note "vco: where Kvco departs at slow and fast").

Tried and not taken:
- vctrl on the gates and the channels on low taps (the review's M6): such a
  slice inverts when vctrl rises above tap + Vth, so its capacitance rises
  with vctrl and its Kvco is negative. The loop's polarity rests on a
  positive Kvco, so it can only subtract.
- PMOS slices (gate on vctrl, channel on a tap): inversion ends at
  vctrl = tap - |Vtp|, and |Vtp| is 0.44 V at slow, no higher reach than
  the NMOS (kit C-V at 6.4 GHz, design-time).
- long channels for a lower threshold (Vth falls to 0.28 V at l = 8 um):
  their channels cannot follow 6.4 GHz (Q of 1 to 2), and the osc bench's
  start stops on "timestep too small" at vctrl with them in.

Fix: a source follower of the slices' own device and length (1 / 0.4 um,
0.5 to 4 uA over the window through 100 kohm of rppd) gives vcs = vctrl - Vgs, and Vgs tracks
the slices' Vth (0.39 V at slow, 0.38 V at fast at vctrl = 0.7 V; gain
0.72 from the body effect). A slice with its channel on vcs switches near
vctrl = tap, anywhere in the window, and still loses capacitance as vctrl
rises. Three slices stay on vctrl for the lower half (taps 0.44, 0.56 and
0.74 vdd) and three sit on vcs for the upper half (taps 0.56, 0.74 and
0.87 vdd). Sizes: the osc bench's Kvco session run on one slice at a time
at nine taps of each kind at slow and fast, a non-negative least-squares
fit of their sum to a flat 62 / 80 MHz/V, then twice corrected by the
whole set's own runs (the sum overstates by 10 to 20 % at the top).

Result (osc bench's Kvco session, schematic, design-time, on the codes
the commit before calibrated; the osc bench at each corner agrees within
0.6 %, below):

| corner | 0.35 | 0.45 | 0.55 | 0.65 | 0.75 | 0.85 | mean | spread |
|---|---|---|---|---|---|---|---|---|
| slow, code 11 | 64.5 | 58.2 | 57.6 | 61.1 | 61.7 | 55.6 | 59.8 | 7.9 % |
| tt, code 8 | 73.8 | 67.1 | 68.3 | 68.3 | 68.6 | 65.3 | 68.6 | 7.7 % |
| fast, code 8 | 82.2 | 79.1 | 75.6 | 81.6 | 77.8 | 74.4 | 78.4 | 5.2 % |
| slow, code 15 (amplitude +24 mV) | 65.1 | 58.7 | 57.3 | 59.3 | 60.9 | 57.0 | 59.7 | 9.0 % |

Osc bench (signoff sim osc, schematic, design-time, at each corner's own
supply and temperature; the ss, 1.26 V, -40 C crossing not judged here):

| | slow | tt | fast |
|---|---|---|---|
| kvco_spread_pct (was 55.3 / 18.6 / 35.0) | 8.46 % | 7.65 % | 5.12 % |
| Kvco mean | 59.8 MHz/V | 68.6 MHz/V | 78.5 MHz/V |
| calibrated tail code (was 11 / 8 / 8), amplitude | 14, 0.172 V | 8, 0.186 V | 8, 0.228 V |
| fmin, fmax | 5.598, 6.538 GHz | 5.785, 6.713 GHz | 6.000, 6.911 GHz |
| overlap_min | 16.9 MHz | 22.4 MHz | 27.8 MHz |
| stress, on the other end's code | 1.407, 1.332 V | 1.474, 1.512 V | 1.548, 1.582 V |
| drift of a held code, -40 to 105 C (was 14.6 / - / 20.2) | 21.6 MHz | 25.9 MHz | 24.9 MHz |

Model bench (signoff sim model, model fitted to the schematic, design-time):
-3 dB at vmid, the lock range's low and high ends 4.27, 4.66, 3.86 MHz at
slow (was 4.32, 5.76, 2.95) and 5.11, 4.70, 5.48 MHz at fast (was 5.21,
3.98, 6.37); peaking 0.93, 0.88, 1.00 dB at slow and 1.14, 1.21, 1.09 dB at
fast; jitter at slow 0.474 ps (noise budget; 0.421 before, the tank's lower
Q at the model's code 8).

At ff, 1.14 V, 105 C: fmin 6.020 GHz, fmax 6.939 GHz, overlap 30.2 MHz,
stress 1.539 V. At slow on code 18, four above the calibrated 14 (0.205 V
a side, 33 mV more), the spread is 9.4 % (design-time Kvco session): about
0.03 % a millivolt.

What it costs:
- Loss. The slices' channels are lossy at 6.4 GHz (Q of 4 to 11 at
  l = 0.4 um, kit C-V) and the set is 3.0 um a side against 1.4: at slow the
  amplitude on a held code falls by about 20 mV (code 8: 132 mV, was 152),
  so the calibration ends three codes higher, and the ss, 1.26 V, -40 C
  crossing, which no code reached before, is further from its trip: 161 mV
  a side at code 24 there, against 168 before (osc bench at ss, 1.26 V,
  -40 C, design-time). Slices of l = 0.3 um (Q 1.6 times higher, the same
  threshold within 0.02 V) at 1.39 times the width gave back only 4 mV at
  slow on code 11 and lost 14 to 16 % of Kvco (design-time Kvco session),
  so they were not taken.
- Drift. A held code now drifts 22 to 26 MHz from -40 to 105 C, 5 to 7 MHz
  more: the follower's Vgs at a few microamps falls faster with temperature
  than the slices' Vth. The reach grows with it (0.64 V at slow).
- Follower noise. vcs carries 170 nV/rtHz at 10 kHz, 25 at 1 MHz and
  18 white (.noise at slow, design-time). Through the upper slices (up to
  about 80 MHz/V of vcs) and the loop's high-pass at 4 MHz it adds about
  0.02 ps rms from 10 kHz to 100 MHz, a hand estimate; the noise budget's
  kicks on the tank do not see it.
- A pole: vcs settles through the follower's output resistance (about
  15 kohm at 2 uA) on 150 fF, near 50 MHz at vctrl = 0.7 V (.noise at slow),
  lower where the follower runs on less current, but there (below 0.5 V)
  the upper slices are fully inverted and carry little of Kvco. At 4 MHz it
  costs the upper slices' share about 5 degrees; the model bench does not
  see it, the transistor loop runs do.
