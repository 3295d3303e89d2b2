# logic: a short reference dropout ended the search in band failure

With the reference stopped for 150 ns inside the window of mode A's second
trial (band 48), the cold start ended in a band failure and stayed there
until standby or reset. The watchdog saw 11 or 12 of its 16 edges, inside
its limits of 11 to 21, and raised nothing. The trial counted 78 cnt cycles
instead of 63, because cnt ran on through the 150 ns in which clk100 stood
still, so the search ran upward. The last codes, 50 and 49, then had no
valid rotation, and the nearer code lay outside the varactor's reach (tb
logic bench case dropout_in_second_search on the logic before the fix, with
the model's default parameters).

Cause: a trial's count and rotation were taken as they came. Nothing tied a
disturbance of the reference to the window that it spoiled, and one spoiled
trial was enough to fail the search for good.

Fix: a trial is measured again, up to three times in a row, when its window
was disturbed. Two detectors report a disturbance. The measure block sees
cnt advance 3 or more in one clk100 cycle (a clk100 period stretched by
missing reference edges) or not at all in two cycles in a row (extra edges),
while 0 to 2 a cycle is all that the oscillator's range of 5.85 to 7.45 GHz
allows. This evidence comes from the same count as the window, so it falls
in the right window. The watchdog times every level of its divided reference
in cnt cycles (3.7 to 4.7 expected, 2 to 7 accepted) and toggles a
disturbance line on any other length, well below its own alarm. Its report
can arrive a few cycles after the window that it concerns, and then only
costs a repeat of the next trial. A search that still ends outside the
varactor's reach runs once more from band 32 before the band failure is
flagged.

In the same case the spoiled trial is now repeated, the search ends on band
42 as in an undisturbed cold start, and the part locks 4.95 us after the
dropout with both modes valid (python3 tb/logic.py, model with its default
parameters). With
both detectors forced silent (case dropout_unflagged_retried) the first
search fails and its retry locks 8.58 us after the dropout. A bank below the
target (case band_not_found) is searched twice before the band failure.

A design-time sweep of the same case (tb/logic_tb.sv run with +dropout_sweep,
model with its default parameters) stopped the reference for 20, 60, 150
and 400 ns at 12 points from 5 to 665 ns into that trial. All 48 runs
locked in mode A with both modes valid and no failure flag. A 400 ns
dropout trips the watchdog and reruns the start-up (checked at 5 and 365
ns). One 20 ns dropout, 365 ns
into the window, escaped both detectors: its stretched clk100 period held
a cnt step of 2, and its level of 60 ns lay within the watchdog's limits.
Its extra 2 counts turned the search the wrong way, and the retry found band
42, 8.36 us after the dropout.
