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
sign-off run of commit 403f2af on the schematic (or the model, where the row is the model's),
through .ci/run in a clean clone. The datasheet (doc/datasheet.md, section 11) gives every corner,
and signoff/pending lists what is missed or not built, with its reason.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| tuning_low, tuning_high | ≤ 6.15, ≥ 6.45 GHz | 6.031, 6.597 GHz | fast, slow | osc bench, schematic |
| band_overlap | ≥ 0 MHz | 15.8 MHz | slow | osc bench, schematic |
| oscillator_stress | ≤ 1.6 V | 1.546 V | fast | osc bench, schematic |
| cold_lock | ≤ 12 µs | 10.395 µs | tt | model bench, model |
| relock_standby | ≤ 2 µs | 1.665 µs | slow | model bench, model |
| relock_mode | ≤ 2 µs | 1.91 µs | slow | model bench, model |
| model_invariants | 0 | 0 | all | model bench, model |
| loop_bandwidth, loop_peaking | 3 to 6 MHz, ≤ 1.5 dB | 4.34 to 5.33 MHz, 1.11 dB | slow, fast | model bench, model fitted to the schematic |
| jitter | ≤ 1.5 ps at slow | 0.325 ps | slow | noise budget, an estimate from the schematic's sensitivities and device noise |
| lock_typical, lock_corners | ≤ 2 ps | 0.156 ps | slow | loop bench, schematic |
| lock_typical_settle, lock_corners_settle | ≤ 1000 ns | 183.9 ns | tt | loop bench, schematic |
| lock_count, lock_sign | 0, 1 | 0, 1 | all | loop bench, schematic |
| power | ≤ 33 mW at tt | 14.49 mW | tt | loop bench, schematic |
| model_agreement | ≤ 20 % | 14.8 % | slow | loop bench, schematic against model, from 20 ns into the closed run |
| reference_loss | 0 edges | 0 | all | refloss bench, schematic |
| logic_bench, logic_cases, logic_reset | 0, ≥ 12, 0 | 0, 21, 0 | – | logic bench, RTL and model in Icarus |
| ref_spur, quadrature, divider range, output_swing, glitch_free | see limits | not built | – | – |
| power_logic, logic slack and route | see limits | not built | – | – |

No figure comes from an extracted layout yet. doc/lock_tt.png shows the loop bench's run at tt,
doc/model_cold_lock.png the model's cold start and doc/noise_slow.png the phase noise by source.

## Set-up and use

The project needs the machine's `signoff` command (the project's sign-off; `signoff help`), ngspice
45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, make and Python 3 with pip. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make lock    # the loop locking on transistors at typical (about 80 minutes); leaves doc/lock_tt.png
make test    # unit tests, then signoff run on every configuration (about 110 minutes), then signoff/pending
```

`.ci/run` calls `make test`. Design-time decks (benches/*.sp) take the corner headers that
`make headers` writes under build/; `make startup` runs the start-up bench (benches/startup.py) at
each corner.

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
