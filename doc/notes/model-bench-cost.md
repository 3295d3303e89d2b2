# model bench: cost, shortened runs and the noise kicks

In CI of commit 403f2af the model bench took 36 to 37 minutes a corner with
three or four ngspice runs side by side, and in a later CI its noise kicks
ran into the 45-minute time-out at tt. signoff gives a command bench one
core, so the bench now runs one ngspice at a time (together() calls one
after another).

## One core: the runs' CPU time, and what was cut

The bench now prints each run's CPU seconds on stderr. Profile at tt
(`signoff sim signoff/pesspll.toml model --corner tt`, schematic, bench of
commit 5b75e82, machine load 0.2 rising to 3.4): 272.9 s of CPU, 4.5 minutes
wall. The block runs took 260 s of it, the real-number model in Icarus about
10 s:

| run | s of CPU | change | figure, long run | figure, short run |
|---|---|---|---|---|
| filter: ac, then preset over 100 ns | 8 | none (below) | | |
| pkdet: 0.09 to 0.29 V in 20 clocks | 20 | 0.12 to 0.24 V in 12 clocks, the same 10 mV a clock on the same grid | lvl_v 0.17505 V | 0.17505 V |
| bias start-up over 200 ns | 4 | 100 ns (final stretch 60 to 100 ns) | bias_us 0.017621 | 0.017621 |
| six oscillator runs, 6 ns | 13 to 16 each | none | | |
| sampling-phase sweep, 37 ns | 71 | its own name, else none | | |
| two drift runs, 6 ns | 18 and 14 | none | | |
| pump DC sweep | 1 | none | | |
| window: 2 x 31 ns at a 5 ps largest step | 23 | 10 ps | pump_window_ns 3.40993 (3.41109 at 2.5 ps) | 3.40762 |
| wincmp: +-60 mV in 24 periods at 20 ps | 18 | +-40 mV in 16 periods at 50 ps, the same 5 mV a period on the same grid | -20.682 / 19.318 mV | -20.697 / 19.304 mV |

The short runs' figures at slow and fast come from design-time runs of the
bench's own block functions (benches/model.py, schematic): lvl_v 0.16505 V
at slow and 0.19505 V at fast with both ramps; the new wincmp ramp reads
-15.931 / 19.069 mV at slow at 20 ps, the old one's values, and -15.943 /
19.058 mV at 50 ps; at fast (hold common mode taken as 0.38 V) -20.510 /
19.491 at 20 ps and -20.524 / 19.476 mV at 50 ps. The widest window side at
any corner is 22.4 mV (wincmp bench, doc/notes/wincmp-window-fast.md), three
decisions inside the ramp's +-40 mV.

The preset run was tried at 70 ns: vmid 3 uV from its 100 ns value at tt and
12 uV at slow, the preset's time constant 0.02 %. But vmid, read at the run's
end, is the oscillator decks' control voltage, written to 10 uV: at slow the
decks changed with it, and drift_mhz moved from 17.2144 to 17.2017 and
kvco_curv from -1.01699 to -1.01785 (model bench at slow, schematic, with the
70 ns preset). The run stays at 100 ns, so that the oscillator decks stay
the same text.

