# ----------------------------------------------------------------------------
# test_inlock.py  in-lock run and model comparison on known answers
# ----------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inlock  # noqa: E402

PS = 1e-12
NS = 1e-9
FREF = 200e6
TVCO = 1 / (32 * FREF)
DEFAULTS = ROOT / "model" / "params_default.txt"
STATE = {"band": 23, "tail": 8, "vctrl_v": 0.6, "c1_v": 0.6, "vmid_v": 0.61, "held_phase_s": -10 * PS,
         "amplitude_v": 0.22, "kvco_hz_v": 75e6, "c1_f": 18e-12, "c2_f": 0.4e-12}
SETUP = {"vdd": 1.2, "corner": "tt"}
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


# ----------------------------------------------------------------------------
# Deck values
# ----------------------------------------------------------------------------
def test_values_file_ties_each_code_bit():
    text = inlock.values_file(STATE, 1.6e-9, 55e-9, "test")
    # band 23 = 010111, tail 8 = 01000, LSB first
    for bit, level in enumerate("hi hi hi lo hi lo".split()):
        assert f"Xband{bit} band{bit} vdd 0 sg13g2_tie{level}" in text
    for bit, level in enumerate("lo lo lo hi lo".split()):
        assert f"Xtail{bit} tail{bit} vdd 0 sg13g2_tie{level}" in text
    assert "ref_delay=1.600000e-09" in text and "stop_time=5.500000e-08" in text
    assert "vctrl_start=0.600000" in text


@pytest.mark.parametrize("key, code", [("band", 64), ("tail", 32), ("band", -1)])
def test_values_file_refuses_a_code_that_does_not_fit(key, code):
    with pytest.raises(ValueError, match="does not fit"):
        inlock.values_file({**STATE, key: code}, 1.6e-9, 55e-9, "test")


def test_trouble_in_a_log():
    assert inlock.trouble("Note: Simulation executed from .control section\n", 0) is None
    assert "timestep too small" in inlock.trouble("doAnalyses: timestep too small; time = 1e-9\n", 0)
    assert inlock.trouble("Error: no such subcircuit\n", 0).startswith("Error")
    assert inlock.trouble("", 1) == "exit 1"


# ----------------------------------------------------------------------------
# Placing the step
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("wanted", [+22 * PS, -35 * PS, 0.0])
def test_placement_puts_the_instant_at_the_wanted_error(wanted):
    cycle = 1 / 6.37e9
    tank = 2.3 * PS + cycle * np.arange(40)
    samples = np.array([4.43 * NS])
    delay, instant, found = inlock.placement(samples, tank, 1.5 * NS, wanted)
    assert found == pytest.approx(cycle, rel=1e-9)
    # the run proper's instant keeps refbuf's delay of 2.93 ns
    assert instant == pytest.approx(delay + 2.93 * NS, abs=1e-15)
    nearest = tank[np.argmin(np.abs(tank - instant))]
    assert nearest - instant == pytest.approx(wanted, abs=1e-15)
    assert samples[0] <= instant < samples[0] + cycle


def test_placement_refuses_a_tank_that_is_not_running():
    samples = np.array([4.43 * NS])
    with pytest.raises(ValueError, match="tank crossings"):
        inlock.placement(samples, np.array([1.2 * NS, 1.4 * NS]), 1.5 * NS, 0.0)
    with pytest.raises(ValueError, match="GHz in the placing run"):
        inlock.placement(samples, 1e-9 + np.arange(40) / 3.2e9, 1.5 * NS, 0.0)
    with pytest.raises(ValueError, match="no sampling instant"):
        inlock.placement(np.array([]), 1e-9 + np.arange(40) * TVCO, 1.5 * NS, 0.0)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
