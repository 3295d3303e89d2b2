#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  closed loop on transistors, from preset codes
# ----------------------------------------------------------------------------
"""The whole PLL on transistors at one corner, locking from a phase error.

Run by signoff as the command bench 'loop' (it sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD). The logic is not
in this run: kit tie cells hold the codes, the enables and the helper's idle
inputs, and one kit flip-flop divides ref200 by two for clk100.

Presets stand in for what start-up would leave. Short open-loop runs (pump
off, vctrl held on its capacitors) find the band code whose window holds
6.4 GHz, the control voltage for 6.4 GHz, and the sampler's lock point. A short
closed run from the lock point refines the control voltage, and the closed run
then starts there with the phase displaced by START_RAD.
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

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Loop and bench settings
# ----------------------------------------------------------------------------
FREF       = 200e6
HARMONIC   = 32            # mode A
RATIO      = 64            # VCO cycles per cnt cycle
C1, C2     = 30e-12, 0.6e-12
BAND_START = {"tt": 22, "slow": 10, "fast": 35}   # codes tried first, from the osc bench
BAND_LSB   = 19e6          # bank step, for the next code to try
TAIL       = 9             # tail code: the calibration's at tt, about 0.18 V a side
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.45, 0.6, 0.75
VCTRL_WINDOW = (0.3, 0.9)  # control window
START_RAD  = 0.3           # phase displacement at the first sampling instant
PRE_NS     = 16            # each open-loop run
PROBE_NS   = 50            # the closed run that refines vctrl
PROBE_PERIODS = 4          # its last periods, averaged
RUN_NS     = 220           # the closed run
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


def deck(setup, band, vctrl, delay, stop_ns, closed, table):
    """One transient of the top level; closed=False holds the pump off."""
    band_bits = " ".join(bits(band, 6))
    tail_bits = " ".join(bits(TAIL, 5))
    pump = "hi" if closed else "lo"
    # signoff's header carries the wire loads where the configuration lists them
    wires = "" if "wires.spice" in Path(setup["header"]).read_text() else f".include {ROOT}/circuits/wires.spice\n"
    probes = "time v(xpll.outp) v(xpll.outn) v(xpll.clk_s) v(cnt) v(xpll.vctrl) v(xpll.xlpf.c1) " \
             "v(xpll.vsp) v(xpll.vsn) i(v1)"
    return f"""* pesspll loop, {setup['corner']}, band {band}, vctrl {vctrl:.4f}, {'closed' if closed else 'open'}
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
.save {probes.replace('time ', '')}
.tran 1p {stop_ns}n 0 {STEP_PS}p

