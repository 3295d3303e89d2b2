#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py  output phase noise by source
# ----------------------------------------------------------------------------
"""Plots the noise budget's output phase noise by source (noise_density.txt of one run).

    python3 model/plot_noise.py RUN/noise_density.txt doc/noise_slow.png "slow, schematic"
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, image, title):
    lines = Path(table).read_text().splitlines()
    names = lines[0].split(":", 1)[1].split()
    data = np.loadtxt(table, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{table}: not a density table")
    f = data[:, 0]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = np.sum(data[:, 1:], axis=1)
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=2, label="total")
    for index, name in enumerate(names[1:], 1):
        level = data[:, index] / 2
        if np.max(level) > 1e-3 * np.max(total / 2):
            axes.semilogx(f, 10 * np.log10(np.maximum(level, 1e-30)), linewidth=1, label=name)
    axes.set_xlabel("offset from 6.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source ({title})")
    axes.set_ylim(10 * np.log10(np.max(total / 2)) - 60, 10 * np.log10(np.max(total / 2)) + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
