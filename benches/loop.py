#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  lock from the preset: block runs, settling and in-lock runs
# ----------------------------------------------------------------------------
"""The loop bench at one corner, one ngspice at a time.

Run by signoff as the command bench 'loop' (it sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP).
The whole transistor deck from vmid costs far over 30 minutes a corner, so
the specification's two runs stand in for it:

1. The model bench's block runs at the corner (benches/model.py), which also
   write the model's parameter file.
2. The tail code by the calibration's rule and the band code by the logic's
   search at vctrl = vmid, on transistor oscillator runs; three runs about
   vmid at that code fit the behavioural oscillator.
3. The settling run (benches/settle.sp): refbuf, sampler, pump, lpf, wincmp
   and bias on transistors, the fitted oscillator and dividers, and the
   logic in d_cosim, from the preset with a phase error, until its lock
   point has settled.
4. The in-lock runs on the whole transistor deck and the model comparison
   (benches/inlock.py), from the state where the settling run holds.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as meas  # noqa: E402
import model as blocks  # noqa: E402
from osc import TAIL_MAX, TAIL_START  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECK = ROOT / "benches" / "settle.sp"
LOGIC = ["rtl/pesspll_sync.sv", "rtl/pesspll_reset_sync.sv", "rtl/pesspll_clkdiv.sv", "rtl/pesspll_gray.sv",
         "rtl/pesspll_watchdog.sv", "rtl/pesspll_measure.sv", "rtl/pesspll_sequencer.sv", "rtl/pesspll_regs.sv",
         "rtl/pesspll_ctrl.sv", "benches/settle_ctrl.sv"]

# ----------------------------------------------------------------------------
# Loop and bench settings
# ----------------------------------------------------------------------------
FREF        = 200e6
HARMONIC    = 32           # mode A
TARGET      = HARMONIC * FREF
BAND_BITS   = 6
CAL_BAND    = 32           # the calibration runs at the bank's middle code
FIT_HALF    = 0.15         # fit points about vmid, V: the lock range with margin
SURE_LSB    = 5            # a trial predicted this many steps off the target keeps its side
COIL_Q      = 10           # the specification's coil
COIL_L      = 1e-9         # a side, circuits/coil.spice
START_RAD   = 1.2          # phase error from the sampler's lock offset at the first instant after release
START_MIN   = 0.5          # least start phase error the run accepts, rad
RELEASE_NS  = 46.6         # preset release after the run's start, as the logic times it (tt)
REF_DELAY   = 1e-9         # first reference edge
STEP_PS     = 10           # largest time step (doc/notes/loop-run-cost.md)
RUN_NS      = 800          # the settling run, before any extension
EXTEND_NS   = 100          # each extension while the lock point drifts or lock is not flagged
EXTENSIONS  = 8            # at most, to 1.6 us (doc/notes/loop-settle-from-vmid.md)
REPORT_NS   = 100          # progress on stderr
DRIFT_PS    = 0.2          # a tenth of the hold limit
BAND_PS     = 1.0          # settling band
WINDOW_S    = 640e-9       # the logic's measuring window: 64 clk100 cycles

PROBES = ["outp", "outn", "clk_s", "vctrl", "xlpf.c1", "vsp", "vsn", "settled", "preset", "up", "dn",
          "lock", "lol", "clk100", "theta"]


def report(text):
    print(f"loop: [{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def trouble(log, returncode):
    """What went wrong in a run's log, or None."""
    text = log.read_text(errors="replace")
    found = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|simulation\(s\) aborted.*$"
                      r"|^.*mismatched XSPICE/co-simulator.*$", text)
    if returncode != 0 or found:
        return found.group(0).strip() if found else f"exit {returncode}"
    return None


