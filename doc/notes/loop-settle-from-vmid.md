# loop: the lock point does not settle within 1 us of the preset

The settling run at tt (benches/loop.py by hand on the committed deck,
schematic blocks with the fitted oscillator, the logic in d_cosim) starts
from vmid (0.6106 V) on band 23, tail code 8, 7.33 MHz slow and 0.92 rad
late. The preset is released at 46.6 ns. Over the first block the sampler
alone cannot pull in: the phase slips a cycle every 145 ns and C1 stays
within 4 mV of vmid. The logic judges its first 32-cycle block at 386 ns
and drives up for 21 cycles (to 596 ns), which lifts C1 to 0.685 V, 77 % of
the 96 mV that the residual needs at 80.7 MHz/V. The sampler then holds the
phase, but C1 is still about 20 mV below vctrl, so the loop holds a held
error of 40 to 45 mV (well outside wincmp's window) to pump the rest through
R1. C1 climbs at about 16 uV/ns and its gap closes with a time constant near
600 ns. At 1050 ns the lock point still drifts 3.07 ps over the last 20
periods (limit 0.2 ps), settled has been low for the last 32 periods, and
lock has not been flagged. Extrapolated from that decay, settled rises about
1.5 us and lock about 1.9 us after the release; not run.

Cause: the helper is quantised and late. It acts only after a whole block
(320 ns), its pulse is four cycles a quadrant of the block's rotation, so a
correction is left with up to half a quadrant (0.8 MHz, 10 mV of C1) plus
what the 10 uA current falls short of the logic's four cycles a quadrant,
and every volt the helper leaves on C1 settles through the loop's slow pole.

Fix: none within the helper's own path. A stronger helper changes the first
correction's size but not the quantisation or the slow pole. The options
are the filter's zero and damping (a faster slow pole), the helper fed into
C1's node (a port of pump and lpf, so a change of the top level), and an
earlier, finer first helper decision in the logic.
