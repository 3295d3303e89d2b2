#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  closed loop on transistors, from preset codes
# ----------------------------------------------------------------------------
"""The whole PLL on transistors at one corner, locking from a phase error.

Run by signoff as the command bench 'loop' (it sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD). The logic is not
in this run: kit tie cells hold the codes, the enables and the helper's idle
inputs, and one kit flip-flop divides ref200 by two for clk100.

The codes are those the logic would pick. The tail code is the first from
the start-up code whose amplitude trips pkdet (from the model bench's
pkdet and oscillator runs); the band code comes from a binary search over
the bank at vctrl = vmid on the oscillator's measured frequencies, ending on
the nearer of the closest codes found high and low, and the amplitude is
re-checked there. Short open-loop runs (pump
off, vctrl held on its capacitors) at that code then give the control voltage
for 6.4 GHz and the sampler's lock point. A short closed run from the lock
point refines the control voltage and gives the phase at which the closed
loop holds; the closed run starts there with the phase displaced by
START_RAD from that held phase (the open-loop fit leaves out the pump's own
offset, so a displacement from it alone can shrink to a picosecond or two).
It runs on until the lock point itself has settled: its drift over the
judged window under DRIFT_PS.
"""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as meas  # noqa: E402
import model as blocks  # noqa: E402
from osc import TAIL_MAX, TAIL_START  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Loop and bench settings
# ----------------------------------------------------------------------------
FREF       = 200e6
HARMONIC   = 32            # mode A
RATIO      = 64            # VCO cycles per cnt cycle
BAND_BITS  = 6
CAL_BAND   = 32            # the calibration runs at the bank's middle code
VCTRL_LOW, VCTRL_HIGH = 0.45, 0.75
VCTRL_WINDOW = (0.3, 0.9)  # control window
START_RAD  = 0.3           # phase displacement at the first sampling instant
SEARCH_NS  = 10            # each open-loop run of the band search
PRE_NS     = 16            # each open-loop run at the chosen code
PROBE_NS   = 50            # the closed run that refines vctrl
PROBE_PERIODS = 4          # its last periods, averaged
RUN_NS     = 220           # the closed run, before any extension
EXTEND_NS  = 100           # each extension while the lock point drifts
EXTENSIONS = 4             # at most
REPORT_NS  = 50            # progress on stderr
DRIFT_PS   = 0.2           # a tenth of the hold limit
COMPARE_NS = 20            # the model comparison starts at the first sampling instant after this
BAND_PS    = 1.0           # settling band
STEP_PS    = 3             # largest time step: about 50 a VCO cycle
REF_DELAY  = 1e-9          # reference start in the open-loop runs


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def bits(code, count):
    return ["hi" if code >> bit & 1 else "lo" for bit in range(count)]


def reference(delay, edge=100e-12):
    """PWL of the reference square: mid level, then rising at delay, repeating each period."""
    period, low, high = 1 / FREF, "0", "{vdd}"
    points = [(0, "{vdd/2}"), (delay - edge / 2, "{vdd/2}"), (delay + edge / 2, high),
              (delay + period / 2 - edge / 2, high), (delay + period / 2 + edge / 2, low),
              (delay + period - edge / 2, low), (delay + period + edge / 2, high)]
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"pwl({text}) r={delay + edge / 2:.6e}"


PROBES = ["xpll.outp", "xpll.outn", "xpll.clk_s", "cnt", "xpll.vctrl", "xpll.xlpf.c1", "xpll.vsp", "xpll.vsn",
          "settled", "xpll.vmid"]


def probes():
    return " ".join(f"v({name})" for name in PROBES) + " i(v1)"


