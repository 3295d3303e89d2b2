# osc bench: cost, and a start that rang the tank far past its swing

In the sign-off run of commit 403f2af the osc bench took 30 to 31 minutes a
corner on three ngspice runs side by side; signoff gives a command bench one
core. Its 128 bank runs, each its own deck of 2.8 ns, were most of it.

## What a run costs (design-time runs, tt, schematic, machine load 6 to 9)

- One deck of the oscillator with its loads: about 2.8 s before the first
  time step (kit models, expansion, operating point), then 3.3 s a simulated
  ns at a 3 ps largest step on a quiet core (957 time points for 2.8 ns, 3.1
  Newton iterations a point, 86 % of the time in device evaluation).
- In one ngspice session, a code changed by `alter` on its tie resistors
  costs a new operating point, about 1.1 s; a new start (`alterparam` and
  `reset`) costs about 2.2 s, as the deck is expanded again.
- So the kit's load is not what the bank costs: the simulated time is.

## The start

Every run starts from `.ic` on outp and outn. In the operating point that
holds them, each coil half carries kick / 4.02 ohm, and released, that
current rings the tank to about 11 times the kick a side. The old bank and
Kvco runs used a kick of 0.17 V: 1.28 V a side in the first 0.8 ns, and over
the measured 1.2 to 2.8 ns the frequency was still moving (band 32, vctrl
0.6 V: 6232.0 MHz there, 6236.9 MHz at 10 ns). A kick of 0.02 V starts the
tank at 0.22 V a side and the frequency lies within 1.5 MHz of its settled
6239.5 MHz from 0.2 ns on (design-time runs, tt, schematic).

Fix: bank, Kvco and drift runs start at 0.09 times the calibrated amplitude
(KICK_PER_V). The calibration, stress, split and start-up runs keep their
starts, so tail_code, stress_v, split_mhz, stress_cross_v and start_cross_v
come from the same runs as before.

## What the bench runs now

- One ngspice at a time (PROCESSES = 1; no pool).
- The bank: one session a window end, 64 runs of 1.0 ns, frequency from
  0.2 ns. Kvco: one session of seven 2.0 ns runs, frequency from 0.4 ns.
- Drift: 4 ns at each temperature end, frequency from 2 ns. A 1 ns run is
  not enough there: the amplitude at -40 and 105 C departs from the corner's,
  and the frequency moves with it (band 32, tail 8, vmid, tt: 0.2 to 1.0 ns
  gives 6235.75 and 6236.70 MHz, 2 to 6 ns gives 6229.28 and 6245.65 MHz,
  4 to 6 ns 6229.14 and 6245.57 MHz).
- The temperature ends' calibration searches from the corner's own code
  (1, 2, 4 codes away, then halves), where it ran three codes a round side
  by side.

## Short runs against 6 ns runs from the same start (tt, schematic)

| run | short | 2 to 6 ns | 4 to 6 ns |
|---|---|---|---|
| band 0, 0.9 V | 6784.80 | 6789.24 | 6789.03 MHz |
| band 0, 0.3 V | 6733.13 | 6737.61 | 6737.34 MHz |
| band 59, 0.3 / 0.9 V | 5866.02 / 5900.12 | 5865.41 / 5900.00 | MHz |
| band 60, 0.3 / 0.9 V | 5853.76 / 5887.66 | 5852.99 / 5887.41 | MHz |
| band 63, 0.3 V | 5819.06 | 5818.41 | 5818.37 MHz |
| Kvco points 0.3 to 0.9 V, band 32 | 0.15 to 0.18 MHz above the 2 to 6 ns values, every point | | |

The bank's short runs lie within 0.8 MHz of the settled frequency except at
band 0, 4.5 MHz low, where the swing departs most from the calibrated one;
the overlap of codes 59 and 60 reads 21.64 MHz short and 22.0 MHz settled.
Kvco's segments agree within 1 MHz/V.

## Figures, old bench and new (tt, schematic)

| figure | sign-off run of 403f2af | this bench, design-time run |
|---|---|---|
| tail_code, amplitude_v | 8, 0.194 | 8, 0.1939 |
| conduction_deg | 288 | 288.0 |
| fmin_ghz | 5.818 | 5.8191 |
| fmax_ghz | 6.769 | 6.7848 (6.789 settled) |
| overlap_min_mhz | 19.3 | 21.64 (pair 59) |
| lsb_max / lsb_min / carry, MHz | 19.7 / 11.2 / 18.0 | 18.0 / 11.5 / 16.2 |
| stress_v | 1.474 | 1.474 |
| tail_max_safe | | 31 |
| kvco_mhz_v (mean) | 62.3 | 68.1 |
| drift_mhz, reach_v | 11.6, | 16.29, 0.465 |
| kvco_spread_pct | 66.5 | 18.2 |
| split_mhz | -0.74 | -0.741 |
| stress_cross_v | 1.498 | 1.497 |
| start_cross_v | | 0.171 |

fmax, the bank's steps and Kvco moved because the old runs measured a tank
still ringing down from its start: the old Kvco spread of 66.5 % (20.9 MHz/V
at 0.85 V against a mean of 62) is not in the settled runs, where the 0.85 V
segment reads 56.7 MHz/V against about 71 elsewhere. The drift of 16.3 MHz
widens the reach to 0.465 V, so every segment is judged, and the 0.85 V one
sets the 18.2 %.

## Cost

`build/bench.sh osc tt` (design-time runner: the bench as signoff calls it,
under /usr/bin/time), one ngspice at a time: 1321 s of CPU, 22.1 minutes
wall at a machine load of about 3 (an earlier run of the same bench, before
the temperature ends' search, 1619 s at load 6 to 9). Of the ngspice time
in the earlier run: the bank 717 s (128 runs), the calibration at -40 C 282 s
(nine codes counted up; the search now tries eight), stress and safe-code
runs 295 s, start-up on the other end's code 171 s, the rest 200 s. At 3.3 s
a simulated ns on a quiet core the bench simulates about 330 ns a corner; it
does not reach the 10-minute budget without fewer or shorter runs of the
calibration, stress and start-up kinds, which keep their starts here so that
their figures stay.
