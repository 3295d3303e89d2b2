#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py  oscillator bench: bank, Kvco, amplitude and stress
# ----------------------------------------------------------------------------
"""The oscillator with its real loads at one corner.

Run by signoff as the command bench 'osc' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP). Every run is a short
transient from .ic of bias, coil, vco, the sampler with its dummy and the
pump and wincmp inputs on its hold nodes, pkdet, the loop filter (holding
vctrl, pump off), divq and qbuf. Kit tie cells hold the codes; pkdet is
clocked through 50 ohm as the logic's clock would.

The calibration is emulated as the logic does it: tail codes from the
start-up code upwards at the first band code of the search, each read by
pkdet's comparator, until one trips. Every band code then runs at both ends
of the control window on that tail code.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
STRESS_KIT  = 1.6            # the kit's stated limit, V, for tail_max_safe
TEMPERATURES = (-40, 105)
PROCESSES   = int(os.environ.get("OSC_PROCESSES", 3))   # ngspice runs side by side
STEP_PS     = 3              # about 50 steps a cycle
STRESS_STEP_PS = 2           # the stress runs' largest step
SETTLE_NS   = 1.2            # bank and Kvco runs: start-up, then measure
MEASURE_NS  = 1.6
CAL_NS      = 8.2            # calibration runs: amplitude settles, pkdet decides
CAL_KICK    = 0.12           # their start, V a side: below the trip, as the last code left it
BANK_KICK   = 0.17           # bank and Kvco runs' start, near the calibrated amplitude
CLOCK_NS    = 6.0            # pkdet's deciding edge
DECIDE_NS   = 2.0            # its comparator's decision, read this long after the edge
START_NS    = 20.0           # start-up from a small kick
SPLIT_NS    = 6.0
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
def deck(setup, case):
    """One transient. case: band, tail, vctrl, stop_ns, and optionally temp,
    kick (V a side at the start), phase ('hold' or 'track'), save_all."""
    band, tail = case["band"], case["tail"]
    band_bits = " ".join("hi" if band >> bit & 1 else "lo" for bit in range(6))
    tail_bits = " ".join("hi" if tail >> bit & 1 else "lo" for bit in range(5))
    track = case.get("phase", "hold") == "track"
    clk_s, clk_sb = ("hi", "lo") if track else ("lo", "hi")
    kick = case.get("kick", 0.15)
    temp = f".temp {case['temp']}\n" if "temp" in case else ""
    wires = "" if "wires.spice" in Path(setup["header"]).read_text() else \
        f".include {ROOT}/circuits/wires.spice\n"
    nets = ["outp", "outn", "vctrl", "cmp", "xvco.tl"]
    if case.get("save_all"):
        nets += sorted({top_net(net, band, tail) for nets_ in setup["devices"].values() for net in nets_}
                       - {"0", "hi", "lo", "vdd"})
        nets = list(dict.fromkeys(nets))
    save = " ".join(f"v({net})" for net in nets)
    stop = case["stop_ns"]
    return f"""* pesspll osc bench, {setup['corner']}, band {band}, tail {tail}, vctrl {case['vctrl']:.3f}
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

* oscillator and its loads
Xbias   hi vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
Xcoil   outp outn vdd coil
Xvco    outp outn vctrl {band_bits} {tail_bits} hi ib_vco vdd 0 vco
Xsamp   outp outn {clk_s} {clk_sb} lo vsp vsn vdd 0 sampler
Xpump   vsp vsn lo lo lo lo ib_pump vctrl vdd 0 pump
Xwin    vsp vsn lo settled vdd 0 wincmp
Xlpf    vctrl lo vmid vdd 0 lpf
Xpkdet  outp outn clk lvl cmp vdd 0 pkdet
Xdivq   outp outn ip in qp qn hi ib_divq vdd 0 divq
Xqbuf   ip in qp qn oip oin oqp oqn hi ib_qbuf vdd 0 qbuf

