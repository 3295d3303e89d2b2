#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopmeas.py  loop bench measurements from an ngspice table
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

LAST = 20      # reference periods held at the end of the run
WINDOW = 10    # reference periods counted for count and sign
MIN_ERROR = 0.5e-12
MIN_CHARGE = 1e-16


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def find_column(header, name):
    """Index of a column by its name, or by v(name) for a bare node name."""
    lowered = [column.lower() for column in header]
    for candidate in (name.lower(), f"v({name.lower()})"):
        if candidate in lowered:
            return lowered.index(candidate)
    raise ValueError(f"column '{name}' not in the table's header ({' '.join(header)})")


def read_table(path, names, time="time", repeats=False):
    """Columns of a wrdata table with a header line, as arrays keyed by the names asked.

    With repeats, a row at the same time as the one before replaces it: a
    run with XSPICE events writes a time point again after an event there.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    _, header = lines[0]
    rows = lines[1:]
    wanted = {name: find_column(header, name) for name in [time, *names]}
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 data rows")

    for number, cells in rows:
        if len(cells) != len(header):
            raise ValueError(f"{path}, line {number}: {len(cells)} cells where the header "
                             f"names {len(header)} (truncated file?)")
    try:
        values = np.array([cells for _, cells in rows], dtype=float)
    except ValueError:
        for number, cells in rows:
            for cell in cells:
                try:
                    float(cell)
                except ValueError:
                    raise ValueError(f"{path}, line {number}: '{cell}' is not a number") from None
        raise
    bad = ~np.isfinite(values)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"{path}, line {rows[row][0]}: '{rows[row][1][column]}' is not a finite number")

    if repeats:
        keep = np.append(values[1:, wanted[time]] != values[:-1, wanted[time]], True)
        values, rows = values[keep], [row for row, kept in zip(rows, keep) if kept]
    table = {name: values[:, index] for name, index in wanted.items()}
    steps = np.diff(table[time])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}, line {rows[row][0]}: time does not increase")
    return table


# ----------------------------------------------------------------------------
# Measurements (SI units throughout)
# ----------------------------------------------------------------------------
def crossings(t, v, level, direction):
    """Times where v passes level in the given direction, by linear interpolation."""
    high = v >= level
    if direction == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"direction '{direction}' is neither rising nor falling")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(t_sample, t_tank, period):
    """Tank crossing nearest each sampling instant, less that instant (positive: late)."""
    if len(t_sample) == 0:
        raise ValueError("no sampling instant (no falling edge of the sample clock)")
    if len(t_tank) == 0:
        raise ValueError("no tank crossing in the given direction")
    after = np.minimum(np.searchsorted(t_tank, t_sample), len(t_tank) - 1)
    before = np.maximum(after - 1, 0)
    late = t_tank[after] - t_sample
    early = t_tank[before] - t_sample
    error = np.where(np.abs(late) <= np.abs(early), late, early)

    missing = np.abs(error) > period / 2
    if missing.any():
        instant = t_sample[np.argmax(missing)]
        raise ValueError(f"no tank crossing within half a VCO period of the sampling instant "
                         f"at {instant * 1e9:.4f} ns")
    return error


def last(values, count, what):
    if len(values) < count:
        raise ValueError(f"{len(values)} {what}, at least {count} needed")
    return values[-count:]


def hold_pp(error, count=LAST):
    held = last(error, count, "sampling instants")
    return held.max() - held.min()


def band_entry(t, x, band, final):
    """First time after which x stays within band of final (t[0] if it never leaves); t and x alike."""
    outside = np.flatnonzero(np.abs(np.asarray(x) - final) > band)
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] == len(x) - 1:
        raise ValueError("not settled: the last value lies outside the band")
    return float(t[outside[-1] + 1])


def settle_time(t_sample, error, band, t_start, count=LAST):
    """Time from t_start to the first instant after which every error stays within band of its final value."""
    final = last(error, count, "sampling instants").mean()
    try:
        return band_entry(t_sample, error, band, final) - t_start
    except ValueError:
        raise ValueError(f"not settled: the last phase error is {error[-1] * 1e12:.3f} ps, "
                         f"the final value {final * 1e12:.3f} ps, the band {band * 1e12:.3f} ps") from None


def drift(t_sample, error, count=LAST):
    """Movement of the lock point over the last instants: the fitted line's slope times their span."""
    held = last(error, count, "sampling instants")
    times = last(t_sample, count, "sampling instants")
    slope = np.polyfit(times - times[0], held, 1)[0]
    return abs(slope * (times[-1] - times[0]))


