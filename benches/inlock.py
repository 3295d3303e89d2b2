#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# inlock.py  in-lock cycles on transistors and the model comparison
# ----------------------------------------------------------------------------
"""Ten reference cycles of the whole transistor deck, started in lock.

benches/loop.py calls run() with the state at which its settling run holds
and model_agreement() with that run's start and trajectory. The deck is
benches/inlock.sp; this file writes its corner.spice and values.spice into
the run folder and runs it there, so that the last run can be repeated by
hand from that folder.

A short placing run first gives refbuf's delay from the reference edge to
the sampling instant, the tank's crossings from its start and its
frequency. The behavioural oscillator of the settling run may leave the
transistor tank some MHz off at that run's vctrl, so a start error over
CORRECT_HZ moves vctrl and C1 by it over Kvco and a second placing run
repeats at the new voltage. The run proper then places its first sampling
instant STEP_RAD late of the held phase. The count comes from the tank's
crossings over the ten cycles, the sign from the filter's charge over them
against the step. What frequency error is left is measured over the run
itself and given to the model as well, so that the comparison holds the
same start.
"""
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "inlock.sp"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
FREF        = 200e6
HARMONIC    = 32            # mode A
TARGET      = HARMONIC * FREF
PERIODS     = 10            # reference cycles judged
STEP_RAD    = 0.5           # phase step at the first sampling instant, VCO late
LEAD        = 1.5e-9        # the placing run's first reference edge
PLACE_NS    = 5             # the placing run: past its first sampling instant
FIT_FROM    = 2e-9          # tank crossings fitted from here in the placing run
PLACINGS    = 2             # placing runs at most: the second after a vctrl correction
CORRECT_HZ  = 0.5e6         # a start error above this moves vctrl and C1
TAIL        = 0.5e-9        # run on after the last judged instant
STEP_PS     = 3             # largest time step: about 50 a VCO cycle
REPORT_NS   = 10            # progress on stderr
MODEL_PERIODS = 600         # model trajectory after its start


