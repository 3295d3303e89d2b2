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

Result (wincmp bench, schematic, tank 0.3 V a side): the window is -1.63 to
+1.94 ps at tt (22.3 and 23.4 mV), -1.73 to +1.99 ps at slow (20.9 and
20.8 mV) and -1.72 to +2.02 ps at fast (24.4 and 23.3 mV), with no decision
high beyond 3 ps and none low within 1 ps. The loop bench reads settled high
over the last 20 periods of its closed run at slow and fast.