def deck(setup, band, tail, vctrl, delay, stop_ns, closed, table):
    """One transient of the top level; closed=False holds the pump off.

    With a table the deck runs itself and writes it; without, it is left to
    the commands of a paused run (paused()).
    """
    band_bits = " ".join(bits(band, 6))
    tail_bits = " ".join(bits(tail, 5))
    pump = "hi" if closed else "lo"
    # signoff's header carries the wire loads where the configuration lists them
    wires = "" if "wires.spice" in Path(setup["header"]).read_text() else f".include {ROOT}/circuits/wires.spice\n"
    control = f"""
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {probes()}
.endc""" if table else ""
    return f"""* pesspll loop, {setup['corner']}, band {band}, tail {tail}, vctrl {vctrl:.4f}, {'closed' if closed else 'open'}
.include {setup['header']}
.include {setup['netlist']}
{wires}.include {ROOT}/circuits/pesspll.spice
.include {setup['stdcells']}

* supply and reference
* the reference arrives through 50 ohm with 100 ps edges; it rests at mid
* level until its first edge, so that refbuf's input coupling starts settled
V1      vdd  0    {{vdd}}
Vref    src  0    {reference(delay)}
Rref    src  refin 50

* logic stand-ins: kit tie cells and a kit flip-flop for clk100
Xhi     hi   vdd 0 sg13g2_tiehi
Xlo     lo   vdd 0 sg13g2_tielo
Xpump   pen  vdd 0 sg13g2_tie{pump}
Xdiv    clk100 clk100b ref200 clk100b hi vdd 0 sg13g2_dfrbp_1

* IP
Xpll    refin clk_ip clk_in clk_qp clk_qn
+       hi pen lo lo lo lo {band_bits}
+       {tail_bits} clk100
+       ref200 cnt cmp settled sgn_i sgn_q vdd 0
+       pesspll

* PHY load, 150 fF a side
Cip     clk_ip 0 150f
Cin     clk_in 0 150f
Cqp     clk_qp 0 150f
Cqn     clk_qn 0 150f

* preset voltages and the tank's start
.ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlpf.c1)={vctrl:.5f} v(xpll.outp)={{vdd+0.05}} v(xpll.outn)={{vdd-0.05}}
* the latch rings start split, or a symmetric simulation can hold them balanced
.ic v(xpll.ip)={{vdd-0.1}} v(xpll.in)={{vdd-0.4}} v(xpll.xdiv2.ap)={{vdd-0.1}} v(xpll.xdiv2.an)={{vdd-0.4}}
+   v(xpll.xdiv2d.ap)={{vdd-0.1}} v(xpll.xdiv2d.an)={{vdd-0.4}}
.option method=trap
.save {probes()}
.tran 1p {stop_ns}n 0 {STEP_PS}p
{control}
.end
"""


