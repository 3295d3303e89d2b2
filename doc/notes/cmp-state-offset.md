# cmp: state-dependent offset from the output latch

The first cut hung a NAND set-reset latch directly on the StrongARM's output
nodes. The NAND whose other input was high loaded its output node with a
conducting channel, the other did not, so the node toward the previous decision
was lighter and won: a -2 mV input after a positive decision still read high
(hysteresis of several mV). Fix: one equal inverter on each output node, then a
NOR set-reset latch; the bench now decides +-0.5 mV right after a 200 mV input
of the other sign.
