#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  jitter budget from sensitivities and device noise
# ----------------------------------------------------------------------------
"""Random jitter of the locked loop at one corner, by source.

The oscillator's impulse sensitivity comes from small differential charge
kicks in one transient of the transistor oscillator with its coil and real
loads. Device noise comes from .noise: the cross pair at bias points taken
across one cycle of that transient, everything else at its DC point. Each
source is shaped by the loop's measured parameters and integrated from
10 kHz to 100 MHz. ngspice's devices are silent in transient, so every figure
is an estimate from simulated sensitivities and device noise.

    python3 model/noise.py --header H --netlist N --dir D --params P
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Budget settings
# ----------------------------------------------------------------------------
HARMONIC    = 32              # mode A, 6.4 GHz
BAND_LOW    = 10e3            # integration band
BAND_HIGH   = 100e6
KICKS       = 20              # differential kicks, one every KICK_CYCLES (the specification's least)
KICK_CYCLES = 6
SETTLE      = 3               # cycles skipped after each kick
START_NS    = 4               # run that measures the period for the kick spacing
WARM_NS     = 6               # amplitude settles before the first kick
PUSH_NS     = 10              # after the tail step, for the pushing
STEP_BIT    = 2               # tail bit flipped for the pushing: four LSBs stand above the drift
GATE_STEP   = 0.02            # gate bias step for its sensitivity, V
KICK_EDGE   = 10e-12          # kick source edge
STEP        = 1.0e-12         # largest time step of the kick run, about 150 a cycle
PERIOD_STEP = 3e-12           # and of the period runs, about 50 a cycle
PHASES      = 24              # bias points across one cycle
BAND_TRIES  = 3               # period runs to find the band code nearest the carrier
HARMONICS   = 5               # Fourier terms fitted to the sensitivity
WHITE_AT    = 1e9             # MOS white level read here

# Parameter file names, as the model reads them
PARAMETERS = [
    "fref_mhz", "vmid_v", "vctrl_min_v", "vctrl_max_v", "f_code0_ghz", "band_lsb_mhz",
    "kvco_mhz_v", "kvco_curv", "drift_ppm_c", "temp_c", "amp_v_per_code", "amp_code0_v",
    "tail_start", "tail_max_safe", "lvl_v", "sampler_gain_v_rad", "sampler_offset_rad",
    "gm_us", "pump_window_ns", "pump_sat_ua", "helper_ua", "r1_kohm", "c1_pf", "c2_pf",
    "preset_ns", "wincmp_ps", "bias_us", "osc_start_us", "helper_window_ns",
    "refbuf_skip", "refbuf_shift_ps", "refbuf_tau_ns",
]
NEEDED = [
    "fref_mhz", "vmid_v", "f_code0_ghz", "band_lsb_mhz", "kvco_mhz_v", "temp_c",
    "amp_v_per_code", "amp_code0_v", "tail_start", "tail_max_safe", "lvl_v",
    "sampler_gain_v_rad", "gm_us", "pump_window_ns", "r1_kohm", "c1_pf", "c2_pf",
]

# Source groups: instance paths in the decks, by prefix
# (a device joins the first group that it matches; the pair is counted at its bias points)
PAIR_DEVICES = ("XM1", "XM2")
PAIR = ["xvco.xm1.", "xvco.xm2."]
TANK_GROUPS = {
    "coil": ["xcoil."],
    "loads": ["xsampler.", "xpkdet.", "xdivq.", "xpump.", "xwincmp.", "xlpf."],
    "tank": ["xvco."],
}
TAIL_GROUPS = {"tail": ["xvco.xmt", "xvco.xms", "xvco.xmd", "xvco.xmoff"], "bias": ["xbias."]}
PUMP_GROUPS = {"pump": ["xpump."], "bias": ["xbias."]}
NOT_INCLUDED = ["reference path (refbuf edge noise)", "dividers and output buffer",
                "tail noise near twice the carrier"]


class BudgetError(RuntimeError):
    """A simulation failed or its output could not be read."""


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def read_parameters(path, defaults=None):
    """name value pairs; '#' comments; unknown names, bad values and missing needed names fail."""
    values = {}
    for source in ([defaults] if defaults else []) + [path]:
        text = Path(source).read_text()
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) < 2 or fields[0] not in PARAMETERS:
                raise BudgetError(f"{source}:{number}: not a known 'name value' line: {line}")
            try:
                value = float(fields[1])
            except ValueError:
                raise BudgetError(f"{source}:{number}: {fields[0]} is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{source}:{number}: {fields[0]} is not finite")
            values[fields[0]] = value
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return values


def codes(params, target):
    """Band code for the target frequency at vmid, the tail code the calibration stops at, and
    a note when that code does not reach lvl or passes the stress row's safe code."""
    return (band_for(params, target),) + tail_for(params)


def band_for(params, target):
    band = round((target - params["f_code0_ghz"] * 1e9) / (params["band_lsb_mhz"] * 1e6))
    if not 0 <= band <= 63:
        raise BudgetError(f"no band code reaches {target / 1e9:.3f} GHz (code {band})")
    return band