def frequency_error(t_tank, start, end, target):
    """Tank frequency from its crossings between start and end, less the target."""
    inside = t_tank[(t_tank >= start) & (t_tank <= end)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} tank crossings between {start * 1e9:.3f} and "
                         f"{end * 1e9:.3f} ns, at least 3 needed")
    return (len(inside) - 1) / (inside[-1] - inside[0]) - target


def flag_time(t, flag, vdd):
    """Time at which a logic flag rose for the last time; an error if it ends low or never rose."""
    high = flag >= vdd / 2
    if not high[-1]:
        raise ValueError("the flag is low at the end of the run")
    if high.all():
        raise ValueError("the flag is high from the start of the run: no rise to time")
    return crossings(t, flag, vdd / 2, "rising")[-1]


def settled_low(t_sample, t, settled, vdd, count=LAST):
    """Decisions of settled read low, each just before the next sampling instant, over the last instants."""
    instants = last(t_sample, count + 1, "sampling instants")
    reads = instants[1:] - 0.1e-9
    return int(np.sum(np.interp(reads, t, settled) < vdd / 2))


def count_error(t_sample, t_divided, ratio, harmonic, periods=WINDOW):
    """Distance of the VCO cycles in the last periods, from the divided clock, to the harmonic's count."""
    instants = last(t_sample, periods + 1, "sampling instants")
    start, end = instants[0], instants[-1]
    edges = t_divided[(t_divided >= start) & (t_divided <= end)]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} divided clock edges in the last {periods} reference "
                         f"periods, at least 3 needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    cycles = ratio * (end - start) / period
    return abs(int(round(cycles)) - harmonic * periods)


def correction_sign(t_sample, error, t, v_c1, v_vctrl, c1, c2, kvco_sign, periods=WINDOW):
    """1 when the filter's charge over the first periods opposes the mean phase error, else -1."""
    if len(t_sample) < periods + 1:
        raise ValueError(f"{len(t_sample)} sampling instants, at least {periods + 1} needed")
    start, end = t_sample[0], t_sample[periods]

    # The error held at each instant drives the pump over the period after it
    mean_error = error[:periods].mean()
    charge = (c1 * (np.interp(end, t, v_c1) - np.interp(start, t, v_c1))
              + c2 * (np.interp(end, t, v_vctrl) - np.interp(start, t, v_vctrl)))

    if abs(mean_error) < MIN_ERROR:
        raise ValueError(f"mean phase error {mean_error * 1e12:.3f} ps over the first {periods} "
                         f"periods is too small to judge the sign")
    if abs(charge) < MIN_CHARGE:
        raise ValueError(f"filter charge {charge:.3g} C over the first {periods} periods is "
                         f"too small to judge the sign")
    return 1 if np.sign(charge) * kvco_sign == np.sign(mean_error) else -1


# ----------------------------------------------------------------------------
# In-lock run: count, sign and the tank's own frequency
# ----------------------------------------------------------------------------
def cycle_count(t_sample, t_tank, periods=WINDOW):
    """VCO cycles between the tank crossings nearest the first sampling instant and the one periods later.

    Each end takes the crossing nearest its instant, so a phase error that
    changes sign in between does not add or drop a cycle; a tank that stops,
    or has no crossing within half a cycle of either end, fails.
    """
    t_sample, t_tank = np.asarray(t_sample), np.asarray(t_tank)
    if len(t_sample) < periods + 1:
        raise ValueError(f"{len(t_sample)} sampling instants, at least {periods + 1} needed")
    start, end = t_sample[0], t_sample[periods]
    inside = t_tank[(t_tank >= start) & (t_tank <= end)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} tank crossings between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    cycle = np.median(np.diff(inside))
    first, last_index = (int(np.argmin(np.abs(t_tank - instant))) for instant in (start, end))
    for index, instant in ((first, start), (last_index, end)):
        if abs(t_tank[index] - instant) > cycle / 2:
            raise ValueError(f"no tank crossing within half a cycle of the sampling instant at {instant * 1e9:.4f} ns")
    gaps = np.diff(t_tank[first:last_index + 1])
    if (gaps > 1.5 * cycle).any():
        raise ValueError(f"the tank misses a crossing near {t_tank[first + int(np.argmax(gaps))] * 1e9:.4f} ns")
    return last_index - first


