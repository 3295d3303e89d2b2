# pkdet bench: supply current read at the operating point

The bench first printed pkdet's current from the operating point: 44 uA at tt
where the blocks draw 25 uA. At the operating point (clk low) cmp's NOR latch
rests balanced, q and qb both at 0.61 V, and its four devices conduct about
18 uA between the rails; in the transient the latch holds one state and draws
nothing between edges.

Fix: the bench prints the supply current averaged over the ramp (20 to
380 ns), comparator edges included: as built 55 uA at tt, 47 uA at slow and
66 uA at fast (signoff sim pkdet, no samples). The load on the tank is still read at the operating point,
where the followers and the coupling are as they are at rest.
