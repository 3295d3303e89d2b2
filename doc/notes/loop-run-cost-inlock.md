# in-lock run: cost of a simulated nanosecond and the run's length

The in-lock run is benches/inlock.sp: the whole transistor deck
(circuits/pesspll.spice with every block, estimated wire loads, kit tie cells
for the codes, a kit flip-flop for clk100, the reference through 50 ohm with
100 ps edges, 150 fF of PHY load a side), trap, a 3 ps largest step (about 50
steps a VCO cycle), set num_threads=1. Its values come from values.spice,
which benches/inlock.py writes into the run folder.

## 1. Measured cost

Every figure below is from design-time runs at tt on the schematic, one
ngspice a run, with the machine's load average at 7 (other benches sharing
its 8 cores).

| run | simulated | wall | per simulated ns |
|---|---|---|---|
| placing run (band 23, vctrl 0.611 V), load average 2.5 | 5 ns | 57 s | about 11 s with the deck's load and operating point |
| placing run (band 22), load average 7 | 5 ns | 76 to 82 s | about 15 s with load and operating point |
| run proper (band 22, vctrl 0.575 V) | 55.0 ns | 521 s | 9.5 s |
| run proper (band 22, vctrl 0.766 V) | 55.0 ns | 605 s | 11.0 s |

The kit notes give 11.1 s a simulated ns for the first loop's deck, the same
within the machine's load.

## 2. Length

The first sampling instant comes 2.93 ns after the reference's first edge
(refbuf's delay at tt), so a 1.5 ns lead puts it near 4.5 ns, and the ten
reference cycles end near 54.5 ns; the run stops 0.5 ns later. One or two
placing runs of 5 ns come first (the second only when the tank starts more
than 0.5 MHz off). At tt the whole in-lock run took 758 s (12.6 minutes)
with two placing runs, against a budget of about 10 minutes a corner on one
core; with one placing run it is about 11 minutes. The model comparison adds
an Icarus build and two model runs of about 8 s each.
