# noise: bias noise over its jitter share

At slow the budget gives 0.31 ps in all, of which the bias block's current
into the oscillator takes 0.22 ps, against a share of 0.2 ps for the bias;
the tail DAC's own devices add 0.10 ps. At tt the bias takes 0.23 ps of
0.29 ps. Runs: the model bench at slow and at tt on the schematic
(`signoff sim signoff/pesspll.toml model --corner slow`, and tt), budget at
band 11, tail code 8 (slow) and band 23, tail code 8 (tt).

Cause: the tail DAC mirrors ib_vco (20 µA) up to the tail current, 52 times
at code 8 (a base of 44 and one per code), so the flicker noise of the
DAC's input diode (XMd) and of the bias block's ib_vco mirror (XMpd, XMpo)
reaches the tail 52 times larger in current. The oscillator turns tail
current into frequency through its amplitude (pushing 46 MHz/mA at slow and
49 MHz/mA at tt, from a four-LSB tail step in the kick run), so this noise is
frequency noise. The loop suppresses it inside its bandwidth, and what is
left peaks near 0.8 MHz offset.

Fix: a low-pass of rppd and cap_cmim between the DAC's diode and its
mirror gates, 10.6 kohm against 4.1 pF and about 1.4 pF of gates, a corner
near 2.7 MHz. The corner is held there by the start: the gates charge
through the resistor after en, and the logic's first calibration read comes
about 0.36 us after en, by when tau = 58 ns has settled the tail within
0.5 %; the 160 kHz corner first proposed would leave the first trial's
current 10 % short. The tail current's noise at code 16 with the tail node
held (design-time .noise of the DAC with bias, slow, pA/sqrt(Hz)):

| offset | 316 kHz | 1 MHz | 3.16 MHz | 10 MHz | 31.6 MHz |
|---|---|---|---|---|---|
| no filter | 405 | 272 | 181 | 77.7 | 25.4 |
| 10.6 kohm, 4.1 pF (built) | 417 | 260 | 118 | 38.5 | 15.8 |
| 5.3 kohm, 8.9 pF (not built) | 402 | 224 | 85 | 27.6 | 13.8 |
| mirrors at l = 1 um, same W/L | 24 % less than built at 10 MHz, for four times the gate area | | | | |

Below the corner the filter's resistor adds its own thermal noise (the
316 kHz column); a larger capacitor with a smaller resistor at the same tau
lowers it, at twice the area (77 um square). What is left at the top is
mostly the mirrors' own noise.
