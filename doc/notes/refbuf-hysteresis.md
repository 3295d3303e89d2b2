# refbuf: no hysteresis with weak cross-coupled loads

The first comparator loaded each input device with a diode and a cross-coupled
PMOS at 0.7 of the diode's width. It showed about 1 mV of hysteresis: with the
cross pair weaker than the diodes the positive-feedback loop gain is below one,
so the stage never latches. Hysteresis needs the cross pair stronger than the
diodes; at 1.55 times their width the window is about 30 mV at tt.