class Paused:
    """One transient in ngspice's pipe mode, paused at chosen times to read its table.

    The deck's own control block is skipped (the variable 'paused' is set),
    so that the bench runs and resumes it.
    """

    MARK = "LOOP_PAUSED"

    def __init__(self, setup, name, deck, probes):
        self.folder, self.name, self.probes = setup["dir"], name, probes
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in ("set paused", f"source {deck}", "set wr_singlescale", "set wr_vecnames"):
            self.command(line)
        self.started = False

    def command(self, line):
        self.process.stdin.write(line + "\n")
        self.process.stdin.flush()

    def run_to(self, stop_ns, table):
        """Simulate up to stop_ns and write the table of everything so far."""
        self.command("delete all")
        self.command(f"stop when time > {stop_ns}n")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command(f"wrdata {table} " + " ".join(f"v({name})" for name in self.probes))
        self.command(f"echo {self.MARK}")
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
        else:
            self.close()
            raise RuntimeError(f"ngspice {self.name} ended before {stop_ns} ns; see {self.folder / self.name}.log")
        self.log.flush()
        problem = trouble(self.folder / f"{self.name}.log", 0)
        if problem:
            self.close()
            raise RuntimeError(f"ngspice {self.name}: {problem}; see {self.folder / self.name}.log")

    def close(self):
        if self.process.poll() is None:
            try:
                self.command("quit")
            except BrokenPipeError:
                pass                    # ngspice ended between the poll and the write
            try:
                self.process.communicate(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.communicate()
        self.log.close()


# ----------------------------------------------------------------------------
# Codes by the logic's rules
# ----------------------------------------------------------------------------
def band_search(measure, target, count=BAND_BITS):
    """The logic's search: binary over the bank, then the nearer of the closest codes found high and low.

    measure(code) gives the frequency at vctrl = vmid. A higher code adds
    capacitance, so a code running fast keeps its bit. Returns the code and
    every code measured with its frequency.
    """
    code, seen = 0, {}
    for bit in reversed(range(count)):
        trial = code | 1 << bit
        seen[trial] = measure(trial)
        if seen[trial] > target:
            code = trial
    high = [trial for trial in seen if seen[trial] > target]
    low = [trial for trial in seen if seen[trial] <= target]
    nearest = []
    if high:
        nearest.append(min(high, key=lambda trial: seen[trial] - target))
    if low:
        nearest.append(min(low, key=lambda trial: target - seen[trial]))
    return min(nearest, key=lambda trial: abs(seen[trial] - target)), seen


def bank_prediction(f_code0, f_code63, codes=63):
    """Frequency of each code from the bank's ends: the bank adds equal steps of capacitance, so 1/f^2 is linear."""
    if not 0 < f_code63 < f_code0:
        raise ValueError(f"the bank's ends run at {f_code0 / 1e9:.4f} and {f_code63 / 1e9:.4f} GHz: "
                         f"code 63 must run slower than code 0")
    low, high = f_code0 ** -2, f_code63 ** -2

    def predict(code):
        return (low + (high - low) * code / codes) ** -0.5
    return predict


def sure_side(predict, target, lsb, margin=SURE_LSB):
    """measure() for band_search: a code predicted margin steps or more off target keeps its predicted
    frequency; None for a code that a run must decide."""
    def side(code):
        frequency = predict(code)
        return frequency if abs(frequency - target) >= margin * abs(lsb) else None
    return side


def calibrated_tail(amplitudes, trip, start=TAIL_START, top=TAIL_MAX):
    """The first code from start whose amplitude reaches pkdet's trip, from amplitudes at two codes {code: V}."""
    (code_a, amp_a), (code_b, amp_b) = sorted(amplitudes.items())
    per_code = (amp_b - amp_a) / (code_b - code_a)
    if per_code <= 0:
        raise ValueError(f"the tank's amplitude does not grow with the tail code ({per_code * 1e3:.3g} mV a code)")
    tail = max(math.ceil((trip - (amp_a - per_code * code_a)) / per_code - 1e-9), start)
    if tail > top:
        raise ValueError(f"no tail code up to {top} reaches pkdet's trip of {trip * 1e3:.1f} mV: "
                         f"the calibration's failure")
    return tail


# ----------------------------------------------------------------------------
# Oscillator runs and the behavioural fit
# ----------------------------------------------------------------------------
def tank_run(setup, band, tail, vctrl, made=()):
    """One transistor oscillator run of the model bench: frequency, amplitude and common mode a side.

    A run of the same settings among made (the block runs') is taken instead of running it again.
    """
    settings = blocks.oscillator_settings(band, tail, vctrl)
    run = next((run for run in made if run["settings"] == settings), None)
    if run is None:
        run = blocks.oscillator_run(setup, band, tail, vctrl)
    else:
        report(f"band {band}, tail {tail}, vctrl {vctrl:.4f}: the block runs' {run['name']}")
    return {"band": band, "tail": tail, "vctrl": vctrl, "frequency": run["frequency"],
            "amplitude": run["amplitude"], "common": tank_common(run["t"], run["outp"], run["outn"]),
            "samples": meas.crossings(run["t"], run["clk_s"], setup["vdd"] / 2, "falling")}


def tank_common(t, outp, outn):
    """Mean of the tank's two sides over the run's second half."""
    later = np.asarray(t) > t[-1] / 2
    if later.sum() < 10:
        raise ValueError("fewer than 10 points in the run's second half")
    return float(np.mean((np.asarray(outp)[later] + np.asarray(outn)[later]) / 2))


def oscillator_fit(runs, vmid):
    """f_mid, k1, k2 of f = f_mid + k1 (v - vmid) + k2 (v - vmid)^2 through three runs at one code."""
    voltages = np.array([run["vctrl"] for run in runs], dtype=float) - vmid
    frequencies = np.array([run["frequency"] for run in runs], dtype=float)
    if len(runs) != 3 or len(set(np.round(voltages, 6))) != 3:
        raise ValueError(f"the fit needs three runs at distinct control voltages, not {list(voltages + vmid)}")
    if not (np.isfinite(frequencies).all() and (frequencies > 0).all()):
        raise ValueError(f"a run's frequency is not a positive number ({list(frequencies)})")
    k2, k1, f_mid = np.polyfit(voltages, frequencies, 2)
    return {"f_mid": float(f_mid), "k1": float(k1), "k2": float(k2)}


def fitted_frequency(fit, vctrl, vmid):
    offset = vctrl - vmid
    return fit["f_mid"] + fit["k1"] * offset + fit["k2"] * offset ** 2


def tank_resistance(frequency, q=COIL_Q, inductance=COIL_L):
    """The coil's parallel loss resistance a side at the frequency: Q w L."""
    return q * 2 * math.pi * frequency * inductance


def load_deck(setup):
    """lpf and pump on vctrl without the oscillator: C2 as the model bench measures it, less the varactor."""
    return blocks.preamble(setup, "pesspll loop bench: the filter's C2 without the oscillator") + f"""
Xpump    vmid vmid lo lo lo lo ib_pump vctrl vdd 0 pump
Xlpf     vctrl lo vmid vdd 0 lpf
Iac      0    vctrl  DC 0 AC 1
Rdc      vctrl vmid  1T
.control
op
ac lin 1 1g 1g
let z_high = mag(v(vctrl))
let c2 = 1/(2*pi*1e9*z_high)
echo "filter c2 = $&c2"
.endc
.end
"""


def varactor_load(setup, c2_with):
    """The oscillator's capacitance on vctrl: the filter's C2 with it (model bench) less C2 without it."""
    log = blocks.simulate(setup, "filter_load", load_deck(setup))
    load = c2_with - blocks.echoed(log, "filter c2")
    if not 0 <= load < c2_with:
        raise ValueError(f"the oscillator's load on vctrl comes out at {load * 1e15:.1f} fF")
    return load


# ----------------------------------------------------------------------------
# The settling run
# ----------------------------------------------------------------------------
def first_instant(samples, after, period=1 / FREF):
    """The first sampling instant after a time, from instants a whole number of periods apart."""
    samples = np.asarray(samples)
    if len(samples) == 0:
        raise ValueError("no sampling instant to place the start")
    return float(samples[0] + max(math.ceil((after - samples[0]) / period), 0) * period)


def start_phase(instant, start_error, offset, displacement=START_RAD, target=TARGET):
    """phase0 of the fitted oscillator for a start displacement (rad, VCO late) from the lock offset.

    The tank's phase is 2 pi target t + phase0 + theta, with theta growing at
    2 pi start_error while the preset holds vctrl at vmid. Its falling zero
    crossing is at phase pi, so a VCO late by e rad has phase pi - e at the
    sampling instant; the sampler holds zero at e = offset.
    """
    phase = math.pi - (offset + displacement) - 2 * math.pi * (target + start_error) * instant
    return math.remainder(phase, 2 * math.pi)


def values_file(setup, values):
    """settle.inc: the corner's includes, the fitted values, the start and the run's length."""
    lines = [f"* settling run values, {setup['corner']}",
             f".include {setup['header']}",
             f".include {setup['netlist']}"]
    if "wires.spice" not in Path(setup["header"]).read_text():
        lines.append(f".include {ROOT / 'circuits' / 'wires.spice'}")
    # ngspice lower-cases a .model line, quoted strings included, so the
    # image is named from the run folder, where ngspice runs
    image = Path(values["logic"])
    if image.parent != Path(setup["dir"]):
        raise RuntimeError(f"the logic's image {image} is not in the run folder {setup['dir']}")
    lines += [f".include {setup['stdcells']}",
              f".include {ROOT / 'benches' / 'behavioural' / 'settle_vco.spice'}",
              f".include {ROOT / 'benches' / 'behavioural' / 'settle_dividers.spice'}",
              f'.model logic d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=100p',
              ""]
    width = max(len(name) for name in values if name != "logic")
    for name, value in values.items():
        if name == "logic":
            continue
        comment = VALUE_COMMENTS.get(name, "")
        lines.append(f".param {name:<{width}} = {value:.10g}" + (f"   $ {comment}" if comment else ""))
    return "\n".join(lines) + "\n"


VALUE_COMMENTS = {
    "band":      "band code, the search's",
    "tail":      "tail code, the calibration's",
    "f_target":  "Hz",
    "f_mid":     "fitted frequency at vmid, Hz",
    "vmid":      "bias's vmid, V",
    "k1":        "Hz/V",
    "k2":        "Hz/V^2",
    "amplitude": "tank amplitude a side, V",
    "common":    "tank common mode, V",
    "rtank":     "tank resistance a side, ohm",
    "cvar":      "oscillator's load on vctrl, F",
    "phase0":    "oscillator phase at time 0, rad",
    "vctrl0":    "preset, V",
    "c1_0":      "preset, V",
    "ref_delay": "first reference edge, s",
    "stop":      "s",
    "step":      "largest time step, s",
}


def search_rotation(error_hz, window=WINDOW_S):
    """The rotation the logic's search reads on its code at vmid: quadrants a window, positive when fast.

    iqsamp samples divq's quadrature outputs (the oscillator halved) with
    clk100, so their phase turns at half the oscillator's error and a window
    counts 4 x error / 2 x window quadrant steps. How many steps fall in a
    window depends on its phase; the fewer is taken, as a window can give it.
    """
    steps = abs(error_hz) * 2 * window
    return int(math.copysign(math.floor(steps), error_hz)) if steps >= 1 else 0


def compile_logic(setup, band, tail, rot):
    """The logic with its settling-run wrapper, compiled for d_cosim; the path of the image."""
    image = setup["dir"] / "settle_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), f"-Psettle_ctrl.BAND={band}",
                            f"-Psettle_ctrl.TAIL={tail}", f"-Psettle_ctrl.ROT={rot}", *LOGIC],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog of the logic: {build.stderr.strip()[:2000]}")
    return image


