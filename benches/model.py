#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  block measurements, loop response and the real-number model
# ----------------------------------------------------------------------------
"""The model bench at one corner.

Run by signoff as the command bench 'model' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP). Short transistor runs
of the blocks with their real loads give the model's parameters, written to
model.params in the run folder; the loop's response follows from them, and
the real-number model and the noise budget run on them where they are in the
tree.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import modelmeas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
FREF         = 200e6
HARMONIC     = 32
TARGET       = HARMONIC * FREF
WINDOW       = (0.3, 0.9)     # control window, V
BAND_ENDS    = (0, 63)
TAIL_PROBES  = (8, 16)        # tail codes of the amplitude runs
PKDET_RAMP   = (0.12, 0.24)   # tank amplitude swept past pkdet's trip (0.165 to 0.195 V, slow to fast), V a side
PKDET_CLOCKS = 12             # clk100 periods of the sweep: 10 mV a clock
TEMPERATURES = (-40, 105)      # the oscillator's drift runs, C
RELOCK_PHASES = 8             # reference start phases of each relock row (model/scenarios.sv)
KVCO_PLAN    = 70e6           # Hz/V, to place the lock range before Kvco is known
HARMONIC_B   = 31             # mode B
MODE_B_FIT   = 0.15           # mode B's Kvco runs about vmid, V: its lock range with margin
OSC_NS       = 6              # each oscillator run, measured over its second half
OSC_KICK     = 0.02           # the tank's split at the start, V a side: it then rings near its own swing
SAMPLER_NS   = 37             # the run that sweeps the sampling phase: 6 samples after 6 ns
SAMPLER_SETTLE = 6e-9         # the tank's start, left out of the sweep's samples
PRESET_NS    = 100            # the preset run: vmid, read at its end, sets every oscillator deck
BIAS_EN_NS   = 2              # en rises here in the bias start-up run
BIAS_NS      = 100            # its length: vmid settles within 1 % by 26 ns at slow
BIAS_FINAL_NS = 40            # its last stretch, taken as final
BIAS_BAND    = 0.01           # vmid within 1 % of its final value
REFBUF_EN_NS = 21.5           # en rises here in the refbuf start-up run, mid-period
REFBUF_NS    = 250            # its length: the last 10 periods give the final delay
REFBUF_STEP_PS = 20           # its largest step: instants within 0.5 ps of a 10 ps run
REFBUF_BAND_PS = 2            # the sampling instant within 2 ps of its final delay
STEP_PS      = 3              # about 50 steps a VCO cycle
EDGE         = 100e-12        # reference edges, through 50 ohm
HELD_WINDOW  = 0.1            # held error of the window runs, V: the pump stays linear
WINDOW_NS    = 31             # each window run: 4 sampling instants after 10 ns
WINDOW_STEP_PS = 10           # their largest step: on-time within 0.1 % of a 5 ps run
RAMP_MV      = 40             # wincmp sweep, each side of zero (window within 23 mV): 5 mV a period
RAMP_PERIODS = 16
WINCMP_STEP_PS = 50           # largest step of the wincmp run: the same decisions as at 20 ps
NOISE_CORNER = "slow"         # the jitter row's only corner (signoff/pesspll.limits.toml)

COMMENTS = {
    "fref_mhz":           "reference frequency, MHz",
    "vmid_v":             "bias's vmid, V",
    "vctrl_min_v":        "control window, low end, V",
    "vctrl_max_v":        "control window, high end, V",
    "f_code0_ghz":        "band code 0 at vmid, calibrated tail, GHz",
    "band_lsb_mhz":       "mean step per code, codes 0 to 63, MHz",
    "kvco_mhz_v":         "Kvco at vmid, MHz/V",
    "kvco_curv":          "relative change of Kvco per volt from vmid, 1/V",
    "drift_ppm_c":        "frequency drift of the calibrated codes at vmid, -40 to 105 C, ppm/C",
    "temp_c":             "temperature of the run, C",
    "amp_v_per_code":     "tank amplitude per tail code, V",
    "amp_code0_v":        "tank amplitude extrapolated to tail code 0, V",
    "lvl_v":              "pkdet's trip, tank amplitude a side, V",
    "sampler_gain_v_rad": "held differential voltage per radian, V/rad",
    "sampler_offset_rad": "VCO phase past the tank's falling crossing at lock, rad",
    "gm_us":              "pump transconductance at vmid, uS",
    "pump_window_ns":     "pump charge per held volt over Gm, the error held from the sampling instant to eq, ns",
    "pump_sat_ua":        "pump saturation current, smaller side, uA",
    "helper_ua":          "helper current, mean of up and down, uA",
    "helper_window_ns":   "helper on-time per reference period, pgate's width, ns",
    "r1_kohm":            "loop filter R1, kohm",
    "c1_pf":              "loop filter C1, pF",
    "c2_pf":              "loop filter C2 with the loads on vctrl, pF",
    "preset_ns":          "preset time constant, slower of vctrl and C1, ns",
    "wincmp_ps":          "wincmp half-window as phase error, ps",
    "bias_us":            "bias start-up: vmid within 1 % of its final value after en rises, us",
    "refbuf_skip":        "reference periods after en with no sampling edge",
    "refbuf_shift_ps":    "first sampling edge's departure from its final timing, ps (late positive)",
    "refbuf_tau_ns":      "time constant of that departure's decay, ns (0: none)",
}


def progress(stage, text=""):
    print(f"model: [{time.strftime('%H:%M:%S')}] {stage} {text}".rstrip(), file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def preamble(setup, title):
    wires = "" if "wires.spice" in Path(setup["header"]).read_text() else \
        f".include {ROOT}/circuits/wires.spice\n"
    return f"""* {title}
.include {setup['header']}
.include {setup['netlist']}
{wires}
V1      vdd  0    {{vdd}}
Ven     en   0    {{vdd}}
Von     hi   0    {{vdd}}
Voff    lo   0    0
Xbias   en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
"""


def reference(period, delay=1e-9):
    """PWL of the reference square through 50 ohm: mid level, then rising at delay, repeating."""
    points = [(0, "{vdd/2}"), (delay - EDGE / 2, "{vdd/2}"), (delay + EDGE / 2, "{vdd}"),
              (delay + period / 2 - EDGE / 2, "{vdd}"), (delay + period / 2 + EDGE / 2, "0"),
              (delay + period - EDGE / 2, "0"), (delay + period + EDGE / 2, "{vdd}")]
    text = " ".join(f"{moment:.6e} {level}" for moment, level in points)
    return f"""Vref    src  0    pwl({text}) r={delay + EDGE / 2:.6e}