def report(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def trouble(log, returncode):
    """What went wrong in a run's log, or None."""
    text = log.read_text(errors="replace")
    found = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|simulation\(s\) aborted.*$", text)
    if returncode != 0 or found:
        return found.group(0).strip() if found else f"exit {returncode}"
    return None


def simulate(setup, decks):
    """Run decks ({name: text}) in the run folder, all at once (one ngspice each); a failed run raises."""
    folder = setup["dir"]
    started = time.time()

    def one(name, text):
        report(f"{name}: running ({time.time() - setup['started']:.0f} s into the bench)")
        (folder / f"{name}.sp").write_text(text)
        with open(folder / f"{name}.log", "w") as stream:
            process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        return trouble(folder / f"{name}.log", process.returncode)

    problems = dict(zip(decks, blocks.together(*[lambda name=name, text=text: one(name, text)
                                                 for name, text in decks.items()])))
    for name, problem in problems.items():
        if problem:
            raise RuntimeError(f"ngspice {name}: {problem}; see {folder / name}.log")
    return time.time() - started


class Paused:
    """One transient in ngspice's pipe mode, paused at chosen times to read its table."""

    MARK = "LOOP_PAUSED"

    def __init__(self, setup, name, text):
        self.folder, self.name = setup["dir"], name
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in (f"source {name}.sp", "set wr_singlescale", "set wr_vecnames"):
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
        self.command(f"wrdata {table} {probes()}")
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
# Open-loop runs
# ----------------------------------------------------------------------------
def open_loop(setup, band, tail, voltages, stop_ns=PRE_NS):
    """For each control voltage, pump off: tank frequency and amplitude, sampling instants, crossings, held voltages."""
    names = {vctrl: f"open_b{band}_t{tail}_v{int(round(vctrl * 1000))}_{stop_ns}" for vctrl in voltages}
    simulate(setup, {name: deck(setup, band, tail, vctrl, REF_DELAY, stop_ns, False, f"{name}.txt")
                     for vctrl, name in names.items()})
    runs = []
    for vctrl, name in names.items():
        data = meas.read_table(setup["dir"] / f"{name}.txt",
                               ["xpll.outp", "xpll.outn", "xpll.clk_s", "xpll.vsp", "xpll.vsn", "xpll.vmid"])
        t = data["time"]
        tank = data["xpll.outp"] - data["xpll.outn"]
        falling = meas.crossings(t, tank, 0.0, "falling")
        settled = falling[falling > stop_ns * 1e-9 / 3]
        if len(settled) < 20:
            raise RuntimeError(f"{name}: the oscillator did not run ({len(settled)} crossings)")
        frequency = (len(settled) - 1) / (settled[-1] - settled[0])

        samples = meas.crossings(t, data["xpll.clk_s"], setup["vdd"] / 2, "falling")
        samples = samples[(samples > stop_ns * 1e-9 / 3) & (samples < t[-1] - 1.5e-9)]
        held = np.interp(samples + 1e-9, t, data["xpll.vsp"] - data["xpll.vsn"])
        second_half = t > t[-1] / 2
        amplitude = (tank[second_half].max() - tank[second_half].min()) / 4
        runs.append({"vctrl": vctrl, "frequency": frequency, "falling": falling, "amplitude": amplitude,
                     "samples": samples, "held": held, "vmid": data["xpll.vmid"][-1]})
    return runs


def lock_point(runs):
    """Phase error (s) where the held voltage crosses zero rising: the stable point.

    Fits held = a sin(w e) + b cos(w e) + c over the open-loop runs' samples,
    with e each instant's distance to the nearest falling tank crossing.
    """
    rows, values = [], []
    for run in runs:
        period = 1 / run["frequency"]
        error = meas.phase_errors(run["samples"], run["falling"], period)
        w = 2 * math.pi / period
        for e, v in zip(error, run["held"]):
            rows.append([math.sin(w * e), math.cos(w * e), 1.0])
            values.append(v)
    a, b, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    gain = math.hypot(a, b)
    if gain < 0.02:
        raise RuntimeError(f"the sampler's held voltage does not follow the phase (gain {gain:.3g} V/rad)")
    # a sin(x) + b cos(x) = gain sin(x + phi): zero, rising in x, at x = -phi
    phi = math.atan2(b, a)
    period = 1 / (HARMONIC * FREF)
    return -phi / (2 * math.pi) * period, gain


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


def calibrated_tail(setup, vmid):
    """The tail code the logic's calibration stops at: the first from TAIL_START whose amplitude trips pkdet.

    The model bench's own runs give pkdet's trip and the amplitude per code
    at the calibration's band.
    """
    trip, *probes = blocks.together(lambda: blocks.pkdet_trip(setup),
                                    *[lambda tail=tail: blocks.oscillator_run(setup, CAL_BAND, tail, vmid)
                                      for tail in blocks.TAIL_PROBES])
    per_code = (probes[1]["amplitude"] - probes[0]["amplitude"]) / (blocks.TAIL_PROBES[1] - blocks.TAIL_PROBES[0])
    if per_code <= 0:
        raise RuntimeError(f"the tank's amplitude does not grow with the tail code ({per_code * 1e3:.3g} mV a code)")
    code0 = probes[0]["amplitude"] - per_code * blocks.TAIL_PROBES[0]
    tail = max(math.ceil((trip - code0) / per_code), TAIL_START)
    if tail > TAIL_MAX:
        raise RuntimeError(f"no tail code up to {TAIL_MAX} reaches pkdet's trip of {trip * 1e3:.1f} mV: "
                           f"the calibration's failure")
    return tail, trip


def preset(setup):
    """Band and tail codes, control voltage and reference delay for the closed run."""
    target = HARMONIC * FREF

    # vmid and the filter as the model bench measures them; the tail code by the calibration's rule
    lpf = blocks.filter_and_preset(setup)
    vmid = round(float(lpf["vmid"]), 4)
    tail, trip = calibrated_tail(setup, vmid)
    report(f"vmid {vmid:.4f} V, tail code {tail} (pkdet trips at {trip * 1e3:.1f} mV a side)")

    # band: the code that the logic's search picks at vmid
    def measure(code):
        return open_loop(setup, code, tail, [vmid], SEARCH_NS)[0]["frequency"]

    band, seen = band_search(measure, target)
    searched = {code: round(float(frequency) / 1e6, 2) for code, frequency in seen.items()}
    report(f"band search at vmid: {searched} MHz, code {band}")

    # the amplitude re-checked at the found code: the tail counts on while it is short
    while True:
        low, middle, high = open_loop(setup, band, tail, [VCTRL_LOW, vmid, VCTRL_HIGH])
        if middle["amplitude"] >= trip:
            break
        if tail >= TAIL_MAX:
            raise RuntimeError(f"band {band}: amplitude {middle['amplitude'] * 1e3:.1f} mV at tail code {tail}, "
                               f"below pkdet's trip: the calibration's failure")
        tail += 1
        report(f"band {band}: amplitude short of the trip, tail code {tail}")

    # control voltage for the target, from three points about vmid; none in
    # the window is the logic's band failure
    runs = [low, middle, high]
    voltages = [run["vctrl"] for run in runs]
    frequencies = [run["frequency"] for run in runs]
    curve = np.polyfit(voltages, frequencies, 2)
    roots = [root.real for root in np.roots(curve - [0, 0, target])
             if abs(root.imag) < 1e-9 and VCTRL_WINDOW[0] <= root.real <= VCTRL_WINDOW[1]]
    if not roots:
        raise RuntimeError(f"band {band}: no control voltage in {VCTRL_WINDOW} V gives "
                           f"{target / 1e9:.3f} GHz ({frequencies}): the search's band failure")
    vctrl = min(roots, key=lambda root: abs(root - vmid))
    slope = np.polyval(np.polyder(curve), vctrl)

    offset, gain = lock_point(runs)

    # Place the probe's first sampling instant at the open-loop lock point,
    # from the middle run's tank, whose start is the same; the closed run's
    # start is placed from the probe's held phase (start_delay).
    period = 1 / target
    first = middle["samples"][0]
    crossing = middle["falling"][np.argmin(abs(middle["falling"] - first))]
    crossing = middle["falling"][0] + (crossing - middle["falling"][0]) * middle["frequency"] / target
    delay_lock = REF_DELAY + wrapped((crossing - first) - offset, period)
    return {"band": band, "tail": tail, "vctrl": vctrl, "kvco": slope, "offset": offset, "gain": gain,
            "start_error": middle["frequency"] - target, "vmid": vmid, "amplitude": middle["amplitude"],
            "c1": lpf["c1"], "c2": lpf["c2"], "lpf": lpf, "trip": trip, "delay_lock": delay_lock}


def refine(setup, start):
    """Control voltage that holds the target in closed loop.

    The open-loop runs see the sampler pull the tank by an amount that depends on
    the phase at which it samples, so they leave the preset about 1 MHz off. A
    short closed run from the lock point gives vctrl's time average over its last
    periods; the phase's drift over the same periods corrects what is left.
    """
    name = "probe"
    simulate(setup, {name: deck(setup, start["band"], start["tail"], start["vctrl"], start["delay_lock"], PROBE_NS, True,
                                f"{name}.txt")})
    data = meas.read_table(setup["dir"] / f"{name}.txt", ["xpll.outp", "xpll.outn", "xpll.clk_s", "xpll.vctrl"])
    t = data["time"]
    samples = meas.crossings(t, data["xpll.clk_s"], setup["vdd"] / 2, "falling")
    falling = meas.crossings(t, data["xpll.outp"] - data["xpll.outn"], 0.0, "falling")
    error = meas.phase_errors(samples, falling, 1 / (HARMONIC * FREF))
    return holding_voltage(t, data["xpll.vctrl"], samples, error, start["kvco"]), held_phase(t, samples, error)


def held_phase(t, samples, error, periods=PROBE_PERIODS):
    """Mean phase error (s, VCO late positive) at the sampling instants of the last periods."""
    return float(np.mean(error[last_instants(t, samples, periods)]))


def last_instants(t, samples, periods):
    """Which sampling instants lie in the run's last periods; at least 3 are needed."""
    recent = samples >= t[-1] - periods / FREF
    if recent.sum() < 3:
        raise RuntimeError(f"{recent.sum()} sampling instants in the probe's last {periods} periods")
    return recent


def start_delay(start, held, displacement=START_RAD):
    """Reference delay that puts the first sampling instant displacement (rad) from the held phase.

    preset() placed the probe's first instant at the open-loop lock point
    (start["offset"]) with start["delay_lock"]; a later reference samples
    earlier, so the error (VCO late positive) grows as the delay shrinks.
    """
    period = 1 / (HARMONIC * FREF)
    return start["delay_lock"] + wrapped(start["offset"] - (held + displacement / (2 * math.pi) * period), period)


def wrapped(shift, period):
    """shift less whole VCO periods, into half a period either way: the harmonic lock does not see them."""
    return shift - round(shift / period) * period


def last_average(t, v, periods):
    """v's time average (trapezoids) over the run's last periods."""
    inside = t >= t[-1] - periods / FREF
    times, values = t[inside], v[inside]
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0])


