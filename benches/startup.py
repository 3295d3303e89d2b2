#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py  bias and oscillator start-up after en rises (design-time bench)
# ----------------------------------------------------------------------------
"""How long the analog blocks take to start, for the logic's start-up wait.

Usage: python3 benches/startup.py CORNER   (tt, slow or fast; `make startup`)

The deck is the model bench's oscillator deck (tank, bias, sampler with
refbuf, pump, wincmp, pkdet, divq, qbuf, obuf with the PHY load) at band 32
and the start-up tail code, with en low until 2 ns and then rising. It prints
the time from en's edge to vmid within 2 mV of its final value
(bias_start_ns), to the tank's amplitude within 5 % of its final value
(amplitude_start_ns), and to the tank's frequency within 0.5 MHz of its final
value, over 20 ns windows (frequency_start_ns). The logic's start-up wait
(WAIT_START in rtl/pesspll_sequencer.sv) must cover the last, and the model's
bias_us and osc_start_us add up to it.

Headers come from `make headers`; the run folder is build/startup/CORNER.
A run is about 20 minutes at slow on one thread.
"""
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "refbuf", "coil", "vco", "sampler", "pump", "lpf", "wincmp", "pkdet", "cmp", "divq", "qbuf", "obuf"]
EN_NS = 2.0           # en rises here, in 100 ps
STOP_NS = 400
BAND, TAIL, VCTRL = 32, 8, 0.6
VMID_BAND = 2e-3      # V
AMPLITUDE_BAND = 0.05
FREQUENCY_BAND = 0.5e6
WINDOW = 20e-9        # frequency windows
AMPLITUDE_WINDOW = 2e-9
FINAL = 100e-9        # the last stretch, taken as final


def windows(t, width):
    edges = np.arange(t[0], t[-1] + width / 2, width)
    if len(edges) < 3:
        raise ValueError(f"the run ({(t[-1] - t[0]) * 1e9:.1f} ns) holds fewer than two {width * 1e9:.0f} ns windows")
    return edges


def amplitude_track(t, tank, width=AMPLITUDE_WINDOW):
    """(window starts, amplitude a side) of the differential tank over windows of width."""
    edges = windows(t, width)
    index = np.searchsorted(t, edges)
    starts, values = [], []
    for begin, end in zip(index[:-1], index[1:]):
        if end - begin < 2:
            raise ValueError(f"fewer than 2 points in the window at {t[begin] * 1e9:.1f} ns")
        segment = tank[begin:end]
        starts.append(t[begin])
        values.append((segment.max() - segment.min()) / 4)
    return np.array(starts), np.array(values)


def frequency_track(t, tank, width=WINDOW):
    """(window starts, frequency) from the falling zero crossings in each window; NaN where fewer than 3."""
    crossings = loopmeas.crossings(t, tank, 0.0, "falling")
    edges = windows(t, width)
    starts, values = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = crossings[(crossings >= begin) & (crossings < end)]
        starts.append(begin)
        values.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 3 else np.nan)
    return np.array(starts), np.array(values)


def figures(t, tank, vmid, en_s):
    """Start-up figures (ns from en's edge) of a run: vmid, amplitude and frequency settling."""
    t, tank, vmid = (np.asarray(x, dtype=float) for x in (t, tank, vmid))
    if t[-1] - en_s < 2 * FINAL:
        raise ValueError(f"the run ends {(t[-1] - en_s) * 1e9:.0f} ns after en, at least {2 * FINAL * 1e9:.0f} needed")
    last = t >= t[-1] - FINAL
    bias = loopmeas.band_entry(t, vmid, VMID_BAND, np.mean(vmid[last]))

    starts, amplitude = amplitude_track(t, tank)
    final = np.median(amplitude[starts >= t[-1] - FINAL])
    if final < 0.02:
        raise ValueError(f"the tank's final amplitude is {final * 1e3:.1f} mV a side: it did not start")
    grown = loopmeas.band_entry(starts, amplitude, AMPLITUDE_BAND * final, final)

    starts, frequency = frequency_track(t, tank)
    final_frequency = np.mean(frequency[starts >= t[-1] - FINAL - WINDOW / 2][:-1])
    frequency = np.where(np.isnan(frequency), 0.0, frequency)
    tuned = loopmeas.band_entry(starts[:-1], frequency[:-1], FREQUENCY_BAND, final_frequency)
    return {"bias_start_ns": (bias - en_s) * 1e9, "amplitude_start_ns": (grown - en_s) * 1e9,
            "frequency_start_ns": (tuned - en_s) * 1e9, "amplitude_v": final,
            "frequency_mhz": final_frequency / 1e6}


def deck(header, netlist):
    setup = {"header": str(header), "netlist": str(netlist)}
    text = model.oscillator_deck(setup, BAND, TAIL, VCTRL, STOP_NS, 1 / model.FREF, "startup.txt")
    steps = {
        "Ven     en   0    {vdd}": f"Ven     en   0    pwl(0 0 {EN_NS}n 0 {EN_NS + 0.1}n {{vdd}})",
        "v(clk_s) v(vsp) v(vsn)": "v(vmid)",
    }
    for old, new in steps.items():
        if old not in text:
            raise RuntimeError(f"the model bench's oscillator deck has no '{old}'")
        text = text.replace(old, new)
    return text.replace("pesspll model bench: oscillator", "pesspll start-up bench: en rising")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tt", "slow", "fast"):
        print("usage: startup.py tt|slow|fast", file=sys.stderr)
        return 2
    corner = sys.argv[1]
    header = ROOT / "build" / "header" / f"{corner}.spice"
    if not header.is_file():
        print(f"startup: {header} is missing; run make headers", file=sys.stderr)
        return 1
    folder = ROOT / "build" / "startup" / corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    (folder / "startup.sp").write_text(deck(header, netlist))
    (folder / ".spiceinit").write_text((ROOT / "build" / "spice" / ".spiceinit").read_text())
    started = time.time()
    print(f"startup: {corner}: {STOP_NS} ns of transient, about 20 minutes", file=sys.stderr, flush=True)
    with open(folder / "startup.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        print(f"startup: ngspice exit {run.returncode}; see {folder / 'startup.log'}", file=sys.stderr)
        return 1
    data = loopmeas.read_table(folder / "startup.txt", ["v(outp)", "v(outn)", "v(vmid)"])
    try:
        values = figures(data["time"], data["v(outp)"] - data["v(outn)"], data["v(vmid)"], EN_NS * 1e-9)
    except ValueError as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    for name, value in {**values, "wall_s": time.time() - started}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