Rref    src  refin 50
"""


def code_sources(name, code, count):
    return "\n".join(f"V{name}{bit} {name}{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(count)) + "\n"


def oscillator_deck(setup, band, tail, vctrl, stop_ns, period, table, temp=None, kick=0.05):
    """The tank and every block that loads it: sampler with pump and wincmp, pkdet, divq with qbuf and obuf.

    The pump is disabled, so vctrl and C1 hold their start. div2, tspc16 and
    iqsamp load qbuf's outputs only, two stages from the tank, and are left out.
    temp, when given, replaces the corner's temperature; kick is the tank's
    split at the start, V a side.
    """
    probes = "v(outp) v(outn) v(clk_s) v(vsp) v(vsn)"
    title = f"pesspll model bench: oscillator, band {band}, tail {tail}, vctrl {vctrl:.4f}"
    # At a temperature end a 1 Tohm shunt gives the nodes with no DC path one: the -40 C deck at
    # slow found no operating point without it. The decks at the corner's own temperature keep
    # none, since a shunt there moves the fitted Kvco curve (signoff/pending, model-osc-shunt).
    shunt = "" if temp is None else " rshunt=1e12"
    return preamble(setup, title) + ("" if temp is None else f".temp {temp}\n") + \
        reference(period) + code_sources("band", band, 6) + code_sources("tail", tail, 5) + f"""
Xrefbuf  refin en clk_s clk_sb eq pgate ref200 vdd 0 refbuf
Xcoil    outp outn vdd coil
Xvco     outp outn vctrl band0 band1 band2 band3 band4 band5 tail0 tail1 tail2 tail3 tail4 en ib_vco vdd 0 vco
Xsampler outp outn clk_s clk_sb eq vsp vsn vdd 0 sampler
Xpump    vsp vsn pgate lo lo lo ib_pump vctrl vdd 0 pump
Xlpf     vctrl lo vmid vdd 0 lpf
Xwincmp  vsp vsn pgate settled vdd 0 wincmp
Xpkdet   outp outn lo lvl cmp vdd 0 pkdet
Xdivq    outp outn ip in qp qn en ib_divq vdd 0 divq
Xqbuf    ip in qp qn bip bin bqp bqn en ib_qbuf vdd 0 qbuf
Xobuf    ip in qp qn lo en ib_obuf clk_ip clk_in clk_qp clk_qn vdd 0 obuf
Cip      clk_ip 0 150f
Cin      clk_in 0 150f
Cqp      clk_qp 0 150f
Cqn      clk_qn 0 150f

* preset voltages and the tank's start; the divider's ring starts split
.ic v(vctrl)={vctrl:.5f} v(xlpf.c1)={vctrl:.5f} v(outp)={{vdd+{kick}}} v(outn)={{vdd-{kick}}}
.ic v(ip)={{vdd-0.1}} v(in)={{vdd-0.4}}
.option method=trap{shunt}
.save {probes}
.tran 1p {stop_ns}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {probes}
.endc
.end
"""


def filter_deck(setup):
    """lpf with its loads on vctrl (pump output, varactors): impedance, then preset from the window's low end."""
    return preamble(setup, "pesspll model bench: loop filter and preset") + code_sources("band", 32, 6) + \
        code_sources("tail", 0, 5) + f"""
Xcoil    outp outn vdd coil
Xvco     outp outn vctrl band0 band1 band2 band3 band4 band5 tail0 tail1 tail2 tail3 tail4 lo ib_vco vdd 0 vco
Xpump    vmid vmid lo lo lo lo ib_pump vctrl vdd 0 pump
Xlpf     vctrl preset vmid vdd 0 lpf
Iac      0    vctrl  DC 0 AC 1
Rdc      vctrl vmid  1T
Vpre     pre_src 0   PWL(0 0 1n 0 1.1n {{vdd}})
Rpre     pre_src preset 1k

.ic v(vctrl)={WINDOW[0]} v(xlpf.c1)={WINDOW[0]}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
op
ac dec 50 1k 10g
let z = mag(v(vctrl))
let ratio = mag(v(xlpf.c1)/v(vctrl))
meas ac f_zero when ratio=0.7071068 fall=1
meas ac z_low  find z at=1k
meas ac z_high find z at=1g
let c_total = 1/(2*pi*1e3*z_low)
let c2 = 1/(2*pi*1e9*z_high)
let c1 = c_total - c2
let r1 = 1/(2*pi*f_zero*c1)
echo "filter r1 = $&r1"
echo "filter c1 = $&c1"
echo "filter c2 = $&c2"
tran 20p {PRESET_NS}n 0 20p
wrdata preset.txt v(vctrl) v(xlpf.c1) v(vmid)
.endc
.end
"""


def pump_deck(setup, common, vmid):
    """Pump open, output held at vmid: Gm, offset and saturation as vsp sweeps, then each helper alone."""
    return preamble(setup, "pesspll model bench: pump") + f"""
.param vd=0 upon=0 dnon=0
Vp       vsp  0    {{{common:.4f} + vd/2}}
Vn       vsn  0    {{{common:.4f} - vd/2}}
Vup      up   0    {{vdd*upon}}
Vdn      dn   0    {{vdd*dnon}}
Vo       out  0    {vmid:.4f}
Xpump    vsp vsn hi up dn en ib_pump out vdd 0 pump
.control
set wr_singlescale
set wr_vecnames
dc Vp {common - 0.45:.4f} {common + 0.45:.4f} 0.002
wrdata pump_sweep.txt i(Vo)
alterparam upon=1
reset
op
print i(Vo) > pump_up.txt
alterparam upon=0
alterparam dnon=1
reset
op
print i(Vo) > pump_down.txt
.endc
.end
"""