def settled_enough(drift, flag, release_ns, stop_ns, periods=meas.LAST, fref=FREF):
    """The settling run may stop: its lock point drifts under DRIFT_PS and lock was flagged
    before the judged last periods, so that settled_low reads wincmp in lock."""
    if any(isinstance(value, ValueError) for value in (drift, flag, release_ns)):
        return False
    return drift < DRIFT_PS and release_ns + flag <= stop_ns - periods / fref * 1e9


def settle_run(setup, values):
    """The settling run, extended while its lock point drifts or lock is not flagged; figures and trajectory."""
    table = setup["dir"] / "settle.txt"
    started = time.time()
    limit = RUN_NS + EXTENSIONS * EXTEND_NS
    values = dict(values, stop=(limit + 1) * 1e-9)
    (setup["dir"] / "settle.inc").write_text(values_file(setup, values))
    run = Paused(setup, "settle", DECK, PROBES)
    try:
        stop = REPORT_NS
        while True:
            run.run_to(stop, table.name)
            spent = time.time() - started
            if stop < RUN_NS:
                report(f"settle: {stop} ns simulated in {spent:.0f} s ({spent / stop:.2f} s a ns)")
                stop = min(stop + REPORT_NS, RUN_NS)
                continue
            data = meas.read_table(table, PROBES, repeats=True)
            results = meas.settle_figures(data, fref=FREF, harmonic=HARMONIC, vdd=setup["vdd"], band=BAND_PS * 1e-12)
            drift, flag = results["drift_ps"], results["lock_flag_ns"]
            report(f"settle: {stop} ns simulated in {spent:.0f} s ({spent / stop:.2f} s a ns), lock point drift "
                   f"{drift if isinstance(drift, ValueError) else f'{drift:.3f} ps'}, lock "
                   f"{flag if isinstance(flag, ValueError) else f'flagged {flag:.1f} ns after release'}")
            done = settled_enough(drift, flag, results["release_ns"], stop)
            if done or stop >= limit or isinstance(results["release_ns"], ValueError):
                break
            stop += EXTEND_NS
    finally:
        run.close()
    figures = {"settle_run_s": time.time() - started, "settle_run_ns": stop}
    figures.update({name: value for name, value in results.items() if not isinstance(value, ValueError)})
    problems = [f"{name}: {value}" for name, value in results.items() if isinstance(value, ValueError)]
    if not isinstance(drift, ValueError) and drift >= DRIFT_PS:
        problems.append(f"hold_pp_ps, settle_ns: the lock point still drifts {drift:.3f} ps after {stop} ns")
        figures.pop("hold_pp_ps", None)
        figures.pop("settle_ns", None)
    # A small drift with lock never flagged can be a turning point of the
    # slow pole, not a settled lock point: the lock rows' figures are then
    # printed under other names and judged as unmeasured.
    if isinstance(flag, ValueError):
        for name in ("hold_pp_ps", "settle_ns", "drift_ps"):
            if name in figures:
                figures[f"unflagged_{name}"] = figures.pop(name)
                problems.append(f"{name}: lock was never flagged, so the lock point is not judged settled")
    if "start_phase_rad" in figures and abs(figures["start_phase_rad"]) < START_MIN:
        problems.append(f"settle_ns: the start's phase error is {figures['start_phase_rad']:.3f} rad, "
                        f"under {START_MIN} rad")
        figures.pop("settle_ns", None)
    trajectory = None
    if not isinstance(results["release_ns"], ValueError):
        try:
            trajectory = meas.settle_trajectory(data, fref=FREF, harmonic=HARMONIC, vdd=setup["vdd"])
        except ValueError as problem:
            problems.append(f"trajectory: {problem}")
    return figures, problems, trajectory


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def block_runs(setup):
    """The model bench's block runs at this corner and the model's parameter file."""
    lpf = blocks.filter_and_preset(setup)
    trip = blocks.pkdet_trip(setup)
    # the drift runs serve the model bench's lock range, which this bench does not judge
    osc = blocks.oscillator(setup, lpf["vmid"], trip, drift=False)
    gm = blocks.pump(setup, osc["common"], lpf["vmid"])
    gate = blocks.window(setup, osc, gm["gm"])
    window = blocks.wincmp(setup, osc["common"])
    path = setup["dir"] / "model.params"
    blocks.meas.write_parameters(path, blocks.parameter_values(setup, lpf, osc, gm, gate, trip, window),
                                 blocks.COMMENTS)
    return lpf, trip, osc, path