def tail_for(params):
    if params["amp_v_per_code"] <= 0:
        raise BudgetError("amp_v_per_code must be positive")
    needed = math.ceil((params["lvl_v"] - params["amp_code0_v"]) / params["amp_v_per_code"] - 1e-9)
    tail = min(max(int(params["tail_start"]), needed), 31)
    note = ""
    if needed > 31:
        # the model bench measures the loop's gains at the top code too
        note = f"the calibration needs tail code {needed} to reach lvl; the budget runs at 31"
    if tail > params["tail_max_safe"]:
        note = (note + "; " if note else "") + \
            f"tail code {tail} is above the stress row's safe {params['tail_max_safe']:.0f}"
    return tail, note


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def bits(code, count):
    return ["hi" if int(code) >> bit & 1 else "lo" for bit in range(count)]


def preamble(setup, title):
    """Title, models, cells and the kit's tie cells."""
    header = Path(setup["header"])
    wires = "" if "wires.spice" in header.read_text() else f".include {ROOT}/circuits/wires.spice\n"
    return f"""* {title}
.include {header}
.include {setup['netlist']}
{wires}.include {setup['pdk']}/{STDCELLS}

V1      vdd  0    {{vdd}}
Xhi     hi   vdd 0 sg13g2_tiehi
Xlo     lo   vdd 0 sg13g2_tielo
"""


def oscillator(band, tail, stepped="", coil=True):
    """The oscillator with its bias, its filter held at vmid and its loads on the tank."""
    band_bits = " ".join(bits(band, 6))
    tail_bits = bits(tail, 5)
    if stepped:
        tail_bits[STEP_BIT] = stepped
    coil_line = "Xcoil   outp outn vdd coil\n" if coil else ""
    return f"""
* bias; unused mirror outputs sink to ground
Xbias   hi vmid lvl ib_vco ib_pump ib_divq 0 0 0 0 vdd 0 bias

* oscillator, vctrl preset to vmid
{coil_line}Xvco    outp outn vctrl {band_bits}
+       {' '.join(tail_bits)} hi ib_vco vdd 0 vco
Xlpf    vctrl hi vmid vdd 0 lpf

* tank loads: sampler tracking, pump off, detector idle, divider running
Xsampler outp outn hi lo lo vsp vsn vdd 0 sampler
Xpump   vsp vsn lo lo lo lo ib_pump vctrl vdd 0 pump
Xwincmp vsp vsn lo settled vdd 0 wincmp
Xpkdet  outp outn lo lvl cmp vdd 0 pkdet
Xdivq   outp outn ip in qp qn hi ib_divq vdd 0 divq
"""


def kick_times(period):
    """Kick instants: one every KICK_CYCLES and a fraction, so phases spread over the cycle."""
    interval = (KICK_CYCLES + 1 / KICKS) * period
    return WARM_NS * 1e-9 + np.arange(KICKS) * interval, interval


