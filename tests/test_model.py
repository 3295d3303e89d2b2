# ----------------------------------------------------------------------------
# test_model.py  model bench measurements on signals with known answers
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import modelmeas  # noqa: E402


# ----------------------------------------------------------------------------
# Closed-loop response
# ----------------------------------------------------------------------------
def second_order(fn, zeta, frequency, zero=False):
    """|H| in dB of wn^2 / (s^2 + 2 zeta wn s + wn^2), or of the type-II form with its zero."""
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * fn
    numerator = 2 * zeta * wn * s + wn ** 2 if zero else wn ** 2
    return 20 * np.log10(np.abs(numerator / (s ** 2 + 2 * zeta * wn * s + wn ** 2)))


FREQUENCY = np.logspace(4, 9, 4001)


def test_butterworth_bandwidth_is_fn_without_peaking():
    bandwidth, peaking = modelmeas.response_figures(FREQUENCY, second_order(2e6, 1 / math.sqrt(2), FREQUENCY))
    assert bandwidth == pytest.approx(2e6, rel=0.002)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_underdamped_peaking_and_bandwidth():
    zeta = 0.3
    bandwidth, peaking = modelmeas.response_figures(FREQUENCY, second_order(1e6, zeta, FREQUENCY))
    expected_peak = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)))
    expected_bandwidth = 1e6 * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert peaking == pytest.approx(expected_peak, abs=0.01)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.002)


def test_type_two_loop_matches_its_closed_form():
    # C2, the hold's averaging and the delay made negligible: the classic type-II loop
    c1, r1, kvco, kd = 15e-12, 20e3, 70e6, 2.5e-6
    loop = {"kd": kd, "kvco": kvco, "r1": r1, "c1": c1, "c2": 1e-18, "tau": 1e-13, "delay": 0.0}
    figures = modelmeas.loop_figures(loop)
    wn = math.sqrt(kd * 2 * math.pi * kvco / c1)
    zeta = wn * r1 * c1 / 2
    a = 1 + 2 * zeta ** 2
    expected = wn / (2 * math.pi) * math.sqrt(a + math.sqrt(a ** 2 + 1))
    assert figures["zeta"] == pytest.approx(zeta, rel=1e-6)
    assert figures["bw_mhz"] == pytest.approx(expected / 1e6, rel=0.005)
    magnitude = second_order(wn / (2 * math.pi), zeta, FREQUENCY, zero=True)
    assert figures["peaking_db"] == pytest.approx(magnitude.max(), abs=0.01)
    # slower pole of the overdamped pair: wn (zeta - sqrt(zeta^2 - 1))
    assert zeta > 1
    assert figures["slow_pole_ns"] == pytest.approx(1e9 / (wn * (zeta - math.sqrt(zeta ** 2 - 1))), rel=0.001)


def test_doubled_gain_moves_the_bandwidth():
    loop = {"kd": 2.5e-6, "kvco": 70e6, "r1": 20e3, "c1": 15e-12, "c2": 0.33e-12, "tau": 2.24e-9,
            "delay": 0.2e-9}
    single = modelmeas.loop_figures(loop)
    double = modelmeas.loop_figures(dict(loop, kd=5e-6))
    assert double["bw_mhz"] / single["bw_mhz"] > 1.6
    assert double["kd_ua_rad"] == pytest.approx(2 * single["kd_ua_rad"])
    # the sign of Kvco is the loop's own: its magnitude sets the response
    assert modelmeas.loop_figures(dict(loop, kvco=-70e6))["bw_mhz"] == pytest.approx(single["bw_mhz"])


def test_delay_adds_peaking():
    loop = {"kd": 2.5e-6, "kvco": 70e6, "r1": 20e3, "c1": 15e-12, "c2": 0.33e-12, "tau": 2.24e-9,
            "delay": 0.0}
    late = modelmeas.loop_figures(dict(loop, delay=20e-9))
    assert late["peaking_db"] > modelmeas.loop_figures(loop)["peaking_db"] + 0.5