def window_deck(setup, amplitude, phases, delay, name, stop_ns=WINDOW_NS):
    """refbuf, sampler, pump and wincmp on a 6.4 GHz tank source, one run a held error.

    The tank source stands for the oscillator at amplitude (V a side); each
    phase (rad, VCO phase at the sampling instant past the tank's falling
    crossing) gives one run with the sampler holding that error, eq
    equalising it and the pair tracking the tank after, as in the loop.
    delay places the sampling instant after the reference's fall.
    """
    period = 1 / FREF
    first_sample = 1e-9 + period / 2 + delay
    runs = []
    for index, phase in enumerate(phases):
        # falling crossing of outp - outn, phase / (2 pi f) after each sampling instant
        crossing = first_sample + phase / (2 * math.pi * TARGET)
        runs.append(f"""alterparam tfall={crossing:.6e}
reset
tran 2p {stop_ns}n 0 {WINDOW_STEP_PS}p
wrdata {name}_{index}.txt i(Vo) v(clk_s) v(pgate) v(vsp) v(vsn)
""")
    return preamble(setup, "pesspll model bench: pump window behind the sampler") + reference(period) + f"""
.param tfall=0
Btp      outp 0    v={{vdd}} + {amplitude:.5f}*sin(2*pi*{TARGET:.6e}*(time - tfall) + pi)
Btn      outn 0    v={{vdd}} - {amplitude:.5f}*sin(2*pi*{TARGET:.6e}*(time - tfall) + pi)
Xrefbuf  refin en clk_s clk_sb eq pgate ref200 vdd 0 refbuf
Xsampler outp outn clk_s clk_sb eq vsp vsn vdd 0 sampler
Xpump    vsp vsn pgate lo lo en ib_pump out vdd 0 pump
Xwincmp  vsp vsn pgate settled vdd 0 wincmp
Vo       out  vctrl 0
Xlpf     vctrl lo vmid vdd 0 lpf
.ic v(vctrl)=0.6 v(xlpf.c1)=0.6
.option method=trap
.control
set wr_singlescale
set wr_vecnames
""" + "".join(runs) + """.endc
.end
"""


def refbuf_start_deck(setup):
    """refbuf from en rising on a running reference, for REFBUF_NS.

    Its input network's bias restarts with en, and that alone moves the
    sampling instant; the blocks it clocks only load its edges, which its
    own wire loads stand for, and bias is left out, as it feeds no refbuf node.
    """
    text = preamble(setup, "pesspll model bench: refbuf start-up") + reference(1 / FREF)
    for line in ("Ven     en   0    {vdd}", "Xbias   en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias"):
        if line not in text:
            raise RuntimeError(f"the bench's preamble lacks '{line}'")
    text = text.replace("Ven     en   0    {vdd}",
                        f"Ven     en   0    pwl(0 0 {REFBUF_EN_NS}n 0 {REFBUF_EN_NS + 0.1}n {{vdd}})")
    text = text.replace("Xbias   en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias\n", "")
    return text + f"""
Xrefbuf  refin en clk_s clk_sb eq pgate ref200 vdd 0 refbuf
.option method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 10p {REFBUF_NS}n 0 {REFBUF_STEP_PS}p
wrdata refbuf_start.txt v(clk_s)
.endc
.end
"""


def wincmp_deck(setup, common):
    """wincmp clocked by refbuf's pump window while the held error ramps through its window."""
    span = RAMP_PERIODS / FREF
    start = 1e-9 + 2 / FREF
    return preamble(setup, "pesspll model bench: wincmp window") + reference(1 / FREF) + f"""
Vp       vsp  0    pwl(0 {common + RAMP_MV / 2000:.5f} {start:.4e} {common + RAMP_MV / 2000:.5f} {start + span:.4e} {common - RAMP_MV / 2000:.5f})
Vn       vsn  0    pwl(0 {common - RAMP_MV / 2000:.5f} {start:.4e} {common - RAMP_MV / 2000:.5f} {start + span:.4e} {common + RAMP_MV / 2000:.5f})
Xrefbuf  refin en clk_s clk_sb eq pgate ref200 vdd 0 refbuf
Xwincmp  vsp vsn pgate settled vdd 0 wincmp
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p {start + span + 2 / FREF:.4e} 0 {WINCMP_STEP_PS}p
wrdata wincmp.txt v(vsp) v(vsn) v(pgate) v(settled)
.endc
.end
"""


def pkdet_deck(setup):
    """pkdet on a 6.4 GHz tank swing whose amplitude ramps slowly, clocked at 100 MHz, lvl from bias."""
    low, high = PKDET_RAMP
    span = PKDET_CLOCKS * 2 / FREF
    slope = (high - low) / span
    return preamble(setup, "pesspll model bench: pkdet trip") + f"""
* tank swing about vdd; the ramp is slow against the followers' 8 ns decay
Btp      outp 0    v={{vdd}} + ({low} + {slope:.6e}*time)*sin(2*pi*{TARGET:.6e}*time)
Btn      outn 0    v={{vdd}} - ({low} + {slope:.6e}*time)*sin(2*pi*{TARGET:.6e}*time)
Vclk     clk  0    pulse(0 {{vdd}} 5n 100p 100p {1 / FREF - 100e-12:.4e} {2 / FREF:.4e})
Xpkdet   outp outn clk lvl cmp vdd 0 pkdet
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p {span:.4e} 0 10p
linearize v(clk) v(cmp)
wrdata pkdet.txt v(clk) v(cmp)
.endc
.end
"""


def bias_start_deck(setup):
    """bias from en rising, with the loop filter on vmid and the pump on ib_pump, for bias_us.

    The tank and the blocks on its other current lines are left out, so the
    run takes large steps; their mirror inputs hold their lines at a diode's
    drop, which 1 Tohm to ground (rshunt) stands for while they are out."""
    text = preamble(setup, "pesspll model bench: bias start-up")
    if "Ven     en   0    {vdd}" not in text:
        raise RuntimeError("the bench's preamble has no en source")
    text = text.replace("Ven     en   0    {vdd}",
                        f"Ven     en   0    pwl(0 0 {BIAS_EN_NS}n 0 {BIAS_EN_NS + 0.1}n {{vdd}})")
    return text + f"""
Xpump    vmid vmid lo lo lo lo ib_pump vctrl vdd 0 pump
Xlpf     vctrl lo vmid vdd 0 lpf
.ic v(vctrl)=0 v(xlpf.c1)=0
.option method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 10p {BIAS_NS}n 0 50p
wrdata bias_start.txt v(vmid)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def simulate(setup, name, text):
    """One ngspice run in the run folder; a failed run raises. Returns its log's text."""
    folder = setup["dir"]
    (folder / f"{name}.sp").write_text(text)
    begun, cpu = time.time(), child_cpu()
    with open(folder / f"{name}.log", "w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small.*$|simulation\(s\) aborted.*$"
                        r"|^.*measure.*failed.*$|^.*no such vector.*$", log)
    if result.returncode != 0 or trouble:
        what = trouble.group(0).strip() if trouble else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice {name}: {what}; see {folder / name}.log")
    progress(name, f"done in {time.time() - begun:.0f} s, {child_cpu() - cpu:.1f} s of CPU")
    return log