* control voltage held on the filter; the tank and the divider ring start split
.ic v(vctrl)={case['vctrl']:.4f} v(xlpf.c1)={case['vctrl']:.4f}
.ic v(outp)={{vdd+{kick}}} v(outn)={{vdd-{kick}}} v(ip)={{vdd-0.1}} v(in)={{vdd-0.4}}
* 1 Tohm from every node to ground (rshunt): with the pump, the preset and
* the sampler's switches off, vctrl, C1 and the hold nodes have no DC path,
* and at ss, 1.26 V, -40 C ngspice finds no operating point without it (1 pA
* at 1 V: 0.25 uV on a 20 fF hold cap over a reference period)
.option method=trap rshunt=1e12
.save {save} {PAIR}
.tran 1p {stop}n 0 {STEP_PS}p

.control
set wr_singlescale
set wr_vecnames
run
wrdata table.txt {save} {PAIR}
.endc
.end
"""


def simulate(setup, name, case):
    """Run one case in its own folder; return its table's columns. A failed run raises.

    A run that stops on a time step too small is run once more with a finer
    largest step; a second failure raises. The stress runs start on a finer
    step, because at the top tail codes 3 ps stalled at tt, slow and fast."""
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    first = STRESS_STEP_PS if "stress" in name else STEP_PS
    for step in (first, first * 2 / 3):
        (folder / "deck.sp").write_text(deck(setup, case).replace(f" {STEP_PS}p\n", f" {step:.3g}p\n"))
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
    table = folder / "table.txt"
    header = table.read_text().split("\n", 1)[0].split() if table.is_file() else []
    columns = meas.read_table(table, [name_ for name_ in header if name_ != "time"])
    (folder / "table.txt").unlink()
    return columns


def run_all(setup, cases):
    """{name: case} side by side, PROCESSES at a time; {name: columns}."""
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = {name: pool.submit(simulate, setup, name, case) for name, case in cases.items()}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
def tank(columns, after_ns):
    t = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    after = after_ns * 1e-9
    return {"frequency": meas.frequency(t, differential, after),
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
    """Count the tail code up from TAIL_START, PROCESSES codes at a time, until pkdet trips."""
    results, trips = {}, {}
    code = TAIL_START
    while code <= TAIL_MAX:
        batch = range(code, min(code + PROCESSES, TAIL_MAX + 1))
        cases = {f"{label}_t{tail}": {"band": band, "tail": tail, "vctrl": vctrl, "stop_ns": CAL_NS,
                                      "save_all": True, "kick": CAL_KICK, **({"temp": temp} if temp is not None else {})}
                 for tail in batch}
        for name, columns in run_all(setup, cases).items():
            tail = int(name.rsplit("_t", 1)[1])
            results[tail] = columns
            trips[tail] = decision(columns, setup)
        amplitudes = [f"{meas.amplitude(results[c]['time'], results[c]['v(outp)'], results[c]['v(outn)'], 4e-9) * 1e3:.0f}"
                      for c in batch]
        log(f"{label}: tail codes {batch.start}-{batch.stop - 1}, trips {[int(trips[c]) for c in batch]}, "
            f"amplitude {amplitudes} mV")
        if any(trips[c] for c in batch):
            break
        code = batch.stop
    return meas.calibrated_code(trips, TAIL_START), results


def calibrate_search(setup, band, vctrl, temp, label):
    """The same calibration's result by search, PROCESSES codes a round; the
    comparator's decision rises with the code, so the lowest tripping code is
    found in three rounds."""
    low, high = TAIL_START - 1, TAIL_MAX + 1     # low never trips, high always
    while high - low > 1:
        span = high - low
        batch = sorted({low + max(1, round(span * part / (PROCESSES + 1))) for part in range(1, PROCESSES + 1)}
                       - {high})
        cases = {f"{label}_t{tail}": {"band": band, "tail": tail, "vctrl": vctrl, "stop_ns": CAL_NS,
                                      "kick": CAL_KICK, "temp": temp} for tail in batch}
        trips = {int(name.rsplit("_t", 1)[1]): decision(columns, setup)
                 for name, columns in run_all(setup, cases).items()}
        log(f"{label}: tail codes {batch}, trips {[int(trips[c]) for c in batch]}")
        above = [code for code in batch if trips[code]]
        below = [code for code in batch if not trips[code]]
        if above and below and max(below) > min(above):
            raise RuntimeError(f"{label}: pkdet's decision does not rise with the tail code")
        high = min(above) if above else high
        low = max(below) if below else low
    if high > TAIL_MAX:
        raise RuntimeError(f"{label}: no tail code up to {TAIL_MAX} trips the detector")
    return high


def highest_safe(setup, known):
    """Highest tail code whose stress at band 0 stays within the kit's limit.

    known maps codes already run at band 0 to their stress. The stress rises
    with the code, so PROCESSES codes a round narrow the bracket."""
    low = max([code for code, value in known.items() if value <= STRESS_KIT], default=-1)
    high = min([code for code, value in known.items() if value > STRESS_KIT], default=TAIL_TOP + 1)
    while high - low > 1:
        span = high - low
        batch = sorted({low + max(1, round(span * part / (PROCESSES + 1))) for part in range(1, PROCESSES + 1)}
                       - {high})
        cases = {f"safe_t{code}": {"band": 0, "tail": code, "vctrl": WINDOW[1], "stop_ns": 6.0,
                                   "save_all": True, "kick": 0.25} for code in batch}
        values = {int(name[6:]): peak_stress(columns, setup, 0, int(name[6:]), 3.0)[0]
                  for name, columns in run_all(setup, cases).items()}
        log(f"tail codes {batch} at band 0: stress {[round(values[c], 3) for c in batch]} V")
        safe = [code for code in batch if values[code] <= STRESS_KIT]
        unsafe = [code for code in batch if values[code] > STRESS_KIT]
        if safe and unsafe and max(safe) > min(unsafe):
            raise RuntimeError("the stress does not rise with the tail code")
        low = max(safe) if safe else low
        high = min(unsafe) if unsafe else high
    return low


def bank(setup, tail):
    cases = {f"bank_b{band}_{end}": {"band": band, "tail": tail, "vctrl": vctrl, "kick": BANK_KICK,
                                     "stop_ns": SETTLE_NS + MEASURE_NS}
             for band in range(64) for end, vctrl in (("low", WINDOW[0]), ("high", WINDOW[1]))}
    runs = run_all(setup, cases)
    low = [tank(runs[f"bank_b{band}_low"], SETTLE_NS)["frequency"] for band in range(64)]
    high = [tank(runs[f"bank_b{band}_high"], SETTLE_NS)["frequency"] for band in range(64)]
    return np.array(low), np.array(high)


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
        # calibration at the corner, with the stress of every code it applies
        log("calibration")
        tail, runs = calibrate(setup, CAL_BAND, vmid)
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
        low, high = bank(setup, tail)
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
        probes = {"stress_b0_cal": {"band": 0, "tail": tail, "vctrl": WINDOW[1]},
                  "stress_b63_cal": {"band": 63, "tail": tail, "vctrl": WINDOW[0]},
                  f"stress_b{CAL_BAND}_max": {"band": CAL_BAND, "tail": TAIL_MAX, "vctrl": WINDOW[1]}}
        for mode in sorted({figures["band_6400"], figures["band_6200"]} - {CAL_BAND}):
            probes[f"stress_b{mode}_max"] = {"band": mode, "tail": TAIL_MAX, "vctrl": WINDOW[1]}
        for case in probes.values():
            case.update(stop_ns=6.0, save_all=True, kick=0.25)
        safe = {}
        for name, columns in run_all(setup, probes).items():
            band, code = int(name.split("_b")[1].split("_")[0]), tail if name.endswith("cal") else TAIL_MAX
            value, where = peak_stress(columns, setup, band, code, 3.0)
            if band == 0:
                safe[code] = value
            if value > worst[0]:
                worst = (value, where, code)
        figures["stress_v"] = worst[0]
        log(f"stress {worst[0]:.3f} V on {worst[1][0]} {worst[1][1]}-{worst[1][2]} at tail code {worst[2]}")

        # the highest code within the kit's limit even at the bank's highest
        # frequency, where the tank's resistance and swing are largest
        figures["tail_max_safe"] = highest_safe(setup, safe)

        # Kvco along the window at the calibration band
        log("Kvco along the window")
        cases = {f"kvco_{int(round(v * 1000))}": {"band": CAL_BAND, "tail": tail, "vctrl": v, "kick": BANK_KICK,
                                                   "stop_ns": SETTLE_NS + MEASURE_NS}
                 for v in KVCO_POINTS}
        # drift of the calibration band at vmid from one temperature end to the other
        cases.update({f"drift_{temp}": {"band": CAL_BAND, "tail": tail, "vctrl": vmid, "temp": temp, "kick": BANK_KICK,
                                        "stop_ns": SETTLE_NS + MEASURE_NS} for temp in TEMPERATURES})
        # the sampler's track-to-hold split: the main pair tracking, then holding
        cases.update({f"split_{phase}": {"band": CAL_BAND, "tail": tail, "vctrl": vmid, "phase": phase,
                                         "stop_ns": SPLIT_NS} for phase in ("track", "hold")})
        runs = run_all(setup, cases)
        frequencies = [tank(runs[f"kvco_{int(round(v * 1000))}"], SETTLE_NS)["frequency"] for v in KVCO_POINTS]
        middles, kvco = meas.slopes(KVCO_POINTS, frequencies)
        for middle, value in zip(middles, kvco):
            figures[f"kvco_{int(round(middle * 100)):03d}_mhz_v"] = value / 1e6
        drift = abs(tank(runs["drift_105"], SETTLE_NS)["frequency"] - tank(runs["drift_-40"], SETTLE_NS)["frequency"])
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
        split = (tank(runs["split_track"], 3.0)["frequency"] - tank(runs["split_hold"], 3.0)["frequency"])
        figures["split_mhz"] = split / 1e6

        # review-tail-temperature: each temperature end on the other end's code
        log("tail codes calibrated at each temperature end")
        codes = {}
        for temp in TEMPERATURES:
            codes[temp] = calibrate_search(setup, CAL_BAND, vmid, temp, f"cal{temp}")
        other = {-40: 105, 105: -40}
        cross = {}
        for temp in TEMPERATURES:
            code = codes[other[temp]]
            cross[f"cross_stress_{temp}"] = {"band": figures["band_6400"], "tail": code, "vctrl": WINDOW[1],
                                             "temp": temp, "stop_ns": 6.0, "save_all": True, "kick": 0.25}
            cross[f"cross_start_{temp}"] = {"band": figures["band_6400"], "tail": code, "vctrl": WINDOW[0],
                                            "temp": temp, "stop_ns": START_NS, "kick": 0.01}
        runs = run_all(setup, cross)
        figures["tail_code_cold"], figures["tail_code_hot"] = codes[-40], codes[105]
        stresses, starts = [], []
        for temp in TEMPERATURES:
            stresses.append(peak_stress(runs[f"cross_stress_{temp}"], setup, figures["band_6400"],
                                        codes[other[temp]], 3.0)[0])
            columns = runs[f"cross_start_{temp}"]
            starts.append(meas.amplitude(columns["time"], columns["v(outp)"], columns["v(outn)"],
                                         (START_NS - 3.0) * 1e-9))
            log(f"{temp} C on the code calibrated at {other[temp]} C ({codes[other[temp]]}): "
                f"stress {stresses[-1]:.3f} V, amplitude after start-up {starts[-1] * 1e3:.0f} mV")
        figures["stress_cross_v"] = max(stresses)
        figures["start_cross_v"] = min(starts)
    except (RuntimeError, ValueError) as problem:
        log(str(problem))
        return 1

    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