def synthetic_run(harmonic=32, step=12 * PS, charge_sign=1, current=-10e-3):
    """A run's table, instants and crossings: the error decays from held + step, C1 moves by charge_sign."""
    t = np.linspace(0, 56 * NS, 56001)
    instants = 4.5 * NS + np.arange(11) / FREF
    held = STATE["held_phase_s"]
    error = held + step * np.exp(-np.arange(11) / 8)
    period = 1 / (harmonic * FREF)
    # crossings: each instant's own crossing, the rest evenly between
    tank = []
    for k in range(10):
        start, end = instants[k] + error[k], instants[k + 1] + error[k + 1]
        tank += list(np.linspace(start, end, harmonic + 1)[:-1])
    tank = np.array(sorted(list(instants[0] + error[0] - period * np.arange(1, 20)) + tank
                           + list(instants[10] + error[10] + period * np.arange(0, 20))))
    ramp = charge_sign * 2e-3 * np.clip((t - instants[0]) / (50 * NS), 0, 1)
    data = {"time": t, "xpll.vctrl": 0.6 + ramp, "xpll.xlpf.c1": 0.6 + ramp,
            "i(v1)": np.full_like(t, current)}
    return data, instants, tank


def test_figures_of_a_run_in_lock():
    data, instants, tank = synthetic_run()
    results, trajectory, problems = inlock.figures_of(SETUP, STATE, data, instants, tank)
    assert problems == []
    assert results["count_error"] == 0 and results["inlock_cycles"] == 320
    assert results["correction_sign"] == 1
    assert results["power_mw"] == pytest.approx(12.0, rel=1e-3)
    assert results["inlock_charge_fc"] == pytest.approx((18e-12 + 0.4e-12) * 2e-3 * 1e15, rel=1e-3)
    assert results["inlock_step_ps"] == pytest.approx(12.0)
    # model sign: a late oscillator is a negative error
    assert trajectory["step"] == pytest.approx(-2 * math.pi * 12 * PS / TVCO)
    assert trajectory["held"] == pytest.approx(2 * math.pi * 10 * PS / TVCO)
    assert len(trajectory["errors"]) == 11


def test_figures_of_a_run_one_harmonic_off():
    data, instants, tank = synthetic_run(harmonic=31)
    results, _, _ = inlock.figures_of(SETUP, STATE, data, instants, tank)
    assert results["count_error"] == 10


@pytest.mark.parametrize("step, charge_sign, expected", [(+12 * PS, -1, -1), (-12 * PS, -1, 1), (-12 * PS, 1, -1)])
def test_figures_of_a_run_sign_both_ways(step, charge_sign, expected):
    data, instants, tank = synthetic_run(step=step, charge_sign=charge_sign)
    results, _, _ = inlock.figures_of(SETUP, STATE, data, instants, tank)
    assert results["correction_sign"] == expected


def test_figures_of_a_run_leave_out_what_they_cannot_measure():
    data, instants, tank = synthetic_run(charge_sign=0, current=+1e-3)
    results, _, problems = inlock.figures_of(SETUP, STATE, data, instants, tank)
    assert "correction_sign" not in results and "power_mw" not in results
    assert any(problem.startswith("correction_sign") for problem in problems)
    assert any(problem.startswith("power_mw") for problem in problems)
    with pytest.raises(ValueError, match="sampling instants"):
        inlock.figures_of(SETUP, STATE, data, instants[:6], tank)


def test_run_refuses_an_incomplete_state():
    with pytest.raises(ValueError, match="held_phase_s"):
        inlock.run(SETUP, {key: value for key, value in STATE.items() if key != "held_phase_s"})


# ----------------------------------------------------------------------------
# The comparison's arithmetic
# ----------------------------------------------------------------------------
def decay(count, size, rate):
    return size * np.exp(-np.arange(count) / rate)


def test_settle_difference_known_answer():
    run = 0.3 + decay(200, 0.8, 20)
    assert inlock.settle_difference(run, run - 0.3) == pytest.approx(0.0, abs=1e-9)
    # a model 10 % of the step away at its start
    model = decay(200, 0.88, 20)
    assert inlock.settle_difference(run, model) == pytest.approx(10.0, rel=1e-3)
    assert inlock.settle_difference(model, run) == pytest.approx(10.0 / 1.1, rel=1e-3)


def test_settle_difference_unwraps_both():
    run = decay(200, 3.0, 30)
    wrapped = (run + math.pi) % (2 * math.pi) - math.pi
    assert inlock.settle_difference(wrapped, run) == pytest.approx(0.0, abs=1e-9)