def crossing_count_error(t_sample, t_tank, harmonic, periods=WINDOW):
    """Distance of the tank's cycles over the first periods to the harmonic's count (320 in ten periods of mode A)."""
    return abs(cycle_count(t_sample, t_tank, periods) - harmonic * periods)


def filter_charge(t, v_c1, v_vctrl, c1, c2, start, end):
    """Charge that entered the filter (C1 and C2) between start and end."""
    if start < t[0] or end > t[-1] or end <= start:
        raise ValueError(f"a charge from {start * 1e9:.3f} to {end * 1e9:.3f} ns outside the run "
                         f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return (c1 * (np.interp(end, t, v_c1) - np.interp(start, t, v_c1))
            + c2 * (np.interp(end, t, v_vctrl) - np.interp(start, t, v_vctrl)))


def step_sign(charge, step, kvco_sign, min_step=MIN_ERROR, min_charge=MIN_CHARGE):
    """1 when the filter's charge opposes a phase step (s, VCO late positive), else -1.

    A late oscillator needs a higher frequency, which is a charge of the
    sign of its gain from vctrl.
    """
    if abs(step) < min_step:
        raise ValueError(f"a step of {step * 1e12:.3f} ps is too small to judge the sign")
    if abs(charge) < min_charge:
        raise ValueError(f"filter charge {charge:.3g} C is too small to judge the sign")
    return 1 if np.sign(charge) * kvco_sign == np.sign(step) else -1


def mean_between(t, v, start, end):
    """v's time average from start to end (trapezoids, ends interpolated)."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start)


def tank_offset(t_sample, error, t, vctrl, vctrl_start, kvco, harmonic):
    """Tank frequency at vctrl_start less harmonic over the sampling period (Hz), from the run's own periods.

    Each period's cycles take the sampling period plus the change of the
    phase error (s, VCO late positive), unwrapped; vctrl's mean over the same
    cycles, through kvco, takes out what the loop itself has moved.
    """
    t_sample, error = np.asarray(t_sample), np.asarray(error)
    if len(t_sample) < 2 or len(error) != len(t_sample):
        raise ValueError(f"{len(t_sample)} sampling instants and {len(error)} errors: at least 2 pairs needed")
    if kvco == 0:
        raise ValueError("a Kvco of 0 cannot take out the loop's own control")
    # a phase that slips past half a cycle is followed, not wrapped
    cycle = np.mean(np.diff(t_sample)) / harmonic
    crossings_at = t_sample + np.unwrap(2 * np.pi * error / cycle) * cycle / (2 * np.pi)
    if crossings_at[0] < t[0] or crossings_at[-1] > t[-1]:
        raise ValueError("the tank crossings lie outside the run")
    offsets = []
    for k in range(len(t_sample) - 1):
        sampling = t_sample[k + 1] - t_sample[k]
        frequency = harmonic / (crossings_at[k + 1] - crossings_at[k])
        control = mean_between(t, vctrl, crossings_at[k], crossings_at[k + 1])
        offsets.append(frequency - harmonic / sampling - kvco * (control - vctrl_start))
    return float(np.mean(offsets))


def read_trajectory(path):
    """Times (s) and phase errors (rad) of a model step file: 'time_ns error_rad' a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    times, errors = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        cells = line.split("#")[0].split()
        if not cells:
            continue
        if len(cells) != 2:
            raise ValueError(f"{path}, line {number}: {len(cells)} cells where 2 are expected")
        try:
            time_ns, error = float(cells[0]), float(cells[1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{line.strip()}' is not two numbers") from None
        if not (np.isfinite(time_ns) and np.isfinite(error)):
            raise ValueError(f"{path}, line {number}: not a finite number")
        if times and time_ns * 1e-9 <= times[-1]:
            raise ValueError(f"{path}, line {number}: time does not increase")
        times.append(time_ns * 1e-9)
        errors.append(error)
    if len(times) < LAST + 1:
        raise ValueError(f"{path}: {len(times)} rows, at least {LAST + 1} needed")
    return np.array(times), np.array(errors)


def from_step(error, step, final=None):
    """The error from the first period that shows the step on, as a displacement from its final value.

    The final value is the mean of the last periods unless given.
    """
    displacement = error - (last(error, LAST, "periods").mean() if final is None else final)
    shown = np.flatnonzero(np.abs(displacement) >= abs(step) / 2)
    if len(shown) == 0:
        raise ValueError(f"no period shows the step of {step:.4g} rad")
    return displacement[shown[0]:]


def model_error_pct(transistors, model, step):
    """Largest difference of two step responses, each from its final value, over the step, in per cent.

    Both are phase errors (rad) once a reference period, each starting at the
    first period that shows the step; they are compared over the shorter.
    """
    if step == 0:
        raise ValueError("a step of 0 rad has no response to compare")
    count = min(len(transistors), len(model))
    if count < 2:
        raise ValueError(f"{count} periods to compare, at least 2 needed")
    difference = np.abs(np.asarray(transistors[:count]) - np.asarray(model[:count]))
    return difference.max() / abs(step) * 100


def power_mw(t, current, vdd, window):
    """Supply power over the last window of the run, from the current into the supply's positive node."""
    end = t[-1]
    start = end - window
    if start < t[0]:
        raise ValueError(f"run of {(end - t[0]) * 1e9:.3f} ns is shorter than the power "
                         f"window of {window * 1e9:.3f} ns")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [current[-1]]))
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    power = -vdd * charge / window * 1e3
    if power < 0:
        raise ValueError(f"supply power is negative ({power:.4g} mW): the supply sinks current")
    return power


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"loopmeas: {message}\n")