@pytest.mark.parametrize("frequency, magnitude, message", [
    ([1e3, 1e4], [0.0, -6.0], "at least 3"),
    ([1e3, 1e4, 1e5], [0.0, float("nan"), -6.0], "finite"),
    ([1e3, 1e5, 1e4], [0.0, -1.0, -6.0], "rising"),
    ([1e3, 1e4, 1e5], [-2.0, -3.5, -6.0], "starts at"),
    ([1e3, 1e4, 1e5], [0.0, -1.0, -2.0], "never falls"),
])
def test_garbled_response_fails(frequency, magnitude, message):
    with pytest.raises(ValueError, match=message):
        modelmeas.response_figures(frequency, magnitude)


def test_incomplete_loop_fails():
    loop = {"kd": 2.5e-6, "kvco": 70e6, "r1": 20e3, "c1": 15e-12, "c2": 0.3e-12, "tau": 2.2e-9, "delay": 0.2e-9}
    with pytest.raises(ValueError, match="missing: c1"):
        modelmeas.loop_figures({name: value for name, value in loop.items() if name != "c1"})
    with pytest.raises(ValueError, match="finite"):
        modelmeas.loop_figures(dict(loop, r1=float("nan")))
    with pytest.raises(ValueError, match="open"):
        modelmeas.loop_figures(dict(loop, kvco=0.0))


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------
PHASE = np.linspace(0, 4 * np.pi, 23)


def test_sampler_gain_and_offset():
    held = 0.3 * np.sin(PHASE - 0.2) + 0.01
    gain, offset = modelmeas.sampler_fit(PHASE, held)
    assert gain == pytest.approx(math.sqrt(0.3 ** 2 - 0.01 ** 2), rel=1e-6)
    assert offset == pytest.approx(0.2 + math.asin(-0.01 / 0.3), abs=1e-6)


def test_sampler_gain_sign():
    # a held voltage that falls with a late tank: the loop with positive Gm Kvco locks half a cycle away
    held = -0.3 * np.sin(PHASE - 0.2)
    gain, offset = modelmeas.sampler_fit(PHASE, held, 1)
    assert gain == pytest.approx(0.3, rel=1e-6)
    assert offset == pytest.approx(0.2 - math.pi, abs=1e-6)
    # with the loop's sign negative it locks on the falling zero, and the gain is negative
    gain, offset = modelmeas.sampler_fit(PHASE, held, -1)
    assert gain == pytest.approx(-0.3, rel=1e-6)
    assert offset == pytest.approx(0.2, abs=1e-6)


def test_sampler_fit_fails_on_bad_samples():
    with pytest.raises(ValueError, match="at least 6"):
        modelmeas.sampler_fit(PHASE[:4], np.sin(PHASE[:4]))
    with pytest.raises(ValueError, match="quadrant"):
        narrow = np.linspace(0, 1.0, 10)
        modelmeas.sampler_fit(narrow, np.sin(narrow))
    with pytest.raises(ValueError, match="finite"):
        held = np.sin(PHASE)
        held[3] = np.nan
        modelmeas.sampler_fit(PHASE, held)
    with pytest.raises(ValueError, match="exceeds its swing"):
        modelmeas.sampler_fit(PHASE, 0.1 * np.sin(PHASE) + 0.2)
    with pytest.raises(ValueError, match="sign"):
        modelmeas.sampler_fit(PHASE, np.sin(PHASE), 0)


# ----------------------------------------------------------------------------
# Pump, preset, wincmp, Kvco
# ----------------------------------------------------------------------------
def test_pump_transfer_picks_the_smaller_saturation_in_both_orders():
    vd = np.linspace(-1.5, 1.5, 1501)
    for high, low in ((5e-6, 3e-6), (3e-6, 5e-6)):
        current = 0.2e-6 + np.where(vd > 0, high * np.tanh(18e-6 * vd / high), low * np.tanh(18e-6 * vd / low))
        offset, gm, rise, fall, smaller = modelmeas.pump_transfer(vd, current)
        assert offset == pytest.approx(0.2e-6, rel=1e-6)
        assert gm == pytest.approx(18e-6, rel=0.01)
        assert rise == pytest.approx(high, rel=0.001)
        assert fall == pytest.approx(low, rel=0.001)
        assert smaller == pytest.approx(3e-6, rel=0.001)