def kick_source(times, rising_first):
    """PWL alternating between 0 and vdd at each kick, with KICK_EDGE edges."""
    low, high = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
    points, level = [(0.0, low)], low
    for instant in times:
        points.append((instant - KICK_EDGE / 2, level))
        level = high if level == low else low
        points.append((instant + KICK_EDGE / 2, level))
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def kick_deck(setup, band, tail, period, kicks=True, gate=None):
    """Transient: warm-up, differential kicks, then one tail LSB step for the pushing.

    Without kicks, a short run with the kick capacitors held still, for the period."""
    times, interval = kick_times(period)
    push = times[-1] + interval
    stop = push + PUSH_NS * 1e-9
    if not kicks:
        times, push, stop = np.array([]), 1.0, START_NS * 1e-9
    # the tail step: one bit of the code flips, up when it was clear, down when it was set
    start, end = ("0", "{vdd}") if int(tail) >> STEP_BIT & 1 else ("{vdd}", "0")
    step = f"pwl(0 {start} {push - KICK_EDGE / 2:.6e} {start} {push + KICK_EDGE / 2:.6e} {end})"
    probes = "v(outp) v(outn) i(vkp) i(vkn) v(xvco.gp) v(xvco.gn) v(xvco.tl) v(xvco.vb)"
    return preamble(setup, f"oscillator kicks, band {band}, tail {tail}") + oscillator(band, tail, "stepped") + f"""
* kicks: about 6 fF from each tank side to a source stepping by vdd
Vkp     kp   0    {kick_source(times, True)}
Vkn     kn   0    {kick_source(times, False)}
XCkp    outp kp   cap_cmim w=2u l=2u
XCkn    outn kn   cap_cmim w=2u l=2u

{"" if gate is None else f"* gate bias held, for its sensitivity{chr(10)}Vgate   xvco.vb 0 dc {gate:.6f}{chr(10)}"}
* tail bit {STEP_BIT} through a kit inverter
Vstep   stepped_n 0 {step}
Xstep   stepped stepped_n vdd 0 sg13g2_inv_1

.ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}}
.option method=trap
.save {probes}
.tran 0.1p {stop * 1e9:.4f}n 0 {(STEP if kicks else PERIOD_STEP) * 1e12:.3f}p
.end
""", times, push


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def read_table(path, columns):
    """wrdata table with a header row; every row complete, finite and in time order."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BudgetError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BudgetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: values not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BudgetError(f"{path}: first column does not rise")
    return data


def crossings(t, v):
    """Zero crossings of v, both directions, linearly interpolated; also their directions."""
    sign = v > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index]), np.where(sign[index + 1], 1, -1)


def kick_response(t, v, kicks, settle_cycles=SETTLE):
    """Phase shift at each kick: one half period for all segments between kicks, an intercept each.

    Returns the shifts (rad, positive when the kick advances the phase), the kick phases
    (rad after a rising crossing of v) and the period."""
    times, direction = crossings(t, v)
    edges = np.concatenate([kicks, [t[-1]]])
    first = kicks[0] - (edges[1] - edges[0])
    if times.size < 8 or times[0] > first:
        raise BudgetError("too few crossings before the first kick")
    half = np.median(np.diff(times[(times > first) & (times < kicks[0])]))
    rows, columns, targets = [], [], []
    starts = np.concatenate([[first], kicks])
    for segment, start in enumerate(starts):
        end = edges[segment]
        begin = start + (settle_cycles * 2 * half if segment else 0)
        chosen = np.nonzero((times > begin) & (times < end - KICK_EDGE))[0]
        if chosen.size < 4:
            raise BudgetError(f"segment {segment}: {chosen.size} crossings")
        for index in chosen:
            rows.append(segment)
            columns.append(index)
            targets.append(times[index])
    rows, columns, targets = np.array(rows), np.array(columns), np.array(targets)
    # least squares: crossing = intercept[segment] + half * index
    matrix = np.zeros((targets.size, starts.size + 1))
    matrix[np.arange(targets.size), rows] = 1
    matrix[:, -1] = columns
    solution = np.linalg.lstsq(matrix, targets, rcond=None)[0]
    intercepts, half = solution[:-1], solution[-1]
    period = 2 * half
    shifts = -2 * math.pi * np.diff(intercepts) / period
    rising = times[(direction > 0) & (times < kicks[0])]
    reference = rising[-1]
    phases = (2 * math.pi * (kicks - reference) / period) % (2 * math.pi)
    return shifts, phases, period


def fit_sensitivity(phases, values, harmonics=HARMONICS):
    """Fourier coefficients (c0, a1, b1, a2, b2, ...) of a periodic function sampled at phases."""
    if phases.size < 2 * harmonics + 3:
        raise BudgetError(f"{phases.size} kicks for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    gap = np.max(np.diff(np.sort(np.concatenate([phases, [phases.min() + 2 * math.pi]]))))
    if gap > 2 * math.pi / (harmonics + 1):
        raise BudgetError(f"kick phases leave a gap of {gap:.2f} rad")
    return np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)[0]


def evaluate(coefficients, phases):
    value = np.full_like(phases, coefficients[0], dtype=float)
    for n in range(1, (coefficients.size - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


# ----------------------------------------------------------------------------
# Noise decks
# ----------------------------------------------------------------------------
def subckt_lines(netlist, name):
    """Instance lines of one subcircuit, continuations joined, found through .include lines."""
    seen, pending, text = set(), [Path(netlist)], []
    while pending:
        path = pending.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise BudgetError(f"{path}: missing")
        content = path.read_text()
        text.append(content)
        for target in re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", content):
            pending.append(path.parent / target)
    joined = re.sub(r"\n\+", " ", "\n".join(text))
    block = re.search(rf"(?ims)^\s*\.subckt\s+{name}\s.*?^\s*\.ends", joined)
    if not block:
        raise BudgetError(f"{netlist}: no subcircuit {name}")
    lines = {}
    for line in block.group(0).splitlines()[1:-1]:
        line = line.split(";")[0].strip()
        if line and line[0] in "xXmMrRcC":
            lines[line.split()[0].upper()] = line
    return lines


def pinned_device(line, name, nodes):
    """A copy of a four-terminal instance with new terminal nodes."""
    fields = line.split()
    if len(fields) < 6:
        raise BudgetError(f"cannot read the instance: {line}")
    return " ".join([name] + list(nodes) + fields[5:])


def pair_deck(setup, devices, bias):
    """The cross pair at each bias point of the cycle, terminals held; one sense output each.

    bias: rows of (outp, outn, gp, gn, tl). Each sense output is that device's share of
    (i_outp - i_outn) / 2, the differential tank current."""
    lines, runs = [], []
    for k, (outp, outn, gp, gn, tl) in enumerate(bias):
        for side, (drain, gate, sign) in {"XM1": (outp, gp, 0.5), "XM2": (outn, gn, -0.5)}.items():
            tag = f"{side[-1]}_{k}"
            lines += [f"Vd{tag} d{tag} 0 dc {drain:.6f}",
                      f"Vg{tag} g{tag} 0 dc {gate:.6f}",
                      f"Vs{tag} s{tag} 0 dc {tl:.6f}",
                      pinned_device(devices[side], f"XP{tag}", (f"d{tag}", f"g{tag}", f"s{tag}", "0")),
                      f"H{tag} o{tag} 0 Vd{tag} {sign}"]
            runs.append(tag)
    control = "\n".join(f"noise v(o{tag}) vin dec 10 1e3 1e10\nsetplot previous\nwrdata pair_{tag}.txt onoise_spectrum\n"
                        "destroy all" for tag in runs)
    return preamble(setup, "cross pair at bias points of one cycle") + f"""