def arguments(argv):
    parser = Parser(prog="loopmeas",
                                     description="Loop bench figures from an ngspice wrdata table.")
    parser.add_argument("file", help="wrdata table with a header line")
    parser.add_argument("--fref",      type=float, default=200e6,   help="reference frequency, Hz")
    parser.add_argument("--harmonic",  type=int,   default=32,      help="VCO cycles per reference period")
    parser.add_argument("--ratio",     type=int,   default=64,      help="VCO cycles per divided cycle")
    parser.add_argument("--vdd",       type=float, default=1.2,     help="supply, V")
    parser.add_argument("--c1",        type=float, default=30e-12,  help="filter C1, F")
    parser.add_argument("--c2",        type=float, default=0.6e-12, help="filter C2 on vctrl, F")
    parser.add_argument("--kvco-sign", type=int,   default=1, choices=(1, -1),
                        help="sign of the VCO's gain from vctrl")
    parser.add_argument("--edge",      default="falling", choices=("rising", "falling"),
                        help="tank crossing the loop locks to")
    parser.add_argument("--band-ps",   type=float, default=1.0,     help="settling band, ps")

    # columns as named in the header (a bare node name also finds v(name))
    parser.add_argument("--time",      default="time")
    parser.add_argument("--tank",      default="outp,outn", help="positive,negative")
    parser.add_argument("--sample",    default="clk_s")
    parser.add_argument("--divided",   default="div")
    parser.add_argument("--vctrl",     default="vctrl")
    parser.add_argument("--c1-node",   default="c1")
    parser.add_argument("--supply",    default="i(vdd)")
    parser.add_argument("--settled",   default="", help="wincmp's output, when the table has it")
    options = parser.parse_args(argv)

    for name in ("fref", "harmonic", "ratio", "vdd", "band_ps"):
        if getattr(options, name) <= 0:
            parser.error(f"--{name.replace('_', '-')} must be positive")
    if options.c1 < 0 or options.c2 < 0:
        parser.error("--c1 and --c2 must not be negative")
    tank = options.tank.split(",")
    if len(tank) != 2 or not all(tank):
        parser.error("--tank takes two columns, positive then negative, e.g. outp,outn")
    options.tank = tank
    return options


