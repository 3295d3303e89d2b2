# pesspll

pesspll is a 6.4 / 6.2 GHz sub-sampling PLL clock IP for the DRAM PHY of an SoC, on IHP SG13G2
(1.2 V ±5 %, −40 to 105 °C). A class-C LC oscillator is sampled directly by the 200 MHz reference,
so the loop locks to the 32nd or 31st harmonic with no divider in its path. A CML divide-by-two
gives the PHY quadrature 3.2 / 3.1 GHz clocks. The analog blocks are hand-written SPICE on the kit's
devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim); the control logic and the real-number model
are later work.

## Block diagram

```
 refin ─50Ω─► refbuf ─clk_s, clk_sb, eq─► sampler ─vsp,vsn─► pump ─► lpf ─vctrl─► vco ◄── coil (pi, Q 10)
                │        pgate ──────────────────────────────┘  ▲              │ outp, outn
                │                                   bias ────────┘ vmid, ib_*   ├─► pkdet ─cmp─────► logic
                │                       wincmp ◄── vsp,vsn ─settled──► logic    │
                └─ ref200 ─► logic (clk100 = ref200 / 2)                        └─► divq ─I,Q 3.2 GHz─┬─► obuf ─► clk_i±, clk_q±
                                                   logic ◄── cnt ◄── tspc16 ◄── div2 ◄── qbuf ◄───────┘
                                                   logic ◄── sgn_i, sgn_q ◄── iqsamp ◄── qbuf (dummy div2 on Q)
```

## Results

The table lists every figure measured so far. Each names the run that made it and says what it was
simulated on; the full list, with what is not built yet, is in the datasheet (doc/datasheet.md)
and in signoff/pending.

| row | limit | figure | run, on what |
|---|---|---|---|
| lock_typical: phase error peak to peak, last 20 reference periods | ≤ 2 ps | 0.216 ps at tt | loop bench (make test), schematic |
| lock_typical_settle | ≤ 1000 ns | 78.9 ns at tt | loop bench (make test), schematic |
| lock_corners, lock_corners_settle | ≤ 2 ps, ≤ 1000 ns | slow 0.534 ps, 99.1 ns; fast 0.023 ps, 68.8 ns | loop bench (make test), schematic |
| lock_count, lock_sign | 0, 1 | 0 and 1 at tt, slow and fast | loop bench (make test), schematic |
| power, analog | ≤ 33 mW at tt | 14.9 mW | loop bench (make test), schematic |
| reference_loss: edges with the reference stopped | 0 | 0 at tt, slow and fast | refloss bench (make test), schematic |
| every other row | see signoff/pesspll.limits.toml | not built yet | signoff/pending |

The loop bench (benches/loop.py) runs the whole transistor deck at each corner from preset codes
and a phase displaced 0.3 rad from lock; doc/lock_tt.png shows its run at tt. No figure comes
from the model or from an extracted layout yet.

## Set-up and use

The project needs the machine's `signoff` command (the project's sign-off; `signoff help`), ngspice
45 with the IHP SG13G2 kit under `$PDK_ROOT`, make and Python 3 with pip. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make lock    # the loop locking on transistors at typical (about 15 minutes); leaves doc/lock_tt.png
make test    # unit tests, then signoff run on every configuration (about 20 minutes), then signoff/pending
```

`.ci/run` calls `make test`. Design-time decks (benches/*.sp) take the corner headers that
`make headers` writes under build/.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file; pesspll.spice is the top level; wires.spice the estimated wire loads |
| benches/ | the loop bench (loop.py) and its measurements (loopmeas.py); design-time decks; behavioural/ stand-ins |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the project's measurements; tests/cases holds their inputs |
| doc/ | datasheet, design review, notes of design failures, plots |