def test_pump_transfer_fails_on_a_bad_sweep():
    vd = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError, match="rise"):
        modelmeas.pump_transfer(vd[::-1], vd)
    with pytest.raises(ValueError, match="pass zero"):
        modelmeas.pump_transfer(np.linspace(0.0, 0.5, 11), vd)
    with pytest.raises(ValueError, match="finite"):
        modelmeas.pump_transfer(vd, np.full(11, np.nan))


def gated(t, start, width, amplitude, period=5e-9, delay=0.2e-9):
    phase = np.mod(t - start, period)
    return np.where((phase >= delay) & (phase < delay + width), amplitude, 0.0)


def test_pump_window_and_centroid():
    t = np.linspace(0, 20e-9, 200001)
    instants = np.arange(4) * 5e-9
    gm, tau = 18e-6, 2.24e-9
    held_plus, held_minus = 0.1, -0.08
    offset = 0.3e-6
    plus = modelmeas.gated_charge(t, gated(t, 0, tau, gm * held_plus + offset), instants) + (held_plus,)
    minus = modelmeas.gated_charge(t, gated(t, 0, tau, gm * held_minus + offset), instants) + (held_minus,)
    width, centroid = modelmeas.pump_window(plus, minus, gm)
    assert width == pytest.approx(tau, rel=0.002)
    assert centroid == pytest.approx(0.2e-9 + tau / 2, rel=0.002)
    # the runs in the other order, and a pump of the wrong sign
    with pytest.raises(ValueError, match="not above"):
        modelmeas.pump_window(minus, plus, gm)
    with pytest.raises(ValueError, match="charge at the higher"):
        modelmeas.pump_window(minus[:2] + (held_plus,), plus[:2] + (held_minus,), gm)


def test_pump_window_counts_only_the_charge_per_held_volt():
    # a pump that carries the held error for only 0.65 of its gate reads 0.65 of the gate
    t = np.linspace(0, 20e-9, 200001)
    instants = np.arange(4) * 5e-9
    gm, gate = 30e-6, 3.4e-9
    plus = modelmeas.gated_charge(t, gated(t, 0, 0.65 * gate, gm * 0.1), instants) + (0.1,)
    minus = modelmeas.gated_charge(t, gated(t, 0, 0.65 * gate, -gm * 0.1), instants) + (-0.1,)
    width, _ = modelmeas.pump_window(plus, minus, gm)
    assert width == pytest.approx(0.65 * gate, rel=0.002)


def test_lock_vctrl_on_a_known_curve():
    # f = 6.39 GHz + 70 MHz/V (v - 0.6) + 20 MHz/V^2 (v - 0.6)^2 meets 6.4 GHz near 0.742 V
    curve = np.polyfit([0.3, 0.6, 0.9], [6.39e9 + 70e6 * d + 20e6 * d * d for d in (-0.3, 0.0, 0.3)], 2)
    expected = 0.6 + (-70e6 + math.sqrt(70e6 ** 2 + 4 * 20e6 * 10e6)) / (2 * 20e6)
    assert modelmeas.lock_vctrl(curve, 6.4e9, 0.6, (0.3, 0.9)) == pytest.approx(expected, abs=1e-6)
    # a falling curve meets it below vmid
    falling = np.polyfit([0.3, 0.6, 0.9], [6.39e9 - 70e6 * d for d in (-0.3, 0.0, 0.3)], 2)
    assert modelmeas.lock_vctrl(falling, 6.4e9, 0.6, (0.3, 0.9)) == pytest.approx(0.6 - 1 / 7, abs=1e-6)
    with pytest.raises(ValueError, match="does not reach"):
        modelmeas.lock_vctrl(curve, 6.5e9, 0.6, (0.3, 0.9))
    with pytest.raises(ValueError, match="three finite"):
        modelmeas.lock_vctrl([np.nan, 1.0, 2.0], 6.4e9, 0.6, (0.3, 0.9))


def test_edge_delay_of_known_instants():
    instants = 3.5e-9 + 0.59e-9 + np.arange(5) * 5e-9
    assert modelmeas.edge_delay(instants, 3.5e-9, 5e-9) == pytest.approx(0.59e-9, rel=1e-6)
    with pytest.raises(ValueError, match="before the first edge"):
        modelmeas.edge_delay(instants - 10e-9, 3.5e-9 + 40e-9, 5e-9)
    with pytest.raises(ValueError, match="no finite"):
        modelmeas.edge_delay([np.nan], 3.5e-9, 5e-9)


