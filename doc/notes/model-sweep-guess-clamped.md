# model bench: the sampling sweep's reference guessed from a clamped line

With the tail code taken by the calibration's search, the model bench at tt
stopped with "the samples leave a quadrant of the VCO's phase empty"
(signoff sim model --corner tt, schematic, design-time run). The search
returned code 1: the tank reached 0.271 V a side at code 16 and 0.228 V at
code 8, so on that line pkdet's trip of 0.175 V lies below code 1.

Cause: the sampling sweep's reference is detuned from a guess of the
oscillator's frequency at the calibrated code, interpolated between the two
amplitude runs with np.interp, which holds the end value outside them. At
1.05 MHz a code the guess for code 1 was that of code 8, 7.6 MHz high
(6.3921 against 6.3846 GHz measured at code 1), so the sweep's samples did
not step a sixth of a cycle a period and missed a quadrant. The count from
code 8 had never returned a code outside the runs.

Fix: the guess is taken on the line through the two runs' frequencies,
extended past them (frequency_at in benches/model.py, with a test inside
and outside the runs). The same run then finished: tail code 1, 0.192 V a
side, cold_lock 10.225 us, relock_standby 1.601 us, relock_mode 1.56 us,
no model assertion, loop bandwidth 4.08 MHz with 1.12 dB of peaking.
