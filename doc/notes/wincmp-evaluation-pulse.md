# wincmp: evaluation pulse too short

To keep both kicks on the 20 fF hold caps at the clock instant, the PMOS
latches evaluate only during a pulse made by three slow inverters and a NAND.
With a 0.5 ns pulse the latches did not resolve inputs near the threshold
before reset, so the set-reset latch kept its old state: no decision changed
up to 72 mV. Fix: inverters of l=1u, a 1.25 ns pulse; the measured threshold
is then 62.8 mV rising and 63.2 mV falling (0.4 mV hysteresis, the ramp step).