def refbuf_instants(skipped, shift, tau, count=60, t_en=21.5e-9, final=0.59e-9):
    """Sampling instants of a start that loses skipped edges, then decays from shift with tau."""
    first_edge = 23.5e-9 + skipped * 5e-9
    edges = first_edge + np.arange(count) * 5e-9
    return edges + final + (shift * np.exp(-(edges - first_edge) / tau) if tau > 0 else 0.0)


def test_refbuf_start_of_a_known_decay():
    # 30 edges lost, 2 ns late at first, decaying with 110 ns: within 2 ps after 110 ln(1000) ns
    instants = refbuf_instants(30, 2e-9, 110e-9, count=260)
    skipped, shift, settle, final, tau = modelmeas.refbuf_start(instants, 21.5e-9, 3.5e-9, 5e-9, 2e-12)
    assert skipped == 30
    assert tau == pytest.approx(110e-9, rel=0.02)
    assert shift == pytest.approx(2e-9, rel=0.002)
    assert final == pytest.approx(0.59e-9, abs=0.1e-12)
    expected = 23.5e-9 + 30 * 5e-9 + 110e-9 * math.log(1000) - 21.5e-9
    assert settle == pytest.approx(expected, abs=5e-9)
    # early edges are a negative departure
    early = modelmeas.refbuf_start(refbuf_instants(0, -0.5e-9, 50e-9, count=100), 21.5e-9, 3.5e-9, 5e-9, 2e-12)
    assert early[0] == 0 and early[1] == pytest.approx(-0.5e-9, rel=0.002)
    assert early[4] == pytest.approx(50e-9, rel=0.03)


def test_refbuf_start_at_once():
    skipped, shift, settle, final, tau = modelmeas.refbuf_start(refbuf_instants(0, 0.0, 0.0), 21.5e-9, 3.5e-9,
                                                                5e-9, 2e-12)
    assert (skipped, settle, tau) == (0, 0.0, 0.0)
    assert shift == pytest.approx(0.0, abs=1e-15)


def test_refbuf_start_fails_on_a_short_or_bad_run():
    # still 2 ns late over the whole run: too short to tell its final delay
    with pytest.raises(ValueError, match="too short"):
        modelmeas.refbuf_start(refbuf_instants(0, 2e-9, 1e-6, count=40), 21.5e-9, 3.5e-9, 5e-9, 2e-12)
    with pytest.raises(ValueError, match="needed"):
        modelmeas.refbuf_start(refbuf_instants(0, 0.0, 0.0, count=5), 21.5e-9, 3.5e-9, 5e-9, 2e-12)
    with pytest.raises(ValueError, match="rise"):
        modelmeas.refbuf_start(refbuf_instants(0, 0.0, 0.0)[::-1], 21.5e-9, 3.5e-9, 5e-9, 2e-12)
    with pytest.raises(ValueError, match="finite"):
        modelmeas.refbuf_start(np.full(30, np.nan), 21.5e-9, 3.5e-9, 5e-9, 2e-12)


def test_sampling_delays_stay_continuous_across_a_period():
    # a delay growing past a whole period keeps growing, not wrapping to zero
    instants = 3.5e-9 + np.arange(6) * 5e-9 + np.array([4.0, 4.6, 5.2, 5.8, 6.4, 7.0]) * 1e-9
    delays = modelmeas.sampling_delays(instants, 3.5e-9, 5e-9)
    assert np.allclose(np.diff(delays), 0.6e-9)
    assert delays[0] == pytest.approx(4.0e-9)


