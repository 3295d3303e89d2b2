# logic: lock waited for the end of a block

Lock was first qualified only at the end of a 32-cycle block that had been
settled throughout. A loop that settled just after a block began waited up
to two blocks, 0.64 us. In the model (default parameters) the relock from
standby took 2.225 us, the cold lock 11.275 us.

Fix: a counter of consecutive settled cycles with the rotation summed over
them; lock comes at any cycle once 32 settled cycles show at most one
quadrant and the last count is within one. The relock from standby became
2.055 us and the cold lock 11.235 us (model/scenarios.sv, default
parameters; 2.015 us once the model's oscillator started every run from the
same phase).

Still unmet: the relock from standby is above 2 us. The rest is the loop's
slow pole (R1 15 kOhm, C1 30 pF, damping about 1.75): from vmid the phase
error decays with about 400 ns and needs 1.45 us to enter wincmp's window,
after the 0.5 us start-up wait. The logic cannot shorten either.