def loop_figures(t, tank, sample, divided, vctrl, v_c1, supply, *, fref, harmonic, ratio, vdd,
                 c1, c2, kvco_sign, edge, band, settled=None):
    """Each figure of a closed run, or the ValueError that stopped it.

    The loop settles to a lock point offset from the sampling instant, so the
    start and the correction's sign are judged on the displacement from the
    final error, not on the raw error.
    """
    t_sample = crossings(t, sample, vdd / 2, "falling")
    t_tank = crossings(t, tank, 0.0, edge)
    try:
        error = phase_errors(t_sample, t_tank, 1 / (harmonic * fref))
    except ValueError as failure:
        error = failure
    t_divided = crossings(t, divided, vdd / 2, "rising")

    def errors():
        if isinstance(error, ValueError):
            raise error
        return error

    def final():
        return last(errors(), LAST, "sampling instants").mean()

    measures = {
        "phase_start_ps":  lambda: (errors()[0] - final()) * 1e12,
        "phase_final_ps":  lambda: final() * 1e12,
        "hold_pp_ps":      lambda: hold_pp(errors()) * 1e12,
        "drift_ps":        lambda: drift(t_sample, errors()) * 1e12,
        "settle_ns":       lambda: settle_time(t_sample, errors(), band, t[0]) * 1e9,
        "count_error":     lambda: count_error(t_sample, t_divided, ratio, harmonic),
        "correction_sign": lambda: correction_sign(t_sample, errors() - final(), t, v_c1, vctrl,
                                                   c1, c2, kvco_sign),
        "power_mw":        lambda: power_mw(t, supply, vdd, LAST / fref),
    }
    if settled is not None:
        measures["settled_low"] = lambda: settled_low(t_sample, t, settled, vdd)
    return each_or_error(measures)


def each_or_error(measures):
    """{name: measure()} for each named measure, or the ValueError that stopped it."""
    results = {}
    for name, measure in measures.items():
        try:
            results[name] = measure()
        except ValueError as failure:
            results[name] = failure
    return results


def release_time(t, preset, vdd):
    """Time at which preset fell for the last time: the loop's start; an error if it never fell or ends high."""
    high = np.asarray(preset) >= vdd / 2
    if high[-1]:
        raise ValueError("preset is high at the end of the run: the logic never released the filter")
    falls = crossings(np.asarray(t), np.asarray(preset), vdd / 2, "falling")
    if len(falls) == 0:
        raise ValueError("preset never fell: the logic in d_cosim did not act (its outputs are dead)")
    return float(falls[-1])


def logic_alive(t, clock, vdd, period=10e-9):
    """The logic's clock toggles at its period over the run's second half, or the co-simulation is dead."""
    t, clock = np.asarray(t), np.asarray(clock)
    later = t >= t[0] + (t[-1] - t[0]) / 2
    rises = crossings(t[later], clock[later], vdd / 2, "rising")
    expected = (t[-1] - t[later][0]) / period
    if len(rises) < 2 or abs(len(rises) - expected) > 2:
        raise ValueError(f"the logic's clock rose {len(rises)} times in the run's second half where "
                         f"{expected:.0f} are expected: the logic in d_cosim is not running")
    return True


def lock_missing(t, lock, lol, settled, t_sample, vdd, count=32):
    """Why lock is not high at the end of the run, from the last flags and wincmp's decisions."""
    t = np.asarray(t)
    reasons = []
    if not (np.asarray(lock) >= vdd / 2).any():
        reasons.append("lock never rose")
    else:
        reasons.append(f"lock fell at {crossings(t, np.asarray(lock), vdd / 2, 'falling')[-1] * 1e9:.1f} ns")
    if (np.asarray(lol) >= vdd / 2).any():
        reasons.append(f"lol rose at {crossings(t, np.asarray(lol), vdd / 2, 'rising')[0] * 1e9:.1f} ns")
    if len(t_sample) > count:
        reads = np.asarray(t_sample)[-count:] - 0.1e-9
        high = int(np.sum(np.interp(reads, t, settled) >= vdd / 2))
        reasons.append(f"settled read high in {high} of the last {count} periods (lock needs {count} in a row)")
    return "; ".join(reasons)