def test_inlock_difference_known_answer():
    model = np.concatenate((np.full(5, 0.02), 0.02 - decay(595, 0.5, 8)))
    trajectory = {"errors": 0.1 - decay(11, 0.5, 8), "held": 0.1}
    assert inlock.inlock_difference(trajectory, model, 0.5) == pytest.approx(0.0, abs=1e-9)
    slower = {"errors": 0.1 - decay(11, 0.5, 12), "held": 0.1}
    expected = np.max(np.abs(decay(11, 0.5, 12) - decay(11, 0.5, 8))) / 0.5 * 100
    assert inlock.inlock_difference(slower, model, 0.5) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# The model against itself
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    setup = {"dir": tmp_path_factory.mktemp("inlock_model")}
    image = inlock.build_model(setup)
    settle, log = inlock.run_model(setup, image, DEFAULTS, "own_settle",
                                   [f"+settlefile={setup['dir'] / 'own_settle.txt'}", "+settle_band=23",
                                    "+settle_tail=8", "+settle_rot=3", "+settle_phase=0.7", "+settle_error_mhz=2.5",
                                    "+settle_periods=300"])
    step, _ = inlock.run_model(setup, image, DEFAULTS, "own_step",
                               ["+step=0.5", "+step_df=0.4", f"+stepfile={setup['dir'] / 'own_step.txt'}"])
    return setup, settle, step, log


@needs_icarus
def test_model_agreement_of_the_model_with_itself(model_runs):
    setup, settle, step, log = model_runs

    # the settling start is 0.7 rad from where the model holds, with its own lock error
    assert settle[0] - settle[-20:].mean() == pytest.approx(0.7, abs=0.01)
    assert "settling start, band 23, tail 8" in log

    shown = np.flatnonzero(np.abs(step - step[-20:].mean()) >= 0.25)[0]
    held = step[-20:].mean()
    trajectory = {"errors": step[shown:shown + 11], "held": held, "step": step[shown] - held,
                  "freq_error_hz": 0.4e6}
    start = {"band": 23, "tail": 8, "rot": 3, "start_error_hz": 2.5e6,
             "trajectory": (5 * NS * np.arange(len(settle)), settle)}
    figures = inlock.model_agreement(setup, DEFAULTS, start, trajectory)
    assert figures["model_err_settle_pct"] < 1.0
    assert figures["model_err_inlock_pct"] < 1.0
    assert figures["model_err_pct"] == max(figures["model_err_settle_pct"], figures["model_err_inlock_pct"])

    # runs that move by a known amount more than the model are told apart
    moved = step[shown:shown + 11] - held
    slower = dict(trajectory, errors=held + moved * np.linspace(1, 1.3, 11))
    expected = np.max(np.abs(moved * (np.linspace(1, 1.3, 11) - 1))) / abs(moved[0]) * 100
    assert inlock.model_agreement(setup, DEFAULTS, start, slower)["model_err_inlock_pct"] == \
        pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("change, message", [
    ({"band": None}, "lacks band"),
    ({"rot": None}, "lacks rot"),
    ({"trajectory": (np.arange(5), np.zeros(5))}, "at least 22"),
    ({"trajectory": (np.arange(40), np.full(40, np.nan))}, "finite"),
])
def test_model_agreement_refuses_a_bad_settling_start(tmp_path, change, message):
    setup = {"dir": tmp_path}
    settle = decay(300, 0.7, 20)
    start = {"band": 23, "tail": 8, "rot": 3, "start_error_hz": 2.5e6,
             "trajectory": (5 * NS * np.arange(len(settle)), settle), **change}
    trajectory = {"errors": np.zeros(11), "held": 0.0, "step": -0.5, "freq_error_hz": 0.0}
    with pytest.raises(ValueError, match=message):
        inlock.model_agreement(setup, DEFAULTS, start, trajectory)


def test_model_agreement_refuses_a_missing_parameter_file(tmp_path):
    start = {"band": 23, "tail": 8, "rot": 3, "start_error_hz": 2.5e6, "trajectory": (np.arange(40), np.zeros(40))}
    with pytest.raises(ValueError, match="no model parameter file"):
        inlock.model_agreement({"dir": tmp_path}, tmp_path / "none.params", start, {})
