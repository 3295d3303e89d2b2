# logic: the tail count from code 8 missed corners on both sides

The calibration counted tail up by one code from 8 until cmp read high and
failed at 24. A corner whose tank already passes lvl at code 8 was never
calibrated: at fast, code 8 gave 235 mV a side against a trip near 189 mV,
which left the sampler's gain 1.24 times high, and at ff, 1.26 V, 105 °C it
gave 363 mV and 1.562 V from drain to bulk. A corner that needs more than
code 24 failed. Each code was also read from pkdet's decision 40 ns after
it was applied (CAL_SETTLE of 6 cycles counted to the read, with the
comparator's flop and two synchroniser flops in between), before the gate
bias had recovered (the design review's findings M3 and M4).

Cause: a count that only rises from a fixed start can end only at or above
that start, and its span of 17 codes was sized on process alone. The wait
was counted to the sequencer's read rather than to the decision it reads.

Fix: a binary search of tail[4:0] on cmp, most significant bit first from
code 16, the start-up code, which is stress-safe at every corner. A trial
that reads low keeps its bit, and the result is one above the highest code
read low, the lowest code read high. The search fails, with its flag, no
lock and the codes parked at 16, only when code 31 reads low. Each trial is
read from pkdet's decision on the sixth clk100 edge after the code (60 ns),
so a trial takes 9 cycles and a search 0.45 us. The re-check at each mode's
found band reads its held code once and, if that reads low, runs the same
search at that band. The benches emulate the same rule (benches/calrule.py).

The logic bench (python3 tb/logic.py, model with its default parameters,
which now trip at code 12 from above) passes 30 cases with no failure. The
search's reads are checked exactly where pkdet trips at code 1 (16h 8h 4h
2h 1h), at 16 (16h 8l 12l 14l 15l) and at 31 (16l 24l 28l 30l 31h); code 31
short by 2 mV fails with the codes parked; a comparator noise of 1.2 codes
either way between codes 20 and 21 flipped one read and ended on code 22;
and a tank 5 codes weaker after the search at band 32 is searched again at
the re-check (12l, then 16l 24h 20h 18h 17h). Every read of every case
comes from a decision six clocks or more after its code.
