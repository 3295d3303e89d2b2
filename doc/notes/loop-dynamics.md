# Loop dynamics: damping, zero and bandwidth

The first transistor loop (R1 15 kohm, C1 30 pF, C2 0.6 pF, Gm 18 uS) settled
with fn near 1.1 MHz, zeta of 1.4 to 1.7 and a slow pole of about 400 ns
(design review, L7), too slow to settle from the preset. The plan had sized it
on a pump on-time of 2.24 ns. The model bench measured the blocks of that loop
at tt (schematic): the pump's effective on-time is 3.51 ns (note
pump-window-memory), so K_d was 3.96 uA/rad, not 2.5. With that K_d and
72 MHz/V, the first filter gives fn 1.22 MHz, zeta 1.73 and a slow pole of
412 ns, which is what the transient showed.

The loop is modelled in VCO phase with no divider:

    K_d  = A_s Gm tau f_ref
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    D(s) = exp(-s t_d) (1 - exp(-s tau)) / (s tau)
    G(s) = K_d Z(s) 2 pi Kvco D(s) / s,    H = G / (1 + G)

tau and t_d are the pump's measured on-time and the delay of its charge after
the sampling instant (about 0.9 ns). The bandwidth is about 2 % of the
reference, so the continuous form with that delay stands for the sampled
loop. The row is the -3 dB point of |H|, C2 included. C2's pole and the delay
raise the -3 dB point well above the crossover's estimate: the first filter
gives 6.3 MHz with them and 4.6 MHz without.

## Fix

Two things moved K_d while the loop was resized. The pump's on-time is longer
than pgate, as above, and the oscillator now on main calibrates to about
0.18 V a side (pkdet's new trip), which cuts the sampler's gain from 0.30 to
0.17 V/rad. Gm was raised to hold K_d near 2.7 uA/rad, and the filter was
sized on the measured K_d and Kvco for zeta near 1.2, with the zero near
0.55 MHz and the -3 dB point near 4.5 MHz:

| part | first loop | now |
|---|---|---|
| R1 | 15 kohm | 16 kohm |
| C1 | 30 pF (four units) | 18 pF (two units) |
| C2 (cmim, plus about 60 fF of loads) | 0.56 pF | 0.33 pF |
| pump Gm (Rdeg) | 18 uS (67 kohm) | 25 uS (40 kohm) |
| helper current | 5 uA | 10 uA |

At tt the model bench reads K_d 2.67 uA/rad and Kvco 77 MHz/V, flat within
1 % over the lock range, and gives 4.51 MHz, 1.04 dB, zeta 1.21 and a slow
pole of 229 ns (model bench, tt, schematic). A loop gain 25 % lower or higher
moves the -3 dB point to about 3.4 or 5.8 MHz, with at most 1.3 dB.

The table gives the figures at each corner (model bench, schematic). The
noise budget stops with an error in this tree, so the slow and fast runs were
made on a copy without it; their other figures do not depend on it. Gm R1 holds within 3 % over the corners; the rest of the spread is the
sampler's gain and Kvco.

| corner | K_d (uA/rad) | Kvco at vmid, lock range's ends (MHz/V) | -3 dB at vmid, ends (MHz) | peaking at vmid, ends (dB) |
|---|---|---|---|---|
| tt | 2.67 | 77.0; 77.3, 76.6 | 4.51; 4.54, 4.49 | 1.04; 1.04, 1.05 |
| slow | 2.18 | 71.9; 93.6, 50.1 | 3.79; 5.08, 2.64 | 1.00; 0.83, 1.31 |
| fast | 3.72 | 78.8; 67.2, 90.1 | 5.84; 4.93, 6.78 | 1.04; 1.17, 0.94 |

The lock range's high end misses the 3 to 6 MHz row at slow and at fast.
At slow, Kvco falls from 94 to 50 MHz/V across the range. At fast, the
calibration cannot go below the start-up tail code (8), which leaves the
tank at 0.21 V a side against pkdet's trip of about 0.17 V, so the
sampler's gain is 19 % above tt's. The loop gain then spans 2.5 to 1 over
the corners and the range, more than the row's 2 to 1, and no filter moves
both ends inside it.

The helper's 10 uA, gated by pgate (2.24 ns of the 5 ns period), slews the
18.4 pF of C1 and C2 across half a bank step (7.3 MHz at 77 MHz/V) in about
0.4 us. The preset's slower time constant is under 2.5 ns at every corner,
within the 12 ns rule.
