# loop: settled low in lock at tt

With wincmp clocked by pgate and its window at vdd/60, the closed run at tt
held lock with the sampled error at -28 mV, while wincmp's window ends at
-22.3 mV: settled stayed low over the last 20 periods, so the logic could
not have flagged lock. At fast the loop held at -21 mV against an edge of
-24.4 mV, and at slow at about 0 mV (loop bench, schematic, first-cut
oscillator on tail code 12 and the 20 uS pump).

Cause: the pump's output is not zero at zero input. The model bench read
0.35 uA of output offset at tt on that pump; the loop cancels it with a held
error of offset / Gm. The window can't absorb that: at the sampler gain the
loop measured at slow (0.175 V/rad) the window was already 3.0 ps wide, the
limit.

Fix: the pump's Gm went to 25 uS with the calibrated oscillator. The loop then
held at -14.1 mV at tt, +12.2 mV at slow and -5.1 mV at fast, inside the
window, and settled was high over the last 20 periods at every corner. The pump has
since gone back to 20 uS; the loop has not been rerun on it, and offset / Gm
grows by a quarter. The
margin at tt is about 8 mV: the row lock_settled keeps it watched, and a
pump offset below 0.1 uA would centre the lock in the window.