def child_cpu():
    """CPU seconds, user and system, of the ended child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def together(*calls):
    """Run the calls (each a function of no argument) one after another; their results in order.

    signoff gives a command bench one core, so no two ngspice runs overlap;
    the first failure raises.
    """
    return [call() for call in calls]


def echoed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise RuntimeError(f"'{name}' missing from the log")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise RuntimeError(f"'{name}' is not a finite number")
    return value


def printed_current(path):
    """The value of 'i(vo) = number' that ngspice's print wrote."""
    text = Path(path).read_text()
    match = re.search(r"i\(vo\)\s*=\s*(\S+)", text, re.I)
    if not match:
        raise RuntimeError(f"{path}: no current printed")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------
def oscillator_settings(band, tail, vctrl, stop_ns=OSC_NS, period=1 / FREF, temp=None, kick=OSC_KICK,
                        sweep=False):
    """What sets an oscillator run's deck, as one comparable tuple."""
    return (int(band), int(tail), float(vctrl), float(stop_ns), float(period), temp, float(kick), bool(sweep))


def oscillator_run(setup, band, tail, vctrl, stop_ns=OSC_NS, period=1 / FREF, temp=None, kick=OSC_KICK,
                   sweep=False):
    """One oscillator run, measured over its second half; sweep names the sampling-phase sweep's run apart
    from a run at the same codes.

    Its settings (oscillator_settings) name the deck: runs with equal settings are the same run.
    """
    settings = oscillator_settings(band, tail, vctrl, stop_ns, period, temp, kick, sweep)
    name = f"osc_b{band}_t{tail}_v{int(round(vctrl * 1000))}" + ("" if temp is None else f"_{temp}c") + \
        ("_sweep" if sweep else "")
    progress(name, f"oscillator, {stop_ns} ns simulated")
    simulate(setup, name, oscillator_deck(setup, band, tail, vctrl, stop_ns, period, f"{name}.txt", temp, kick))
    data = loopmeas.read_table(setup["dir"] / f"{name}.txt", ["outp", "outn", "clk_s", "vsp", "vsn"])
    t = data["time"]
    tank = data["outp"] - data["outn"]
    falling = loopmeas.crossings(t, tank, 0.0, "falling")
    late = falling[falling > t[-1] / 2]
    if len(late) < 10:
        raise RuntimeError(f"{name}: the oscillator did not run ({len(late)} crossings in the run's second half)")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    tail_part = t > t[-1] / 2
    amplitude = (tank[tail_part].max() - tank[tail_part].min()) / 4
    return {"name": name, "settings": settings, "t": t, "falling": falling, "frequency": frequency,
            "amplitude": amplitude, "outp": data["outp"], "outn": data["outn"], "clk_s": data["clk_s"],
            "vsp": data["vsp"], "vsn": data["vsn"], "vctrl": vctrl}


def sampler_samples(setup, run, settle):
    """VCO phase (rad) and held differential voltage at each sampling instant after settle."""
    t = run["t"]
    instants = loopmeas.crossings(t, run["clk_s"], setup["vdd"] / 2, "falling")
    instants = instants[(instants > settle) & (instants < t[-1] - 1.5e-9)]
    period = 1 / run["frequency"]
    error = loopmeas.phase_errors(instants, run["falling"], period)
    held = np.interp(instants + 1e-9, t, run["vsp"] - run["vsn"])
    common = np.interp(instants + 1e-9, t, (run["vsp"] + run["vsn"]) / 2)
    return 2 * np.pi * error / period, held, common


def oscillator(setup, vmid, trip, drift=True):
    """The bank, the calibrated tail, Kvco and the sampler's gain; with drift, the drift runs at both
    temperature ends too."""
    results = {}

    # bank: both ends at vmid
    ends = together(*[lambda band=band: oscillator_run(setup, band, TAIL_PROBES[1], vmid) for band in BAND_ENDS])
    lsb = (ends[1]["frequency"] - ends[0]["frequency"]) / (BAND_ENDS[1] - BAND_ENDS[0])
    # the bank adds capacitance in equal steps, so 1/f^2 is linear in the code
    inverse = [run["frequency"] ** -2 for run in ends]
    share = (TARGET ** -2 - inverse[0]) / (inverse[1] - inverse[0])
    band = int(round(BAND_ENDS[0] + share * (BAND_ENDS[1] - BAND_ENDS[0])))
    band = min(max(band, 0), 63)

    # amplitude against tail code at that band, and the calibrated code
    probes = together(*[lambda tail=tail: oscillator_run(setup, band, tail, vmid) for tail in TAIL_PROBES])
    per_code = (probes[1]["amplitude"] - probes[0]["amplitude"]) / (TAIL_PROBES[1] - TAIL_PROBES[0])
    if per_code <= 0:
        raise RuntimeError(f"the tank's amplitude does not grow with the tail code ({per_code * 1e3:.3g} mV a code)")
    code0 = probes[0]["amplitude"] - per_code * TAIL_PROBES[0]
    # the calibration counts up from the logic's start-up code until pkdet trips
    start = meas.read_parameters(ROOT / "model" / "params_default.txt")["tail_start"]
    tail = min(max(math.ceil((trip - code0) / per_code), int(start)), 31)

    # control window at that band and tail; the middle run sweeps the sampling phase
    # The reference is detuned so that the sampling phase steps a sixth of a
    # VCO cycle a period; the tail moves the frequency more than vctrl's
    # curve predicts, so the guess comes from the two amplitude runs.
    half = (WINDOW[1] - WINDOW[0]) / 2
    guess = np.interp(tail, TAIL_PROBES, [run["frequency"] for run in probes])
    detuned = (guess - FREF / 6) / HARMONIC
    low, middle, high = together(lambda: oscillator_run(setup, band, tail, vmid - half),
                                 lambda: oscillator_run(setup, band, tail, vmid, SAMPLER_NS, 1 / detuned,
                                                        sweep=True),
                                 lambda: oscillator_run(setup, band, tail, vmid + half))
    # drift of the calibrated codes at vmid from one temperature end to the other
    ends_of_range = [oscillator_run(setup, band, tail, vmid, temp=temp) for temp in TEMPERATURES] if drift else []
    runs = [low, middle, high]
    voltages = [run["vctrl"] for run in runs]
    frequencies = [run["frequency"] for run in runs]
    kvco = meas.slope_at(voltages, frequencies, vmid)
    curve = np.polyfit(voltages, frequencies, 2)
    phase, held, common = sampler_samples(setup, middle, SAMPLER_SETTLE)
    gain, offset = meas.sampler_fit(phase, held, 1 if kvco > 0 else -1)

    results.update({
        "band": band, "tail": tail, "lsb": lsb, "kvco": kvco, "curve": curve, "common": float(common.mean()),
        # code 0 ran at the higher probe tail: moved to the calibrated tail
        "f_code0": ends[0]["frequency"] + (middle["frequency"] - probes[1]["frequency"]),
        "f_band_vmid": middle["frequency"], "f_code63": ends[1]["frequency"],
        "amp_code0": code0, "amp_per_code": per_code, "amplitude": middle["amplitude"],
        "gain": gain, "offset": offset, "kvco_curv": 2 * curve[0] / kvco,
        # every run, for a bench that would make one of them again (benches/loop.py)
        "runs": [*ends, *probes, low, middle, high, *ends_of_range],
    })
    if drift:
        cold, hot = ends_of_range
        results.update(drift=hot["frequency"] - cold["frequency"],
                       drift_ppm_c=meas.drift_ppm_c(cold["frequency"], hot["frequency"], *TEMPERATURES))
    return results