def report(text):
    print(f"inlock: [{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Deck files
# ----------------------------------------------------------------------------
def corner_file(setup):
    """corner.spice: models and corner, the cells, the top level and the kit's standard cells."""
    header = Path(setup["header"])
    # signoff's header carries the wire loads where the configuration lists them
    wires = "" if "wires.spice" in header.read_text() else f".include {ROOT}/circuits/wires.spice\n"
    return (f"* corner {setup['corner']}\n.include {header}\n.include {setup['netlist']}\n{wires}"
            f".include {ROOT}/circuits/pesspll.spice\n.include {setup['stdcells']}\n")


def values_file(state, ref_delay, stop, title):
    """values.spice: start voltages, tank, reference delay and run length, and a tie cell a code bit."""
    lines = [f"* {title}",
             f".param vctrl_start={state['vctrl_v']:.6f} c1_start={state['c1_v']:.6f}",
             f".param tank_amplitude={state['amplitude_v']:.5f} lock_frequency={TARGET:.6e}",
             f".param ref_delay={ref_delay:.6e} stop_time={stop:.6e} max_step={STEP_PS}p",
             f".csparam stop_time={stop:.6e} report_time={REPORT_NS}e-9"]
    for name, code, count in (("band", state["band"], 6), ("tail", state["tail"], 5)):
        if not 0 <= code < 1 << count:
            raise ValueError(f"{name} code {code} does not fit in {count} bits")
        for bit in range(count):
            level = "hi" if code >> bit & 1 else "lo"
            lines.append(f"X{name}{bit} {name}{bit} vdd 0 sg13g2_tie{level}")
    return "\n".join(lines) + "\n"


def trouble(text, returncode):
    """What went wrong in a run's log, or None."""
    found = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|simulation\(s\) aborted.*$", text)
    if returncode != 0 or found:
        return found.group(0).strip() if found else f"exit {returncode}"
    return None


def simulate(setup, name, state, ref_delay, stop):
    """One run of benches/inlock.sp in the run folder; its table is NAME.txt. Returns the run's seconds."""
    folder = Path(setup["dir"])
    (folder / "corner.spice").write_text(corner_file(setup))
    (folder / "values.spice").write_text(values_file(
        state, ref_delay, stop, f"{name}: {setup['corner']}, band {state['band']}, tail {state['tail']}"))
    table = folder / "inlock.txt"
    table.unlink(missing_ok=True)
    report(f"{name}: {stop * 1e9:.2f} ns from the reference delay {ref_delay * 1e9:.4f} ns")
    started = time.time()
    with open(folder / f"{name}.log", "w") as log:
        # line-buffered, or the progress lines arrive only at the end
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(DECK)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("inlock:"):
                simulated = float(line.split()[1])
                report(f"{name}: {simulated * 1e9:.0f} ns simulated in {time.time() - started:.0f} s")
        process.wait()
    problem = trouble((folder / f"{name}.log").read_text(errors="replace"), process.returncode)
    if problem or not table.is_file():
        raise RuntimeError(f"ngspice {name}: {problem or 'no table written'}; see {folder / name}.log")
    shutil.move(table, folder / f"{name}.txt")
    return time.time() - started


COLUMNS = ["xpll.outp", "xpll.outn", "xpll.clk_s", "xpll.vctrl", "xpll.xlpf.c1", "i(v1)"]


def edges(setup, table):
    """The table's columns, its sampling instants and its falling tank crossings."""
    data = meas.read_table(table, COLUMNS)
    t = data["time"]
    samples = meas.crossings(t, data["xpll.clk_s"], setup["vdd"] / 2, "falling")
    tank = meas.crossings(t, data["xpll.outp"] - data["xpll.outn"], 0.0, "falling")
    return data, samples, tank


# ----------------------------------------------------------------------------
# Placing the step
# ----------------------------------------------------------------------------
def placement(samples, tank, lead, wanted, start=FIT_FROM):
    """Reference delay that puts the first sampling instant wanted (s, VCO late positive) before a crossing.

    samples and tank come from the placing run, whose reference's first edge
    was at lead: refbuf's delay is its first sampling instant less lead, and
    the tank's crossings before that instant, fitted to a line, give the
    crossing grid the run proper meets. The instant lands within one VCO
    cycle after the placing run's.
    """
    if len(samples) == 0:
        raise ValueError("the placing run has no sampling instant")
    first = samples[0]
    before = tank[(tank >= start) & (tank < first)]
    if len(before) < 5:
        raise ValueError(f"{len(before)} tank crossings between {start * 1e9:.2f} ns and the first sampling instant")
    index = np.arange(len(before))
    cycle, origin = np.polyfit(index, before, 1)
    if not 0.9 / TARGET < cycle < 1.1 / TARGET:
        raise ValueError(f"the tank runs at {1 / cycle / 1e9:.4f} GHz in the placing run")
    count = math.ceil((first + wanted - origin) / cycle)
    instant = origin + count * cycle - wanted
    return lead + (instant - first), instant, cycle


# ----------------------------------------------------------------------------
# The in-lock run
# ----------------------------------------------------------------------------
def figures_of(setup, state, data, samples, tank):
    """count_error, correction_sign, power_mw and the run's own figures; the trajectory; the problems."""
    t = data["time"]
    if len(samples) < PERIODS + 1:
        raise ValueError(f"{len(samples)} sampling instants in the run, {PERIODS + 1} needed")
    instants = samples[:PERIODS + 1]
    # a phase that slips past half a cycle is followed, not wrapped
    error = np.unwrap(2 * math.pi * TARGET * meas.phase_errors(instants, tank, 1 / TARGET)) / (2 * math.pi * TARGET)
    start, end = instants[0], instants[-1]
    held = state["held_phase_s"]
    step = error[0] - held
    kvco_sign = 1 if state["kvco_hz_v"] > 0 else -1

    results, problems = {}, []
    measures = {
        "count_error":     lambda: meas.crossing_count_error(instants, tank, HARMONIC, PERIODS),
        "inlock_cycles":   lambda: meas.cycle_count(instants, tank, PERIODS),
        "inlock_charge_fc": lambda: meas.filter_charge(t, data["xpll.xlpf.c1"], data["xpll.vctrl"],
                                                       state["c1_f"], state["c2_f"], start, end) * 1e15,
        "correction_sign": lambda: meas.step_sign(results["inlock_charge_fc"] * 1e-15, step, kvco_sign),
        "power_mw":        lambda: meas.power_mw(t[t <= end], data["i(v1)"][t <= end], setup["vdd"], end - start),
        "inlock_freq_error_mhz": lambda: meas.tank_offset(instants, error, t, data["xpll.vctrl"],
                                                          state["vctrl_v"], state["kvco_hz_v"], HARMONIC) / 1e6,
    }
    for name, measure in measures.items():
        try:
            results[name] = measure()
        except (ValueError, KeyError) as failure:
            problems.append(f"{name}: {failure}")
    results["inlock_step_ps"] = step * 1e12
    results["inlock_first_ps"] = error[0] * 1e12
    results["inlock_last_ps"] = error[-1] * 1e12

    to_rad = -2 * math.pi * TARGET
    trajectory = {"instants": instants, "errors": to_rad * error, "held": to_rad * held, "step": to_rad * step,
                  "freq_error_hz": results.get("inlock_freq_error_mhz", math.nan) * 1e6}
    return results, trajectory, problems


def run(setup, state):
    """The in-lock run at this corner: (figures, trajectory).

    state: band, tail, vctrl_v, c1_v, vmid_v, held_phase_s (s, VCO late
    positive), amplitude_v, kvco_hz_v, c1_f, c2_f. The trajectory holds the
    sampling instants (s), their phase errors and the held phase (rad, VCO
    ahead positive), the step (rad) and the tank's frequency error at vctrl_v
    (Hz). A figure that can't be measured is left out and its reason printed;
    a failed simulation raises RuntimeError.
    """
    missing = [key for key in ("band", "tail", "vctrl_v", "c1_v", "held_phase_s", "amplitude_v", "kvco_hz_v",
                               "c1_f", "c2_f") if key not in state]
    if missing:
        raise ValueError(f"the in-lock state lacks {', '.join(missing)}")
    began = time.time()

    # placing runs: refbuf's delay, the tank's crossings and its frequency at
    # the start; a start error over CORRECT_HZ moves vctrl and C1 by Kvco
    state = dict(state)
    place_s = 0.0
    for attempt in range(1, PLACINGS + 1):
        place_s += simulate(setup, "inlock_place", state, LEAD, PLACE_NS * 1e-9)
        _, samples, tank = edges(setup, Path(setup["dir"]) / "inlock_place.txt")
        wanted = state["held_phase_s"] + STEP_RAD / (2 * math.pi * TARGET)
        delay, instant, cycle = placement(samples, tank, LEAD, wanted)
        start_error = 1 / cycle - TARGET
        report(f"placing run {attempt}: refbuf delay {(samples[0] - LEAD) * 1e9:.4f} ns, tank "
               f"{start_error / 1e6:+.3f} MHz off at vctrl {state['vctrl_v']:.4f} V")
        if attempt == 1:
            first_error = start_error
        if abs(start_error) < CORRECT_HZ or attempt == PLACINGS:
            break
        shift = -start_error / state["kvco_hz_v"]
        state["vctrl_v"] += shift
        state["c1_v"] += shift
    report(f"first instant at {instant * 1e9:.4f} ns, {wanted * 1e12:+.3f} ps "
           f"({state['held_phase_s'] * 1e12:+.3f} ps held and a {STEP_RAD} rad step)")

    # the run proper
    stop = instant + PERIODS / FREF + TAIL
    run_s = simulate(setup, "inlock", state, delay, stop)
    data, samples, tank = edges(setup, Path(setup["dir"]) / "inlock.txt")
    samples = samples[samples > instant - 0.5 / TARGET]
    results, trajectory, problems = figures_of(setup, state, data, samples, tank)
    for problem in problems:
        print(f"inlock: not measured, {problem}", file=sys.stderr)

    results.update({"inlock_vctrl_v": state["vctrl_v"], "inlock_start_error_mhz": first_error / 1e6,
                    "inlock_placed_error_mhz": start_error / 1e6, "inlock_place_s": place_s, "inlock_run_s": run_s, "inlock_s_per_ns": run_s / (stop * 1e9),
                    "inlock_wall_s": time.time() - began})
    report(f"step {results['inlock_step_ps']:+.3f} ps at the first instant, tank "
           f"{results.get('inlock_freq_error_mhz', math.nan):+.3f} MHz off at vctrl {state['vctrl_v']:.4f} V, "
           f"{run_s:.0f} s for {stop * 1e9:.1f} ns")
    return results, trajectory


# ----------------------------------------------------------------------------
# The real-number model on both runs' starts
# ----------------------------------------------------------------------------
def build_model(setup):
    image = Path(setup["dir"]) / "scenarios_inlock.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-c", "model/sources.f", "model/scenarios.sv"],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog: {build.stderr.strip()[:2000]}")
    return image


