#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_cold.py  cold start of the model, as a plot
# ----------------------------------------------------------------------------
"""Usage: plot_cold.py PNG [PARAMS]

Runs model/scenarios.sv with +trace and draws the band code, the oscillator's
frequency and vctrl from reset release to lock. PARAMS defaults to the
model's defaults. The trace goes to a temporary folder and is not kept."""
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RELEASE_NS = 100.0
SHOWN_US = 13.0


def run(folder, params):
    image = folder / "scenarios.vvp"
    trace = folder / "trace.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-c", "model/sources.f",
                    "model/scenarios.sv"], cwd=ROOT, check=True)
    arguments = ["vvp", "-n", str(image), f"+trace={trace}"] + ([f"+params={params}"] if params else [])
    output = subprocess.run(arguments, cwd=ROOT, check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in trace.read_text().splitlines()]
    if not rows or any(len(row) != 8 for row in rows):
        raise SystemExit("plot_cold: garbled trace")
    cold = [line for line in output.splitlines() if line.startswith("cold_lock_us = ")]
    if len(cold) != 1:
        raise SystemExit("plot_cold: no cold_lock_us from the model")
    return np.array(rows, dtype=float), float(cold[0].split(" = ")[1])


def main(picture, params=None):
    with tempfile.TemporaryDirectory() as folder:
        data, cold_us = run(Path(folder), params)
    t = (data[:, 0] - RELEASE_NS) / 1000.0
    shown = (t >= 0) & (t <= SHOWN_US)
    t = t[shown]
    band, freq, vctrl, lock = data[shown, 1], data[shown, 4], data[shown, 3], data[shown, 6]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].step(t, band, where="post")
    axes[0].set_ylabel("band code")
    running = freq > 0
    axes[1].plot(t[running], freq[running], ".", markersize=1.5)
    axes[1].axhline(6.4, color="grey", linewidth=0.6)
    axes[1].axhline(6.2, color="grey", linewidth=0.6)
    axes[1].set_ylabel("VCO (GHz)")
    axes[2].plot(t, vctrl)
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_xlabel("time from reset release (us)")
    for axis in axes:
        axis.axvline(cold_us, color="red", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
    source = Path(params).name if params else "model/params_default.txt"
    axes[0].set_title(f"cold start, mode A: lock at {cold_us:.2f} us\n"
                      f"model (model/scenarios.sv, {source}), not transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
