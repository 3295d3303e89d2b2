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

## What the bench ran before the cut below

- One ngspice at a time (PROCESSES = 1; no pool).
- The bank: one session a window end, 64 runs of 1.0 ns, frequency from
  0.2 ns. Kvco: one session of seven 2.0 ns runs, frequency from 0.4 ns.
- Drift: 4 ns at each temperature end, frequency from 2 ns. A 1 ns run is
  not enough there: the amplitude at -40 and 105 C departs from the corner's,
  and the frequency moves with it (band 32, tail 8, vmid, tt: 0.2 to 1.0 ns
  gives 6235.75 and 6236.70 MHz, 2 to 6 ns gives 6229.28 and 6245.65 MHz,
  4 to 6 ns 6229.14 and 6245.57 MHz). Kept as it was.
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

## Cost before the cut

`build/bench.sh osc tt` (design-time runner: the bench as signoff calls it,
under /usr/bin/time), one ngspice at a time: 1321 s of CPU, 22.1 minutes
wall at a machine load of about 3. In the sign-off run of commit d00f2d9
the bench took 25 to 31 minutes at each of its five conditions, about 140
CPU-minutes in all; its budget is 8 CPU-minutes at each condition.

## The cut

Design-time runs, tt, schematic, on this machine (8 cores shared, load 2.5
to 4.3). The bench before: `signoff sim signoff/pesspll.toml osc -j 1
--corner tt --at vdd=1.2 --at temp=27` on commit 5b75e82 (without `--at`,
`signoff sim --corner tt` also runs tt at both crossings' supply and
temperature, three benches side by side unless -j 1).

### What no row reads, dropped

- tail_max_safe: four 6 ns runs at band 0 (42 s of 619 at tt). No row
  reads it, and the model takes its tail_max_safe from its own parameter
  file, not from this bench. No longer printed.
- At a crossing (ff at 1.14 V and 105 C, ss at 1.26 V and -40 C) the rows
  read fmin_ghz, fmax_ghz, overlap_min_mhz and stress_v alone. The bench
  knows a crossing by its supply or temperature off its corner's own (the
  limits' corner table) and runs there only the calibration, the bank and
  the stress runs. Kvco, drift, split, the temperature ends' calibrations
  and their stress and start-up runs are not run at a crossing, so kvco_*,
  drift_mhz, reach_*, split_mhz, tail_code_cold, tail_code_hot,
  stress_cross_v and start_cross_v are no longer printed there.

### The bank: 0.6 ns runs, frequency from both zero crossings

Every code at both ends of the window, one 3.0 ns run a code from the
bench's start (split 0.09 times the calibrated 194 mV), every window read on
the same runs (580 s of CPU). "Both": the mean of the periods of the rising
and of the falling zero crossings after the window's start
(oscmeas.frequency_both); over 0.4 ns the rising crossings alone hold two
periods at 5.8 GHz.

| window | fmin | fmax | overlap (pair) | lsb max / min | band_6400 / 6200 | every code against 1.5 to 3 ns |
|---|---|---|---|---|---|---|
| 1.5 to 3.0 ns, rising | 5818.50 | 6789.67 | 21.84 (47) | 19.02 / 11.43 | 21 / 35 | |
| 2.0 to 3.0 ns, rising | 5818.44 | 6789.49 | 21.84 (47) | 19.02 / 11.42 | 21 / 35 | |
| 0.2 to 1.0 ns, rising (before) | 5819.01 | 6784.70 | 21.64 (59) | 18.01 / 11.49 | 21 / 35 | -5.1 to +0.6 |
| 0.2 to 0.8 ns, both | 5819.00 | 6782.81 | 21.62 (59) | 17.94 / 11.49 | 21 / 35 | -7.0 to +0.6 |
| 0.2 to 0.7 ns, both | 5818.93 | 6781.88 | 21.62 (61) | 18.12 / 11.49 | 21 / 35 | -7.9 to +0.6 |
| 0.2 to 0.6 ns, both (now) | 5818.65 | 6780.65 | 21.59 (61) | 18.25 / 11.50 | 21 / 35 | -10.4 to +0.4 |
| 0.15 to 0.5 ns, both | 5817.57 | 6775.28 | 21.61 (61) | 17.77 / 11.48 | 21 / 34 | -14.4 to -0.9 |
| 0.2 to 0.5 ns, both | too few crossings at the high codes | | | | | |

