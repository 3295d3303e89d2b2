# wincmp: clocked by eq, so settled never rose

wincmp was clocked by eq, the 0.2 ns pulse that also shorts the hold pair.
Its latches need about 1.25 ns to resolve, and 60 ps after the edge the held
error had already lost 35 to 40 % to the equaliser. Over 34 decisions with
held errors from -202 to +298 mV settled never rose, so lock could never be
flagged. The thresholds were also set for a 0.4 V input level, while the hold
caps sit at 0.30 to 0.34 V, and the window (vdd/20, 60 mV) was about 4.8 ps
of phase error at the sampler gain measured at tt (0.31 V/rad).

Fix: wincmp is clocked by pgate, so it decides on the held sample after the
hold and before eq, and both of its kicks fall inside the pump window. The
threshold taps sit at 0.258 vdd and 0.275 vdd, centred on the hold caps'
common mode, and the window is vdd/60. benches/wincmp.sp drives the real
sampler from a tank stand-in and sweeps the held error through the zero-held
point in 0.2 ps steps at every corner.

Result (wincmp bench, schematic, the merged sampler and pump, tank 0.2 V a
side as the calibration leaves it): the window is -2.79 to +2.76 ps at tt
(24.1 and 22.5 mV), -2.87 to +2.79 ps at slow (22.2 and 20.7 mV) and -2.88
to +3.18 ps at fast (25.5 and 24.6 mV), so the fast corner is 0.18 ps over
and one decision is high beyond 3 ps. With a 0.3 V tank the same window is
-1.81 to +2.23 ps at every corner. The loop bench reads settled high over
the last 20 periods of its closed run at tt, slow and fast.

The window can't simply narrow by a tenth: the loop holds lock at -14.1 mV
at tt (loop-settled-offset.md), 8 mV inside the edge. A narrower window
waits for a smaller pump offset.