Vin     nin  0    dc 0 ac 1
Rin     nin  0    1k
{chr(10).join(lines)}

.control
set wr_singlescale
set wr_vecnames
set wr_precision=12
{control}
.endc
.end
""", runs


def tank_deck(setup, band, tail, frequency, tail_node):
    """The oscillator at its DC point, the tank held at vdd and the tail node at its mean in
    oscillation: differential tank current and tail current, each device's share kept
    (rawfile). Without a frequency, only the tail current is printed."""
    return preamble(setup, f"oscillator noise at its DC point, band {band}, tail {tail}") + \
        oscillator(band, tail) + f"""
* tank held at vdd, tail node at {tail_node:.4f} V; sense (i_outp - i_outn) / 2 and the tail current
Vp      outp 0    dc {{vdd}}
Vn      outn 0    dc {{vdd}}
Vt      xvco.tl 0 dc {tail_node:.6f}
Hd1     d1   0    Vp 0.5
Hd      diff d1   Vn -0.5
Ht      tail 0    Vt 1
Eg1     g1   0    xvco.gp 0 0.5
Eg      gate g1   xvco.gn 0 0.5
Vin     nin  0    dc 0 ac 1
Rin     nin  0    1k

.control
set filetype=ascii
op
print i(vt)
{"quit" if frequency is None else ""}
noise v(diff) vin lin 3 {0.98 * (frequency or 1):.6e} {1.02 * (frequency or 1):.6e} 1
setplot previous
write tank_diff.raw
destroy all
noise v(tail) vin dec 10 1e3 1e9 1
setplot previous
write tank_tail.raw
destroy all
noise v(gate) vin dec 10 1e3 1e9 1
setplot previous
write tank_gate.raw
.endc
.end
"""


def tank_current(log):
    """Current (A) that the held tail node delivers: the DAC's less the pair's, which a tail
    code step leaves alone."""
    currents = [float(x) for x in re.findall(r"(?m)^i\(vt\)\s*=\s*(\S+)", log)]
    if len(currents) != 1:
        raise BudgetError("no tail current in the tank deck's log")
    return -currents[0]


def loop_deck(setup, vmid):
    """Sampler tracking and pump on, tank held at vdd: the hold pair's voltage noise and the
    pump's output current noise into vmid."""
    return preamble(setup, "sampler and pump noise") + f"""
Xbias   hi vmid lvl ib_vco ib_pump ib_divq 0 0 0 0 vdd 0 bias
Vp      outp 0    dc {{vdd}}
Vn      outn 0    dc {{vdd}}
Xsampler outp outn hi lo lo vsp vsn vdd 0 sampler
Xpump   vsp vsn hi lo lo hi ib_pump out vdd 0 pump
Xwincmp vsp vsn lo settled vdd 0 wincmp
Vo      out  0    dc {vmid:.6f}
Ho      sense 0   Vo 1
Vin     nin  0    dc 0 ac 1
Rin     nin  0    1k

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
set wr_precision=12
op
print v(vsp) v(vsn) i(vo)
noise v(vsp,vsn) vin dec 20 1e3 1e12
setplot previous
wrdata hold.txt onoise_spectrum
destroy all
noise v(sense) vin dec 10 1e3 1e9 1
setplot previous
write pump.raw
.endc
.end
"""


