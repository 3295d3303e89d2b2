# loopmeas: phase error on the wrong tank edge

A first command-line test measured a loop locked on the rising tank crossing with `--edge falling`. The
falling crossings then sit half a VCO period (78.125 ps at 6.4 GHz) either side of every sampling instant,
and rounding put the nearer one a few attoseconds beyond half a period, so every sampling instant was
refused. The measurement is right to refuse it: near ±T/2 the nearest crossing flips between two VCO
cycles and the phase error is meaningless. The fix is in the bench, not in the code: `--edge` must name
the crossing the sampler and pump lock to, and a run that fails this way with a clean tank is a sign of
the wrong edge (or of swapped `--tank` columns, which has the same effect).