def settle_figures(data, *, fref, harmonic, vdd, band, count=LAST):
    """Each figure of the settling run, or the ValueError that stopped it.

    data holds the run's table: time, outp, outn, clk_s, vctrl, xlpf.c1,
    settled, preset, lock, lol and clk100. Times count from the preset's
    release; phases are the falling tank crossing less the sampling instant,
    late positive, as in loop_figures; start_phase_rad is the first instant
    after release, from the final value, in the model's sign (VCO ahead
    positive).
    """
    t = data["time"]
    period = 1 / (harmonic * fref)
    t_sample = crossings(t, data["clk_s"], vdd / 2, "falling")
    t_tank = crossings(t, data["outp"] - data["outn"], 0.0, "falling")
    results = {}
    try:
        logic_alive(t, data["clk100"], vdd)
        release = release_time(t, data["preset"], vdd)
    except ValueError as failure:
        release = failure
    results["release_ns"] = release if isinstance(release, ValueError) else release * 1e9
    if isinstance(release, ValueError):
        for name in ("start_phase_rad", "settle_ns", "hold_pp_ps", "drift_ps", "held_phase_ps", "lock_flag_ns",
                     "settled_low", "vctrl_v", "c1_v"):
            results[name] = release
        return results

    after = t_sample > release
    try:
        error = phase_errors(t_sample[after], t_tank, period)
    except ValueError as failure:
        error = failure
    instants = t_sample[after]

    def errors():
        if isinstance(error, ValueError):
            raise error
        return error

    def final():
        return last(errors(), count, "sampling instants after release").mean()

    def flag():
        high = np.asarray(data["lock"]) >= vdd / 2
        if not high[-1]:
            raise ValueError("never flagged: " + lock_missing(t, data["lock"], data["lol"], data["settled"],
                                                                instants, vdd))
        return (flag_time(t, data["lock"], vdd) - release) * 1e9

    def settled_in_lock():
        window = last(instants, count + 1, "sampling instants after release")[0]
        rose = flag() * 1e-9 + release
        if rose > window:
            raise ValueError(f"lock rose {(rose - window) * 1e9:.1f} ns into the last {count} periods: "
                             f"wincmp's decisions there are not all in lock")
        return settled_low(instants, t, data["settled"], vdd, count)

    measures = {
        "start_phase_rad": lambda: -2 * np.pi * (errors()[0] - final()) / period,
        "settle_ns":       lambda: settle_time(instants, errors(), band, release, count) * 1e9,
        "hold_pp_ps":      lambda: hold_pp(errors(), count) * 1e12,
        "drift_ps":        lambda: drift(instants, errors(), count) * 1e12,
        "held_phase_ps":   lambda: final() * 1e12,
        "lock_flag_ns":    flag,
        "settled_low":     settled_in_lock,
        "vctrl_v":         lambda: last_mean(t, data["vctrl"], count / fref),
        "c1_v":            lambda: last_mean(t, data["xlpf.c1"], count / fref),
    }
    return results | each_or_error(measures)


def last_mean(t, v, span):
    """v's time average (trapezoids) over the run's last span."""
    t, v = np.asarray(t), np.asarray(v)
    if t[-1] - t[0] < span:
        raise ValueError(f"a run of {(t[-1] - t[0]) * 1e9:.1f} ns is shorter than {span * 1e9:.1f} ns")
    inside = t >= t[-1] - span
    times, values = t[inside], v[inside]
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0]))


def settle_trajectory(data, *, fref, harmonic, vdd):
    """Sampling instants after the release (s) and their phase errors (rad, VCO ahead positive)."""
    t = data["time"]
    period = 1 / (harmonic * fref)
    release = release_time(t, data["preset"], vdd)
    t_sample = crossings(t, data["clk_s"], vdd / 2, "falling")
    instants = t_sample[t_sample > release]
    error = phase_errors(instants, crossings(t, data["outp"] - data["outn"], 0.0, "falling"), period)
    return instants, -2 * np.pi * error / period


def figures(options):
    """Each figure's value, or the ValueError that stopped it."""
    positive, negative = options.tank
    columns = [positive, negative, options.sample, options.divided, options.vctrl, options.c1_node,
               options.supply] + ([options.settled] if options.settled else [])
    table = read_table(options.file, columns, time=options.time)
    return loop_figures(table[options.time], table[positive] - table[negative], table[options.sample],
                        table[options.divided], table[options.vctrl], table[options.c1_node],
                        table[options.supply], fref=options.fref, harmonic=options.harmonic,
                        ratio=options.ratio, vdd=options.vdd, c1=options.c1, c2=options.c2,
                        kvco_sign=options.kvco_sign, edge=options.edge, band=options.band_ps * 1e-12,
                        settled=table[options.settled] if options.settled else None)


def main(argv=None):
    options = arguments(argv)
    try:
        results = figures(options)
    except ValueError as failure:
        print(f"loopmeas: {failure}", file=sys.stderr)
        return 1

    # A failed figure prints no line, the others still print, and the exit status is 1
    failed = False
    for name, value in results.items():
        if isinstance(value, ValueError):
            print(f"loopmeas: {name}: {value}", file=sys.stderr)
            failed = True
        elif isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
