# divq: latch loop gain below one

The first cut (286 ohm loads, 8 um track and hold pairs) never split its outputs:
started from an imbalance, the ring settled to zero differential voltage at every
input frequency, because the hold pair's gm times the load was below one. With
520 ohm loads it divided at tt but not at slow with a 0.2 V input (ss, 105 C,
the outputs' common mode pushes the clock transistors into triode).

Fix: 520 ohm loads and a hold pair 1.5 times the track pair (12 um against 8 um).
It then divides 5.6 to 7.0 GHz with 0.15 V a side at slow and fast, and 4.8 to
8.4 GHz with 0.3 V at every corner; it free-runs at 3.8 to 4.3 GHz.
