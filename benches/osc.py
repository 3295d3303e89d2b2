#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py  oscillator bench: bank, Kvco, amplitude and stress
# ----------------------------------------------------------------------------
"""The oscillator with its real loads at one corner.

Run by signoff as the command bench 'osc' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP). Every run is a short
transient from .ic of bias, coil, vco, the sampler with its dummy and the
pump and wincmp inputs on its hold nodes, pkdet, the loop filter (holding
vctrl, pump off), divq and qbuf. Kit tie cells hold the codes, each bit
through 1 ohm to one and 1 Tohm to the other, so that a code changes by
alter between runs of one ngspice session; pkdet is clocked through 50 ohm
as the logic's clock would. One ngspice runs at a time.

The calibration is emulated as the logic does it: tail codes from the
start-up code upwards at the first band code of the search, each read by
pkdet's comparator, until one trips. Every band code then runs at both ends
of the control window on that tail code.

At a crossing of the specification's ranges (SIGNOFF_VDD and SIGNOFF_TEMP
off the corner's own, as the rows with `at` set them) only the calibration,
the bank and the stress runs are made: those rows read fmin, fmax, the
overlap and the stress alone (doc/notes/osc-bench-cost.md).
"""
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscmeas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
WINDOW      = (0.3, 0.9)     # control window, V
KVCO_POINTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
CAL_BAND    = 32             # first code of the band search
TAIL_TOP    = 31             # the DAC's top code
TEMPERATURES = (-40, 105)
LIMITS      = ROOT / "signoff" / "pesspll.limits.toml"   # the corners' own supply and temperature
STEP_PS     = 3              # about 50 steps a cycle
STRESS_STEP_PS = 2           # the stress runs' largest step
# The .ic holds outp and outn split by twice the kick, so each coil half
# carries kick / 4.02 ohm at the start and rings the tank to about 11 times
# the kick a side. Bank, Kvco and drift runs start at a kick of KICK_PER_V
# times the calibrated amplitude, at the tank's own swing, and their
# frequency has settled within 0.2 ns (doc/notes/osc-bench-cost.md).
KICK_PER_V  = 0.09
BANK_AFTER_NS = 0.2          # bank runs: start, then 2.3 to 2.7 cycles measured on
BANK_NS     = 0.6            # both kinds of zero crossing (doc/notes/osc-bench-cost.md)
DRIFT_AFTER_NS = 2.0         # drift runs: the amplitude at each temperature end
DRIFT_NS    = 4.0            # departs from the corner's, and settles by 2 ns
KVCO_AFTER_NS = 0.4          # Kvco runs: 10 cycles, for 0.1 V segments
KVCO_NS     = 2.0
CAL_NS      = 8.2            # calibration runs: amplitude settles, pkdet decides
CAL_KICK    = 0.12           # their start, V a side: below the trip, as the last code left it
CLOCK_NS    = 6.0            # pkdet's deciding edge
DECIDE_NS   = 2.0            # its comparator's decision, read this long after the edge
START_NS    = 20.0           # start-up from a small kick
STRESS_NS   = 4.0            # stress runs: the start's ring has died by 3 ns, and the
STRESS_AFTER_NS = 3.0        # peak from 3 to 6 ns lay within 3 to 4 ns in every trial
SPLIT_NS    = 4.0            # split runs: frequency from 2 ns (the 3 to 6 ns of a 6 ns
SPLIT_AFTER_NS = 2.0         # run read 0.02 MHz less split)
PAIR        = "@n.xvco.xm1.nsg13_lv_nmos[ids]"


def log(text):
    print(f"osc: {text}", file=sys.stderr, flush=True)


def logic_parameter(name):
    """A parameter of the logic's sequencer, which sets the tail codes it applies."""
    text = (ROOT / "rtl" / "pesspll_sequencer.sv").read_text()
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not found:
        raise RuntimeError(f"no parameter {name} in rtl/pesspll_sequencer.sv")
    return int(found.group(1))


TAIL_START = logic_parameter("TAIL_START")   # start-up code; the count begins here
TAIL_MAX   = logic_parameter("TAIL_MAX")     # the count stops here, failed


# ----------------------------------------------------------------------------
# Oscillator devices and the nets to save
# ----------------------------------------------------------------------------
PORTS = ["outp", "outn", "vctrl", "band0", "band1", "band2", "band3", "band4", "band5",
         "tail0", "tail1", "tail2", "tail3", "tail4", "en", "ib", "vdd", "vss"]


