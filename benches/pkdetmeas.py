#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pkdetmeas.py  pkdet's trip from the deck's table of clock edges
# ----------------------------------------------------------------------------
"""Reads the table that benches/pkdet.sp prints (run.log in SIGNOFF_DIR, or a
file named on the command line) and prints the trip: the tank amplitude a
side at the first clock edge with cmp high that stays high to the ramp's
end, in mV.

Each row is `pkdet_edge k time amplitude cmp`, one a rising clock edge, with
the amplitude at the edge and cmp read 2 ns after it; `pkdet_half v` gives
the decision level, vdd/2. The edges must be numbered in order, a clock
period apart, with the amplitude not falling. A decision that is neither
low nor high (between 0.2 and 0.8 vdd), a ramp that starts high (the trip is
below its start), one that never stays high (above its end), a short or
garbled table: no figure, exit 1.
"""
import math
import os
import re
import sys
from pathlib import Path

PERIOD    = 10e-9      # s, the logic clock
MIN_EDGES = 8          # fewer rows is not a ramp
FIRST_LOW = 2          # the ramp's first decisions must be low

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_table(text):
    """Decision level and the edges' rows (k, time, amplitude, cmp)."""
    half, rows = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("pkdet_half", "pkdet_edge"):
            continue
        cells = 1 if words[0] == "pkdet_half" else 4
        if len(words) != cells + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise MeasureError(f"line {number}: '{line.strip()}' is not {words[0]} with {cells} numbers")
        values = [float(word) for word in words[1:]]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: '{line.strip()}' holds a value that is not finite")
        if words[0] == "pkdet_half":
            half.append(values[0])
        else:
            rows.append((int(values[0]), values[1], values[2], values[3]))
    if len(half) != 1 or not 0.3 < half[0] < 1.0:
        raise MeasureError(f"{len(half)} decision levels where one near vdd/2 is needed: {half}")
    return half[0], rows


def checked(rows):
    """The rows, refused unless they are consecutive edges of a rising ramp.

    A measure that fails in ngspice keeps its last value, so a repeated time
    or a gap shows as an edge out of step.
    """
    if len(rows) < MIN_EDGES:
        raise MeasureError(f"{len(rows)} edges where the ramp has at least {MIN_EDGES}")
    for (k0, t0, a0, _), (k1, t1, a1, _) in zip(rows, rows[1:]):
        if k1 != k0 + 1:
            raise MeasureError(f"edge {k1} follows edge {k0}")
        if abs((t1 - t0) - PERIOD) > 0.01 * PERIOD:
            raise MeasureError(f"edges {k0} and {k1} are {(t1 - t0) * 1e9:.3f} ns apart, not one clock period")
        if a1 < a0:
            raise MeasureError(f"the amplitude falls from edge {k0} to {k1}")
    return rows


def trip(half, rows):
    """Amplitude (V) at the first edge with cmp high that stays high."""
    states = []
    for k, _, _, level in rows:
        if 0.4 * half < level < 1.6 * half:
            raise MeasureError(f"edge {k}: cmp at {level:.3f} V is undecided")
        states.append(level > half)
    if any(states[:FIRST_LOW]):
        raise MeasureError("cmp is high at the ramp's start: the trip is below the ramp")
    if not states[-1]:
        raise MeasureError("cmp is low at the ramp's end: the trip is above the ramp")
    index = len(states)
    while index > 0 and states[index - 1]:
        index -= 1
    return rows[index][2]


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("pkdetmeas: no log named and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        half, rows = read_table(path.read_text(errors="replace"))
        value = trip(half, checked(rows))
    except (OSError, MeasureError) as problem:
        print(f"pkdetmeas: {problem}; no figure", file=sys.stderr)
        return 1
    flips = sum(1 for a, b in zip(rows, rows[1:]) if (a[3] > half) != (b[3] > half))
    print(f"pkdet: {len(rows)} edges from {rows[0][2] * 1e3:.1f} to {rows[-1][2] * 1e3:.1f} mV, "
          f"{flips} changes of cmp")
    print(f"trip_mv = {value * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