def test_settling_constant_and_the_slower_of_two():
    t = np.linspace(0, 100e-9, 5001)
    start = 1e-9
    fast = 0.6 - 0.3 * np.exp(-np.clip(t - start, 0, None) / 2e-9)
    slow = 0.6 - 0.3 * np.exp(-np.clip(t - start, 0, None) / 5e-9)
    first = modelmeas.settling_constant(t, fast, 0.6, start)
    second = modelmeas.settling_constant(t, slow, 0.6, start)
    assert first == pytest.approx(2e-9, rel=0.01)
    assert second == pytest.approx(5e-9, rel=0.01)
    assert modelmeas.slower([first, second]) == second
    assert modelmeas.slower([second, first]) == second
    with pytest.raises(ValueError, match="never comes within"):
        modelmeas.settling_constant(t, 0.3 + 0 * t + 1e-3 * t / t[-1], 0.6, start)
    with pytest.raises(ValueError, match="positive"):
        modelmeas.slower([2e-9, float("nan")])


def test_window_thresholds():
    level = np.linspace(-0.15, 0.15, 61)
    inside = (level > -0.062) & (level < 0.058)
    low, high = modelmeas.thresholds(level, inside)
    assert low == pytest.approx(-0.0625, abs=0.003)
    assert high == pytest.approx(0.0575, abs=0.003)
    with pytest.raises(ValueError, match="reaches an end"):
        modelmeas.thresholds(level, level < 0.05)
    with pytest.raises(ValueError, match="one run"):
        broken = inside.copy()
        broken[30] = False
        modelmeas.thresholds(level, broken)
    with pytest.raises(ValueError, match="rise"):
        modelmeas.thresholds(level[::-1], inside[::-1])


def test_slope_of_a_quadratic():
    voltage = [0.3, 0.6, 0.9]
    frequency = [6.30e9 + 70e6 * (v - 0.6) + 20e6 * (v - 0.6) ** 2 for v in voltage]
    assert modelmeas.slope_at(voltage, frequency, 0.6) == pytest.approx(70e6, rel=1e-9)
    assert modelmeas.slope_at(voltage, frequency, 0.9) == pytest.approx(70e6 + 2 * 20e6 * 0.3, rel=1e-9)
    with pytest.raises(ValueError, match="distinct"):
        modelmeas.slope_at([0.3, 0.3, 0.9], frequency, 0.6)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    modelmeas.write_parameters(path, {"gm_us": 18.2, "kvco_mhz_v": -70.5}, {"gm_us": "pump Gm, uS"})
    assert modelmeas.read_parameters(path) == {"gm_us": 18.2, "kvco_mhz_v": -70.5}
    with pytest.raises(ValueError, match="not a finite number"):
        modelmeas.write_parameters(path, {"gm_us": float("inf")}, {})


@pytest.mark.parametrize("case, message", [
    ("model_params_garbled.txt", "is not a number"),
    ("model_params_three_cells.txt", "is not 'name value'"),
])
def test_garbled_parameter_file_fails(case, message):
    with pytest.raises(ValueError, match=message):
        modelmeas.read_parameters(CASES / case)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelmeas.read_parameters(tmp_path / "absent.params")


def test_first_above():
    level = np.linspace(0.05, 0.45, 41)
    assert modelmeas.first_above(level, level > 0.181) == pytest.approx(0.19)
    with pytest.raises(ValueError, match="already above"):
        modelmeas.first_above(level, level > 0.0)
    with pytest.raises(ValueError, match="sweep higher"):
        modelmeas.first_above(level, level > 1.0)
    with pytest.raises(ValueError, match="falls back"):
        chatter = level > 0.181
        chatter[-3] = False
        modelmeas.first_above(level, chatter)


# ----------------------------------------------------------------------------
# Runs one after another
# ----------------------------------------------------------------------------
import time  # noqa: E402

import model as bench  # noqa: E402


def later(value, seconds, log):
    def call():
        log.append(("start", value, time.time()))
        time.sleep(seconds)
        log.append(("end", value, time.time()))
        return value
    return call


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_together_runs_one_call_at_a_time_in_order(first, second):
    # the slower call may come first or second: the results stay in call order,
    # and the second starts only when the first has ended (one ngspice at a time)
    log = []
    assert bench.together(later("a", first, log), later("b", second, log)) == ["a", "b"]
    assert [(kind, value) for kind, value, _ in log] == [("start", "a"), ("end", "a"), ("start", "b"), ("end", "b")]
    assert log[2][2] >= log[1][2]