def devices():
    """sg13_lv devices of vco.spice: name -> (d, g, s, b) nets as seen from the top."""
    text = (ROOT / "circuits" / "vco.spice").read_text()
    body = text[text.index(".subckt vco"):text.index(".ends vco")]
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("XM") and fields[5].startswith("sg13_lv_"):
            found[fields[0].lower()] = [net.lower() for net in fields[1:5]]
    if not found:
        raise RuntimeError("no sg13_lv device found in vco.spice")
    return found


def top_net(net, band, tail):
    """The deck's name for a net of the vco instance."""
    bits = {f"band{bit}": "hi" if band >> bit & 1 else "lo" for bit in range(6)}
    bits.update({f"tail{bit}": "hi" if tail >> bit & 1 else "lo" for bit in range(5)})
    fixed = {"outp": "outp", "outn": "outn", "vctrl": "vctrl", "en": "hi", "ib": "ib_vco",
             "vdd": "vdd", "vss": "0"}
    if net in bits:
        return bits[net]
    if net in fixed:
        return fixed[net]
    return f"xvco.{net}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def ties(case):
    """1 ohm to the tie cell a code bit takes, 1 Tohm to the other: {resistor: ohms}."""
    values = {}
    for prefix, code, count in (("band", case["band"], 6), ("tail", case["tail"], 5)):
        for bit in range(count):
            high = code >> bit & 1
            values[f"r{prefix}{bit}h"] = 1 if high else 1e12
            values[f"r{prefix}{bit}l"] = 1e12 if high else 1
    return values


def saved(setup, case):
    nets = ["outp", "outn", "vctrl", "cmp", "xvco.tl"]
    if case.get("save_all"):
        nets += sorted({top_net(net, case["band"], case["tail"]) for nets_ in setup["devices"].values()
                        for net in nets_} - {"0", "hi", "lo", "vdd"})
        nets = list(dict.fromkeys(nets))
    return " ".join(f"v({net})" for net in nets) + f" {PAIR}"