def run_model(setup, image, parameters, name, arguments):
    """One model run with its plusargs, without the relocks; the trajectory file's phase errors (rad, VCO
    ahead positive)."""
    folder = Path(setup["dir"])
    trajectory = folder / f"{name}.txt"
    trajectory.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+defaults={ROOT / 'model' / 'params_default.txt'}",
                          f"+params={parameters}", "+no_relocks", *arguments],
                         cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)\b", run.stdout + run.stderr):
        raise RuntimeError(f"the model's {name} run failed (exit {run.returncode}); see {folder / name}.log")
    return meas.read_trajectory(trajectory)[1], run.stdout


def settle_difference(run_errors, model_errors):
    """The settling run against the model from the same start: per cent of the start's displacement.

    Both are phase errors (rad) once a period from the first instant after
    release, unwrapped, each measured from the mean of its own last periods.
    """
    run_errors, model_errors = np.unwrap(np.asarray(run_errors)), np.unwrap(np.asarray(model_errors))
    run_moved = run_errors - meas.last(run_errors, meas.LAST, "settling run periods").mean()
    model_moved = model_errors - meas.last(model_errors, meas.LAST, "model periods").mean()
    return meas.model_error_pct(run_moved, model_moved, run_moved[0])


def inlock_difference(trajectory, model_errors, step):
    """The in-lock run against the model's step: per cent of the step.

    The run's phase is measured from the held phase, as its ten cycles do not
    reach their own final value; the model's from the mean of its last periods.
    """
    moved = np.asarray(trajectory["errors"]) - trajectory["held"]
    return meas.model_error_pct(moved, meas.from_step(np.asarray(model_errors), step), moved[0])