def test_together_raises_a_failure():
    def broken():
        raise RuntimeError("ngspice osc: timestep too small")
    with pytest.raises(RuntimeError, match="timestep too small"):
        bench.together(later("a", 0.01, []), broken)


# ----------------------------------------------------------------------------
# Relocks over start phases, drift
# ----------------------------------------------------------------------------
def relock_lines(name, values):
    phases = [2 * math.pi * k / len(values) for k in range(len(values))]
    return "".join(f"{name} at phase_rad {phase:.4f}: {value:.3f} us\n" for phase, value in zip(phases, values))


def test_worst_relock_and_its_phase():
    values = [1.2, 1.3, 1.1, 1.5, 1.25, 1.0, 1.05, 1.45]
    # the scenarios' own summary lines (relock_standby_us = ...) are not phases
    text = "model: cold\n" + relock_lines("relock_standby", values) + "relock_standby_us = 9.9\n"
    us, phase = modelmeas.worst_relock(text, "relock_standby")
    assert us == pytest.approx(1.5)
    assert phase == pytest.approx(2 * math.pi * 3 / 8, abs=1e-4)
    # the same values in the other order: the worst follows its phase
    us, phase = modelmeas.worst_relock(relock_lines("relock_standby", values[::-1]), "relock_standby")
    assert us == pytest.approx(1.5)
    assert phase == pytest.approx(2 * math.pi * 4 / 8, abs=1e-4)
    # lines of the other relock are not counted
    mixed = relock_lines("relock_mode", [9.0] * 8) + relock_lines("relock_standby", values)
    assert modelmeas.worst_relock(mixed, "relock_standby")[0] == pytest.approx(1.5)
    assert modelmeas.worst_relock(mixed, "relock_mode")[0] == pytest.approx(9.0)


def test_worst_relock_over_two_directions_a_phase():
    # a mode relock prints both directions at each phase: 16 lines, 8 phases
    text = relock_lines("relock_mode", [1.0] * 8) + relock_lines("relock_mode", [1.2, 1.9] + [0.9] * 6)
    assert modelmeas.worst_relock(text, "relock_mode") == pytest.approx((1.9, 2 * math.pi / 8), abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (relock_lines("relock_standby", [1.2] * 7), "7 start phases"),
    (relock_lines("relock_standby", [1.2] * 8).replace(": 1.200 us", ": nan us", 1), "out of range"),
    (relock_lines("relock_standby", [1.2] * 8).replace(": 1.200 us", ": -1.2 us", 1), "out of range"),
    (relock_lines("relock_standby", [1.2] * 8) + "relock_standby at phase_rad 0.1:\n", "unreadable"),
    (relock_lines("relock_standby", [1.2] * 8).replace("1.200", "1.2x", 1), "unreadable|not a number"),
    (relock_lines("relock_standby", [1.2] * 8).replace("phase_rad 0.0000", "phase_rad 7.0000"), "out of range"),
    ("", "0 start phases"),
])
def test_garbled_relock_lines_fail(text, message):
    with pytest.raises(ValueError, match=message):
        modelmeas.worst_relock(text, "relock_standby")


def scenario_log(standby, mode=None, offset=0.0, exit=0, kinds=(1.0, 1.0, 1.0), own=None, cold=10.0, failures=0):
    """A scenario run's log: its relock lines, then its summary (own: the run's own worst, if not the lines')."""
    text = "model: reset release locked after 10.000 us\n" + relock_lines("relock_standby", standby)
    text += relock_lines("relock_mode", mode) if mode else ""
    if cold is not None:
        text += f"cold_lock_us = {cold:.3f}\n"
    text += f"relock_standby_us = {own if own is not None else max(standby):.3f}\n"
    text += f"relock_standby_offset_mhz = {offset:.3f}\nrelock_standby_exit = {exit}\n"
    text += "".join(f"relock_standby_{name}_us = {value:.3f}\n" for name, value in zip(("held", "long", "other"), kinds))
    text += f"relock_mode_us = {max(mode) if mode else 0.0:.3f}\n"
    if failures is not None:
        text += f"assert_failures = {failures}\n"
    return text


