# pesspll

pesspll is a 6.4 / 6.2 GHz sub-sampling PLL clock IP for the DRAM PHY of an SoC, on IHP SG13G2
(1.2 V ±5 %, −40 to 105 °C). An LC oscillator is sampled directly by the 200 MHz reference, so the
loop locks to the 32nd or 31st harmonic with no divider in its path. A CML divide-by-two gives the
PHY quadrature 3.2 / 3.1 GHz clocks. The analog blocks are hand-written SPICE on the kit's devices
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim); the control logic is synthesisable SystemVerilog, and a
real-number model of the analog blocks runs around it in Icarus. The datasheet is
doc/datasheet.md.

## Block diagram

```
 refin ─50Ω─► refbuf ─clk_s, clk_sb, eq─► sampler ─vsp,vsn─► pump ─► lpf ─vctrl─► vco ◄── coil (pi, Q 10)
                │        pgate ─────────────┬────────────────┘  ▲              │ outp, outn
                │                           └─► wincmp ─settled─┼──► logic     ├─► pkdet ─cmp────► logic
                │                                    bias ──────┘ vmid, ib_*   │
                └─ ref200 ─► logic (clk100 = ref200 / 2)                       └─► divq ─I,Q─┬─► obuf ─► clk_i±, clk_q±
                                                   logic ◄── cnt ◄── tspc16 ◄── div2 ◄── qbuf ◄┘
                                                   logic ◄── sgn_i, sgn_q ◄── iqsamp ◄── qbuf (dummy div2 on Q)
   logic ─► band[5:0], tail[4:0], preset, up, dn, park, en, en_pump; lock, lol; APB register port
```

## Results

The table lists each row of the specification with its worst figure over tt, slow and fast, from the
sign-off run of commit 0285a9c through .ci/run in a clean clone with an empty HOME on 8 cores (36.5
minutes, 147.5 CPU-minutes), on the schematic (or the model, where the row is the model's). Rows
that name the sign-off run of commit 42613f3 come from that run of .ci/run instead, after the pump's
on-time, the filter, the helper, refbuf's standby bias and the standby exit changed, and rows
that name the sign-off run of commit 9b46bda come from that run, after the standby exits that
preset changed. Lock on
transistors comes from the specification's two runs: the settling run (transistor refbuf, sampler,
pump, filter, wincmp and bias, an oscillator and dividers fitted at the corner, the logic in d_cosim)
from vmid with a phase error over 0.5 rad, and ten in-lock reference cycles on the whole transistor
deck. signoff/pending lists what is missed or not built, with its reason.

