#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# modelmeas.py  loop response and block fits for the model bench
# ----------------------------------------------------------------------------
import math
import re

import numpy as np

# ----------------------------------------------------------------------------
# Loop response
# ----------------------------------------------------------------------------
# Phase domain, in radians of VCO phase (no divider in the loop):
#   K_d  = A_s Gm tau f_ref                        pump current per radian, A/rad
#   Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
#   D(s) = exp(-s t_d) (1 - exp(-s tau)) / (s tau)  the held sample's delay to the
#                                                  pump window and its averaging
#   G(s) = K_d Z(s) 2 pi Kvco D(s) / s
#   H(s) = G / (1 + G)                             reference phase to output phase
SWEEP = np.logspace(4, 9, 4001)   # Hz


def check_loop(loop):
    names = ("kd", "kvco", "r1", "c1", "c2", "tau", "delay")
    missing = [name for name in names if name not in loop]
    if missing:
        raise ValueError(f"loop parameters missing: {', '.join(missing)}")
    for name in names:
        value = loop[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"loop parameter {name} is not a finite number ({value!r})")
    for name in ("kd", "r1", "c1", "tau"):
        if loop[name] <= 0:
            raise ValueError(f"loop parameter {name} must be positive ({loop[name]:.4g})")
    for name in ("c2", "delay"):
        if loop[name] < 0:
            raise ValueError(f"loop parameter {name} must not be negative ({loop[name]:.4g})")
    if loop["kvco"] == 0:
        raise ValueError("Kvco is zero: the loop is open")


def open_loop(loop, frequency):
    """G(j 2 pi f); a negative Kvco is the loop's own sign, taken as its magnitude."""
    check_loop(loop)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2, tau = loop["r1"], loop["c1"], loop["c2"], loop["tau"]
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    hold = np.exp(-s * loop["delay"]) * (1 - np.exp(-s * tau)) / (s * tau)
    return loop["kd"] * impedance * 2 * np.pi * abs(loop["kvco"]) * hold / s