def mode_b(setup, osc, vmid):
    """Mode B's band by the bank fit and its frequency curve from three runs about vmid at the calibrated tail."""
    inverse = [run["frequency"] ** -2 for run in osc["runs"][:2]]
    share = ((HARMONIC_B * FREF) ** -2 - inverse[0]) / (inverse[1] - inverse[0])
    band = min(max(int(round(BAND_ENDS[0] + share * (BAND_ENDS[1] - BAND_ENDS[0]))), 0), 63)
    runs = together(*[lambda shift=shift: oscillator_run(setup, band, osc["tail"], vmid + shift)
                      for shift in (-MODE_B_FIT, 0.0, MODE_B_FIT)])
    curve = np.polyfit([run["vctrl"] for run in runs], [run["frequency"] for run in runs], 2)
    return {"band": band, "curve": curve, "f_vmid": runs[1]["frequency"]}


def pkdet_trip(setup):
    """Tank amplitude, V a side, at the first clk100 edge that finds it above lvl."""
    progress("pkdet", f"{PKDET_CLOCKS} clk100 periods simulated")
    simulate(setup, "pkdet", pkdet_deck(setup))
    data = loopmeas.read_table(setup["dir"] / "pkdet.txt", ["clk", "cmp"])
    t = data["time"]
    edges = loopmeas.crossings(t, data["clk"], setup["vdd"] / 2, "rising")
    decision = np.interp(edges + 1 / FREF, t, data["cmp"]) > setup["vdd"] / 2
    amplitude = PKDET_RAMP[0] + (PKDET_RAMP[1] - PKDET_RAMP[0]) * edges / (PKDET_CLOCKS * 2 / FREF)
    return meas.first_above(amplitude, decision)


def bias_start(setup):
    """Time from en rising to vmid within BIAS_BAND of its final value, us."""
    progress("bias_start", f"bias from en rising, {BIAS_NS} ns simulated")
    simulate(setup, "bias_start", bias_start_deck(setup))
    data = loopmeas.read_table(setup["dir"] / "bias_start.txt", ["vmid"])
    return meas.start_time(data["time"], data["vmid"], BIAS_BAND, (BIAS_EN_NS + 0.05) * 1e-9, BIAS_FINAL_NS * 1e-9) * 1e6


def refbuf_start(setup):
    """Reference periods lost after en, the first sampling instant's departure and its settling."""
    progress("refbuf_start", f"refbuf from en rising, {REFBUF_NS} ns simulated")
    simulate(setup, "refbuf_start", refbuf_start_deck(setup))
    data = loopmeas.read_table(setup["dir"] / "refbuf_start.txt", ["clk_s"])
    instants = loopmeas.crossings(data["time"], data["clk_s"], setup["vdd"] / 2, "falling")
    skipped, shift, settle, _, tau = meas.refbuf_start(instants, REFBUF_EN_NS * 1e-9, 1e-9 + 0.5 / FREF,
                                                       1 / FREF, REFBUF_BAND_PS * 1e-12)
    return {"skip": skipped, "shift": shift, "settle": settle, "tau": tau}


def filter_and_preset(setup):
    progress("filter", f"impedance and preset, {PRESET_NS} ns simulated")
    log = simulate(setup, "filter", filter_deck(setup))
    values = {name: echoed(log, f"filter {name}") for name in ("r1", "c1", "c2")}
    data = loopmeas.read_table(setup["dir"] / "preset.txt", ["vctrl", "xlpf.c1", "vmid"])
    t = data["time"]
    vmid = float(data["vmid"][-1])
    constants = [meas.settling_constant(t, data[node], vmid, 1.1e-9) for node in ("vctrl", "xlpf.c1")]
    values.update({"vmid": vmid, "preset": meas.slower(constants)})
    return values


def pump(setup, common, vmid):
    progress("pump", "dc sweep and helpers")
    simulate(setup, "pump", pump_deck(setup, common, vmid))
    data = loopmeas.read_table(setup["dir"] / "pump_sweep.txt", ["i(vo)"], time="v-sweep")
    # the sweep moves vsp alone, vsn stays at the common mode
    vd = data["v-sweep"] - common
    zero, gm, sat_high, sat_low, sat = meas.pump_transfer(vd, data["i(vo)"])
    if gm <= 0:
        raise RuntimeError(f"the pump's Gm is not positive ({gm * 1e6:.3g} uS): held error and output disagree")
    up = printed_current(setup["dir"] / "pump_up.txt") - zero
    down = zero - printed_current(setup["dir"] / "pump_down.txt")
    if up <= 0 or down <= 0:
        raise RuntimeError(f"a helper current has the wrong sign (up {up * 1e6:.3g} uA, down {down * 1e6:.3g} uA)")
    return {"gm": gm, "offset": zero, "sat": sat, "sat_high": sat_high, "sat_low": sat_low,
            "up": up, "down": down}


def sampling_delay(run, vdd):
    """Sampling instant (clk_s falling) after the reference's fall, from an oscillator run on the 200 MHz reference."""
    instants = loopmeas.crossings(run["t"], run["clk_s"], vdd / 2, "falling")
    if len(instants) < 1:
        raise RuntimeError(f"{run['name']}: no sampling instant")
    return meas.edge_delay(instants, 1e-9 + 0.5 / FREF, 1 / FREF)