def holding_voltage(t, vctrl, samples, error, kvco, periods=PROBE_PERIODS):
    """vctrl's time average over the last periods, corrected by the phase's drift there."""
    average = last_average(t, vctrl, periods)
    recent = last_instants(t, samples, periods)
    # a growing error is a slow oscillator: raise vctrl by the frequency it lacks
    drift = np.polyfit(samples[recent], error[recent], 1)[0]
    return average + drift * HARMONIC * FREF / kvco


# ----------------------------------------------------------------------------
# Closed run and figures
# ----------------------------------------------------------------------------
def closed_figures(setup, start, table):
    data = meas.read_table(table, ["xpll.outp", "xpll.outn", "xpll.clk_s", "cnt", "xpll.vctrl",
                                   "xpll.xlpf.c1", "i(v1)", "settled"])
    return meas.loop_figures(data["time"], data["xpll.outp"] - data["xpll.outn"], data["xpll.clk_s"],
                             data["cnt"], data["xpll.vctrl"], data["xpll.xlpf.c1"], data["i(v1)"],
                             fref=FREF, harmonic=HARMONIC, ratio=RATIO, vdd=setup["vdd"], c1=start["c1"], c2=start["c2"],
                             kvco_sign=1 if start["kvco"] > 0 else -1, edge="falling",
                             band=BAND_PS * 1e-12, settled=data["settled"])


