# vco: the varactor's flat region moves with process and temperature

In design-time transients at tt (code 32, an earlier tail DAC) the staggered
slices gave 66 to 78 MHz/V from 0.3 to 0.9 V. In the osc bench the curve
falls at one end of the window at each corner: to 21 MHz/V from 0.8 to
0.9 V at tt (mean 62), to 47 MHz/V from 0.3 to 0.4 V at fast (mean 74), and
to 29 MHz/V from 0.8 to 0.9 V at slow (mean 56), where that segment lies
outside the reach and the rest holds within 14 % (osc bench at tt, fast and
slow, schematic). The drop at tt is steeper than the design-time runs gave
and was not traced.

Cause: each slice's gate tap is a fixed ratio of vdd, and its C-V transition
lies where the tap less vctrl is near the slice's threshold. The threshold
moves by about 0.1 V between the corners, so the whole Kvco curve slides
along the window while the window stays put. The tail current also rises
with temperature on a held code, so the band's frequency drifts 19 MHz from
-40 to 105 C at fast (12 MHz at tt, 3 MHz at slow); the reach that lock needs, and with it the part of the
window that must be flat, grows to nearly all of it.

Not fixed. A tap that tracks the threshold (the ladder's foot on a
diode-connected replica of the varactor device, so that each tap sits a
threshold above a ratio of vdd) would hold the transitions in place; the top
slice then needs its own tap below vdd. The osc bench prints Kvco at six
points and its spread over the reach (kvco_spread_pct) at every corner; the
row kvco_flatness stands in signoff/pending.
