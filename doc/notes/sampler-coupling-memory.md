# sampler: coupling node remembers the held error

The first behavioural sampler biased its coupling node through 1 Mohm. Each hold
carries the charge chold·v(held) away from that node and eq then discards it, so
the node's level shifts by chold/(cc + chold), 0.17 of the held value, every
cycle, and the 1 Mohm (120 ns with 120 fF) is too slow to restore it. The phase
detector became a high-pass at about 5 MHz, inside the loop bandwidth: the loop
lost its type-2 behaviour and settled on a slow tail that never reached its lock
point in 600 ns.

Fix: a bias resistor that restores the coupling node within one cycle. With
5 kohm (0.6 ns against a 2.7 ns hold) the held value follows the phase alone;
the high-pass at 265 MHz only leads the 6.4 GHz signal by 0.04 rad, a fixed
offset of the lock point. The transistor sampler meets the same physics: its
bias path must settle the coupling node each cycle, or its eq must not discard
the held charge.
