# logic: the tail search lowers the loop's gain on this tail DAC

With the calibration as a binary search, the model bench returned tail code
1 at tt and at slow (signoff sim model, schematic, design-time runs of
commit ad97f3d), where the count from code 8 had stopped at once on 8. On
this DAC, a base of 44 ib_vco plus one a code, the tank at code 1 already
lies above pkdet's trip: 0.192 V a side against 0.175 V at tt, 0.181 V
against 0.165 V at slow. The search returns the lowest code that trips, so
the amplitude falls from 0.219 V (code 8, sign-off run of commit 0285a9c)
to 0.181 V at slow, and the sampler's gain and K_d with it (2.51 to
2.15 uA/rad).

| figure at slow | code 8 (sign-off run of 0285a9c) | code 1 (this search) |
|---|---|---|
| loop_bandwidth | 4.32 MHz | 3.67 MHz |
| loop_bandwidth_high | 2.95 MHz | 2.36 MHz |
| loop_peaking | 0.92 dB | 1.03 dB |
| jitter | 0.421 ps | 0.514 ps |
| cold_lock | 10.485 us | 10.715 us |

At tt the loop's bandwidth fell from 4.81 to 4.08 MHz and its peaking rose
from 1.00 to 1.12 dB. loop_bandwidth_high stays missed at slow, now further
from its 3 MHz; the other rows of the model bench are met at tt and slow.

Cause: the search is right, and the DAC is not. Its codes span 1.7 : 1 of
tail current, all above what pkdet needs at tt and slow, so no code lands
the amplitude near lvl with the loop's gain that the filter was sized for.

Fix, not in this branch: the redrawn tail DAC whose codes 1 to 31 span the
corners with code 16 stress-safe, with pkdet's trip at the amplitude that
the loop is sized for (the pkdet for the class-C tank trips at 402 to
444 mV a side), after which the model bench's loop rows are to be run
again at every corner.
