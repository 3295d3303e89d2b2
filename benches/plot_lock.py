#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py  lock transient plot from the loop bench's table
# ----------------------------------------------------------------------------
"""Usage: plot_lock.py CLOSED_TABLE PNG

Draws the phase error at each sampling instant, the control voltage and C1,
wincmp's settled and the logic's lock of the loop bench's settling run
(benches/loop.py writes settle.txt: transistor refbuf, sampler, pump, filter,
wincmp and bias, the fitted oscillator and dividers, the logic in d_cosim).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as meas  # noqa: E402

FVCO = 6.4e9


def main(table, picture):
    data = meas.read_table(table, ["outp", "outn", "clk_s", "vctrl", "xlpf.c1", "settled", "lock"], repeats=True)
    t = data["time"]
    vdd = data["clk_s"].max()
    samples = meas.crossings(t, data["clk_s"], vdd / 2, "falling")
    falling = meas.crossings(t, data["outp"] - data["outn"], 0.0, "falling")
    error = meas.phase_errors(samples, falling, 1 / FVCO)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 3, 1]})
    top.plot(samples * 1e9, error * 1e12, ".-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    middle.plot(t * 1e9, data["vctrl"] * 1e3, linewidth=0.8, label="vctrl")
    middle.plot(t * 1e9, data["xlpf.c1"] * 1e3, linewidth=0.8, label="C1")
    middle.set_ylabel("mV")
    middle.legend(fontsize=8)
    middle.grid(True, alpha=0.3)
    bottom.plot(t * 1e9, data["settled"] > vdd / 2, linewidth=0.8, label="settled")
    bottom.plot(t * 1e9, 0.5 * (data["lock"] > vdd / 2), linewidth=0.8, label="lock (half height)")
    bottom.set_ylabel("flags")
    bottom.legend(fontsize=7)
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("pesspll settling run from vmid at tt (loop bench: transistor detector, fitted oscillator)", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
