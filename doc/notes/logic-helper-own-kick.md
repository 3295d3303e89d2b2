# logic: the helper answered its own kick

With the same tt parameters, a cold start in mode B never locked. The loop
sat 0.1 MHz either side of 6.2 GHz while the blocks' rotation read -2, +2,
-2, ... for as long as the run lasted, and the helper fired after each.

Cause: the helper's current flows into vctrl and across R1 (12.4 uA into
12 kOhm, 0.15 V, 15 MHz) while the pump window is open, so an 8-cycle pulse
moves the oscillator by most of a cycle: two quadrants. The next block saw
that slip and fired the helper the other way.

Fix: the block that holds a helper pulse is never judged, so the helper
acts on clean blocks only, at most every other block. Both cold starts, the
mode changes and the standby exit then lock (logic bench with those
parameters). Feeding the helper into C1's node rather than vctrl would
remove the kick itself; that is the pump's and filter's choice.