def closed_loop(loop, frequency):
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def response_figures(frequency, magnitude_db):
    """-3 dB frequency and peaking of a low-pass magnitude response that starts at 0 dB.

    The -3 dB point is the first fall through -3 dB, interpolated on a log
    frequency axis; peaking is the largest gain above 0 dB (0 when none).
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude_db.shape or len(frequency) < 3:
        raise ValueError("the response needs at least 3 points, as equal frequency and magnitude arrays")
    if not (np.isfinite(frequency).all() and np.isfinite(magnitude_db).all()):
        raise ValueError("the response holds a value that is not a finite number")
    if (np.diff(frequency) <= 0).any() or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if abs(magnitude_db[0]) > 0.1:
        raise ValueError(f"the response starts at {magnitude_db[0]:.3f} dB, not at 0 dB: "
                         f"begin the sweep further inside the band")
    below = np.flatnonzero(magnitude_db < -3.0)
    if len(below) == 0:
        raise ValueError(f"the response never falls below -3 dB up to {frequency[-1]:.4g} Hz")
    index = below[0]
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = magnitude_db[index - 1], magnitude_db[index]
    bandwidth = math.exp(x0 + (-3.0 - y0) * (x1 - x0) / (y1 - y0))
    peaking = max(0.0, float(magnitude_db.max()))
    return bandwidth, peaking


def closed_poles(loop):
    """Poles of H without the sampling delay: roots of s^2 C (1 + s b) + K (1 + s R1 C1)."""
    check_loop(loop)
    r1, c1, c2 = loop["r1"], loop["c1"], loop["c2"]
    total = c1 + c2
    gain = loop["kd"] * 2 * np.pi * abs(loop["kvco"])
    b = r1 * c1 * c2 / total
    return np.roots([b * total, total, gain * r1 * c1, gain])


def loop_figures(loop):
    """The loop's figures in the units that the bench prints."""
    check_loop(loop)
    magnitude = 20 * np.log10(np.abs(closed_loop(loop, SWEEP)))
    bandwidth, peaking = response_figures(SWEEP, magnitude)
    gain = loop["kd"] * 2 * np.pi * abs(loop["kvco"])
    natural = math.sqrt(gain / (loop["c1"] + loop["c2"]))
    poles = closed_poles(loop)
    if (poles.real >= 0).any():
        raise ValueError("the loop is unstable: a closed-loop pole lies in the right half plane")
    return {
        "bw_mhz":        bandwidth / 1e6,
        "peaking_db":    peaking,
        "fn_mhz":        natural / (2 * math.pi) / 1e6,
        "zeta":          natural * loop["r1"] * loop["c1"] / 2,
        "zero_mhz":      1 / (2 * math.pi * loop["r1"] * loop["c1"]) / 1e6,
        "slow_pole_ns":  1e9 / np.abs(poles.real).min(),
        "kd_ua_rad":     loop["kd"] * 1e6,
        "loop_gain_mhz": loop["kd"] * loop["r1"] * abs(loop["kvco"]) / 1e6,
    }


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def sampler_fit(phase, held, sign=1):
    """Gain (V/rad) and lock offset (rad) of held = a sin(phase) + b cos(phase) + c.

    phase is the VCO's phase at each sampling instant, 0 at the tank's falling
    zero crossing, growing as the tank runs late. The loop locks at the zero of
    the held voltage whose slope has the loop's sign (that of Gm Kvco): a late
    tank must raise the frequency. The gain is that slope, sign included.
    """
    phase = np.asarray(phase, dtype=float)
    held = np.asarray(held, dtype=float)
    if sign not in (1, -1):
        raise ValueError(f"the loop's sign must be 1 or -1, not {sign!r}")
    if phase.shape != held.shape or phase.ndim != 1:
        raise ValueError("phase and held voltage must be equal one-dimensional arrays")
    if len(phase) < 6:
        raise ValueError(f"{len(phase)} samples, at least 6 needed for the sampler fit")
    if not (np.isfinite(phase).all() and np.isfinite(held).all()):
        raise ValueError("a sample is not a finite number")
    wrapped = np.mod(phase, 2 * np.pi)
    if np.histogram(wrapped, bins=4, range=(0, 2 * np.pi))[0].min() == 0:
        raise ValueError("the samples leave a quadrant of the VCO's phase empty")
    rows = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (a, b, c), *_ = np.linalg.lstsq(rows, held, rcond=None)
    amplitude = math.hypot(a, b)
    if amplitude <= abs(c):
        raise ValueError(f"the held voltage's offset ({c:.4g} V) exceeds its swing ({amplitude:.4g} V)")
    # a sin x + b cos x + c = A sin(x + p) + c, zero where sin(x + p) = -c / A,
    # rising where cos(x + p) > 0 and falling where it is negative
    shift = math.atan2(b, a)
    angle = math.asin(-c / amplitude)
    if sign < 0:
        angle = math.pi - angle
    offset = (angle - shift + math.pi) % (2 * math.pi) - math.pi
    slope = amplitude * math.cos(angle)
    return slope, offset


def slope_at(x, y, point):
    """dy/dx at point from a quadratic through the points (three or more)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or x.shape != y.shape:
        raise ValueError("a slope needs at least three equal points")
    if len(np.unique(x)) < 3:
        raise ValueError("a slope needs three distinct abscissae")
    curve = np.polyfit(x, y, 2)
    return float(np.polyval(np.polyder(curve), point))


def settling_constant(t, v, final, start):
    """Time constant of an exponential approach to final, from the log of the remaining error.

    Fitted between 80 % and 5 % of the initial error left, where the curve is
    single-pole; start is when the approach begins.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = t >= start
    t, v = t[inside], v[inside]
    if len(t) < 3:
        raise ValueError("fewer than 3 points after the start")
    error = np.abs(v - final)
    initial = error[0]
    if initial <= 0:
        raise ValueError("the voltage starts at its final value")
    used = (error < 0.8 * initial) & (error > 0.05 * initial)
    first_out = np.flatnonzero(error <= 0.05 * initial)
    if len(first_out) == 0:
        raise ValueError("the voltage never comes within 5 % of the initial error of its final value")
    used &= t < t[first_out[0]]
    if used.sum() < 3:
        raise ValueError("fewer than 3 points between 80 % and 5 % of the initial error")
    slope = np.polyfit(t[used], np.log(error[used]), 1)[0]
    if slope >= 0:
        raise ValueError("the error does not decay")
    return -1 / slope