MHz throughout. The error is largest at the low codes (band 0: -4.7 MHz
from 0.2 to 1.0 ns, -10.2 from 0.2 to 0.6 ns), whose own swing (254 mV a
side at band 0) lies farthest from the 194 mV they start at; of the codes
looked at one by one (0 to 11, 20, 32, 47, 48, 59, 60, 63), those from 47
up lie within 1.6 MHz in every window. Against the rows: the overlap moves 0.25
MHz, where its smallest margin is 14.4 MHz (slow, sign-off run of commit
d00f2d9); fmax reads 9 MHz below the settled value, where its margin is at
least 150 MHz; fmin moves by 0.15 MHz. The bench's own run at tt (0.6 ns runs) read
fmin 5818.6, fmax 6780.6 and overlap 21.59 MHz at pair 61, as the table's
0.6 ns row, but lsb_max 18.51 MHz against the row's 18.25: a 0.6 ns run and
the first 0.6 ns of a 3 ns run differ in their last time steps, and one
code's step moved by 0.26 MHz. No row reads lsb_max.

A start at each code's own swing was tried and is not used: splits of 0.09
and 0.11 times that swing at bands 0, 8 and 20 (0.9 V, 1.0 ns) read 2.6 to
19.5 MHz above the settled frequency. Over the first nanoseconds the
frequency remembers the start's size (the pair's gates are biased through
20 kohm against 250 fF, 5 ns), so no split suits every code.

All 128 runs are one session, with one new start between the window's ends.

### Kvco: kept at 2.0 ns

Seven 4 ns runs from the Kvco runs' start, windows read on the same runs:

| window | Kvco at 0.35, 0.45 ... 0.85 V, MHz/V | spread | mean |
|---|---|---|---|
| 2 to 4 ns, rising | 63.12 74.70 71.68 71.03 72.17 56.64 | 16.98 % | 68.22 |
| 0.4 to 2.0 ns, rising (the bench) | 63.50 74.63 71.64 71.08 71.78 55.64 | 18.23 % | 68.04 |
| 0.4 to 1.5 ns, both | 63.50 74.65 71.61 71.19 71.61 55.37 | 18.56 % | 67.99 |
| 0.3 to 1.2 ns, both | 63.87 74.53 71.62 71.08 71.45 54.80 | 19.28 % | 67.89 |
| 0.2 to 1.0 ns, both | 64.33 74.38 71.33 71.28 71.23 54.35 | 19.86 % | 67.82 |

Every shorter run moves the 0.85 V segment down and the spread toward its
20 % limit at tt, so the Kvco runs keep their length. (The 2 ns runs already
read the spread 1.25 points above 2 to 4 ns.)

### Stress runs: 4 ns, was 6 ns

They start at a split of 0.25 V a side and read the peak from 3 ns. Two of
the probes as 6 ns runs (2 ps largest step), peak stress in V:

| run | 3 to 6 ns | 3 to 4 ns | 2 to 3 ns | from a start at its own swing, 2 to 3 ns |
|---|---|---|---|---|
| band 32, tail 24, 0.9 V | 1.4399 | 1.4399 | 1.4784 | 1.4351 |
| band 0, tail 8, 0.9 V | 1.4194 | 1.4194 | 1.4587 | 1.4253 |

The peak after 3 ns lies in its first nanosecond, where the start's ring is
still dying, so a 4 ns run reads the same figure: the bench at tt read
stress_v 1.4737 and stress_cross_v 1.4973 V before and after. The probes
are one session of five runs, ordered by vctrl. The last column shows that
the figure is the start's as much as the tank's, by up to 6 mV either way;
the start is kept, so the figure means what it meant.

### Split runs: 4 ns, was 6 ns

One 6 ns run of each phase from the split runs' start (0.15 V):

| window | 3 to 6 | 3 to 4 | 3 to 5 | 4 to 6 | 2 to 3 | 2 to 4 ns |
|---|---|---|---|---|---|---|
| split_mhz | -0.740 | -0.763 | -0.750 | -0.733 | -0.758 | -0.760 |

Now 4 ns runs read from 2 ns: -0.760 against -0.740, with the row's limits at
plus and minus 2 MHz. From a start at the tank's own swing the split read
-0.57 to -0.62 MHz, so that start is not used.

### The temperature ends' calibration