def closed_loop(setup, start):
    """The closed run, extended by EXTEND_NS while the lock point drifts by DRIFT_PS or more."""
    table = setup["dir"] / "closed.txt"
    started = time.time()
    limit = RUN_NS + EXTENSIONS * EXTEND_NS
    run = Paused(setup, "closed", deck(setup, start["band"], start["tail"], start["vctrl"], start["delay"],
                                      limit + 1, True, None))
    try:
        # pauses on the way, so that the log shows the simulated time
        for stop in range(REPORT_NS, RUN_NS, REPORT_NS):
            run.run_to(stop, table.name)
            report(f"closed: {stop} ns simulated in {time.time() - started:.0f} s")
        stop = RUN_NS
        while True:
            run.run_to(stop, table.name)
            results = closed_figures(setup, start, table)
            drift = results["drift_ps"]
            report(f"closed: {stop} ns simulated in {time.time() - started:.0f} s, lock point drift "
                   f"{drift if isinstance(drift, ValueError) else f'{drift:.3f} ps'}")
            if isinstance(drift, ValueError) or drift < DRIFT_PS or stop >= limit:
                break
            stop += EXTEND_NS
    finally:
        run.close()
    values = {"closed_run_s": time.time() - started, "closed_run_ns": stop}
    values.update({name: value for name, value in results.items() if not isinstance(value, ValueError)})
    problems = [f"{name}: {value}" for name, value in results.items() if isinstance(value, ValueError)]
    if not isinstance(drift, ValueError) and drift >= DRIFT_PS:
        problems.append(f"drift_ps: the lock point still drifts {drift:.3f} ps after {stop} ns")
        values.pop("hold_pp_ps", None)
        values.pop("settle_ns", None)
    return values, problems


