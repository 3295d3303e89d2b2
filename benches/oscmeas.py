# ----------------------------------------------------------------------------
# oscmeas.py  measurements of the oscillator bench
# ----------------------------------------------------------------------------
"""Frequency, amplitude, band overlap, device stress and conduction angle."""
import math
from pathlib import Path

import numpy as np


def read_table(path, names):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name.

    Raises ValueError on a missing file or column, a garbled or short table,
    or a time axis that does not rise.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no table")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: table too short")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as problem:
        raise ValueError(f"{path}: garbled row ({problem})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows and header disagree")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def crossings(time, signal, level=0.0):
    """Rising crossings of level, linearly interpolated."""
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index] - level, signal[index + 1] - level
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, differential, after):
    """Mean frequency from the rising zero crossings later than after."""
    edges = crossings(time, differential)
    edges = edges[edges > after]
    if len(edges) < 5:
        raise ValueError(f"{len(edges)} rising crossings after {after * 1e9:.2f} ns: no oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_both(time, differential, after):
    """Mean frequency from the rising and the falling zero crossings later
    than after: each kind gives whole periods, and the mean of the two uses
    up to half a period more of a short run than the rising ones alone.

    Needs two crossings of each kind and four in all (a period and a half).
    """
    counts, estimates = [], []
    for signal in (differential, -np.asarray(differential)):
        edges = crossings(time, signal)
        edges = edges[edges > after]
        counts.append(len(edges))
        if len(edges) >= 2:
            estimates.append((len(edges) - 1) / (edges[-1] - edges[0]))
    if min(counts) < 2 or sum(counts) < 4:
        raise ValueError(f"{counts[0]} rising and {counts[1]} falling crossings after {after * 1e9:.2f} ns: "
                         "no oscillation")
    return sum(estimates) / 2


def amplitude(time, positive, negative, after):
    """Peak amplitude a side: a quarter of the differential peak to peak."""
    inside = time > after
    if inside.sum() < 10:
        raise ValueError("too few points to measure the amplitude")
    differential = positive[inside] - negative[inside]
    return (differential.max() - differential.min()) / 4


def overlap(low, high):
    """Smallest overlap of adjacent codes' ranges, and the pair that sets it.

    low[k] and high[k] are code k's frequencies at the two ends of the control
    window; either may be the larger. The overlap of two codes is the length
    that their ranges share, negative where a gap lies between them.
    """
    if len(low) != len(high) or len(low) < 2:
        raise ValueError("need both ends of at least two codes")
    worst, pair = math.inf, None
    for code in range(len(low) - 1):
        a = sorted((low[code], high[code]))
        b = sorted((low[code + 1], high[code + 1]))
        shared = min(a[1], b[1]) - max(a[0], b[0])
        if shared < worst:
            worst, pair = shared, (code, code + 1)
    return worst, pair


def stress(devices, voltages):
    """Largest voltage across any terminal pair of any device.

    devices maps a device name to its terminal nets; voltages maps a net to its
    waveform (a number for a fixed net). Returns the peak, the device and the
    terminal pair.
    """
    worst, where = -math.inf, None
    for name, nets in devices.items():
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                if nets[i] not in voltages or nets[j] not in voltages:
                    missing = nets[i] if nets[i] not in voltages else nets[j]
                    raise ValueError(f"{name}: no waveform for net {missing}")
                across = np.max(np.abs(np.asarray(voltages[nets[i]]) - np.asarray(voltages[nets[j]])))
                if across > worst:
                    worst, where = float(across), (name, nets[i], nets[j])
    if where is None:
        raise ValueError("no device to judge")
    return worst, where


def conduction_angle(time, current, period, after, fraction=0.05):
    """Share of the cycle, in degrees, in which current exceeds fraction of its peak.

    Judged over the whole periods later than after.
    """
    periods = math.floor((time[-1] - after) / period)
    if periods < 2:
        raise ValueError("fewer than two periods to judge the conduction angle")
    start = time[-1] - periods * period
    grid = np.linspace(start, time[-1], periods * 720, endpoint=False)
    sampled = np.interp(grid, time, current)
    peak = sampled.max()
    if peak <= 0:
        raise ValueError("the device carries no current")
    return 360.0 * np.mean(sampled > fraction * peak)


def slopes(voltages, frequencies):
    """Kvco between adjacent points (Hz/V), at the midpoints."""
    voltages, frequencies = np.asarray(voltages, float), np.asarray(frequencies, float)
    if len(voltages) < 2 or np.any(np.diff(voltages) <= 0):
        raise ValueError("control voltages must rise")
    return (voltages[1:] + voltages[:-1]) / 2, np.diff(frequencies) / np.diff(voltages)


def spread_percent(values):
    """Largest departure from the mean, in percent of the mean."""
    values = np.asarray(values, float)
    mean = values.mean()
    if mean == 0:
        raise ValueError("mean of zero")
    return 100.0 * np.max(np.abs(values - mean)) / abs(mean)


def calibrated_code(trips, start):
    """Lowest code from start whose comparator decision is high, as the logic counts."""
    code = start
    while code in trips:
        if trips[code]:
            return code
        code += 1
    raise ValueError(f"no tail code from {start} to {code - 1} trips the detector")


def boundary_code(trial, guess, start, top, known=None):
    """Lowest code from start to top whose trial(code) is True, found from guess.

    trial rises with the code (False below the boundary, True from it on).
    From the guess the search steps away by 1, 2, 4 and so on codes until the
    trial changes, then halves the bracket; no code is tried twice. Raises
    ValueError when no code up to top trips or the guess lies outside start
    to top. known maps codes already tried to their results: they are read,
    not tried again.
    """
    if not start <= guess <= top:
        raise ValueError(f"guess {guess} outside {start} to {top}")
    seen = {code: bool(value) for code, value in (known or {}).items()}

    def tried(code):
        if code not in seen:
            seen[code] = bool(trial(code))
        return seen[code]

    # low never trips (or lies below start), high trips
    if tried(guess):
        high, step, low = guess, 1, start - 1
        while high > start:
            code = max(high - step, start)
            if not tried(code):
                low = code
                break
            high, step = code, step * 2
    else:
        low, step, high = guess, 1, None
        while high is None:
            if low == top:
                raise ValueError(f"no tail code from {guess} to {top} trips the detector")
            code = min(low + step, top)
            if tried(code):
                high = code
            else:
                low, step = code, step * 2
    while high - low > 1:
        middle = (low + high) // 2
        if tried(middle):
            high = middle
        else:
            low = middle
    return high