def window(setup, osc, gm):
    """The pump's charge per held volt as the sampler delivers the error, and pgate's width."""
    # the two held errors, +-HELD_WINDOW about the lock offset
    reach = min(HELD_WINDOW / abs(osc["gain"]), 0.6)
    phases = [osc["offset"] + reach, osc["offset"] - reach]
    delay = sampling_delay(osc["runs"][0], setup["vdd"])
    progress("window", f"pump behind the sampler on a tank source, 2 x {WINDOW_NS} ns simulated")
    simulate(setup, "window", window_deck(setup, osc["amplitude"], phases, delay, "window"))
    measured = []
    for index in range(len(phases)):
        data = loopmeas.read_table(setup["dir"] / f"window_{index}.txt", ["i(vo)", "clk_s", "pgate", "vsp", "vsn"])
        samples = loopmeas.crossings(data["time"], data["clk_s"], setup["vdd"] / 2, "falling")
        samples = samples[samples > 10e-9][:4]
        if len(samples) < 4:
            raise RuntimeError(f"window run {index}: {len(samples)} sampling instants after 10 ns, 4 needed")
        charge, moment = meas.gated_charge(data["time"], data["i(vo)"], samples)
        held = float(np.mean(np.interp(samples[:-1] + 1e-9, data["time"], data["vsp"] - data["vsn"])))
        measured.append((charge, moment, held))
    # the higher held error first, whatever the sampler's sign
    measured.sort(key=lambda run: run[2], reverse=True)
    tau, centroid = meas.pump_window(measured[0], measured[1], gm)
    if not 0 < tau < 1 / FREF:
        raise RuntimeError(f"pump window {tau * 1e9:.4g} ns is outside one reference period")

    # the helpers switch at the output, so they follow pgate itself
    data = loopmeas.read_table(setup["dir"] / "window_0.txt", ["pgate"])
    rises = loopmeas.crossings(data["time"], data["pgate"], setup["vdd"] / 2, "rising")
    falls = loopmeas.crossings(data["time"], data["pgate"], setup["vdd"] / 2, "falling")
    widths = [fall - rise for rise in rises[rises > 10e-9] for fall in falls[falls > rise][:1]]
    if len(widths) < 2:
        raise RuntimeError(f"{len(widths)} whole pgate pulses after 10 ns")
    return {"tau": tau, "delay": max(centroid - tau / 2, 0.0), "centroid": centroid, "pgate": float(np.mean(widths)),
            "held_plus": measured[0][2], "held_minus": measured[1][2], "sampling_delay": delay}


def wincmp(setup, common):
    progress("wincmp", f"{RAMP_PERIODS + 3} reference periods simulated")
    simulate(setup, "wincmp", wincmp_deck(setup, common))
    data = loopmeas.read_table(setup["dir"] / "wincmp.txt", ["vsp", "vsn", "pgate", "settled"])
    t = data["time"]
    edges = loopmeas.crossings(t, data["pgate"], setup["vdd"] / 2, "rising")
    start = 1e-9 + 2 / FREF
    edges = edges[(edges > start) & (edges < start + RAMP_PERIODS / FREF)]
    if len(edges) < RAMP_PERIODS / 2:
        raise RuntimeError(f"{len(edges)} wincmp clock edges during the ramp")
    level = np.interp(edges, t, data["vsp"] - data["vsn"])
    decision = np.interp(edges + 0.9 / FREF, t, data["settled"]) > setup["vdd"] / 2
    order = np.argsort(level)
    return meas.thresholds(level[order], decision[order])


# ----------------------------------------------------------------------------
# Model and noise budget
# ----------------------------------------------------------------------------
def relock_offset_mhz(parameters):
    """Half the bank's mean step less half a rotation quadrant (fref / 512), MHz: the searched code's farthest
    lock point from vmid that the search still picks."""
    values = meas.read_parameters(parameters)
    return abs(values["band_lsb_mhz"]) / 2 - values["fref_mhz"] / 512


