# noise: bias and tail noise over their jitter shares

The first budget at slow gave 0.52 ps in all, of which the bias block's
current into the oscillator took 0.37 ps and the tail DAC 0.25 ps, against
shares of 0.2 ps for the bias and 0.3 ps for the whole oscillator. Run:
model/noise.py at slow on the schematic (band 27, tail code 12, loop
parameters of tests/cases/noise_params_slow.txt), 255 s.

Cause: the tail DAC mirrors ib_vco (20 µA) up to the tail current, 60 times
at code 12, so the flicker noise of the DAC's input diode (XMd) and of the
bias block's ib_vco mirror (XMpd, XMpo) reaches the tail 60 times larger in
current. The oscillator turns tail current into frequency by amplitude
(pushing 71 MHz/mA at slow, 53 at tt, measured by one tail LSB step in the
kick run), so this noise is frequency noise. Inside the loop's bandwidth it
is suppressed, and most of it lands near 0.6 MHz, below the loop's corner.

Fix, proposed for the oscillator's tail DAC: an rppd and cap_cmim low-pass
between the diode and the mirror gates (for example 200 kohm and 5 pF, a
corner near 160 kHz) removes the diode's and the bias block's noise above
the corner; longer mirror devices lower what is left. Not yet built: the
oscillator is being revised on its own branch.