.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {probes.replace('time ', '')}
.endc
.end
"""


def simulate(setup, decks):
    """Run decks ({name: text}) side by side in the run folder; a failed run raises."""
    folder = setup["dir"]
    started, running = time.time(), {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        stream = open(folder / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), stream)
    for name, (process, stream) in running.items():
        process.wait()
        stream.close()
    for name, (process, _) in running.items():
        log = folder / f"{name}.log"
        text = log.read_text(errors="replace")
        trouble = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|simulation\(s\) aborted.*$", text)
        if process.returncode != 0 or trouble:
            what = trouble.group(0).strip() if trouble else f"exit {process.returncode}"
            raise RuntimeError(f"ngspice {name}: {what}; see {log}")
    return time.time() - started


# ----------------------------------------------------------------------------
# Open-loop runs
# ----------------------------------------------------------------------------
def open_loop(setup, band, voltages):
    """For each control voltage, pump off: tank frequency, sampling instants, crossings, held voltages."""
    names = {vctrl: f"open_b{band}_v{int(round(vctrl * 1000))}" for vctrl in voltages}
    simulate(setup, {name: deck(setup, band, vctrl, REF_DELAY, PRE_NS, False, f"{name}.txt")
                     for vctrl, name in names.items()})
    runs = []
    for vctrl, name in names.items():
        data = meas.read_table(setup["dir"] / f"{name}.txt",
                               ["xpll.outp", "xpll.outn", "xpll.clk_s", "xpll.vsp", "xpll.vsn"])
        t = data["time"]
        tank = data["xpll.outp"] - data["xpll.outn"]
        falling = meas.crossings(t, tank, 0.0, "falling")
        settled = falling[falling > PRE_NS * 1e-9 / 3]
        if len(settled) < 20:
            raise RuntimeError(f"{name}: the oscillator did not run ({len(settled)} crossings)")
        frequency = (len(settled) - 1) / (settled[-1] - settled[0])

        samples = meas.crossings(t, data["xpll.clk_s"], setup["vdd"] / 2, "falling")
        samples = samples[(samples > PRE_NS * 1e-9 / 3) & (samples < t[-1] - 1.5e-9)]
        held = np.interp(samples + 1e-9, t, data["xpll.vsp"] - data["xpll.vsn"])
        runs.append({"vctrl": vctrl, "frequency": frequency, "falling": falling,
                     "samples": samples, "held": held})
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


def preset(setup):
    """Band code, control voltage and reference delay for the closed run."""
    target = HARMONIC * FREF

    # band: the code whose frequency at vmid is nearest the target
    band, step, seen = BAND_START.get(setup["corner"], 32), BAND_LSB, {}
    for _ in range(5):
        seen[band] = open_loop(setup, band, [VCTRL_MID])[0]
        error = seen[band]["frequency"] - target
        others = [code for code in seen if code != band]
        if others:
            other = min(others, key=lambda code: abs(code - band))
            step = abs((seen[other]["frequency"] - seen[band]["frequency"]) / (other - band)) or step
        # a higher code adds capacitance, so it lowers the frequency
        move = int(round(error / step))
        if move == 0 or band + move in seen or not 0 <= band + move <= 63:
            break
        band += move
    band = min(seen, key=lambda code: abs(seen[code]["frequency"] - target))

    # control voltage for the target, from three points about vmid; where the
    # window misses it, the next code towards it
    for _ in range(3):
        middle = seen[band] if band in seen else open_loop(setup, band, [VCTRL_MID])[0]
        low, high = open_loop(setup, band, [VCTRL_LOW, VCTRL_HIGH])
        runs = [low, middle, high]
        voltages = [run["vctrl"] for run in runs]
        frequencies = [run["frequency"] for run in runs]
        curve = np.polyfit(voltages, frequencies, 2)
        roots = [root.real for root in np.roots(curve - [0, 0, target])
                 if abs(root.imag) < 1e-9 and VCTRL_WINDOW[0] <= root.real <= VCTRL_WINDOW[1]]
        if roots:
            break
        band += 1 if min(frequencies) > target else -1
    else:
        raise RuntimeError(f"band {band}: no control voltage in {VCTRL_WINDOW} V gives "
                           f"{target / 1e9:.3f} GHz ({frequencies})")
    vctrl = min(roots, key=lambda root: abs(root - VCTRL_MID))
    slope = np.polyval(np.polyder(curve), vctrl)

    offset, gain = lock_point(runs)

    # Place the first closed-loop sampling instant START_RAD from the lock point
    # (the oscillator late), from the middle run's tank, whose start is the same.
    period = 1 / target
    first = middle["samples"][0]
    crossing = middle["falling"][np.argmin(abs(middle["falling"] - first))]
    crossing = middle["falling"][0] + (crossing - middle["falling"][0]) * middle["frequency"] / target
    delays = {}
    for name, displacement in (("delay", START_RAD), ("delay_lock", 0.0)):
        shift = (crossing - first) - (offset + displacement / (2 * math.pi) * period)
        delays[name] = REF_DELAY + shift - round(shift / period) * period
    return {"band": band, "vctrl": vctrl, "kvco": slope, "offset": offset, "gain": gain, **delays}


def refine(setup, start):
    """Control voltage that holds the target in closed loop.

    The open-loop runs see the sampler pull the tank by an amount that depends on
    the phase at which it samples, so they leave the preset about 1 MHz off. A
    short closed run from the lock point gives vctrl's time average over its last
    periods; the phase's drift over the same periods corrects what is left.
    """
    name = "probe"
    simulate(setup, {name: deck(setup, start["band"], start["vctrl"], start["delay_lock"], PROBE_NS, True,
                                f"{name}.txt")})
    data = meas.read_table(setup["dir"] / f"{name}.txt", ["xpll.outp", "xpll.outn", "xpll.clk_s", "xpll.vctrl"])
    t = data["time"]
    samples = meas.crossings(t, data["xpll.clk_s"], setup["vdd"] / 2, "falling")
    falling = meas.crossings(t, data["xpll.outp"] - data["xpll.outn"], 0.0, "falling")
    error = meas.phase_errors(samples, falling, 1 / (HARMONIC * FREF))
    return holding_voltage(t, data["xpll.vctrl"], samples, error, start["kvco"])


def holding_voltage(t, vctrl, samples, error, kvco, periods=PROBE_PERIODS):
    """vctrl's time average over the last periods, corrected by the phase's drift there."""
    begin = t[-1] - periods / FREF
    inside = t >= begin
    average = np.sum(np.diff(t[inside]) * (vctrl[inside][1:] + vctrl[inside][:-1]) / 2) / (t[inside][-1] - t[inside][0])
    recent = samples >= begin
    if recent.sum() < 3:
        raise RuntimeError(f"{recent.sum()} sampling instants in the probe's last {periods} periods")
    # a growing error is a slow oscillator: raise vctrl by the frequency it lacks
    drift = np.polyfit(samples[recent], error[recent], 1)[0]
    return average + drift * HARMONIC * FREF / kvco


# ----------------------------------------------------------------------------
# Closed run and figures
# ----------------------------------------------------------------------------
def closed_loop(setup, start):
    table = setup["dir"] / "closed.txt"
    seconds = simulate(setup, {"closed": deck(setup, start["band"], start["vctrl"], start["delay"],
                                              RUN_NS, True, table.name)})
    data = meas.read_table(table, ["xpll.outp", "xpll.outn", "xpll.clk_s", "cnt", "xpll.vctrl",
                                   "xpll.xlpf.c1", "i(v1)"])
    results = meas.loop_figures(data["time"], data["xpll.outp"] - data["xpll.outn"], data["xpll.clk_s"],
                                data["cnt"], data["xpll.vctrl"], data["xpll.xlpf.c1"], data["i(v1)"],
                                fref=FREF, harmonic=HARMONIC, ratio=RATIO, vdd=setup["vdd"], c1=C1, c2=C2,
                                kvco_sign=1 if start["kvco"] > 0 else -1, edge="falling",
                                band=BAND_PS * 1e-12)
    values = {"closed_run_s": seconds}
    values.update({name: value for name, value in results.items() if not isinstance(value, ValueError)})
    problems = [f"{name}: {value}" for name, value in results.items() if isinstance(value, ValueError)]
    return values, problems


def main():
    started = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    setup = {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "stdcells": Path(os.environ["PDK_ROOT"]) / STDCELLS,
        "dir": folder,
    }
    folder.mkdir(parents=True, exist_ok=True)
    try:
        start = preset(setup)
        start["open_vctrl"], start["vctrl"] = start["vctrl"], refine(setup, start)
        figures, problems = closed_loop(setup, start)
    except (RuntimeError, ValueError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1

    # A figure that can't be measured is left out, so that its row fails as
    # not measured; the reason goes to the log.
    for problem in problems:
        print(f"loop: not measured, {problem}", file=sys.stderr)
    record = {
        "band_code": start["band"],
        "tail_code": TAIL,
        "vctrl_open_v": start["open_vctrl"],
        "vctrl_preset_v": start["vctrl"],
        "kvco_mhz_v": start["kvco"] / 1e6,
        "sampler_gain_v_rad": start["gain"],
        "lock_offset_ps": start["offset"] * 1e12,
    }
    for name, value in {**record, **figures, "wall_s": time.time() - started}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
