# noise: tail code differs from the model bench's

The budget first took its tail code from the parameter file (amp_code0_v,
amp_v_per_code, lvl_v, tail_start). The model bench then measured the loop's
gains at its own code, calibrated to 0.30 V a side, but wrote no lvl_v, so the
budget took params_default.txt's 0.22 V: at tt the bench measured at tail code
31 and the budget ran at 21 (0.21 V a side). The two figures then described
different oscillators.

Fix: the model bench passes its band and tail codes to the budget (--band,
--tail), and writes pkdet's measured trip as lvl_v. The budget computes codes
from the parameter file only when it runs alone, and then prints a note when
the calibration falls short of lvl_v or passes tail_max_safe.