def codes_and_fit(setup, vmid, trip, osc):
    """Tail and band codes by the logic's rules and the fitted oscillator at them.

    A run that the block runs already made (osc["runs"]) is not made again.
    """
    made = osc.get("runs", ())
    amplitudes = {tail: tank_run(setup, CAL_BAND, tail, vmid, made)["amplitude"] for tail in blocks.TAIL_PROBES}
    tail = calibrated_tail(amplitudes, trip)
    report(f"calibration at band {CAL_BAND}: tail code {tail} (pkdet trips at {trip * 1e3:.1f} mV a side)")

    predict = bank_prediction(osc["f_code0"], osc["f_code63"])
    sure = sure_side(predict, TARGET, osc["lsb"])
    runs = {}

    def measure(code):
        if sure(code) is not None:
            return sure(code)
        runs[code] = tank_run(setup, code, tail, vmid, made)
        return runs[code]["frequency"]

    band, seen = band_search(measure, TARGET)
    report("band search at vmid: " + ", ".join(
        f"{code}: {frequency / 1e6:.1f} MHz ({'run' if code in runs else 'predicted'})"
        for code, frequency in seen.items()) + f"; code {band}")
    if band not in runs:
        raise RuntimeError(f"the search ended on code {band}, which no run measured")

    # the amplitude re-checked at the found code: the tail counts on while it is short
    middle = runs[band]
    while middle["amplitude"] < trip:
        if tail >= TAIL_MAX:
            raise RuntimeError(f"band {band}: amplitude {middle['amplitude'] * 1e3:.1f} mV at tail code {tail}, "
                               f"below pkdet's trip: the calibration's failure")
        tail += 1
        report(f"band {band}: amplitude short of the trip, tail code {tail}")
        middle = tank_run(setup, band, tail, vmid, made)

    fit_runs = [tank_run(setup, band, tail, vmid - FIT_HALF, made), middle,
                tank_run(setup, band, tail, vmid + FIT_HALF, made)]
    fit = oscillator_fit(fit_runs, vmid)
    return {"band": band, "tail": tail, "fit": fit, "middle": middle, "runs": fit_runs,
            "start_error": middle["frequency"] - TARGET}