def model_agreement(setup, params_file, settle, inlock_trajectory):
    """model_err_pct, the larger of the settling and in-lock differences, with both.

    settle: band, tail, rot (the search's rotation), start_error_hz, start_phase_rad (from its final
    value, VCO ahead positive), optionally vctrl_v and c1_v at the start
    (else the model's own preset, vmid), and trajectory: (instants in s,
    phase errors in rad, VCO ahead positive) from the first instant after
    release.
    """
    missing = [key for key in ("band", "tail", "rot", "start_error_hz", "trajectory") if settle.get(key) is None]
    if missing:
        raise ValueError(f"the settling run's start lacks {', '.join(missing)}")
    if not Path(params_file).is_file():
        raise ValueError(f"no model parameter file {params_file}")
    _, run_errors = settle["trajectory"]
    run_errors = np.unwrap(np.asarray(run_errors, dtype=float))
    if len(run_errors) < meas.LAST + 2 or not np.isfinite(run_errors).all():
        raise ValueError(f"a settling trajectory of {len(run_errors)} periods, at least {meas.LAST + 2} finite ones")
    displacement = run_errors[0] - meas.last(run_errors, meas.LAST, "settling run periods").mean()

    image = build_model(setup)
    figures = {}

    # (a) the settling run from its own start
    arguments = [f"+settlefile={Path(setup['dir']) / 'model_settle.txt'}", f"+settle_band={int(settle['band'])}",
                 f"+settle_tail={int(settle['tail'])}", f"+settle_rot={int(settle['rot'])}",
                 f"+settle_phase={displacement:.6f}",
                 f"+settle_error_mhz={settle['start_error_hz'] / 1e6:.6f}",
                 f"+settle_periods={max(MODEL_PERIODS, len(run_errors))}"]
    for key, name in (("vctrl_v", "settle_vctrl"), ("c1_v", "settle_c1")):
        if settle.get(key) is not None:
            arguments.append(f"+{name}={settle[key]:.6f}")
    report(f"model: settling start, band {settle['band']}, tail {settle['tail']}, "
           f"{settle['start_error_hz'] / 1e6:+.3f} MHz, {displacement:+.4f} rad from its final value")
    model_errors, log = run_model(setup, image, params_file, "model_settle", arguments)
    kick = re.search(r"kick (\S+) MHz", log)
    if kick:
        figures["model_settle_kick_mhz"] = float(kick.group(1))
    figures["model_err_settle_pct"] = settle_difference(run_errors, model_errors)

    # (b) the in-lock run's step, with the tank's own frequency error
    step = -inlock_trajectory["step"]
    offset = inlock_trajectory["freq_error_hz"]
    if not math.isfinite(offset):
        raise ValueError("the in-lock run's frequency error is not measured")
    report(f"model: in-lock step {inlock_trajectory['step']:+.4f} rad, oscillator {offset / 1e6:+.3f} MHz off")
    model_errors, _ = run_model(setup, image, params_file, "model_inlock",
                                [f"+step={step:.6f}", f"+step_df={offset / 1e6:.6f}",
                                 f"+stepfile={Path(setup['dir']) / 'model_inlock.txt'}"])
    figures["model_err_inlock_pct"] = inlock_difference(inlock_trajectory, model_errors, step)

    figures["model_err_pct"] = max(figures["model_err_settle_pct"], figures["model_err_inlock_pct"])
    return figures