def scenario_logs(above_worst, below_worst):
    native = scenario_log([1.2] * 8, mode=[1.3] * 7 + [1.6], offset=-4.7, exit=0, kinds=(1.2, 1.1, 1.0))
    above = scenario_log([1.1] * 7 + [above_worst], offset=7.1, exit=1, kinds=(1.1, above_worst, 1.3))
    below = scenario_log([1.0, below_worst] + [1.1] * 6, offset=-7.1, exit=2, kinds=(1.0, 1.4, below_worst))
    return {"scenarios": native, "scenarios_above": above, "scenarios_below": below}


@pytest.mark.parametrize("above, below, offset, exit, phase", [
    (1.9, 1.7, 7.1, 1, 2 * math.pi * 7 / 8),
    (1.7, 1.9, -7.1, 2, 2 * math.pi / 8),
])
def test_scenario_figures_take_the_worst_run(tmp_path, above, below, offset, exit, phase):
    # the worst standby exit may be in either moved bank: its lock point, exit and phase follow it
    figures = bench.scenario_figures(scenario_logs(above, below), tmp_path)
    assert figures["relock_standby_us"] == pytest.approx(1.9)
    assert figures["relock_standby_phase_rad"] == pytest.approx(phase, abs=1e-4)
    assert figures["relock_standby_offset_mhz"] == pytest.approx(offset)
    assert figures["relock_standby_exit"] == exit
    assert figures["relock_standby_long_us"] == pytest.approx(max(above, 1.4))
    assert figures["relock_standby_other_us"] == pytest.approx(max(below, 1.3))
    assert figures["relock_standby_held_us"] == pytest.approx(1.2)
    # the mode changes and the cold start come from the bank as measured
    assert figures["relock_mode_us"] == pytest.approx(1.6)
    assert figures["cold_lock_us"] == pytest.approx(10.0)
    assert figures["assert_failures"] == 0


def test_scenario_figures_add_the_assertion_failures(tmp_path):
    logs = scenario_logs(1.9, 1.7)
    logs["scenarios_below"] = logs["scenarios_below"].replace("assert_failures = 0", "assert_failures = 2")
    assert bench.scenario_figures(logs, tmp_path)["assert_failures"] == 2


def test_scenario_figures_count_failed_assertions(tmp_path):
    # a run that counted failed assertions ends with its own fatal line, after its figures
    logs = scenario_logs(1.9, 1.7)
    logs["scenarios_below"] = logs["scenarios_below"].replace(
        "assert_failures = 0", "assert_failures = 3\nFATAL: model/scenarios.sv:330: model: 3 assertions failed")
    figures = bench.scenario_figures(logs, tmp_path)
    assert figures["assert_failures"] == 3
    assert figures["relock_standby_us"] == pytest.approx(1.9)


@pytest.mark.parametrize("run, old, new, message", [
    # a run whose own worst is not the worst of its lines
    ("scenarios_above", "relock_standby_us = 1.900", "relock_standby_us = 1.100", "relock_standby_us"),
    # a run that failed, or lacks a figure
    ("scenarios_below", "assert_failures = 0", "FATAL: model: no lock within 40 us", "no lock"),
    # a fatal line that reads as the assertions' but disagrees with the run's count
    ("scenarios_below", "assert_failures = 0",
     "assert_failures = 0\nFATAL: model/scenarios.sv:330: model: 2 assertions failed", "assert_failures"),
    ("scenarios_above", "assert_failures = 0",
     "assert_failures = 1\nFATAL: model/scenarios.sv:330: model: 2 assertions failed", "assert_failures"),
    ("scenarios_above", "assert_failures = 0\n", "", "assert_failures"),
    ("scenarios", "cold_lock_us = 10.000\n", "", "cold_lock_us"),
    ("scenarios", "relock_mode at", "relock_mode near", "relock_mode_us"),
])
def test_scenario_figures_fail_on_a_bad_run(tmp_path, run, old, new, message):
    logs = scenario_logs(1.9, 1.7)
    assert old in logs[run]
    logs[run] = logs[run].replace(old, new)
    with pytest.raises(RuntimeError, match=message):
        bench.scenario_figures(logs, tmp_path)


