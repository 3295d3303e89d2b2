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

Fix, proposed for the oscillator's tail DAC: an rppd and cap_cmim low-pass
between the diode and the mirror gates (for example 200 kohm and 5 pF, a
corner near 160 kHz) removes the diode's and the bias block's noise above
the corner, and longer mirror devices lower what is left. Not built: the tail
DAC belongs to the oscillator's block.