# ----------------------------------------------------------------------------
# Noise outputs
# ----------------------------------------------------------------------------
def read_raw(path):
    """ngspice ascii rawfile of a noise run: {vector name: values}, the frequency first."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    text = path.read_text(errors="replace")
    try:
        head, body = text.split("Values:", 1)
        count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        names = [line.split("\t")[2] for line in head.split("Variables:")[-1].strip("\n").splitlines()
                 if line.count("\t") >= 3]
        numbers = np.array([float(token) for token in body.split()], dtype=float)
    except (AttributeError, ValueError) as error:
        raise BudgetError(f"{path}: unreadable rawfile ({error})") from None
    if len(names) != count or numbers.size != points * (count + 1) or points < 1:
        raise BudgetError(f"{path}: {len(names)} names, {numbers.size} numbers for {points} points")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BudgetError(f"{path}: values not finite")
    return {name: table[:, i] for i, name in enumerate(names)}


def group_density(vectors, groups, skip=()):
    """Summed noise power (A^2/Hz, as V^2/Hz of a 1 ohm sense) of each group of devices.

    ngspice names each device's total onoise_<type>.<instance path>; a generator of that
    device adds _<generator> to it, and only the totals are summed."""
    names = set(vectors)
    totals = {name: 0.0 for name in groups}
    found = {name: 0 for name in groups}
    for vector in names:
        if not vector.startswith("onoise_") or vector == "onoise_spectrum":
            continue
        if any(vector[:i] in names for i, letter in enumerate(vector) if letter == "_" and i > 7):
            continue
        path = vector[len("onoise_"):].lower()
        path = path.split(".", 1)[1] if re.match(r"^[a-z]\.", path) else path
        if any(path.startswith(prefix) for prefix in skip):
            continue
        for name, prefixes in groups.items():
            if any(path.startswith(prefix) for prefix in prefixes):
                totals[name] = totals[name] + vectors[vector] ** 2
                found[name] += 1
                break
    empty = [name for name, count in found.items() if count == 0]
    if empty:
        raise BudgetError(f"no devices found for {', '.join(empty)}")
    return totals


def read_binary_raw(path):
    """ngspice binary rawfile of a real transient: {vector name: values}."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise BudgetError(f"{path}: not a binary rawfile")
    head = blob[:mark].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    except AttributeError:
        raise BudgetError(f"{path}: no variable or point count") from None
    names = [line.split("\t")[2] for line in head.split("Variables:")[-1].strip("\n").splitlines()
             if line.count("\t") >= 3]
    size = len(blob) - mark - 8
    if len(names) != count or points < 2 or size != 8 * count * points or "complex" in head:
        raise BudgetError(f"{path}: {len(names)} names for {count} variables, {size} bytes for "
                          f"{points} points")
    table = np.frombuffer(blob[mark + 8:], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BudgetError(f"{path}: values not finite or time not rising")
    return {name.lower(): table[:, i] for i, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
def run(folder, name, text, stop=None, started=None):
    """One ngspice run in folder; a transient streams its rawfile, whose last time is reported."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    raw = folder / f"{name}.raw"
    command = ["ngspice", "-b"] + (["-r", raw.name] if stop else []) + [f"{name}.sp"]
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        while process.poll() is None:
            try:
                process.wait(timeout=20)
            except subprocess.TimeoutExpired:
                if stop and raw.is_file():
                    print(f"noise: {name}: {simulated(raw) * 1e9:.1f} of {stop * 1e9:.1f} ns simulated, "
                          f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|"
                        r"simulation\(s\) aborted.*$|no such vector.*$|can't find.*$", text)
    if process.returncode != 0 or trouble:
        what = trouble.group(0).strip() if trouble else f"exit {process.returncode}"
        raise BudgetError(f"ngspice {name}: {what}; see {folder / name}.log")
    return text


def simulated(raw):
    """Last time point written so far to a streaming binary rawfile."""
    blob = raw.read_bytes()
    mark = blob.find(b"Binary:\n")
    match = re.search(rb"No\. Variables:\s*(\d+)", blob[:mark] if mark > 0 else b"")
    if mark < 0 or not match:
        return 0.0
    count = int(match.group(1))
    points = (len(blob) - mark - 8) // (8 * count)
    if points < 1:
        return 0.0
    start = mark + 8 + (points - 1) * 8 * count
    return float(np.frombuffer(blob[start:start + 8], dtype="<f8")[0])


# ----------------------------------------------------------------------------
# Loop shaping and integration
# ----------------------------------------------------------------------------
def loop_functions(f, params):
    """Open-loop gain G, filter impedance Z, the R1 divider, K_d and Kvco (rad/s/V) at f.

    G = K_d Z(s) 2 pi Kvco D(s) / s, where D(s) holds the sample from the sampling instant
    to the pump window (which ends on the next rising reference edge) and averages it
    over the window."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    r1, c1, c2 = params["r1_kohm"] * 1e3, params["c1_pf"] * 1e-12, params["c2_pf"] * 1e-12
    window, reference = params["pump_window_ns"] * 1e-9, params["fref_mhz"] * 1e6
    kd = params["sampler_gain_v_rad"] * params["gm_us"] * 1e-6 * window * reference
    kv = 2 * math.pi * abs(params["kvco_mhz_v"]) * 1e6
    delay = max(0.5 / reference - window, 0.0)
    hold = np.exp(-s * delay) * (1 - np.exp(-s * window)) / (s * window)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    divider = (1 / (s * c2)) / (1 / (s * c2) + r1 + 1 / (s * c1))
    return kd * z * kv * hold / s, z, divider, kd, kv


def shaped(f, params, kind, density):
    """Output phase noise (rad^2/Hz) of one source of the given kind and density."""
    gain, z, divider, kd, kv = loop_functions(f, params)
    transfer = {
        "oscillator": 1 / (1 + gain),            # rad^2/Hz of free-running phase
        "detector": gain / (1 + gain),           # rad^2/Hz of VCO phase at the sampler
        "current": z * kv / (2j * math.pi * np.asarray(f) * (1 + gain)),   # A^2/Hz into the filter
        "resistor": divider * kv / (2j * math.pi * np.asarray(f) * (1 + gain)),  # V^2/Hz in R1
    }[kind]
    return np.abs(transfer) ** 2 * density


def integrate(f, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a one-sided density over [low, high], trapezoids on a logarithmic grid."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise BudgetError(f"density spans {f[0]:.3g} to {f[-1]:.3g} Hz, not the band")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x, y = np.log(f[inside]), f[inside] * density[inside]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def jitter_ps(variance, carrier):
    """rms jitter (ps) of a phase variance (rad^2) at the carrier."""
    return math.sqrt(variance) / (2 * math.pi * carrier) * 1e12


def log_interpolate(f, table_f, table):
    """Log-log interpolation of a positive density; zeros stay zero."""
    table = np.maximum(np.asarray(table, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(f), np.log(table_f), np.log(table)))


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
def kick_charges(t, current, kicks, period):
    """Charge delivered by a kick source into its capacitor at each kick (C).

    One whole period is integrated, so the tank's own current through the capacitor
    cancels."""
    charges = []
    for instant in kicks:
        inside = (t >= instant - period / 2) & (t <= instant + period / 2)
        if np.count_nonzero(inside) < 4:
            raise BudgetError(f"kick at {instant * 1e9:.3f} ns: too few points")
        charges.append(-np.trapezoid(current[inside], t[inside]))
    return np.array(charges)


def frequency_between(t, v, start, stop):
    """Mean frequency from the zero crossings of v between start and stop."""
    times, _ = crossings(t, v)
    times = times[(times > start) & (times < stop)]
    if times.size < 8:
        raise BudgetError(f"{times.size} crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    slope = np.polyfit(np.arange(times.size), times, 1)[0]
    return 0.5 / slope


def sensitivity(wave, kicks, push):
    """Differential impulse sensitivity (rad/C) from the kick run: coefficients, samples, period."""
    t = wave["time"]
    v = wave["v(outp)"] - wave["v(outn)"]
    before = t < push
    shifts, _, period = kick_response(t[before], v[before], kicks)
    rising = crossings(t, v)
    rising = rising[0][rising[1] > 0]
    phases = np.array([2 * math.pi * (instant - rising[rising < instant][-1]) / period for instant in kicks])
    positive = kick_charges(t, wave["i(vkp)"], kicks, period)
    negative = kick_charges(t, wave["i(vkn)"], kicks, period)
    charge = (positive - negative) / 2
    expected = np.where(np.arange(kicks.size) % 2 == 0, 1, -1)
    if np.any(np.sign(charge) != expected) or np.any(np.sign(positive) != -np.sign(negative)):
        raise BudgetError("kick charges do not alternate as driven")
    values = shifts / charge
    return fit_sensitivity(phases, values), phases, values, period, np.median(np.abs(charge))


def bias_points(wave, kicks, period, count=PHASES):
    """Tank, gate and tail voltages at count phases of the last cycle before the first kick."""
    t = wave["time"]
    v = wave["v(outp)"] - wave["v(outn)"]
    times, direction = crossings(t, v)
    rising = times[(direction > 0) & (times < kicks[0] - period)]
    if rising.size == 0:
        raise BudgetError("no full cycle before the first kick")
    instants = rising[-1] + np.arange(count) / count * period
    nodes = ["v(outp)", "v(outn)", "v(xvco.gp)", "v(xvco.gn)", "v(xvco.tl)"]
    return np.stack([np.interp(instants, t, wave[node]) for node in nodes], axis=1), \
        2 * math.pi * np.arange(count) / count


def read_pair(folder, runs):
    """Per run tag: frequency and noise current density squared (A^2/Hz)."""
    result = {}
    for tag in runs:
        data = read_table(Path(folder) / f"pair_{tag}.txt", 2)
        result[tag] = (data[:, 0], data[:, 1] ** 2)
    return result


def budget(header, netlist, folder, params_path, band=None, tail=None, pdk=None):
    """Run the corner's simulations in folder and return the figures and the densities."""
    started = time.time()
    folder = Path(folder)
    places = [folder] + [Path(os.environ[name]) for name in ("SPICE_USERINIT_DIR", "HOME") if name in os.environ]
    found = [place / ".spiceinit" for place in places if (place / ".spiceinit").is_file()]
    if not found or "num_threads=1" not in found[0].read_text().replace(" ", ""):
        raise BudgetError(f"no .spiceinit with num_threads=1 in {', '.join(map(str, places))}")
    defaults = ROOT / "model" / "params_default.txt"
    params = read_parameters(params_path, defaults if defaults.is_file() else None)
    carrier = HARMONIC * params["fref_mhz"] * 1e6
    band_code = band_for(params, carrier) if band is None else band
    tail_code, calibration = tail_for(params) if tail is None else (tail, "")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    setup = {"header": header, "netlist": netlist,
             "pdk": pdk or os.environ.get("PDK_ROOT", "/opt/pdk")}

    def stage(text):
        print(f"noise: {text} ({time.time() - started:.0f} s)", file=sys.stderr, flush=True)

    # sampler and pump
    stage("sampler and pump at their DC points")
    run(folder, "loop", loop_deck(setup, params["vmid_v"]))
    hold = read_table(folder / "hold.txt", 2)
    pump = read_raw(folder / "pump.raw")

    # band code nearest the carrier (the bank's steps are not equal), then the kicks
    lsb, tried, tries = params["band_lsb_mhz"] * 1e6, {}, 1 if band is not None else BAND_TRIES
    while band_code not in tried:
        stage(f"oscillator period at band {band_code}")
        text = kick_deck(setup, band_code, tail_code, 1 / carrier, kicks=False)[0]
        run(folder, "start", text, stop=START_NS * 1e-9, started=started)
        wave = read_binary_raw(folder / "start.raw")
        tried[band_code] = frequency_between(wave["time"], wave["v(outp)"] - wave["v(outn)"],
                                             START_NS * 0.5e-9, START_NS * 1e-9)
        move = round((carrier - tried[band_code]) / lsb)
        if move == 0 or len(tried) == tries or not 0 <= band_code + move <= 63:
            break
        band_code += move
    band_code = min(tried, key=lambda code: abs(tried[code] - carrier))
    start = tried[band_code]
    gate_bias = float(np.mean(wave["v(xvco.vb)"][wave["time"] > START_NS * 0.5e-9]))

    # gate bias held GATE_STEP above its own level: the frequency's sensitivity to it
    stage(f"oscillator period with the gate bias {GATE_STEP * 1e3:.0f} mV up")
    text = kick_deck(setup, band_code, tail_code, 1 / carrier, kicks=False, gate=gate_bias + GATE_STEP)[0]
    run(folder, "gate", text, stop=START_NS * 1e-9, started=started)
    wave = read_binary_raw(folder / "gate.raw")
    gate_sensitivity = (frequency_between(wave["time"], wave["v(outp)"] - wave["v(outn)"],
                                          START_NS * 0.5e-9, START_NS * 1e-9) - start) / GATE_STEP
    text, kicks, push = kick_deck(setup, band_code, tail_code, 1 / start)
    stop = push + PUSH_NS * 1e-9
    stage(f"oscillator kicks, {stop * 1e9:.0f} ns")
    run(folder, "kicks", text, stop=stop, started=started)
    wave = read_binary_raw(folder / "kicks.raw")
    coefficients, kick_phases, kick_values, period, charge = sensitivity(wave, kicks, push)
    t, v = wave["time"], wave["v(outp)"] - wave["v(outn)"]
    f_before = 1 / period
    f_after = frequency_between(t, v, push + PUSH_NS * 0.5e-9, stop)
    f_middle = frequency_between(t, v, push + PUSH_NS * 0.25e-9, push + PUSH_NS * 0.5e-9)
    amplitude = 0.5 * (np.max(v[t < kicks[0]][-2000:]) - np.min(v[t < kicks[0]][-2000:]))
    warm = (t > kicks[0] - 2e-9) & (t < kicks[0])
    tail_node = float(np.mean(wave["v(xvco.tl)"][warm]))

    # oscillator at its DC point, tail node at its mean: tail current and its step, noise
    stage(f"oscillator at its DC point, band {band_code}, tail {tail_code}")
    tail_current = tank_current(run(folder, "tank", tank_deck(setup, band_code, tail_code, carrier,
                                                               tail_node)))
    step_code = tail_code ^ (1 << STEP_BIT)
    step_current = tank_current(run(folder, "step", tank_deck(setup, band_code, step_code, None,
                                                               tail_node)))
    differential = read_raw(folder / "tank_diff.raw")
    common = read_raw(folder / "tank_tail.raw")
    gate_noise = read_raw(folder / "tank_gate.raw")
    pushing = (f_after - f_before) / (step_current - tail_current)

    # cross pair at the cycle's bias points
    stage("cross pair at the bias points")
    bias, bias_phases = bias_points(wave, kicks, period)
    devices = subckt_lines(netlist, "vco")
    for name in PAIR_DEVICES:
        if name not in devices:
            raise BudgetError(f"vco has no {name}")
    text, runs = pair_deck(setup, devices, bias)
    run(folder, "pair", text)
    pair = read_pair(folder, runs)

    # free-running phase noise, rad^2/Hz at offset f, h the differential sensitivity:
    #   pair           ( <h^2 S_white(x)> + sum over devices <h sqrt(S_flicker(x, f))>^2 ) / (2 pi f)^2
    #   tank, loads    <h^2> S(f0) / (2 pi f)^2
    #   tail, bias     K_push^2 S_tail(f) / f^2
    #   gate bias      K_gate^2 S_gate(f) / f^2, S_gate of the gates' common mode
    f = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 801)
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    mean_square = float(np.mean(evaluate(coefficients, grid) ** 2))
    h = evaluate(coefficients, bias_phases)
    white, flicker = 0.0, np.zeros_like(f)
    for side in ("1", "2"):
        amplitudes = []
        for k in range(len(bias_phases)):
            frequency, density = pair[f"{side}_{k}"]
            level = float(log_interpolate([WHITE_AT], frequency, density)[0])
            white += h[k] ** 2 * level / len(bias_phases)
            amplitudes.append(np.sqrt(np.maximum(log_interpolate(f, frequency, density) - level, 0)))
        flicker += np.mean(h[:, None] * np.array(amplitudes), axis=0) ** 2
    omega2 = (2 * math.pi * f) ** 2
    oscillator_sources = {"pair": (white + flicker) / omega2}
    tank_groups = group_density(differential, TANK_GROUPS, skip=PAIR)
    for name, density in tank_groups.items():
        oscillator_sources[name] = mean_square * float(density[len(density) // 2]) / omega2
    gate = group_density(gate_noise, {"gate": ["xvco."]}, skip=PAIR)["gate"]
    oscillator_sources["gate_bias"] = gate_sensitivity ** 2 * \
        log_interpolate(f, gate_noise["frequency"], gate) / f ** 2
    tail_groups = group_density(common, TAIL_GROUPS)
    for name, density in tail_groups.items():
        oscillator_sources[name if name == "tail" else "bias_oscillator"] = \
            pushing ** 2 * log_interpolate(f, common["frequency"], density) / f ** 2

    # loop sources: sampler 2 sigma^2 / (A_s^2 f_ref) in rad^2/Hz at the detector,
    # pump D S_white + D^2 S_flicker in A^2/Hz (D the pump's duty), R1 4 k T R1 in V^2/Hz
    duty = params["pump_window_ns"] * 1e-9 * params["fref_mhz"] * 1e6
    variance = integrate(hold[:, 0], hold[:, 1] ** 2, hold[0, 0], hold[-1, 0])
    detector = 2 * variance / params["sampler_gain_v_rad"] ** 2 / (params["fref_mhz"] * 1e6)
    pump_groups = group_density(pump, PUMP_GROUPS)
    gated = {}
    for name, density in pump_groups.items():
        level = float(log_interpolate([BAND_HIGH], pump["frequency"], density)[0])
        excess = np.maximum(log_interpolate(f, pump["frequency"], density) - level, 0)
        gated[name] = duty * level + duty ** 2 * excess
    kelvin = params["temp_c"] + 273.15
    resistor = 4 * BOLTZMANN * kelvin * params["r1_kohm"] * 1e3

    out = {name: shaped(f, params, "oscillator", density) for name, density in oscillator_sources.items()}
    out["sampler"] = shaped(f, params, "detector", np.full_like(f, detector))
    out["pump"] = shaped(f, params, "current", gated["pump"])
    out["bias_pump"] = shaped(f, params, "current", gated["bias"])
    out["r1"] = shaped(f, params, "resistor", np.full_like(f, resistor))

    variances = {name: integrate(f, density) for name, density in out.items()}
    groups = {
        "vco": ["pair", "coil", "tank", "loads", "tail", "gate_bias"],
        "loop": ["sampler", "pump", "r1"],
        "bias": ["bias_oscillator", "bias_pump"],
    }
    figures = {"jitter_ps": jitter_ps(sum(variances.values()), carrier)}
    for name, members in groups.items():
        figures[f"jitter_{name}_ps"] = jitter_ps(sum(variances[m] for m in members), carrier)
    for name, value in variances.items():
        figures[f"jitter_{name}_ps"] = jitter_ps(value, carrier)
    free = sum(oscillator_sources.values())
    at_1mhz = float(np.interp(6.0, np.log10(f), free))
    gain = loop_functions(np.array([1e6]), params)
    figures.update({
        "band_code": band_code, "tail_code": tail_code,
        "vco_ghz": f_before / 1e9, "tank_amplitude_v": amplitude / 2,
        "isf_rms_rad_fc": math.sqrt(mean_square) * 1e-15,
        "isf_dc_rad_fc": float(coefficients[0]) * 1e-15,
        "kick_charge_fc": charge * 1e15,
        "tail_step_ua": (step_current - tail_current) * 1e6,
        "pushing_mhz_ma": pushing * 1e-9,
        "gate_mhz_v": gate_sensitivity * 1e-6,
        "pushing_settle_pct": 100 * abs(f_after - f_middle) / max(abs(f_after - f_before), 1.0),
        "vco_pn_1mhz_dbc": 10 * math.log10(at_1mhz / 2),
        "hold_noise_mv": math.sqrt(variance) * 1e3,
        "kd_ua_rad": gain[3] * 1e6,
        "runtime_s": time.time() - started,
    })
    names = list(out)
    np.savetxt(folder / "noise_density.txt", np.column_stack([f] + [out[name] for name in names]),
               header="frequency_hz " + " ".join(names), comments="# output phase noise, rad^2/Hz: ")
    stage("done")
    return {"figures": figures, "notes": [calibration] if calibration else [], "frequency": f, "output": out, "free": oscillator_sources,
            "kicks": (kick_phases, kick_values), "coefficients": coefficients}


def report(figures, notes=(), stream=sys.stdout):
    print("note: random jitter is an estimate from simulated sensitivities and device noise "
          "(impulse sensitivity from charge kicks in a transient, device noise from .noise); "
          "ngspice's devices are silent in transient", file=stream)
    print("note: not included: " + "; ".join(NOT_INCLUDED), file=stream)
    for note in notes:
        print(f"note: {note}", file=stream)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--band", type=int, help="band code instead of the parameters' choice")
    parser.add_argument("--tail", type=int, help="tail code instead of the calibration's")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        result = budget(arguments.header, arguments.netlist, arguments.dir, arguments.params,
                        arguments.band, arguments.tail)
    except (BudgetError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    report(result["figures"], result["notes"])
    print(f"noise: wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
