# vco: the varactor's flat region moves with process and temperature

The staggered slices give a Kvco within 20 % of its mean over the window at
tt, but at fast Kvco falls to 50 MHz/V at 0.35 V against a mean of
76 MHz/V, and at slow to 29 MHz/V at 0.85 V against 56 MHz/V (osc bench,
fast and slow, schematic).

Cause: each slice's gate tap is a fixed ratio of vdd, and its C-V transition
lies where the tap less vctrl is near the slice's threshold. The threshold
moves by about 0.1 V between the corners, so the whole Kvco curve slides
along the window while the window stays put. The tail current also rises
with temperature on a held code, so the band's frequency drifts 19 MHz from
-40 to 105 C at fast; the reach that lock needs, and with it the part of the
window that must be flat, grows to nearly all of it.

Not fixed. A tap that tracks the threshold (the ladder's foot on a
diode-connected replica of the varactor device, so that each tap sits a
threshold above a ratio of vdd) would hold the transitions in place; the top
slice then needs its own tap below vdd. The osc bench prints Kvco at six
points and its spread over the reach (kvco_spread_pct) at every corner; the
row kvco_flatness stands in signoff/pending.