# ----------------------------------------------------------------------------
# The real-number model on the same phase step
# ----------------------------------------------------------------------------
def model_parameters(setup, lpf, trip):
    """The model's parameter file at this corner, from the model bench's block runs."""
    vmid = lpf["vmid"]
    osc = blocks.oscillator(setup, vmid, trip)
    gm = blocks.pump(setup, osc["common"], vmid)
    gate, (low, high) = blocks.together(lambda: blocks.window(setup, osc["common"], gm["gm"]),
                                        lambda: blocks.wincmp(setup, osc["common"]))
    values = blocks.parameter_values(setup, lpf, osc, gm, gate, trip, (low, high))
    path = setup["dir"] / "model.params"
    blocks.meas.write_parameters(path, values, blocks.COMMENTS)
    return path


def model_step(setup, parameters, step, displacement=0.0):
    """The model's phase error (rad, VCO ahead positive) once a period after a step of the reference.

    displacement (V) is added to C1 and C2 at the first shifted reference
    edge, so that the model starts from the state of the transistor run.
    """
    folder = setup["dir"]
    image, trajectory = folder / "scenarios.vvp", folder / "model_step.txt"
    report(f"model: iverilog and vvp, a {step:.4f} rad step with C1 and C2 {displacement * 1e3:+.2f} mV from lock")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-c", "model/sources.f", "model/scenarios.sv"],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog: {build.stderr.strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(image), f"+defaults={ROOT / 'model' / 'params_default.txt'}",
                          f"+params={parameters}", f"+step={step:.6f}", f"+step_dv={displacement:.6f}",
                          f"+stepfile={trajectory}"],
                         cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / "model_step.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)\b", run.stdout + run.stderr):
        raise RuntimeError(f"the model's step run failed (exit {run.returncode}); see {folder / 'model_step.log'}")
    return meas.read_trajectory(trajectory)[1]


def transistor_step(error):
    """The closed run's phase errors (s, VCO late positive) in the model's sign and unit."""
    return -2 * math.pi * HARMONIC * FREF * np.asarray(error)


def control_displacement(t, v_c1, instant, periods=meas.LAST):
    """C1 at the instant less the voltage that it settles at (V): a frequency step beside the phase.

    The settled value is C1's time average over the run's last periods.
    """
    t, v_c1 = np.asarray(t), np.asarray(v_c1)
    inside = t >= t[-1] - periods / FREF
    if inside.sum() < 3 or t[-1] - instant < 2 * periods / FREF or instant < t[0]:
        raise ValueError(f"a run from {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns has no settled C1 over its "
                         f"last {periods} periods after {instant * 1e9:.1f} ns")
    return float(np.interp(instant, t, v_c1)) - last_average(t, v_c1, periods)


