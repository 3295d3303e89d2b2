# noise: tail code differs from the model bench's

The budget runs the oscillator at the tail code that the calibration stops
at, computed from the parameter file (amp_code0_v, amp_v_per_code, lvl_v,
tail_start). The model bench measures the loop's gains at its own code,
calibrated to 0.30 V a side, but writes no lvl_v, tail_start or
tail_max_safe, so the model and the budget take params_default.txt's lvl_v
of 0.22 V. At tt the bench measured at tail code 31 and the budget ran at 21
(0.21 V a side); at slow both reach the top code, 31, short of either
target (0.17 V a side).

Fix, proposed for the model bench: write lvl_v (pkdet's trip in tank
amplitude, from bias and pkdet), tail_start and tail_max_safe with the other
measured names, so that the bench, the model and the budget calibrate to the
same level. The budget prints a note whenever its code falls short of lvl_v
or passes tail_max_safe.