The four changed decks, run old and new one after the other by hand (the
decks of the profile run and of the bench after the change, load 3.6 to
3.9): pkdet 26.0 / 12.9 s, bias 4.2 / 2.3, window 26.6 / 15.4, wincmp 20.5 /
10.0: 77.3 s to 40.6 s of CPU, 47 % less. At the profile run's load that is
65 s to about 34 s: the bench at tt about 242 s of CPU, its block runs about
229 s, and the loop bench's (no bias start-up) about 227 s, of which the
oscillator runs are 185 s. On the first-stage runs below the same block runs
read 269.7 s before the change, so at a load of 2 to 3 they come to about
240 s after it: the 4-minute budget is met only at the edge. No run was
made on a quiet machine. CPU time here grows with the machine's load: the
bench after the change at tt (`signoff sim`, load 0.25 rising to 2.7 and
other workers' runs beside it) took 352.8 s of CPU, 5.9 minutes wall, with
the same oscillator decks at 1.2 to 2.1 times the profile run's time
(296.7 s against 186 s for the nine of them).

Every model.* figure of that run is the profile run's except those that
read the window and wincmp runs: bw_mhz 4.80779 to 4.80427, peaking_db
1.00229 to 1.00279, bw_low / bw_high 4.91527 / 4.70493 to 4.91164 / 4.70150
MHz, peaking_low / high 0.98750 / 1.01707 to 0.98799 / 1.01757 dB,
pump_window_ns 3.40993 to 3.40762, pump_delay_ns 0.87754 to 0.87870,
wincmp_low / high -20.682 / 19.318 to -20.697 / 19.304 mV, wincmp_ps 2.28852
to 2.28853. cold_lock_us 10.385, relock_standby_us 1.741 and relock_mode_us
1.55, kvco_curv, f_code0_ghz and the other oscillator figures are unchanged.

At slow (`signoff sim`, schematic, noise budget included): before 414.0 s
of CPU, 6.9 minutes wall, load 2.5 to 3.1, 152 s of it the noise budget;
after 514.5 s, 8.6 minutes wall, load 2.4 to 4.1, with the same nine
oscillator decks at 1.39 times (244.9 s against 176 s) and the noise budget
at 1.30 times the run before. Every oscillator figure, lvl_v 0.16505 V,
bias_us 0.025875, cold_lock_us 10.715, relock_standby_us 1.96 and
relock_mode_us 1.92 are unchanged; pump_window_ns 3.34016 to 3.33752,
bw_mhz 4.29669 to 4.29295, bw_high_mhz 2.93727 to 2.93497 (its row is
pending), wincmp -15.931 / 19.069 to -15.943 / 19.058 mV, jitter_ps 0.332576
to 0.332719 (an estimate from sensitivities and device noise).

The oscillator runs, 185 s of the block runs, were left as they were. Tried
at tt: the bank's end runs at 5 ns (their frequency 0.26 and 0.18 MHz below
the 6 ns run's) and the sweep at 34 ns with its reference falling first
(samples from 6.5 ns). f_code0 moved 0.44 MHz (6.77724 to 6.77680 GHz) and
the real-number model's lock figures with it: cold_lock_us 10.385 to 10.585
and relock_standby_us 1.741 to 1.921. The model on the old parameter file
with f_code0 alone moved by 0.26 MHz reads 10.205 and 1.811 us, and with
sampler_offset_rad alone moved from 0.8397 to 0.8220 rad reads the old
figures: the relocks step with the start frequency, by more than the runs'
own agreement, so the oscillator runs keep their length until the model's
lock figures are robust to it. The sweep also cost 70 s at 34 ns, little less
than at 37 ns.

The sweep's table used to carry the same name as the tail probe at the
calibrated code (osc_b23_t8_v611 at tt) and overwrote it; it is now
osc_b23_t8_v611_sweep.

### Found: the window runs average unsettled periods

Charge per period in the window run at tt (profile run above): +0.1 V held,
6.21, 6.52, 6.59 fC in the three periods measured; -0.1 V, -7.98, -6.68,
-6.56 fC. The pump's mirrors are still settling from the run's start, and
the on-time from the last period alone reads 3.318 ns against the 3.410 ns
that the bench reads over three. pump_window_ns is therefore about 3 % high
and K_d with it; the pump bench's gated runs read 3.35 ns (doc/notes/pump-window-memory.md). Not changed here:
a longer window run, or one period read after the pump has settled, moves
bw_mhz by about 3 %.

## The loop bench's first stage

benches/loop.py's codes_and_fit() takes a run that block_runs() already made
at the same settings (band, tail, vctrl, length, reference period,
temperature and start) instead of running it again; tank_run() reads the
common mode and the sampling instants from that run's own arrays. At tt the
band search's run of code 23 at tail 8 is the block runs' tail probe: seven
oscillator runs after the block runs instead of eight. By hand (block_runs()
and codes_and_fit() with a setup as main() builds it, tt, schematic):

| | before | after |
|---|---|---|
| block runs, s of CPU | 269.7 | 294.8 |
| codes and fit, s of CPU | 109.9 | 123.3 |
| wall, minutes | 6.3 | 7.0 |
| machine load | 1.9 to 2.9 | 3.3 to 3.8 |
| the same 13 oscillator decks, after / before | | 1.26 |
| at the first run's load (after / 1.26) | 269.7 + 109.9 | about 234 + 98 |

band_code 22, tail_code 8, start_error_mhz 7.04926, kvco_mhz_v 81.7894 and
fit_k2_mhz_v2 2.79211 are the same in both. The run after was made with the
preset run at 70 ns, since put back at 100 ns (vmid 0.610588 against 0.610585
V; every oscillator deck the same text at tt).

## Long and short runs, the round before (tt, schematic)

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

## Cost of each run, the round before (seconds of one ngspice, load 6 to 9)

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
