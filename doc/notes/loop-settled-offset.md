# loop: settled low in lock at tt

With wincmp clocked by pgate and its window at vdd/60, the closed run at tt
holds lock with the sampled error at -28 mV, while wincmp's window ends at
-22.3 mV: settled stays low over the last 20 periods, so the logic could not
flag lock. At fast the loop holds at -21 mV against an edge of -24.4 mV (3 mV
to spare), and at slow at about 0 mV (loop bench, schematic).

Cause: the pump's output is not zero at zero input. The model bench reads
0.35 uA of output offset at tt; the loop cancels it with a held error of
offset / Gm. The window can't absorb that: at the sampler gain the loop
measures at slow (0.175 V/rad on tail code 12) the window is already 3.0 ps
wide, the limit.

Fix: open. The pump's offset must fall below about 0.1 uA (7 mV held) at
every corner, for example by matching the drain voltages of its output
mirrors to their diodes'. The loop bench prints settled_low and the row
lock_settled holds it at 0.
