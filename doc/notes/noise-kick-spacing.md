# noise: kick phases bunched on one side of the cycle

The first kick run spaced its 32 kicks by 12 1/32 periods of the target
6.4 GHz. The oscillator with its loads ran at 6.375 GHz at tt, 0.4 % slow, so
each kick landed 0.005 of a cycle earlier instead of 0.031 later, and all 32
covered 0.17 of the cycle. The Fourier fit of the sensitivity refused the run
(a gap of 3.1 rad between kick phases).

Fix: a 6 ns run without kicks (kick capacitors in place) measures the period
first, and the kicks are spaced by that period. The phase of each kick is
read from the last rising crossing before it, not from the intended spacing.