def deck(setup, case, runs=None, step_ps=STEP_PS):
    """One deck. case: band, tail, vctrl, stop_ns, and optionally temp,
    kick (V a side at the start), phase ('hold' or 'track'), save_all.

    runs, when given, lists cases that differ from case only in band, tail,
    vctrl, kick and stop_ns: the deck runs each in turn in one session, the
    codes changed by alter and the start by alterparam and reset, and writes
    table0.txt, table1.txt and so on."""
    track = case.get("phase", "hold") == "track"
    clk_s, clk_sb = ("hi", "lo") if track else ("lo", "hi")
    temp = f".temp {case['temp']}\n" if "temp" in case else ""
    wires = "" if "wires.spice" in Path(setup["header"]).read_text() else \
        f".include {ROOT}/circuits/wires.spice\n"
    save = saved(setup, case)
    code_lines = "\n".join(f"{name.capitalize():8} {name[1:-1]} {'hi' if name.endswith('h') else 'lo'} {value:g}"
                            for name, value in ties(case).items())
    control = []
    # the first run starts from the deck's own parameters
    before = {"vctrl": case["vctrl"], "kick": case.get("kick", 0.15)}
    for index, run in enumerate(runs if runs is not None else [case]):
        start = {"vctrl": run["vctrl"], "kick": run.get("kick", 0.15)}
        if start != before:
            control += [f"alterparam vc={start['vctrl']:.5f}", f"alterparam kick={start['kick']:.5f}", "reset"]
            before = start
        if runs is not None:
            control += [f"alter {name} = {value:g}" for name, value in ties(run).items()]
        control += [f"tran 1p {run['stop_ns']}n 0 {step_ps:.3g}p",
                    f"wrdata {'table.txt' if runs is None else f'table{index}.txt'} {save}"]
    control = "\n".join(control)
    return f"""* pesspll osc bench, {setup['corner']}, band {case['band']}, tail {case['tail']}, vctrl {case['vctrl']:.3f}
.include {setup['header']}
.include {setup['netlist']}
{wires}.include {setup['stdcells']}
{temp}
V1      vdd  0    {{vdd}}

* logic stand-ins: tie cells, and clk100 through 50 ohm with 30 ps edges
Xhi     hi   vdd 0 sg13g2_tiehi
Xlo     lo   vdd 0 sg13g2_tielo
Vclk    clks 0    pulse(0 {{vdd}} {CLOCK_NS:.3f}n 30p 30p 4.97n 10n)
Rclk    clks clk  50
{code_lines}

* oscillator and its loads
Xbias   hi vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
Xcoil   outp outn vdd coil
Xvco    outp outn vctrl band0 band1 band2 band3 band4 band5 tail0 tail1 tail2 tail3 tail4 hi ib_vco vdd 0 vco
Xsamp   outp outn {clk_s} {clk_sb} lo vsp vsn vdd 0 sampler
Xpump   vsp vsn lo lo lo lo ib_pump vctrl vdd 0 pump
Xwin    vsp vsn lo settled vdd 0 wincmp
Xlpf    vctrl lo vmid vdd 0 lpf
Xpkdet  outp outn clk lvl cmp vdd 0 pkdet
Xdivq   outp outn ip in qp qn hi ib_divq vdd 0 divq
Xqbuf   ip in qp qn oip oin oqp oqn hi ib_qbuf vdd 0 qbuf

* control voltage held on the filter; the tank and the divider ring start split
.param vc={case['vctrl']:.5f} kick={case.get('kick', 0.15):.5f}
.ic v(vctrl)={{vc}} v(xlpf.c1)={{vc}}
.ic v(outp)={{vdd+kick}} v(outn)={{vdd-kick}} v(ip)={{vdd-0.1}} v(in)={{vdd-0.4}}
* 1 Tohm from every node to ground (rshunt): with the pump, the preset and
* the sampler's switches off, vctrl, C1 and the hold nodes have no DC path,
* and at ss, 1.26 V, -40 C ngspice finds no operating point without it (1 pA
* at 1 V: 0.25 uV on a 20 fF hold cap over a reference period)
.option method=trap rshunt=1e12
.save {save}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def simulate(setup, name, case, runs=None):
    """Run one case, or a session of runs, in its own folder; their tables'
    columns (a list for a session). A failed run raises.

    A run that stops on a time step too small is run once more with a finer
    largest step; a second failure raises. The stress runs start on a finer
    step, because at the top tail codes 3 ps stalled at tt, slow and fast."""
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    first = STRESS_STEP_PS if "stress" in name else STEP_PS
    simulated = sum(run["stop_ns"] for run in (runs if runs is not None else [case]))
    begun = time.time()
    for step in (first, first * 2 / 3):
        (folder / "deck.sp").write_text(deck(setup, case, runs, step))
        with open(folder / "deck.log", "w") as stream:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = (folder / "deck.log").read_text(errors="replace")
        trouble = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|simulation\(s\) aborted.*$", text)
        if not trouble or "timestep too small" not in trouble.group(0).lower():
            break
        log(f"{name}: {trouble.group(0).strip()[:60]}; again with a {step * 2 / 3:.3g} ps largest step")
    if process.returncode != 0 or trouble:
        what = trouble.group(0).strip() if trouble else f"exit {process.returncode}"
        raise RuntimeError(f"ngspice {name}: {what}; see {folder / 'deck.log'}")
    log(f"{name}: {simulated:.3g} ns simulated in {time.time() - begun:.0f} s")
    tables = [folder / "table.txt"] if runs is None else [folder / f"table{index}.txt" for index in range(len(runs))]
    results = []
    for table, run in zip(tables, runs if runs is not None else [case]):
        header = table.read_text().split("\n", 1)[0].split() if table.is_file() else []
        columns = meas.read_table(table, [name_ for name_ in header if name_ != "time"])
        # a session's run that stopped short would leave the last whole run's table
        if columns["time"][-1] < 0.999 * run["stop_ns"] * 1e-9:
            raise RuntimeError(f"ngspice {name}: {table.name} ends at {columns['time'][-1] * 1e9:.3g} ns")
        table.unlink()
        results.append(columns)
    return results if runs is not None else results[0]


def run_all(setup, cases):
    """{name: case}, one after another; {name: columns}."""
    return {name: simulate(setup, name, case) for name, case in cases.items()}


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
def tank(columns, after_ns, both=False):
    """Frequency and amplitude after after_ns; both: the frequency from rising
    and falling crossings (the bank's short runs)."""
    t = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    after = after_ns * 1e-9
    return {"frequency": (meas.frequency_both if both else meas.frequency)(t, differential, after),
            "amplitude": meas.amplitude(t, columns["v(outp)"], columns["v(outn)"], after)}


def decision(columns, setup):
    """pkdet's comparator output after its deciding edge: True when above lvl."""
    t = columns["time"]
    level = np.interp((CLOCK_NS + DECIDE_NS) * 1e-9, t, columns["v(cmp)"])
    if 0.2 * setup["vdd"] < level < 0.8 * setup["vdd"]:
        raise RuntimeError(f"pkdet's output undecided ({level:.3f} V)")
    return level > setup["vdd"] / 2


def peak_stress(columns, setup, band, tail, after_ns):
    """Largest voltage across a terminal pair of any vco device after after_ns."""
    t = columns["time"]
    inside = t > after_ns * 1e-9
    voltages = {"0": 0.0, "vdd": setup["vdd"], "hi": setup["vdd"], "lo": 0.0}
    for key, values in columns.items():
        if key.startswith("v("):
            voltages[key[2:-1]] = values[inside]
    nets = {name: [top_net(net, band, tail) for net in terminals]
            for name, terminals in setup["devices"].items()}
    return meas.stress(nets, voltages)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def calibrate(setup, band, vctrl, temp=None, label="cal"):
    """Count the tail code up from TAIL_START, one code a run, until pkdet trips."""
    results, trips = {}, {}
    code = TAIL_START
    while code <= TAIL_MAX:
        case = {"band": band, "tail": code, "vctrl": vctrl, "stop_ns": CAL_NS, "save_all": True,
                "kick": CAL_KICK, **({"temp": temp} if temp is not None else {})}
        columns = simulate(setup, f"{label}_t{code}", case)
        results[code] = columns
        trips[code] = decision(columns, setup)
        amplitude = meas.amplitude(columns["time"], columns["v(outp)"], columns["v(outn)"], 4e-9)
        log(f"{label}: tail code {code}, trip {int(trips[code])}, amplitude {amplitude * 1e3:.0f} mV")
        if trips[code]:
            break
        code += 1
    return meas.calibrated_code(trips, TAIL_START), results


def calibrate_near(setup, band, vctrl, temp, label, guess, known=None):
    """The same calibration's result, found from a guess: the comparator's
    decision rises with the code, so the count runs down from a tripping
    guess or up from one that does not trip, and the lowest tripping code
    from TAIL_START is the boundary it meets. known: decisions already read
    on the same deck (the corner's own count at its own temperature)."""
    trips = {}

    def trial(code):
        case = {"band": band, "tail": code, "vctrl": vctrl, "stop_ns": CAL_NS, "kick": CAL_KICK, "temp": temp}
        trips[code] = decision(simulate(setup, f"{label}_t{code}", case), setup)
        log(f"{label}: tail code {code}, trip {int(trips[code])}")
        return trips[code]

    return meas.boundary_code(trial, min(max(guess, TAIL_START), TAIL_MAX), TAIL_START, TAIL_MAX, known)


def kick(amplitude):
    """The .ic's split that starts the tank at amplitude a side (KICK_PER_V)."""
    return KICK_PER_V * amplitude


def bank(setup, tail, amplitude):
    """Every band code at both ends of the window: one session, the codes
    changed between runs by alter and the window's end by a new start."""
    runs = [{"band": band, "tail": tail, "vctrl": vctrl, "kick": kick(amplitude), "stop_ns": BANK_NS}
            for vctrl in WINDOW for band in range(64)]
    log(f"bank at vctrl {WINDOW[0]} and {WINDOW[1]} V: 64 codes each, {BANK_NS} ns a run")
    tables = simulate(setup, "bank", runs[0], runs)
    frequencies = np.array([tank(columns, BANK_AFTER_NS, both=True)["frequency"] for columns in tables])
    return frequencies[:64], frequencies[64:]


def stress_session(setup, name, probes):
    """{label: case} run in one session from the stress runs' start, ordered by
    vctrl so that the start changes least; {label: peak stress, device, pair}."""
    labels = sorted(probes, key=lambda label: (probes[label]["vctrl"], label))
    runs = [{**probes[label], "stop_ns": STRESS_NS, "save_all": True, "kick": 0.25} for label in labels]
    tables = simulate(setup, name, runs[0], runs)
    return {label: peak_stress(columns, setup, run["band"], run["tail"], STRESS_AFTER_NS)
            for label, run, columns in zip(labels, runs, tables)}


def crossing(setup):
    """True when the run's supply or temperature is off its corner's own."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if setup["corner"] not in corners:
        raise RuntimeError(f"corner {setup['corner']} is not among the limits' corners")
    own = corners[setup["corner"]]
    return abs(own["vdd"] - setup["vdd"]) > 1e-9 or abs(own["temp"] - setup["temp"]) > 1e-9


def window_and_temperature(setup, tail, calibrated, steps, trips, figures):
    """Kvco, drift, split and each temperature end on the other end's code,
    at the corner's own supply and temperature: figures added to figures."""
    vmid = setup["vdd"] / 2

    # Kvco along the window at the calibration band, one session
    log("Kvco along the window")
    runs = [{"band": CAL_BAND, "tail": tail, "vctrl": v, "kick": kick(calibrated["amplitude"]),
             "stop_ns": KVCO_NS} for v in KVCO_POINTS]
    tables = simulate(setup, "kvco", runs[0], runs)
    frequencies = [tank(columns, KVCO_AFTER_NS)["frequency"] for columns in tables]
    # drift of the calibration band at vmid from one temperature end to the other
    log("drift between the temperature ends")
    drifts = {temp: tank(simulate(setup, f"drift_{temp}", {"band": CAL_BAND, "tail": tail, "vctrl": vmid,
                                                            "temp": temp, "kick": kick(calibrated["amplitude"]),
                                                            "stop_ns": DRIFT_NS}), DRIFT_AFTER_NS)["frequency"]
              for temp in TEMPERATURES}
    # the sampler's track-to-hold split: the main pair tracking, then holding
    log("the sampler's split")
    runs = run_all(setup, {f"split_{phase}": {"band": CAL_BAND, "tail": tail, "vctrl": vmid, "phase": phase,
                                              "stop_ns": SPLIT_NS} for phase in ("track", "hold")})
    middles, kvco = meas.slopes(KVCO_POINTS, frequencies)
    for middle, value in zip(middles, kvco):
        figures[f"kvco_{int(round(middle * 100)):03d}_mhz_v"] = value / 1e6
    drift = abs(drifts[105] - drifts[-40])
    need = 1.25 * (steps.max() / 2 + drift)
    # reach: the part of the window about vmid that the lock needs, in
    # volts; Kvco is judged on the segments whose middles lie inside it
    mean_kvco = float(np.mean(kvco))
    reach_v = need / mean_kvco
    inside = np.abs(middles - vmid) <= reach_v
    if inside.sum() < 2:
        raise RuntimeError(f"fewer than two Kvco segments within vmid +- {reach_v:.3f} V")
    figures.update(kvco_mhz_v=mean_kvco / 1e6, drift_mhz=drift / 1e6, reach_need_mhz=need / 1e6,
                   reach_v=reach_v, kvco_spread_pct=meas.spread_percent(kvco[inside]),
                   kvco_spread_window_pct=meas.spread_percent(kvco))
    split = (tank(runs["split_track"], SPLIT_AFTER_NS)["frequency"]
             - tank(runs["split_hold"], SPLIT_AFTER_NS)["frequency"])
    figures["split_mhz"] = split / 1e6

    # review-tail-temperature: each temperature end on the other end's code.
    # At the corner's own temperature the calibration above has read the
    # same decks. A hotter end needs no more current than the corner (tt:
    # code 8 at 27 and 105 C), so its search starts from the corner's
    # code; a colder end needs more (tt: 16 at -40 C), and its search
    # starts half way from the corner's code to the logic's top.
    log("tail codes calibrated at each temperature end")
    codes = {}
    for temp in TEMPERATURES:
        if abs(temp - setup["temp"]) < 1e-9:
            guess, known = tail, trips
        elif temp > setup["temp"]:
            guess, known = tail, None
        else:
            guess, known = (tail + TAIL_MAX + 1) // 2, None
        codes[temp] = calibrate_near(setup, CAL_BAND, vmid, temp, f"cal{temp}", guess, known)
    other = {-40: 105, 105: -40}
    cross = {}
    for temp in TEMPERATURES:
        code = codes[other[temp]]
        cross[f"cross_stress_{temp}"] = {"band": figures["band_6400"], "tail": code, "vctrl": WINDOW[1],
                                         "temp": temp, "stop_ns": STRESS_NS, "save_all": True, "kick": 0.25}
        cross[f"cross_start_{temp}"] = {"band": figures["band_6400"], "tail": code, "vctrl": WINDOW[0],
                                        "temp": temp, "stop_ns": START_NS, "kick": 0.01}
    runs = run_all(setup, cross)
    figures["tail_code_cold"], figures["tail_code_hot"] = codes[-40], codes[105]
    stresses, starts = [], []
    for temp in TEMPERATURES:
        stresses.append(peak_stress(runs[f"cross_stress_{temp}"], setup, figures["band_6400"],
                                    codes[other[temp]], STRESS_AFTER_NS)[0])
        columns = runs[f"cross_start_{temp}"]
        starts.append(meas.amplitude(columns["time"], columns["v(outp)"], columns["v(outn)"],
                                     (START_NS - 3.0) * 1e-9))
        log(f"{temp} C on the code calibrated at {other[temp]} C ({codes[other[temp]]}): "
            f"stress {stresses[-1]:.3f} V, amplitude after start-up {starts[-1] * 1e3:.0f} mV")
    figures["stress_cross_v"] = max(stresses)
    figures["start_cross_v"] = min(starts)


def main():
    started = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    setup = {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "stdcells": Path(os.environ["PDK_ROOT"]) / STDCELLS,
        "dir": folder,
        "devices": devices(),
    }
    vmid = setup["vdd"] / 2
    figures = {}
    try:
        # a crossing's rows read the bank and the stress only
        at_crossing = crossing(setup)
        if at_crossing:
            log(f"{setup['corner']} at {setup['vdd']:g} V and {setup['temp']:g} C, a crossing: "
                "calibration, bank and stress only")

        # calibration at the corner, with the stress of every code it applies
        log("calibration")
        tail, runs = calibrate(setup, CAL_BAND, vmid)
        trips = {code: decision(columns, setup) for code, columns in runs.items()}
        worst = max((peak_stress(runs[code], setup, CAL_BAND, code, 3.0) + (code,) for code in runs),
                    key=lambda item: item[0])
        calibrated = tank(runs[tail], 3.0)
        figures.update(tail_code=tail, amplitude_v=calibrated["amplitude"])

        # conduction angle of one pair device at the calibrated code
        columns = runs[tail]
        figures["conduction_deg"] = meas.conduction_angle(columns["time"], columns[PAIR],
                                                          1 / calibrated["frequency"], 3e-9)

        # every band code at both ends of the control window
        log("bank: 64 codes at both ends of the window")
        low, high = bank(setup, tail, calibrated["amplitude"])
        overlap, pair = meas.overlap(low, high)
        steps = np.abs(np.diff((low + high) / 2))
        figures.update(fmin_ghz=min(low.min(), high.min()) / 1e9, fmax_ghz=max(low.max(), high.max()) / 1e9,
                       overlap_min_mhz=overlap / 1e6, overlap_pair=pair[0],
                       lsb_max_mhz=steps.max() / 1e6, lsb_min_mhz=steps.min() / 1e6,
                       carry_step_mhz=steps[31] / 1e6)
        # the codes whose window centres lie nearest the two modes' frequencies
        centres = (low + high) / 2
        figures["band_6400"] = int(np.argmin(np.abs(centres - 6.4e9)))
        figures["band_6200"] = int(np.argmin(np.abs(centres - 6.2e9)))

        # The logic applies the calibrated code over the whole bank during the
        # search, and TAIL_MAX where a calibration fails: at band 32, or at the
        # found code when the re-check fails.
        log("stress over the bank and at the logic's top tail code")
        probes = {"b0_cal": {"band": 0, "tail": tail, "vctrl": WINDOW[1]},
                  "b63_cal": {"band": 63, "tail": tail, "vctrl": WINDOW[0]},
                  f"b{CAL_BAND}_max": {"band": CAL_BAND, "tail": TAIL_MAX, "vctrl": WINDOW[1]}}
        for mode in sorted({figures["band_6400"], figures["band_6200"]} - {CAL_BAND}):
            probes[f"b{mode}_max"] = {"band": mode, "tail": TAIL_MAX, "vctrl": WINDOW[1]}
        for label, (value, where) in stress_session(setup, "stress", probes).items():
            if value > worst[0]:
                worst = (value, where, probes[label]["tail"])
        figures["stress_v"] = worst[0]
        log(f"stress {worst[0]:.3f} V on {worst[1][0]} {worst[1][1]}-{worst[1][2]} at tail code {worst[2]}")
        if not at_crossing:
            window_and_temperature(setup, tail, calibrated, steps, trips, figures)
    except (RuntimeError, ValueError) as problem:
        log(str(problem))
        return 1

    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