def main():
    started = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    setup = {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "stdcells": Path(os.environ["PDK_ROOT"]) / STDCELLS,
        "dir": folder,
        "started": started,
    }
    folder.mkdir(parents=True, exist_ok=True)
    import inlock

    try:
        report("block runs (benches/model.py)")
        lpf, trip, osc, params_file = block_runs(setup)
        vmid = float(lpf["vmid"])
        report(f"codes and the oscillator's fit at vmid {vmid:.4f} V")
        codes = codes_and_fit(setup, vmid, trip, osc)
        cvar = varactor_load(setup, lpf["c2"])
        middle, fit = codes["middle"], codes["fit"]
        kvco = fit["k1"]

        # the start: the first sampling instant after release, START_RAD late of the lock offset
        instant = first_instant(middle["samples"], RELEASE_NS * 1e-9)
        phase0 = start_phase(instant, fitted_frequency(fit, vmid, vmid) - TARGET, osc["offset"])
        rot = search_rotation(codes["start_error"])
        values = {
            "band": codes["band"], "tail": codes["tail"], "f_target": TARGET, "f_mid": fit["f_mid"],
            "vmid": vmid, "k1": fit["k1"], "k2": fit["k2"], "amplitude": middle["amplitude"],
            "common": middle["common"], "rtank": tank_resistance(fit["f_mid"]), "cvar": cvar,
            "phase0": phase0, "vctrl0": vmid, "c1_0": vmid, "ref_delay": REF_DELAY, "step": STEP_PS * 1e-12,
            "logic": compile_logic(setup, codes["band"], codes["tail"], rot),
        }
        report(f"settling run: band {codes['band']}, tail {codes['tail']}, start error "
               f"{codes['start_error'] / 1e6:+.2f} MHz (search rotation {rot:+d}), Kvco {kvco / 1e6:.1f} MHz/V at vmid, "
               f"C_var {cvar * 1e15:.1f} fF")
        figures, problems, trajectory = settle_run(setup, values)
    except (RuntimeError, ValueError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1

    record = {
        "band_code": codes["band"],
        "tail_code": codes["tail"],
        "start_error_mhz": codes["start_error"] / 1e6,
        "search_rotation": rot,
        "vmid_v": vmid,
        "amplitude_v": middle["amplitude"],
        "kvco_mhz_v": kvco / 1e6,
        "fit_k2_mhz_v2": fit["k2"] / 1e6,
    }

    # in-lock runs and the model comparison, from where the settling run holds
    if trajectory is not None and "held_phase_ps" in figures:
        state = {"band": codes["band"], "tail": codes["tail"], "vctrl_v": figures["vctrl_v"],
                 "c1_v": figures["c1_v"], "vmid_v": vmid, "held_phase_s": figures["held_phase_ps"] * 1e-12,
                 "amplitude_v": middle["amplitude"], "kvco_hz_v": kvco, "c1_f": lpf["c1"], "c2_f": lpf["c2"]}
        try:
            report("in-lock runs (benches/inlock.py)")
            held, inlock_trajectory = inlock.run(setup, state)
            figures.update(held)
            settle = {"band": codes["band"], "tail": codes["tail"], "rot": rot, "start_error_hz": codes["start_error"],
                      "start_phase_rad": figures.get("start_phase_rad"), "trajectory": trajectory}
            report("model comparison (benches/inlock.py)")
            figures.update(inlock.model_agreement(setup, params_file, settle, inlock_trajectory))
        except (RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
            problems.append(f"in-lock runs: {problem}")
    else:
        problems.append("in-lock runs: not started, the settling run holds no lock point")

    # A figure that can't be measured is left out, so that its row fails as
    # not measured; the reason goes to the log.
    for problem in problems:
        print(f"loop: not measured, {problem}", file=sys.stderr)
    for name, value in {**record, **figures, "wall_s": time.time() - started}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