| row | limit | worst figure | corner | run, source |
|---|---|---|---|---|
| tuning_low, tuning_high | ≤ 6.15, ≥ 6.45 GHz | 6.056, 6.599 GHz | fast, slow | osc bench, schematic |
| band_overlap | ≥ 0 MHz | 15.6 MHz | slow | osc bench, schematic |
| oscillator_stress | ≤ 1.6 V | 1.565 V | fast | osc bench, schematic |
| the same four at ff, 1.14 V, 105 °C | as above | 6.076, 7.013 GHz, 23.5 MHz, 1.561 V | crossing | osc bench, schematic |
| the same four at ss, 1.26 V, −40 °C | as above | not measured: at ss and −40 °C, at 1.14 V as at 1.26 V, no tail code from 8 to 24 trips pkdet | crossing | osc bench, schematic |
| kvco_flatness | ≤ 20 % | 55.3 % (18.6 % at tt) | slow | osc bench, schematic |
| cold_lock | ≤ 12 µs | 10.485 µs | slow | model bench, model (sign-off run of commit 9b46bda) |
| relock_standby, relock_mode | ≤ 2 µs | 1.82, 1.57 µs (worst of eight start phases; standby exits at three lock points: a standby shorter than HOLD_PCLK left in its mode, one of HOLD_PCLK or more, and exits into the other mode, datasheet section 7.2; over 32 start phases 2.07 µs at slow, design-time, signoff/pending) | slow | model bench, model (sign-off run of commit 9b46bda) |
| model_invariants | 0 | 0 | all | model bench, model (sign-off run of commit 9b46bda) |
| loop_bandwidth, loop_peaking | 3 to 6 MHz, ≤ 1.5 dB | 4.04 to 5.21 MHz, 1.12 dB | slow, fast | model bench, model fitted to the schematic (sign-off run of commit 42613f3) |
| loop_bandwidth_high (lock range's high end) | 3 to 6 MHz | 2.77 MHz at slow, 6.37 MHz at fast | slow, fast | model bench, model fitted to the schematic (sign-off run of commit 42613f3) |
| jitter | ≤ 1.5 ps at slow | 0.437 ps | slow | noise budget, an estimate from the schematic's sensitivities and device noise (sign-off run of commit 42613f3) |
| lock_typical, lock_corners | ≤ 2 ps | 0.062 ps at tt, 0.103 ps worst | tt, slow | settling run, schematic with fitted oscillator (sign-off run of commit 42613f3) |
| lock_typical_settle, lock_corners_settle | ≤ 1000 ns | 697 ns at tt, 207 and 692 ns at slow and fast | tt | settling run, schematic with fitted oscillator (sign-off run of commit 42613f3) |
| lock_drift, lock_settled | ≤ 0.2 ps, 0 | 0.103 ps, 0 | slow | settling run, schematic with fitted oscillator (sign-off run of commit 42613f3) |
| lock_count, lock_sign, power | 0, 1, ≤ 33 mW | 0, 1, 14.52 mW at tt | all | in-lock run, schematic (sign-off run of commit 42613f3) |
| model_agreement | ≤ 20 % | 68.0 % | tt | loop bench, model against both runs (sign-off run of commit 9b46bda) |
| wincmp_window and its counts | ≤ 3 ps, ≥ 1 ps, 0, 0 | 2.67, 2.30 ps, 0, 0 | fast, tt | wincmp bench, schematic |
| reference_loss | 0 edges | 0 | all | refloss bench, schematic |
| logic_bench, logic_cases, logic_reset | 0, ≥ 12, 0 | 0, 27, 0 | – | logic bench, RTL and model in Icarus (sign-off run of commit 9b46bda) |
| ref_spur, quadrature, divider range, output_swing, glitch_free | see limits | not built | – | – |
| power_logic, logic slack and route | see limits | not built | – | – |

The two faults planted by signoff/pesspll.toml (R1 ten times too short, and the band search ending on
its last trial) are caught by loop_peaking and the logic bench. No figure comes from an extracted
layout yet. doc/lock_tt.png shows the settling run at tt of a design-time loop bench run whose
figures the sign-off run of commit 42613f3 repeats, doc/model_cold_lock.png the model's cold start
and doc/noise_slow.png the phase noise by source.

## Set-up and use

The project needs the machine's `signoff` command (the project's sign-off; `signoff help`), ngspice
45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, make and Python 3 with pip. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make lock    # the loop bench at typical: settling run and in-lock runs (about 23 minutes); leaves doc/lock_tt.png
make test    # unit tests, then signoff run on every configuration (about 38 minutes on 8 cores), then signoff/pending
```

`.ci/run` calls `make test`. Design-time decks (benches/*.sp) take the corner headers that
`make headers` writes under build/; `make startup` runs the start-up bench (benches/startup.py) at
each corner, and `make modes` the model bench with mode B's band runs at each corner.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file; pesspll.spice is the top level; wires.spice the estimated wire loads |
| benches/ | the loop, model and osc benches with their measurements; design-time decks; behavioural/ stand-ins |
| rtl/ | the control logic, synthesisable SystemVerilog, top module pesspll_ctrl |
| model/ | the real-number model of the analog blocks, its scenarios and the noise budget |
| tb/ | the logic's self-checking bench and its reset test |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the project's measurements; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, notes of design failures, plots |