At the corner's own temperature (slow at 105 C, fast at -40 C) the decks are
the calibration's own, so the count's decisions are read rather than run
again. A hotter end searches from the corner's code; a colder end needs
more current and searches from half way between the corner's code and
TAIL_MAX. At tt the cold end ran codes 16 and 15 (trip, no trip) where the
search from the corner's code ran 8, 9, 11, 15, 23, 19, 17 and 16; both find
16, and the hot end 8.

### Tried and not used

Each bank run's operating point takes about 215 Newton iterations (dynamic
gmin stepping) against about 690 for a 0.6 ns transient. itl1 of 10 or 30,
gminsteps 1 or 3, and noopiter left the iterations as they were or cost more
(noopiter: 30.7 s of CPU for eight runs of 0.01 ns against 4.3 s).

## Every osc row's figure before and after the cut

The bench at tt (schematic), the two runs of the table below:

| row (figure) | limit | before | after |
|---|---|---|---|
| tuning_low (fmin_ghz) | at most 6.15 | 5.81901 | 5.81865 |
| tuning_high (fmax_ghz) | at least 6.45 | 6.78470 | 6.78065 |
| band_overlap (overlap_min_mhz) | at least 0 | 21.641 (pair 59) | 21.591 (pair 61) |
| oscillator_stress (stress_v) | at most 1.6 | 1.47372 | 1.47372 |
| tail_temperature_stress (stress_cross_v) | at most 1.6 | 1.49735 | 1.49735 |
| tail_temperature_start (start_cross_v) | at least 0.1 | 0.170677 | 0.170677 |
| kvco_flatness (kvco_spread_pct) | at most 20 | 18.2278 | 18.2278 |
| sampler_split (split_mhz) | -2 to 2 | -0.739567 | -0.759672 |

Unjudged figures that moved: lsb_max 18.006 to 18.506 MHz, carry_step
16.229 to 15.798 MHz (bank runs), reach_v 0.4648 to 0.4694 V (from
lsb_max; every Kvco segment lies inside the reach both times);
tail_max_safe (31) is no longer printed. tail_code, amplitude, conduction
angle, Kvco, drift and both temperature ends' codes (16 and 8) are the same.

## Cost now

The bench at tt, `signoff sim signoff/pesspll.toml osc -j 1 --corner tt
--at vdd=1.2 --at temp=27` before (commit 5b75e82) and after the cut; seconds
of ngspice a stage as the bench logs them:

| stage | before | after |
|---|---|---|
| calibration (code 8) | 12 | 16 |
| bank | 237 (two sessions of 64 runs of 1.0 ns) | 220 (one session of 128 runs of 0.6 ns) |
| stress probes | 71 (five 6 ns decks) | 61 (one session of five 4 ns runs) |
| tail_max_safe | 42 | not run |
| Kvco | 28 | 33 |
| drift | 16 | 18 |
| split | 20 | 23 |
| temperature ends' calibration | 110 (nine runs) | 52 (three runs) |
| stress and start-up on the other end's code | 83 | 99 |
| all | 619 | 522 |
| bench, /usr/bin/time | 622 s of CPU, 10:21 wall, load 4.3 at its start | 525 s of CPU, 8:44 wall, load 2.8 to 4.0 |

The same decks cost about a third more in the second run (the calibration
deck 12 and 16 s, a start-up run 28 and 39 s): the machine was busier, and
CPU time rises with the load of the other cores. At the first run's speed
the bench now costs about 395 s of CPU at tt. Not run, estimated from these
stages: slow counts four more calibration codes (about 50 s) and has its hot
end free, so about 440 to 460 s at that speed, near the 480 s budget; the
slow crossing (ss, 1.26 V, -40 C) counts 17 calibration codes and stops,
about 200 s.

The crossing ff at 1.14 V and 105 C, after the cut (`signoff sim
signoff/pesspll.toml osc -j 1 --corner fast --at vdd=1.14 --at temp=105`,
load about 3): 345.5 s of CPU, 5:46 wall; calibration 17 s (code 8, 319 mV
a side), bank 258 s, stress 69 s. fmin 6.0522 GHz, fmax 7.0025 GHz,
overlap 21.65 MHz (pair 55), stress 1.538 V on the pair's drain to bulk at
tail code 24. The crossing was not run before the cut, so these figures
have no comparison here. (Under `signoff sim --at` every osc row is read at
the given supply and temperature, so that run reports the rows without
`at` as not measured; `signoff run` reads those only at tt, slow and fast.)

Not run: slow and fast at their own supply and temperature, the slow
crossing, and any corner but tt for the comparisons above.