def test_drift_per_degree():
    # 6.4 GHz rising 14.5 MHz over 145 C: 15.6 ppm/C
    assert modelmeas.drift_ppm_c(6.39275e9, 6.40725e9, -40, 105) == pytest.approx(15.625, rel=1e-4)
    # falling with temperature in the other order gives the opposite sign
    assert modelmeas.drift_ppm_c(6.40725e9, 6.39275e9, -40, 105) == pytest.approx(-15.625, rel=1e-4)
    with pytest.raises(ValueError):
        modelmeas.drift_ppm_c(6.4e9, 6.41e9, 105, -40)
    with pytest.raises(ValueError):
        modelmeas.drift_ppm_c(0.0, 6.41e9, -40, 105)


# ----------------------------------------------------------------------------
# Start-up time
# ----------------------------------------------------------------------------
def test_start_time_of_a_known_exponential():
    # 0.6 (1 - exp(-(t - 2 ns) / 5 ns)) enters 1 % of 0.6 at 5 ln(100) ns after 2 ns
    t = np.linspace(0, 200e-9, 20001)
    v = np.where(t > 2e-9, 0.6 * (1 - np.exp(-(t - 2e-9) / 5e-9)), 0.0)
    assert modelmeas.start_time(t, v, 0.01, 2e-9, 40e-9) == pytest.approx(5e-9 * math.log(100), rel=2e-3)
    # a band twice as wide is entered ln(2) time constants earlier
    assert modelmeas.start_time(t, v, 0.02, 2e-9, 40e-9) == pytest.approx(5e-9 * math.log(50), rel=2e-3)


def test_start_time_counts_the_last_exit_of_a_ringing_start():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.6 + 0.1 * np.exp(-t / 5e-9) * np.cos(2 * np.pi * t / 4e-9)
    settled = modelmeas.start_time(t, v, 0.01, 0.0, 20e-9)
    # the envelope reaches 6 mV at 5 ln(100 / 6) ns; the last exit lies within a period before
    assert 5e-9 * math.log(100 / 6) - 4e-9 < settled <= 5e-9 * math.log(100 / 6) + 1e-10


@pytest.mark.parametrize("case", ["unsettled", "nan", "time_back", "short", "zero"])
def test_start_time_fails_on_bad_runs(case):
    t = np.linspace(0, 100e-9, 1001)
    v = 0.6 * (1 - np.exp(-t / 5e-9))
    if case == "unsettled":
        v = 0.6 * t / t[-1]
    elif case == "nan":
        v[500] = np.nan
    elif case == "time_back":
        t[500] = t[499]
    elif case == "short":
        t, v = t[:2], v[:2]
    elif case == "zero":
        v = np.zeros_like(t)
    with pytest.raises(ValueError):
        modelmeas.start_time(t, v, 0.01, 0.0, 20e-9)


# ----------------------------------------------------------------------------
# Reference, the sweep's length, the runs' CPU time
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [0.3e-9, 0.43e-9, 0.8e-9])
def test_sweep_holds_six_samples_after_its_settling(delay):
    # the reference rises at 1 ns and falls half a detuned period later (a sixth of a VCO cycle a period at
    # 6.4 GHz); refbuf's clk_s falls a delay after it, and sampler_samples keeps those before the last 1.5 ns
    period = 32 / (6.4e9 - 200e6 / 6)
    instants = 1e-9 + period / 2 + delay + period * np.arange(10)
    kept = instants[(instants > bench.SAMPLER_SETTLE) & (instants < bench.SAMPLER_NS * 1e-9 - 1.5e-9)]
    assert len(kept) >= 6


def test_child_cpu_counts_an_ended_child():
    before = bench.child_cpu()
    subprocess.run([sys.executable, "-c", "import time\nwhile time.process_time() < 0.4: pass"], check=True)
    assert 0.35 < bench.child_cpu() - before < 0.7


def test_oscillator_settings_tell_runs_apart():
    same = bench.oscillator_settings(23, 8, 0.6106)
    assert same == bench.oscillator_settings(23, 8, 0.6106, bench.OSC_NS, 1 / bench.FREF, None, bench.OSC_KICK)
    assert same != bench.oscillator_settings(23, 8, 0.6106, sweep=True)
    assert same != bench.oscillator_settings(23, 8, 0.6106, 37)
    assert same != bench.oscillator_settings(23, 8, 0.6106, temp=-40)
