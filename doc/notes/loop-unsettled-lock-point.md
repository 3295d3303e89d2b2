# loop: hold judged against a lock point that still moved

The closed run stopped at 220 ns, while the loop's slow pole (about 400 ns)
was still moving C1 by 4 to 12 uV/ns at tt. hold_pp over the last 20 periods
(0.216 ps) was mostly that drift, so it said little about the ripple, and two
runs that differed only in their start ended 1.7 ps apart.

Fix: the bench fits a line to the phase error over the judged window and
prints its movement across the window as drift_ps. The closed run is paused
at 220 ns and extended by 100 ns at a time, at most four times, until the
drift is under 0.2 ps, a tenth of the hold limit. hold_pp and settle are
printed only when it is.
