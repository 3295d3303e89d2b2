# sampler: switch that samples on the time grid

A track switch whose conductance fell from on to off within about 2 ps (a tanh
of clk_s with 50 mV width) opened inside one 3 ps time step, so the held value
was that at a time point, not at the clock's crossing. Adding one unrelated
pulse source with edges 5 ps after the reference's moved the held value by
8.7 mV, 0.45 ps of lock point, and a 5 ps reference step then settled 0.4 ps
short.

Fix: the conductance follows the clock over its whole edge, zero below 0.1 vdd
and full above 0.9 vdd with a smooth step between, about 15 ps, as a MOS switch
does. The same test then moves the held value by 0.05 mV (0.002 ps), and the
step settles fully.