def real_number_model(setup, parameters):
    """Builds model/scenarios.sv with the logic and runs it on the parameter file; None when not in the tree.

    Three runs side by side, each vvp on one thread for under a minute and no ngspice among them: the
    bank as measured (cold start, standby exits, mode changes), and the bank moved so that the searched
    mode A code lies half a step above and below 32 fref at vmid (standby exits).
    """
    if not (ROOT / "model" / "scenarios.sv").is_file():
        return None
    folder = setup["dir"]
    image = folder / "scenarios.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-c", "model/sources.f", "model/scenarios.sv"],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog: {build.stderr.strip()[:2000]}")
    offset = relock_offset_mhz(parameters)
    parts = {"scenarios": ([], "cold start, standby exits and mode changes on the bank as measured"),
             "scenarios_above": ([f"+lock_offset_mhz={offset:.4f}"], f"standby exits, lock point {offset:+.2f} MHz"),
             "scenarios_below": ([f"+lock_offset_mhz={-offset:.4f}"], f"standby exits, lock point {-offset:+.2f} MHz")}
    runs = {}
    for name, (arguments, what) in parts.items():
        progress("model", f"vvp {name}: {what}")
        runs[name] = subprocess.Popen(["vvp", "-n", str(image), f"+defaults={ROOT / 'model' / 'params_default.txt'}",
                                       f"+params={parameters}", *arguments], cwd=folder, text=True,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    logs, codes = {}, {}
    try:
        for name, run in runs.items():
            logs[name] = run.communicate(timeout=1200)[0]
            codes[name] = run.returncode
            (folder / f"{name}.log").write_text(logs[name])
            progress("model", f"vvp {name} done")
    finally:
        for run in runs.values():
            if run.poll() is None:
                run.kill()
    return scenario_figures(logs, folder), max(codes.values())


def scenario_figures(logs, folder):
    """The figures of the scenario runs' logs (name: text, the bank as measured under 'scenarios').

    cold_lock_us and relock_mode_us come from the bank as measured; each relock row is the worst of its start
    phases over every run, with its phase, and must be the worst that the runs themselves report.
    relock_standby's lock point and exit (0 held, 1 long, 2 into the other mode) come from the run that holds
    it, and assert_failures is the runs' sum. A run that counted failed assertions ends, after its figures,
    with the line 'FATAL: ...: model: N assertions failed': that line is its assert_failures, not a failed
    run, and any other fatal or error line fails them all.
    """
    def figure(text, name):
        try:
            return echoed(text, name)
        except RuntimeError:
            return None

    figures = {}
    cold = figure(logs["scenarios"], "cold_lock_us")
    if cold is not None:
        figures["cold_lock_us"] = cold
    failures = [figure(text, "assert_failures") for text in logs.values()]
    if None not in failures:
        figures["assert_failures"] = sum(failures)
    for name in ("relock_standby", "relock_mode"):
        texts = list(logs.values()) if name == "relock_standby" else [logs["scenarios"]]
        try:
            figures[f"{name}_us"], figures[f"{name}_phase_rad"] = meas.worst_relock("\n".join(texts), name,
                                                                                  RELOCK_PHASES)
        except ValueError as problem:
            progress("model", str(problem))
            continue
        # the runs' own worst must be the same relock
        own = [figure(text, f"{name}_us") for text in texts]
        if None in own or abs(max(own) - figures[f"{name}_us"]) > 1.5e-3:
            progress("model", f"{name}: the scenarios' worst ({max(own) if None not in own else 'none'} us) is not "
                              f"the worst of their phases ({figures[f'{name}_us']:.3f} us)")
            del figures[f"{name}_us"]
    if "relock_standby_us" in figures:
        holder = max(logs.values(), key=lambda text: figure(text, "relock_standby_us"))
        for name in ("relock_standby_offset_mhz", "relock_standby_exit"):
            if figure(holder, name) is not None:
                figures[name] = figure(holder, name)
        for name in ("relock_standby_held_us", "relock_standby_long_us", "relock_standby_other_us"):
            values = [figure(text, name) for text in logs.values()]
            if None not in values:
                figures[name] = max(values)
    names = ("cold_lock_us", "relock_standby_us", "relock_mode_us", "assert_failures")
    own_end = r"^\s*fatal: \S+: model: (\d+) assertions failed\s*$"
    for log in logs.values():
        for count in re.findall(own_end, log, re.I | re.M):
            if int(count) != figure(log, "assert_failures") or int(count) == 0:
                figures.pop("assert_failures", None)
    text = "\n".join(re.sub(own_end, "", log, flags=re.I | re.M) for log in logs.values())
    if any(name not in figures for name in names) or re.search(r"(?im)^\s*(fatal|error)\b", text):
        missing = [name for name in names if name not in figures]
        trouble = re.search(r"(?im)^.*(fatal|error).*$", text)
        raise RuntimeError(f"the model's run failed ({trouble.group(0).strip() if trouble else 'no figures'}"
                           f"{'; missing ' + ', '.join(missing) if missing else ''}); see the scenario logs in "
                           f"{folder}")
    return figures


def noise_budget(setup, parameters, band, tail):
    """model/noise.py's jitter lines, relayed; None when it is not in the tree.

    It runs at the band and tail codes that the oscillator runs used.
    """
    script = ROOT / "model" / "noise.py"
    if not script.is_file():
        return None
    progress("noise", f"model/noise.py at band {band}, tail {tail}")
    folder = setup["dir"] / "noise"
    folder.mkdir(exist_ok=True)

    # the budget runs its decks in its own folder, with the corner's start-up file
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not init.is_file():
        raise RuntimeError("no .spiceinit in SPICE_USERINIT_DIR for the noise budget's decks")
    shutil.copy(init, folder / ".spiceinit")
    run = subprocess.run([sys.executable, str(script), "--header", setup["header"], "--netlist",
                          setup["netlist"], "--dir", str(folder), "--params", str(parameters),
                          "--band", str(band), "--tail", str(tail)],
                         cwd=ROOT, stdout=subprocess.PIPE, stderr=None, text=True)
    (setup["dir"] / "noise.log").write_text(run.stdout)
    if run.returncode != 0:
        raise RuntimeError(f"model/noise.py exit {run.returncode}; see {setup['dir'] / 'noise.log'}")
    lines = re.findall(r"^\s*(jitter\w*)\s*=\s*(\S+)\s*$", run.stdout, re.M)
    if not any(name == "jitter_ps" for name, _ in lines):
        raise RuntimeError("model/noise.py printed no jitter_ps")
    return {name: float(value) for name, value in lines}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def parameter_values(setup, lpf, osc, gm, gate, trip, window):
    """The model's parameter file's values at this corner, from the block runs; the drift only where
    the oscillator's drift runs were made."""
    low, high = window
    phase_per_second = 2 * math.pi * TARGET
    values = {
        "fref_mhz":           FREF / 1e6,
        "vmid_v":             lpf["vmid"],
        "vctrl_min_v":        WINDOW[0],
        "vctrl_max_v":        WINDOW[1],
        "f_code0_ghz":        osc["f_code0"] / 1e9,
        "band_lsb_mhz":       osc["lsb"] / 1e6,
        "kvco_mhz_v":         osc["kvco"] / 1e6,
        "kvco_curv":          osc["kvco_curv"],
        "temp_c":             setup["temp"],
        "amp_v_per_code":     osc["amp_per_code"],
        "amp_code0_v":        osc["amp_code0"],
        "lvl_v":              trip,
        "sampler_gain_v_rad": abs(osc["gain"]),
        "sampler_offset_rad": -osc["offset"],
        "gm_us":              gm["gm"] * 1e6,
        "pump_window_ns":     gate["tau"] * 1e9,
        "pump_sat_ua":        gm["sat"] * 1e6,
        "helper_ua":          (gm["up"] + gm["down"]) / 2 * 1e6,
        "helper_window_ns":   gate["pgate"] * 1e9,
        "r1_kohm":            lpf["r1"] / 1e3,
        "c1_pf":              lpf["c1"] * 1e12,
        "c2_pf":              lpf["c2"] * 1e12,
        "preset_ns":          lpf["preset"] * 1e9,
        "wincmp_ps":          (high - low) / 2 / abs(osc["gain"]) / phase_per_second * 1e12,
    }
    if "drift_ppm_c" in osc:
        values["drift_ppm_c"] = osc["drift_ppm_c"]
    return values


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
        "dir": folder,
    }
    if shutil.which("ngspice") is None:
        print("model: ngspice is not on the path", file=sys.stderr)
        return 1

    try:
        lpf, trip, bias_us, start = together(lambda: filter_and_preset(setup), lambda: pkdet_trip(setup),
                                             lambda: bias_start(setup), lambda: refbuf_start(setup))
        osc = oscillator(setup, lpf["vmid"], trip)
        gm = pump(setup, osc["common"], lpf["vmid"])
        gate, (low, high) = together(lambda: window(setup, osc, gm["gm"]),
                                     lambda: wincmp(setup, osc["common"]))
        # mode B's runs cost a minute a corner, beyond the bench's share: on request (make modes)
        other = mode_b(setup, osc, lpf["vmid"]) if os.environ.get("MODEL_MODE_B") == "1" else None
    except (RuntimeError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    # loop at vmid and at both ends of the lock range
    kd = abs(osc["gain"]) * gm["gm"] * gate["tau"] * FREF
    loop = {"kd": kd, "kvco": osc["kvco"], "r1": lpf["r1"], "c1": lpf["c1"], "c2": lpf["c2"],
            "tau": gate["tau"], "delay": gate["delay"]}
    reach_hz = 1.25 * (abs(osc["lsb"]) / 2 + abs(osc["drift"]))
    reach_v = min(reach_hz / abs(osc["kvco"]), (WINDOW[1] - WINDOW[0]) / 2)
    slope = np.polyder(osc["curve"])
    ends = {"low": max(lpf["vmid"] - reach_v, WINDOW[0]), "high": min(lpf["vmid"] + reach_v, WINDOW[1])}
    try:
        figures = meas.loop_figures(loop)
        edge_figures = {side: meas.loop_figures(dict(loop, kvco=float(np.polyval(slope, vctrl))))
                        for side, vctrl in ends.items()}
    except ValueError as problem:
        print(f"model: loop: {problem}", file=sys.stderr)
        return 1

    # each mode's lock point, where the curve of the band that the bank fit picks meets its target,
    # and mode B at vmid; K_d is mode A's. No figure (and the reason on stderr) where a curve does
    # not meet its target within the window: these figures are no row
    lock_figures = {}
    curves = [("", osc["curve"], TARGET)]
    if other is None:
        print("model: mode B's band runs are made on request (MODEL_MODE_B=1, make modes): "
              "bw_b_mhz and bw_lock_b_mhz are not measured", file=sys.stderr)
    else:
        curves.append(("_b", other["curve"], HARMONIC_B * FREF))
        try:
            kvco_b = float(np.polyval(np.polyder(other["curve"]), lpf["vmid"]))
            at_vmid_b = meas.loop_figures(dict(loop, kvco=kvco_b))
            lock_figures.update(band_b_code=other["band"], f_band_b_vmid_ghz=other["f_vmid"] / 1e9,
                                kvco_b_mhz_v=kvco_b / 1e6, bw_b_mhz=at_vmid_b["bw_mhz"],
                                peaking_b_db=at_vmid_b["peaking_db"])
        except ValueError as problem:
            print(f"model: mode B at vmid: {problem}; bw_b_mhz is not measured", file=sys.stderr)
    for suffix, curve, target in curves:
        try:
            lock_v = meas.lock_vctrl(curve, target, lpf["vmid"], WINDOW)
            at_lock = meas.loop_figures(dict(loop, kvco=float(np.polyval(np.polyder(curve), lock_v))))
            lock_figures.update({f"bw_lock{suffix}_mhz": at_lock["bw_mhz"],
                                 f"peaking_lock{suffix}_db": at_lock["peaking_db"],
                                 f"lock_vctrl{suffix}_v": lock_v})
        except ValueError as problem:
            print(f"model: lock point{suffix}: {problem}; bw_lock{suffix}_mhz is not measured", file=sys.stderr)

    parameters = parameter_values(setup, lpf, osc, gm, gate, trip, (low, high))
    parameters.update({"bias_us": bias_us, "refbuf_skip": start["skip"], "refbuf_shift_ps": start["shift"] * 1e12,
                       "refbuf_tau_ns": start["tau"] * 1e9})
    params_file = folder / "model.params"
    meas.write_parameters(params_file, parameters, COMMENTS)

    printed = {
        **figures,
        "bw_low_mhz":        edge_figures["low"]["bw_mhz"],
        "bw_high_mhz":       edge_figures["high"]["bw_mhz"],
        "peaking_low_db":    edge_figures["low"]["peaking_db"],
        "peaking_high_db":   edge_figures["high"]["peaking_db"],
        **lock_figures,
        "kvco_mhz_v":        osc["kvco"] / 1e6,
        "kvco_low_mhz_v":    np.polyval(slope, ends["low"]) / 1e6,
        "kvco_high_mhz_v":   np.polyval(slope, ends["high"]) / 1e6,
        "reach_v":           reach_v,
        "drift_mhz":         osc["drift"] / 1e6,
        "lock_low_v":        ends["low"],
        "lock_high_v":       ends["high"],
        "band_code":         osc["band"],
        "tail_code":         osc["tail"],
        "f_band_vmid_ghz":   osc["f_band_vmid"] / 1e9,
        "f_code63_ghz":      osc["f_code63"] / 1e9,
        "amplitude_v":       osc["amplitude"],
        "hold_common_v":     osc["common"],
        "pump_offset_ua":    gm["offset"] * 1e6,
        "pump_sat_high_ua":  gm["sat_high"] * 1e6,
        "pump_sat_low_ua":   gm["sat_low"] * 1e6,
        "helper_up_ua":      gm["up"] * 1e6,
        "helper_down_ua":    gm["down"] * 1e6,
        "pgate_ns":          gate["pgate"] * 1e9,
        "helper_slew_us":    (0.5 * abs(osc["lsb"]) / abs(osc["kvco"])) * (lpf["c1"] + lpf["c2"])
                             / (min(gm["up"], gm["down"]) * gate["pgate"] * FREF) * 1e6,
        "pump_delay_ns":     gate["delay"] * 1e9,
        "refbuf_settle_us":  start["settle"] * 1e6,
        "sampling_delay_ns": gate["sampling_delay"] * 1e9,
        "held_plus_mv":      gate["held_plus"] * 1e3,
        "held_minus_mv":     gate["held_minus"] * 1e3,
        "wincmp_low_mv":     low * 1e3,
        "wincmp_high_mv":    high * 1e3,
        "preset_rc_ns":      lpf["preset"] * 1e9,
        **{name: value for name, value in parameters.items() if name not in ("fref_mhz", "kvco_mhz_v")},
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    # the real-number model and the noise budget, where they are in the tree
    status = 0
    try:
        relayed = real_number_model(setup, params_file)
        if relayed is None:
            print("model: model/scenarios.sv is not in this tree: cold_lock_us, relock_standby_us, "
                  "relock_mode_us and assert_failures are not measured", file=sys.stderr)
        else:
            # the scenarios exit non-zero after their figures when an assertion failed:
            # the figures still print, and assert_failures carries the failure
            for name, value in relayed[0].items():
                print(f"{name} = {value:.6g}")
        if setup["corner"] != NOISE_CORNER:
            print(f"model: the noise budget runs at {NOISE_CORNER} only, where the jitter row is judged; "
                  f"jitter_ps is not measured at {setup['corner']}", file=sys.stderr)
            jitter = {}
        else:
            jitter = noise_budget(setup, params_file, osc["band"], osc["tail"])
        if jitter is None:
            print("model: model/noise.py is not in this tree: jitter_ps is not measured", file=sys.stderr)
        else:
            for name, value in jitter.items():
                print(f"{name} = {value:.6g}")
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        status = 1

    print(f"wall_s = {time.time() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
