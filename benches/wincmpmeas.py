#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wincmpmeas.py  wincmp window and decisions from the deck's tables
# ----------------------------------------------------------------------------
"""Reads the tables that benches/wincmp.sp prints (run.log in SIGNOFF_DIR, or
a file named on the command line) and prints the window's figures. The lock
point is where the fine sweep's held voltage crosses zero, so the errors and
the decisions come from one run; the coarse sweep, which placed the fine one,
must cross zero too. Without a lock point, or with a table that is short or
garbled, it prints no figure and exits with 1."""
import math
import os
import re
import sys
from pathlib import Path

COARSE       = 12          # coarse samples
COARSE_STEP  = 4e-12       # s of phase error a coarse sample, nominal
FINE         = 48          # fine decisions
FINE_STEP    = 0.2e-12     # s of phase error a decision, nominal
LONGEST_STEP = 10          # nominal steps; clk_s still moves in the first periods
FIRST_PAIR   = 2           # the first two coarse samples fall in the blocks' start-up
FIRST_FINE   = 1           # and the fine sweep's first decision
FALSE_PS     = 3           # settled may be high only within this error
MISSED_PS    = 1           # and must be high within this one
GAIN_PS      = 2           # samples used for the sampler's gain
FVCO         = 6.4e9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_rows(text, key, cells):
    """Rows of one table: lines that start with key, each with an index and cells numbers."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != cells + 2 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise MeasureError(f"line {number}: '{line.strip()}' is not {key} with {cells + 1} numbers")
        values = [float(word) for word in words[2:]]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: '{line.strip()}' holds a value that is not finite")
        rows.append((int(float(words[1])), values))
    return rows


def read_half(text):
    """The fine run's decision level, vdd/2, as printed by the deck."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0] == "wincmp_half":
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise MeasureError(f"line {number}: '{line.strip()}' is not wincmp_half with a number")
            values.append(float(words[1]))
    return values


def checked(rows, key, count, step):
    """The table's cells by column, with indexes 1 to count and errors rising.

    A measure that fails in ngspice keeps its last value, so a repeated error
    is refused; refbuf's edges still settle in the first periods, so a step
    may be several times the nominal one.
    """
    if len(rows) != count:
        raise MeasureError(f"{key}: {len(rows)} rows where the sweep has {count}")
    if [index for index, _ in rows] != list(range(1, count + 1)):
        raise MeasureError(f"{key}: rows are not numbered 1 to {count} in order")
    columns = [list(column) for column in zip(*(values for _, values in rows))]
    errors = columns[0]
    for index in range(1, count):
        moved = errors[index] - errors[index - 1]
        if not 0 < moved < LONGEST_STEP * step:
            raise MeasureError(f"{key}: the error moves {moved * 1e12:.3f} ps from row {index} to "
                               f"row {index + 1}, where it must rise by less than "
                               f"{LONGEST_STEP * step * 1e12:.0f} ps (a failed measure?)")
    return columns


def lock_point(errors, held, first):
    """Phase error where the held voltage first crosses zero from row first on, or None."""
    for index in range(first, len(held) - 1):
        before, after = held[index], held[index + 1]
        if before * after <= 0:
            if before == after:
                return errors[index]
            share = before / (before - after)
            return errors[index] + share * (errors[index + 1] - errors[index])
    return None


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def measure(text):
    """Figures of one run's log, as (name, value) pairs, and the decision table."""
    coarse_rows = read_rows(text, "wincmp_coarse", 2)
    fine_rows = read_rows(text, "wincmp_fine", 4)
    halves = read_half(text)

    coarse_error, coarse_held = checked(coarse_rows, "wincmp_coarse", COARSE, COARSE_STEP)
    coarse_zero = lock_point(coarse_error, coarse_held, FIRST_PAIR)
    if coarse_zero is None:
        raise MeasureError("the held voltage does not cross zero over the coarse sweep: no lock point")
    if not fine_rows:
        raise MeasureError("no fine sweep in the log")
    late, held, common, settled = checked(fine_rows, "wincmp_fine", FINE, FINE_STEP)
    zero = lock_point(late, held, FIRST_FINE)
    if zero is None:
        raise MeasureError("the held voltage does not cross zero over the fine sweep: no lock point")
    if len(halves) != 1 or halves[0] <= 0:
        raise MeasureError("the log gives no single positive wincmp_half")
    half = halves[0]

    error = [(moment - zero) * 1e12 for moment in late]
    if not (error[0] < -FALSE_PS and error[-1] > FALSE_PS):
        raise MeasureError(f"the fine sweep runs from {error[0]:.2f} to {error[-1]:.2f} ps and does not "
                           f"span +-{FALSE_PS} ps about the lock point")
    voltage = [value * 1e3 for value in held]
    state = [int(value > half) for value in settled]

    # window edges: settled must rise once and fall once, in that order
    rises, falls = [], []
    for index in range(1, FINE):
        middle = ((error[index] + error[index - 1]) / 2, (voltage[index] + voltage[index - 1]) / 2)
        if state[index] and not state[index - 1]:
            rises.append(middle)
        if state[index - 1] and not state[index]:
            falls.append(middle)

    # decisions against the windows
    false_settled = sum(1 for e, s in zip(error, state) if s and abs(e) > FALSE_PS)
    missed_settled = sum(1 for e, s in zip(error, state) if not s and abs(e) < MISSED_PS)

    figures = [("zero_held_error_ps", zero * 1e12), ("coarse_zero_error_ps", coarse_zero * 1e12),
               ("rises", len(rises)), ("falls", len(falls)),
               ("first_error_ps", error[0]), ("last_error_ps", error[-1]),
               ("hold_cm_v", sum(common) / len(common))]

    # sampler gain about the zero-held point
    near = [(e * 1e-12 * 2 * math.pi * FVCO, v * 1e-3) for e, v in zip(error, voltage) if abs(e) < GAIN_PS]
    sum_xx = sum(x * x for x, _ in near)
    if sum_xx > 0:
        figures.append(("sampler_gain_v_rad", sum(x * y for x, y in near) / sum_xx))

    if len(rises) == 1 and len(falls) == 1 and rises[0][0] < falls[0][0]:
        low_ps, high_ps = -rises[0][0], falls[0][0]
        figures += [("window_low_mv", -rises[0][1]), ("window_high_mv", falls[0][1]),
                    ("window_low_ps", low_ps), ("window_high_ps", high_ps),
                    ("window_ps", max(low_ps, high_ps)), ("window_min_ps", min(low_ps, high_ps))]
    figures += [("false_settled", false_settled), ("missed_settled", missed_settled)]
    table = list(zip(range(FINE), error, voltage, state))
    return figures, table


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("wincmpmeas: no log named and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        figures, table = measure(path.read_text(errors="replace"))
    except MeasureError as problem:
        print(f"wincmpmeas: {problem}; no figure", file=sys.stderr)
        return 1

    print("decision  error_ps  held_mv  settled")
    for index, error, voltage, state in table:
        print(f"{index:3d}  {error:8.3f}  {voltage:8.3f}  {state}")
    if not any(name == "window_ps" for name, _ in figures):
        print("wincmp: settled did not rise once and then fall once; no window", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
