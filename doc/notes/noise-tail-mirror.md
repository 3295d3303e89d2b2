# noise: bias and tail noise over their jitter shares

At slow the budget gives 0.40 ps in all, of which the bias block's current
into the oscillator takes 0.27 ps and the tail DAC 0.18 ps, against shares of
0.2 ps for the bias and 0.3 ps for the whole oscillator. Run: model/noise.py
at slow on the schematic (band 8, tail code 31, the model bench's parameter
file at slow), 371 s. The first oscillator (tail code 12) gave 0.37 ps for
the bias and 0.25 ps for the tail in the same run at slow.

Cause: the tail DAC mirrors ib_vco (20 µA) up to the tail current, 71 times
at code 31, so the flicker noise of the DAC's input diode (XMd) and of the
bias block's ib_vco mirror (XMpd, XMpo) reaches the tail 71 times larger in
current. The oscillator turns tail current into frequency through its
amplitude (pushing 60 MHz/mA at slow, from a four-LSB tail step in the kick
run), so this noise is frequency noise. The loop suppresses it inside its
bandwidth, and what is left peaks near 0.8 MHz offset.

Fix, proposed for the oscillator's tail DAC: an rppd and cap_cmim low-pass
between the diode and the mirror gates (for example 200 kohm and 5 pF, a
corner near 160 kHz) removes the diode's and the bias block's noise above
the corner, and longer mirror devices lower what is left. Not built: the tail
DAC belongs to the oscillator's block.
