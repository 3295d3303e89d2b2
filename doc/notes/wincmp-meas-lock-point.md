# wincmp and refloss: figures printed from nothing

benches/wincmp.sp found the lock point as the zero crossing of the held
voltage over its coarse sweep. When the held voltage did not cross zero it
said so, set the lock point to zero and went on: the fine sweep then ran from
the coarse sweep's start, errors were measured from 0 ps, and false_settled
and missed_settled were printed all the same. Both rows take 0 as a pass, so
a sweep that never reached the lock point could pass them. Nothing tested
the deck's window arithmetic, and nothing tested refloss.sp's edge count.
refloss.sp had a like hazard: a run that failed, or a plot left from the
other run, kept the accumulated count and printed it.

Cause: the arithmetic lived in the decks' control lines, where a missing
value keeps the one before and no unit test can reach it.

Fix: wincmp.sp prints its two sweeps as tables and runs no fine sweep
without a lock point; benches/wincmpmeas.py (the bench's post script) finds
the lock point again from the coarse table and prints the window and the
decision counts only when the held voltage crossed zero, both tables are
whole with errors rising row by row, and the fine sweep spans 3 ps each
side of the lock point. refloss.sp counts a run only when it reached 1.5 us with its
reference held at that run's level, and prints edges only when all ten
outputs were counted. tests/test_wincmp.py feeds the script held-error ramps
with known windows, and tests/test_refloss.py runs the deck on stand-in
refbufs with known edges.

Result: wincmp at tt reads the same figures through the script as the deck
printed before (wincmp bench by signoff sim, schematic, before and after
the change): window 2.399 ps, inner side 2.366 ps, no false or missed
decision. refloss at tt reads 0 edges and 200 settling edges, as before.

Later: the lock point now comes from the fine sweep's own held voltage,
and the coarse sweep only places the fine one (doc/notes/wincmp-bench-cost.md).