def compared_from(samples, after=COMPARE_NS * 1e-9):
    """Index of the first sampling instant after the blocks' own start-up."""
    later = np.flatnonzero(np.asarray(samples) > after)
    if len(later) == 0:
        raise ValueError(f"no sampling instant after {after * 1e9:.1f} ns")
    return int(later[0])


def model_agreement(setup, parameters, table):
    """loop.model_err_pct: the model from the closed run's own state, against the transistors.

    The blocks start together at 0 s, and over the first periods vctrl runs
    against the held error while the tank's amplitude builds up
    (doc/notes/loop-start-transient.md), which the model does not hold; so
    both responses start at the first sampling instant after COMPARE_NS, from
    the phase and the C1 that the transistors have there, each measured from
    its own final value.
    """
    data = meas.read_table(table, ["xpll.outp", "xpll.outn", "xpll.clk_s", "xpll.xlpf.c1"])
    samples = meas.crossings(data["time"], data["xpll.clk_s"], setup["vdd"] / 2, "falling")
    falling = meas.crossings(data["time"], data["xpll.outp"] - data["xpll.outn"], 0.0, "falling")
    transistors = transistor_step(meas.phase_errors(samples, falling, 1 / (HARMONIC * FREF)))
    first = compared_from(samples)
    transistors = transistors[first:] - meas.last(transistors, meas.LAST, "periods").mean()
    step = -transistors[0]
    displacement = control_displacement(data["time"], data["xpll.xlpf.c1"], samples[first])
    report(f"model: from {samples[first] * 1e9:.2f} ns, {-step:+.4f} rad and C1 {displacement * 1e3:+.2f} mV "
           f"from where the transistors settle")
    model = model_step(setup, parameters, step, displacement)
    return meas.model_error_pct(transistors, meas.from_step(model, step), step), displacement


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
    try:
        start = preset(setup)
        start["open_vctrl"] = start["vctrl"]
        start["vctrl"], start["held"] = refine(setup, start)
        start["delay"] = start_delay(start, start["held"])
        report(f"probe: held phase {start['held'] * 1e12:.3f} ps against {start['offset'] * 1e12:.3f} ps "
               f"from the open-loop fit; the closed run starts {START_RAD} rad from it")
        # the model's block runs need only the filter and pkdet's trip: they
        # run beside the closed run, a second ngspice on the machine's cores
        with ThreadPoolExecutor(max_workers=1) as pool:
            parameters = pool.submit(model_parameters, setup, start["lpf"], start["trip"])
            figures, problems = closed_loop(setup, start)
    except (RuntimeError, ValueError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1

    # the model from the same start; without it the row stays unmeasured
    try:
        figures["model_err_pct"], figures["compare_dv_mv"] = model_agreement(
            setup, parameters.result(), setup["dir"] / "closed.txt")
        figures["compare_dv_mv"] *= 1e3
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
        problems.append(f"model_err_pct: {problem}")

    # A figure that can't be measured is left out, so that its row fails as
    # not measured; the reason goes to the log.
    for problem in problems:
        print(f"loop: not measured, {problem}", file=sys.stderr)
    record = {
        "band_code": start["band"],
        "start_error_mhz": start["start_error"] / 1e6,
        "vmid_v": start["vmid"],
        "tail_code": start["tail"],
        "amplitude_v": start["amplitude"],
        "vctrl_open_v": start["open_vctrl"],
        "vctrl_preset_v": start["vctrl"],
        "kvco_mhz_v": start["kvco"] / 1e6,
        "sampler_gain_v_rad": start["gain"],
        "lock_offset_ps": start["offset"] * 1e12,
        "probe_held_ps": start["held"] * 1e12,
    }
    for name, value in {**record, **figures, "wall_s": time.time() - started}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