def thresholds(level, decision):
    """Lowest and highest level of the run of True decisions (the window), each a midpoint.

    level must rise; the window is one run of True between False on both sides.
    """
    level = np.asarray(level, dtype=float)
    decision = np.asarray(decision, dtype=bool)
    if level.shape != decision.shape or len(level) < 3:
        raise ValueError("levels and decisions must be equal arrays of 3 or more")
    if (np.diff(level) <= 0).any():
        raise ValueError("levels must rise")
    inside = np.flatnonzero(decision)
    if len(inside) == 0:
        raise ValueError("no decision inside the window")
    if inside[0] == 0 or inside[-1] == len(level) - 1:
        raise ValueError("the window reaches an end of the sweep: sweep wider")
    if len(inside) != inside[-1] - inside[0] + 1:
        raise ValueError("the window is not one run of decisions")
    low = (level[inside[0] - 1] + level[inside[0]]) / 2
    high = (level[inside[-1]] + level[inside[-1] + 1]) / 2
    return low, high


def pump_transfer(vd, current, step=0.01):
    """Offset, Gm and the saturation currents (from the offset) of a DC sweep of the held input.

    Returns offset, gm, the current's rise to the top of the sweep, its fall
    to the bottom, and the smaller of the two (the model's saturation).
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.shape != current.shape or len(vd) < 5:
        raise ValueError("the sweep needs 5 or more equal points")
    if not (np.isfinite(vd).all() and np.isfinite(current).all()):
        raise ValueError("the sweep holds a value that is not a finite number")
    if (np.diff(vd) <= 0).any():
        raise ValueError("the sweep's input must rise")
    if not vd[0] < -step and vd[-1] > step:
        raise ValueError("the sweep must pass zero by more than the Gm step on both sides")
    offset = float(np.interp(0.0, vd, current))
    gm = float(np.interp(step, vd, current) - np.interp(-step, vd, current)) / (2 * step)
    high = float(current[-1] - offset)
    low = float(offset - current[0])
    return offset, gm, high, low, min(high, low)


def gated_charge(t, current, instants):
    """Charge and first moment of current per period between successive sampling instants.

    Returns the mean charge per period and the mean time of the charge's
    centroid after its period's sampling instant.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) < 2:
        raise ValueError("two or more sampling instants are needed")
    charges, moments = [], []
    for start, end in zip(instants[:-1], instants[1:]):
        inside = (t >= start) & (t <= end)
        if inside.sum() < 3:
            raise ValueError(f"fewer than 3 points between the instants at {start * 1e9:.3f} and {end * 1e9:.3f} ns")
        span, flow = t[inside] - start, current[inside]
        charges.append(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(span)))
        moments.append(np.sum((flow[1:] * span[1:] + flow[:-1] * span[:-1]) / 2 * np.diff(span)))
    return float(np.mean(charges)), float(np.mean(moments))


def pump_window(plus, minus, gm):
    """Effective on-time and centroid delay of the pump from two held errors.

    plus and minus are (charge, moment, held) of a run each: gated_charge's
    charge and moment per period and the held differential voltage, plus's
    the higher; the difference removes the offset current. Returns tau, the
    charge per held volt over Gm, and the centroid's delay.
    """
    if gm <= 0:
        raise ValueError("Gm must be positive")
    held = plus[2] - minus[2]
    if not held > 0:
        raise ValueError(f"the first run's held error is not above the second's ({plus[2]:.4g}, {minus[2]:.4g} V)")
    difference = plus[0] - minus[0]
    if difference <= 0:
        raise ValueError(f"the charge at the higher held error is not above the other ({difference:.3g} C)")
    tau = difference / (gm * held)
    centroid = (plus[1] - minus[1]) / difference
    return tau, centroid


