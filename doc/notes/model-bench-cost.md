# model bench: cost, shortened runs and the noise kicks

In CI of commit 403f2af the model bench took 36 to 37 minutes a corner with
three or four ngspice runs side by side, and in a later CI its noise kicks
ran into the 45-minute time-out at tt. signoff gives a command bench one
core, so the bench now runs one ngspice at a time (together() calls one
after another).

## Long and short runs (tt, schematic)

The long run is the bench before the cuts, one run at a time
(`build/bench.sh model tt`, design-time runner calling the bench as signoff
does, machine load 6 to 9): 961 s of CPU, 17.4 minutes wall. The short run
is this bench (same runner, load 3 to 9): 644 s of CPU, 10.8 minutes wall.

| run | long | short |
|---|---|---|
| oscillator runs | 12 ns from a 0.05 V split (tank starts near 0.55 V a side) | 6 ns from 0.02 V (near its own 0.23 V) |
| sampler phase sweep | 48 ns, 8 samples | 37 ns, 6 samples after 6 ns |
| pkdet | 0.05 to 0.45 V over 40 clocks | 0.09 to 0.29 V over 20 clocks, the same 10 mV a clock |
| wincmp | +-150 mV over 60 periods | +-60 mV over 24 periods, the same 5 mV a period |
| window, filter, pump | unchanged | unchanged |

The oscillator's frequency from a 0.05 V split is 4 MHz low at 4 ns and
within 0.5 MHz of its 12 ns value from 8 ns; from 0.02 V the 6 ns run is
within 0.5 MHz and 2 mV (band 23 at vmid: 6392.17 MHz and 228.2 mV at tail
8 against 6392.67 MHz and 227.1 mV; 6400.63 MHz and 271.2 mV at tail 16
against 6400.83 MHz and 269.2 mV). The sweep's fit on the first 36 ns of
the 48 ns run gives 0.2149 V/rad and -0.7969 rad against 0.2148 and -0.7975.

| figure | long | short |
|---|---|---|
| bw_mhz, peaking_db | 4.786, 1.005 | 4.742, 1.011 |
| band_code, tail_code | 23, 8 | 23, 8 |
| sampler_gain_v_rad, offset | 0.2148, 0.7975 | 0.2153, 0.7949 |
| amp_v_per_code, amp_code0_v | 0.00527, 0.1849 | 0.00539, 0.1851 |
| lvl_v | 0.1751 | 0.1751 |
| gm_us, pump_window_ns | 19.82, 3.406 | 19.82, 3.406 |
| wincmp_low / high, mV | -20.65 / 19.35 | -20.65 / 19.35 |
| f_code0_ghz, band_lsb_mhz | 6.7770, -14.686 | 6.7773, -14.692 |
| kvco_mhz_v | 74.71 | 73.90 |
| kvco_curv, 1/V | 0.063 | -0.084 |

kvco_curv is the second difference of three frequencies 0.3 V apart, about
0.5 MHz, no larger than the runs' own agreement: the sweep run at vmid reads
0.67 MHz below a run at the same codes with an undetuned reference (long
run). The bandwidths at the lock range's ends follow it by 4 to 5 %.

## Cost of each run (seconds of one ngspice)

tt: filter 33, pkdet 49, bias start-up 8, six oscillator runs 32 to 49
each, sweep 148, two drift runs 34 and 29, pump 2, window 48, wincmp 38,
the real-number model in Icarus about 50. The oscillator deck costs 5 to 6 s
a simulated ns at that load.

## Noise budget, at slow only

The jitter row is judged at slow only; at tt and fast the bench says so on
stderr and runs no noise. The kick run: 20 kicks 6 cycles apart with 3
cycles skipped after each (28, 9 and 4 before), largest step 1 ps (0.75),
and the two period runs at 3 ps (0.75). Design-time runs at slow, band 11,
tail 8, the same start:

| | before | now |
|---|---|---|
| kick run | 55.8 ns, 946 s | 35.1 ns, 360 s |
| isf_rms_rad_fc | 0.006009 | 0.006042 (+0.6 %) |
| frequency step of the tail push | 3.51 MHz | 3.90 MHz |

The push's step is read against the period that the kick segments fit, and
the oscillator's frequency still moves by up to 3 MHz over the kick run
(6358.7 MHz before the first kick, 6361.9 MHz before the push, in the run
before the change; 6358.3 and 6357.6 MHz in the new one), so the pushing is
good to about 10 % either way; measured from the stretch before the first
kick, the step reads 4.71 and 4.74 MHz in the two runs.

Model bench at slow (`build/bench.sh model slow`, load 2 to 4): jitter_ps
0.333 against 0.325 in the sign-off run of commit 403f2af (schematic,
estimate); bias 0.249 ps, pair 0.135, tail 0.116, coil 0.095; isf_rms
0.00604 rad/fC. 926 s of CPU, 15.5 minutes wall, 363 s of it the noise
budget.

## Measured where they were typed in

- Drift: the calibrated codes at vmid at -40 and 105 C, 6 ns each. 21.6 MHz
  at tt (23.3 ppm/C) and 17.2 MHz at slow (18.6 ppm/C), where 10 MHz was
  typed in; it widens the lock range, and at slow the high end's
  bandwidth reads 2.94 MHz (model bench, slow, schematic), below 3 MHz.
- bias_us: bias and the loop filter from en rising, 200 ns at a 50 ps
  step: vmid within 1 % after 17.5 ns at tt and 26.0 ns at slow (0.04 us
  typed in from the start-up bench's 2 mV band).
- osc_start_us stays typed in: the tank reaches 0.5 MHz of its final
  frequency 118 to 198 ns after en (benches/startup.py), 120 to 200 ns of
  the oscillator deck at 5 s a simulated ns, more than the bench's budget.
- Relocks: each is the worst of eight reference start phases (0 to 7/8 of a
  reference period and of a 6.4 GHz cycle). tt: standby 1.721 us at 1.571
  rad, mode 1.560 us at 2.356 rad; slow: 1.931 us at 4.712 rad and 1.920 us
  at 5.498 rad (model bench, model on the schematic's parameters).
