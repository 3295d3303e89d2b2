# sampler: the dummy pair did not load the tank as the main pair does

While the main pair tracks, its hold nodes carry the hold caps, the pump's
input pair, wincmp's four input devices and their wires. The dummy's hold
nodes carried only their hold caps, so the tank ran 12.4 MHz lower while the
main pair tracked (tt, design review finding L2) and the crossing times
carried a 200 MHz phase modulation.

Fix: each dummy hold node carries a replica of the pump's input device
(2/0.5 um PMOS) and of the two wincmp input devices (0.6/0.3 um PMOS) on
it, and the same wire loads (cw_sampler_hold, cw_wincmp_in). The main nodes
track while the pump and wincmp are idle: the input devices then have their
drains low and their sources floating about a threshold above the gate. The
replicas are left in that same state, drain on vss and source on a node of
their own. The split (tank frequency with the main pair tracking less that
with it holding) is now -0.72 MHz at tt, -1.18 MHz at fast and -0.23 MHz at
slow on the calibrated tail code (osc bench, schematic). benches/split.sp,
on band 32 and tail code 16, reads -1.12, -2.02 and -0.39 MHz at tt, fast
and slow: at fast that code runs well above the calibrated amplitude, and
the main nodes still load the tank slightly more than the replicas do.
