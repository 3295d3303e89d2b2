# in-lock run: the tank started at a peak of its swing

The in-lock run (benches/inlock.sp) first set the tank's sides to vdd ± A at
time 0 (.ic), A being the settled amplitude a side. In a 5 ns trial at tt
(band 23, tail 8, vctrl 0.611 V, schematic) the tank swung 1.57 V a side over
the first 0.5 ns and settled to 0.21 V only after 2 ns, and its period ran
from 159.6 ps down to 155.9 ps before it settled at 156.96 ps.

Cause: the operating point that ngspice solves under .ic treats the coil as
a short, so vdd ± A across each half's 4.021 ohm drove A / R = 57 mA into
the coil. At time 0 the tank held that current and the capacitive energy of
the peak together, ten times the running current (Q = wL / R = 10).

Fix: the tank starts at a falling zero crossing with the coil carrying its
running peak current, A / (w L) a side. The .ic sets vdd ± R A / (w L)
(2.2 mV at A = 0.215 V), so the operating point drives exactly that current.
From that start the same trial swung 0.247 V a side over the first 0.5 ns
and 0.221 V by 3 ns, with the period within 0.1 ps of 156.9 ps from the
second cycle on. The pair's gates and the varactor gates need no .ic, since
at a zero crossing they sit at their bias.