def edge_delay(instants, first, period):
    """Median delay of instants after the nearest earlier edge of first + k period, within one period."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) == 0 or not np.isfinite(instants).all():
        raise ValueError("no finite instants")
    if not period > 0:
        raise ValueError("the period must be positive")
    after = instants[instants >= first]
    if len(after) == 0:
        raise ValueError("every instant comes before the first edge")
    return float(np.median(sampling_delays(after, first, period)))


def sampling_delays(instants, first, period):
    """Delay of each instant after the latest edge of first + k period, kept continuous across a period."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) == 0 or not np.isfinite(instants).all():
        raise ValueError("no finite instants")
    if (np.diff(instants) <= 0).any():
        raise ValueError("the instants must rise")
    delays = np.mod(instants - first, period)
    # a delay that wraps past a period jumps by it: undo the jump
    jumps = np.round(np.diff(delays) / period)
    return delays - period * np.concatenate([[0.0], np.cumsum(jumps)])


def refbuf_start(instants, t_en, first, period, band, last=10):
    """The sampling instant's start after en, from a run whose reference falls at first + k period.

    The final delay is the mean of the last instants' delays. Returns the
    reference periods after en that pass with no sampling instant, the first
    instant's departure from the final delay (s, positive: late), the time
    from en to the last instant outside band of the final delay (0 when none
    is), the final delay, and the time constant of an exponential decay from
    the first instant's departure to band at that last instant (0 when none
    is outside band). A departure within the last instants means the run ended
    before the instant settled, and fails.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not np.isfinite(instants).all():
        raise ValueError("the instants must be finite numbers")
    instants = instants[instants > t_en]
    if len(instants) < 2 * last:
        raise ValueError(f"{len(instants)} sampling instants after en, {2 * last} needed")
    delays = sampling_delays(instants, first, period)
    final = float(delays[-last:].mean())
    departure = delays - final
    # the reference edge that each instant follows, and the first one after en
    edge = instants - delays
    first_after = first + period * math.ceil((t_en - first) / period)
    skipped = int(round((edge[0] - first_after) / period))
    if skipped < 0:
        raise ValueError("the first instant follows a reference edge before en")
    outside = np.flatnonzero(np.abs(departure) > band)
    if len(outside) and outside[-1] >= len(instants) - last:
        raise ValueError(f"the sampling instant is still {departure[outside[-1]] * 1e12:.3g} ps from its final "
                         f"delay in the run's last {last} periods: the run is too short")
    settle = float(instants[outside[-1]] - t_en) if len(outside) else 0.0
    tau = 0.0
    if len(outside) and outside[-1] > 0:
        tau = float((instants[outside[-1]] - instants[0]) / math.log(abs(departure[0]) / band))
    return skipped, float(departure[0]), settle, final, tau


def lock_vctrl(curve, target, vmid, window):
    """vctrl where the quadratic frequency curve (numpy polyfit order) meets target, the root nearest vmid
    within the window (low, high); none there fails."""
    coefficients = np.array(curve, dtype=float)
    if coefficients.shape != (3,) or not np.isfinite(coefficients).all():
        raise ValueError("the curve must be three finite coefficients")
    roots = np.roots(coefficients - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real
    inside = roots[(roots >= window[0]) & (roots <= window[1])]
    if len(inside) == 0:
        raise ValueError(f"the curve does not reach {target:.6g} within the window {window}")
    return float(inside[np.argmin(np.abs(inside - vmid))])


def slower(constants):
    """The largest of the time constants, each positive."""
    constants = [float(value) for value in constants]
    if not constants or not all(math.isfinite(value) and value > 0 for value in constants):
        raise ValueError(f"time constants must be positive numbers ({constants})")
    return max(constants)


def first_above(level, decision):
    """Level at the first True decision of a rising sweep, after at least one False."""
    level = np.asarray(level, dtype=float)
    decision = np.asarray(decision, dtype=bool)
    if level.shape != decision.shape or len(level) < 2:
        raise ValueError("levels and decisions must be equal arrays of 2 or more")
    if (np.diff(level) <= 0).any():
        raise ValueError("levels must rise")
    above = np.flatnonzero(decision)
    if len(above) == 0:
        raise ValueError(f"no decision above up to {level[-1]:.4g}: sweep higher")
    if above[0] == 0:
        raise ValueError(f"the first decision at {level[0]:.4g} is already above: sweep lower")
    if not decision[above[0]:].all():
        raise ValueError("the decision falls back after it rose")
    return float(level[above[0]])


def worst_relock(text, name, phases=8):
    """The longest relock of the lines 'NAME at phase_rad P: T us' in text, and its phase.

    At least phases distinct start phases within one turn must be there; a
    line that starts with NAME but does not read as one fails, and so does a
    relock that is not a positive number. Returns (us, phase_rad); of equal
    relocks, the first.
    """
    found = []
    for line in text.splitlines():
        if not re.match(rf"^\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)} at phase_rad (\S+): (\S+) us\s*", line)
        if not match:
            raise ValueError(f"{name}: unreadable line '{line.strip()}'")
        try:
            phase, us = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise ValueError(f"{name}: not a number in '{line.strip()}'") from None
        if not (math.isfinite(us) and us > 0 and 0 <= phase < 2 * math.pi):
            raise ValueError(f"{name}: relock {us} us at phase {phase} rad is out of range")
        found.append((us, phase))
    distinct = {round(phase, 6) for _, phase in found}
    if len(distinct) < phases:
        raise ValueError(f"{name}: {len(distinct)} start phases, {phases} needed")
    worst = max(found, key=lambda item: item[0])
    return worst[0], worst[1]


def start_time(t, v, band, since, final_span):
    """Time from since until v enters, and stays within, band (a fraction) of its
    final value, the mean over the last final_span of the run."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise ValueError("times and values must be equal arrays of 3 or more")
    if not (np.isfinite(t).all() and np.isfinite(v).all()) or (np.diff(t) <= 0).any():
        raise ValueError("times must rise and every value must be finite")
    if t[-1] - final_span <= since:
        raise ValueError("the run ends before its final stretch begins after the start")
    final = float(v[t >= t[-1] - final_span].mean())
    if final == 0:
        raise ValueError("the final value is zero: no band to enter")
    outside = np.flatnonzero((np.abs(v - final) > band * abs(final)) & (t >= since))
    if len(outside) == 0:
        return 0.0
    if t[outside[-1]] >= t[-1] - final_span:
        raise ValueError("not settled: the final stretch leaves the band")
    return float(t[outside[-1] + 1] - since)


def drift_ppm_c(f_cold, f_hot, t_cold, t_hot):
    """Relative frequency drift per degree between two runs, ppm/C, from the mean of the two."""
    if not (f_cold > 0 and f_hot > 0) or t_hot <= t_cold:
        raise ValueError("drift needs two positive frequencies and a rising temperature")
    return (f_hot - f_cold) / ((f_hot + f_cold) / 2) / (t_hot - t_cold) * 1e6


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def write_parameters(path, values, comments):
    """One 'name value' a line, each with its comment; a value that is not finite is an error."""
    lines = ["# pesspll model parameters, measured by benches/model.py"]
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} is not a finite number ({value!r})")
        lines.append(f"{name:<20} {value:<14.6g} # {comments.get(name, '')}".rstrip())
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The 'name value' pairs of a parameter file; an unparsed line is an error."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        cells = text.split()
        if len(cells) != 2:
            raise ValueError(f"{path}, line {number}: '{line.strip()}' is not 'name value'")
        try:
            values[cells[0]] = float(cells[1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{cells[1]}' is not a number") from None
    return values
