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

The pump's on-time is longer than pgate, as above, and the oscillator's
amplitude moved twice while the loop was resized: first down to pkdet's new
trip (about 0.18 V a side), then up to 0.22 to 0.25 V, where the calibration
now stops at the start-up tail code (8) because code 0 is already above the
trip. The sampler's gain follows the amplitude (0.17 to 0.24 V/rad). Gm was
set for the last of these, and the filter was sized on the measured K_d and
Kvco for zeta near 1.2, with the zero near 0.55 MHz and the -3 dB point near
4.5 MHz at tt:

| part | first loop | now |
|---|---|---|
| R1 | 15 kohm | 16 kohm |
| C1 | 30 pF (four units) | 18 pF (two units) |
| C2 (cmim, plus about 60 fF of loads) | 0.56 pF | 0.33 pF |
| pump Gm (Rdeg) | 18 uS (67 kohm) | 20 uS (60 kohm) |
| helper current | 5 uA | 10 uA |

The table gives the figures at each corner (model bench, schematic, with the
oscillator as last merged). The noise budget does not bear on these figures,
so these runs were made on a copy without it; its jitter is in the model
bench's full runs. Gm R1 holds within 3 % over the corners; the rest of the
spread is the sampler's gain and Kvco.

| corner | K_d (uA/rad) | Kvco at vmid; lock range's ends (MHz/V) | -3 dB at vmid; ends (MHz) | peaking at vmid; ends (dB) |
|---|---|---|---|---|
| tt | 2.94 | 74.7; 73.3, 76.1 | 4.84; 4.75, 4.94 | 0.99; 1.01, 0.98 |
| slow | 2.44 | 70.7; 87.6, 52.7 | 4.21; 5.37, 3.10 | 0.93; 0.80, 1.16 |
| fast | 3.73 | 76.4; 64.0, 87.9 | 5.66; 4.70, 6.61 | 1.06; 1.20, 0.96 |

At tt zeta is 1.25 and the slow pole 234 ns. The lock range's high end
misses the 3 to 6 MHz row at fast, where Kvco rises to 88 MHz/V and the
sampler's gain is 10 % above tt's (the tank at 0.24 V a side, pinned by the
start-up tail code). A flatter Kvco at the corners, or a start-up tail code
that lets the calibration reach pkdet's trip, brings the ends inside; no
filter moves both corners' ends inside alone.

The model's relock from standby takes 2.015 us at slow with this loop
(1.905 us with Gm at 25 uS), above the 2 us row. A Gm of 25 uS instead puts the -3 dB point at vmid at
6.67 MHz at fast.

The helper's 10 uA, gated by pgate (2.24 ns of the 5 ns period), slews the
18.4 pF of C1 and C2 across half a bank step (7.3 MHz at 75 MHz/V) in 0.40 us
at tt (0.33 us at fast, 0.48 us at slow). The preset's slower time constant is under 3 ns at
every corner, within the 12 ns rule.
