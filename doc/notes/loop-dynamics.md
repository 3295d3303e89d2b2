# Loop dynamics: damping, zero and bandwidth

The first transistor loop (R1 15 kohm, C1 30 pF, C2 0.6 pF, Gm 18 uS) settled
with fn near 1.1 MHz, zeta of 1.4 to 1.7 and a slow pole of about 400 ns
(design review, L7), too slow to settle from the preset. The plan had sized it
on a pump on-time of 2.24 ns and a sampler gain of 0.31 V/rad. The model bench
then measured the blocks at tt (schematic, the oscillator of the first loop):
the pump's effective on-time is 3.51 ns (note pump-window-memory), so K_d was
3.96 uA/rad, not 2.5. With that K_d and 72 MHz/V, the first filter gives
fn 1.22 MHz, zeta 1.73 and a slow pole of 412 ns, which is what the transient
showed, and a closed-loop -3 dB of 6.3 MHz once C2 and the pump's delay are in
|H|.

The loop is modelled in VCO phase with no divider:

    K_d  = A_s Gm tau f_ref
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    D(s) = exp(-s t_d) (1 - exp(-s tau)) / (s tau)
    G(s) = K_d Z(s) 2 pi Kvco D(s) / s,    H = G / (1 + G)

tau and t_d are the pump's measured on-time and the delay of its charge after
the sampling instant (about 0.7 ns). The loop's bandwidth is 2 % of the
reference, so the continuous form with that delay is close to the sampled
loop. The row is the -3 dB point of |H|, C2 included.

## Fix

zeta near 1.2 with the zero near 0.6 MHz, and the bandwidth near 4.5 MHz:

| part | first loop | now |
|---|---|---|
| R1 | 15 kohm | 12 kohm |
| C1 | 30 pF (four units) | 22.5 pF (three units) |
| C2 (cmim, plus about 60 fF of loads) | 0.56 pF | 0.33 pF |
| pump Gm (Rdeg) | 18 uS (67 kohm) | 25 uS (40 kohm) |
| helper current | 5 uA | 12 uA |

Gm was raised because the oscillator's calibrated amplitude falls to about
0.18 V a side (branch osc, pkdet's new trip), which cuts the sampler's gain
from 0.30 to 0.17 V/rad. The model bench measured that oscillator (a copy with
the osc branch's vco, bias and sampler, tt, schematic, before the Gm change):
K_d 2.24 uA/rad, Kvco 91 MHz/V at vmid and 80 to 103 MHz/V at the lock range's
ends. With those figures and Gm 1.35 times higher, the response is 4.5 MHz
with 1.1 dB at vmid; zeta is 1.19 and the slow pole 210 ns. A loop gain 25 %
lower or higher moves the bandwidth to about 3.3 or 5.9 MHz, with at most
1.4 dB of peaking.

The helper's 12 uA, gated by pgate (45 % of the period), slews the 22.9 pF of
C1 and C2 by 0.1 V (half a 14 MHz bank step at 70 MHz/V) in 0.42 us. The
preset's slower time constant is 1.2 to 2.4 ns on the first loop's
oscillator (model bench, tt, slow and fast), within the 12 ns rule.

## Remaining

With the oscillator now on main, Kvco at vmid is 97 to 106 MHz/V and runs
from about 13 to 200 MHz/V over the lock range, so the bandwidth at vmid sits
above 6 MHz and the lock range's ends miss the rows at every corner (model
bench, tt, slow and fast). The rows are met only with the osc branch's
varactor. Once it lands, the model bench's figures at every corner replace
these estimates.
