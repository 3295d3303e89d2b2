# ----------------------------------------------------------------------------
# test_loopmeas.py  loop bench measurements on waveforms with known answers
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "loopmeas.py"
sys.path.insert(0, str(SCRIPT.parent))

import loopmeas  # noqa: E402

VDD = 1.2
FREF = 200e6
TREF = 1 / FREF
FVCO = 6.4e9
TVCO = 1 / FVCO
PS = 1e-12
NS = 1e-9
HEADER = ["time", "time", "v(outp)", "v(outn)", "v(clk_s)", "v(div)", "v(vctrl)", "v(c1)", "i(vdd)"]


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def grid(span, step=3 * PS, seed=1):
    """Unequal time steps between half and one and a half times step, as a simulator takes."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(span / step) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= span]


def clock(t, period, first_fall, edge=30 * PS, high=VDD):
    """Square clock with real edges, falling through high/2 at first_fall + k period."""
    count = int((t[-1] - first_fall) / period) + 2
    points, values = [], []
    for k in range(-1, count):
        fall = first_fall + k * period
        rise = fall + period / 2
        points += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
        values += [high, 0.0, 0.0, high]
    return np.interp(t, points, values)


def tank(t, frequency, delay, amplitude=0.6):
    """Tank sides around vdd whose difference rises through zero at delay + k / frequency."""
    difference = amplitude * np.sin(2 * np.pi * frequency * (t - delay))
    return VDD + difference / 2, VDD - difference / 2


def sample_instants(count, first=2.5 * NS):
    return first + TREF * np.arange(count)


def measured_errors(delay, edge, periods=25):
    t = grid(periods * TREF)
    outp, outn = tank(t, FVCO, delay)
    t_sample = loopmeas.crossings(t, clock(t, TREF, 2.5 * NS), VDD / 2, "falling")
    t_tank = loopmeas.crossings(t, outp - outn, 0.0, edge)
    return t_sample, loopmeas.phase_errors(t_sample, t_tank, TVCO)


# ----------------------------------------------------------------------------
# Crossings and phase errors
# ----------------------------------------------------------------------------
def test_crossings_of_a_ramp_both_ways():
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    v = np.array([0.0, 1.0, 0.0, -1.0, 2.0])
    assert loopmeas.crossings(t, v, 0.5, "rising") == pytest.approx([0.5, 5.0])
    assert loopmeas.crossings(t, v, 0.5, "falling") == pytest.approx([2.0])
    with pytest.raises(ValueError, match="neither rising nor falling"):
        loopmeas.crossings(t, v, 0.5, "up")


def test_sampling_instants_are_falling_edges_of_the_sample_clock():
    t_sample, _ = measured_errors(7 * PS, "rising")
    assert len(t_sample) == 25
    assert t_sample == pytest.approx(sample_instants(25), abs=1e-3 * PS)


@pytest.mark.parametrize("delay, edge, expected", [
    (+7 * PS, "rising", +7 * PS),
    (-7 * PS, "rising", -7 * PS),
    (+7 * PS, "falling", +7 * PS - TVCO / 2),
    (-7 * PS, "falling", -7 * PS + TVCO / 2),
])
def test_phase_error_of_an_offset_sine(delay, edge, expected):
    _, error = measured_errors(delay, edge)
    assert error == pytest.approx(np.full(25, expected), abs=0.02 * PS)


def test_phase_error_takes_the_nearest_crossing_either_side():
    t_sample = np.array([10 * NS, 20 * NS])
    t_tank = np.array([10 * NS - 60 * PS, 10 * NS + 96.25 * PS,
                       20 * NS - 96.25 * PS, 20 * NS + 60 * PS])
    error = loopmeas.phase_errors(t_sample, t_tank, TVCO)
    assert error == pytest.approx([-60 * PS, +60 * PS])


def test_phase_error_beyond_half_a_vco_period_fails():
    t_sample = np.array([10 * NS])
    with pytest.raises(ValueError, match="half a VCO period .* 10.0000 ns"):
        loopmeas.phase_errors(t_sample, np.array([10 * NS + 100 * PS]), TVCO)


def test_stopped_tank_fails_at_the_first_instant_without_crossing():
    t = grid(25 * TREF)
    outp, outn = tank(t, FVCO, 7 * PS)
    stopped = t > 60.1 * NS
    outp[stopped] = outn[stopped] = VDD
    t_sample = loopmeas.crossings(t, clock(t, TREF, 2.5 * NS), VDD / 2, "falling")
    t_tank = loopmeas.crossings(t, outp - outn, 0.0, "rising")
    with pytest.raises(ValueError, match="62.5000 ns"):
        loopmeas.phase_errors(t_sample, t_tank, TVCO)


def test_phase_errors_without_edges_fail():
    with pytest.raises(ValueError, match="no sampling instant"):
        loopmeas.phase_errors(np.array([]), np.array([1 * NS]), TVCO)
    with pytest.raises(ValueError, match="no tank crossing"):
        loopmeas.phase_errors(np.array([1 * NS]), np.array([]), TVCO)


# ----------------------------------------------------------------------------
# Hold and settling
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(+3 * PS, -2 * PS), (-2 * PS, +3 * PS)])
def test_hold_pp_with_unequal_peaks_in_either_order(first, second):
    error = np.zeros(30)
    error[:10] = 100 * PS
    error[15] = first
    error[25] = second
    assert loopmeas.hold_pp(error) == pytest.approx(5 * PS)


def test_hold_pp_needs_twenty_instants():
    with pytest.raises(ValueError, match="19 sampling instants, at least 20"):
        loopmeas.hold_pp(np.zeros(19))


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_of_a_decaying_error(sign):
    # 100 ps decaying with 100 ns enters a 1 ps band at 100 ln(100) = 460.5 ns
    t_sample = sample_instants(400)
    error = sign * 100 * PS * np.exp(-t_sample / (100 * NS))
    assert loopmeas.settle_time(t_sample, error, 1 * PS, 0.0) == pytest.approx(462.5 * NS)
    assert loopmeas.settle_time(t_sample, error, 1 * PS, 1 * NS) == pytest.approx(461.5 * NS)


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_counts_from_the_last_excursion(sign):
    t_sample = sample_instants(30)
    error = np.zeros(30)
    error[:2] = 5 * PS
    error[4] = sign * 3 * PS
    assert loopmeas.settle_time(t_sample, error, 1 * PS, 0.0) == pytest.approx(t_sample[5])


def test_settle_time_against_a_final_value_away_from_zero():
    t_sample = sample_instants(30)
    error = np.full(30, 40 * PS)
    error[:3] = [60 * PS, 39.5 * PS, 30 * PS]
    assert loopmeas.settle_time(t_sample, error, 1 * PS, 0.0) == pytest.approx(t_sample[3])


def test_settle_time_of_a_settled_run_is_its_first_instant():
    t_sample = sample_instants(25)
    assert loopmeas.settle_time(t_sample, np.zeros(25), 1 * PS, 0.0) == pytest.approx(2.5 * NS)


def test_error_outside_the_band_at_the_end_is_not_settled():
    t_sample = sample_instants(30)
    error = np.zeros(30)
    error[-1] = 5 * PS
    with pytest.raises(ValueError, match="not settled"):
        loopmeas.settle_time(t_sample, error, 1 * PS, 0.0)


# ----------------------------------------------------------------------------
# Drift of the lock point
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slope", [+0.004 * PS / NS, -0.004 * PS / NS])
def test_drift_of_a_ramp_is_slope_times_span(slope):
    # 20 instants span 19 periods, 95 ns: 0.38 ps either way
    t_sample = sample_instants(60)
    error = 5 * PS + slope * t_sample
    assert loopmeas.drift(t_sample, error) == pytest.approx(0.38 * PS, rel=1e-6)


def test_drift_looks_at_the_last_instants_only():
    t_sample = sample_instants(60)
    error = np.where(t_sample < t_sample[40], 50 * PS * np.exp(-t_sample / (20 * NS)), 2 * PS)
    assert loopmeas.drift(t_sample, error) == pytest.approx(0.0, abs=1e-6 * PS)


def test_drift_of_ripple_with_no_trend():
    # a line fitted to n alternating values of +-a moves by 6 a / (n + 1) over its span
    t_sample = sample_instants(20)
    error = 0.5 * PS * (-1.0) ** np.arange(20)
    assert loopmeas.drift(t_sample, error) == pytest.approx(6 * 0.5 * PS / 21, rel=1e-6)


def test_drift_needs_twenty_instants():
    with pytest.raises(ValueError, match="19 sampling instants, at least 20"):
        loopmeas.drift(sample_instants(19), np.zeros(19))


# ----------------------------------------------------------------------------
# Start frequency error
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [+9e6, -4e6])
def test_frequency_error_of_an_offset_tank(offset):
    t = grid(30 * NS)
    outp, outn = tank(t, FVCO + offset, 0.0)
    t_tank = loopmeas.crossings(t, outp - outn, 0.0, "falling")
    error = loopmeas.frequency_error(t_tank, 2 * NS, 22 * NS, FVCO)
    assert error == pytest.approx(offset, abs=0.05e6)


def test_frequency_error_counts_between_its_limits():
    t_tank = np.concatenate((np.arange(0, 10 * NS, 1 / 6.3e9), np.arange(10 * NS, 20 * NS, 1 / 6.5e9)))
    assert loopmeas.frequency_error(t_tank, 10 * NS, 20 * NS, FVCO) == pytest.approx(0.1e9, rel=1e-3)


def test_frequency_error_needs_crossings():
    with pytest.raises(ValueError, match="2 tank crossings between 1.000 and 2.000 ns"):
        loopmeas.frequency_error(np.array([1.2, 1.5]) * NS, 1 * NS, 2 * NS, FVCO)


# ----------------------------------------------------------------------------
# Flags: the time of the last rise; settled while locked
# ----------------------------------------------------------------------------
def flag(t, rises, falls):
    """A logic level rising (20 ps edges) at each time in rises and falling at each in falls."""
    level = np.zeros_like(t)
    for time in rises:
        level += np.clip((t - time) / (20 * PS) + 0.5, 0, 1)
    for time in falls:
        level -= np.clip((t - time) / (20 * PS) + 0.5, 0, 1)
    return VDD * level


def test_flag_time_of_a_single_rise():
    t = grid(400 * NS, step=10 * PS)
    assert loopmeas.flag_time(t, flag(t, [312 * NS], []), VDD) == pytest.approx(312 * NS, abs=1 * PS)


@pytest.mark.parametrize("rises, falls, expected", [
    ([100 * NS, 300 * NS], [200 * NS], 300 * NS),
    ([100 * NS, 250 * NS], [150 * NS], 250 * NS),
])
def test_flag_time_after_chatter_is_the_last_rise(rises, falls, expected):
    t = grid(400 * NS, step=10 * PS)
    assert loopmeas.flag_time(t, flag(t, rises, falls), VDD) == pytest.approx(expected, abs=1 * PS)


@pytest.mark.parametrize("rises, falls, message", [
    ([100 * NS], [300 * NS], "low at the end"),
    ([], [], "low at the end"),
    ([-1 * NS], [], "high from the start"),
])
def test_flag_time_fails_without_a_final_rise(rises, falls, message):
    t = grid(400 * NS, step=10 * PS)
    with pytest.raises(ValueError, match=message):
        loopmeas.flag_time(t, flag(t, rises, falls), VDD)


def test_settled_low_counts_low_decisions_in_the_last_periods():
    # decisions hold for a period from 1.5 ns after each instant; 5 of the last 20 low
    t = grid(40 * TREF, step=10 * PS)
    t_sample = sample_instants(40)
    low = set(range(5, 40, 7))
    rises = [t_sample[k] + 1.5 * NS for k in range(40) if k not in low and (k - 1) in low or k == 0]
    falls = [t_sample[k] + 1.5 * NS for k in range(1, 40) if k in low and (k - 1) not in low]
    settled = flag(t, rises, falls)
    expected = sum(1 for k in range(19, 39) if k in low)
    assert loopmeas.settled_low(t_sample, t, settled, VDD) == expected


@pytest.mark.parametrize("level, expected", [(VDD, 0), (0.0, 20)])
def test_settled_low_of_a_steady_level(level, expected):
    t = grid(30 * TREF, step=10 * PS)
    assert loopmeas.settled_low(sample_instants(30), t, np.full_like(t, level), VDD) == expected


def test_settled_low_needs_twenty_one_instants():
    t = grid(30 * TREF, step=10 * PS)
    with pytest.raises(ValueError, match="20 sampling instants, at least 21"):
        loopmeas.settled_low(sample_instants(20), t, np.full_like(t, VDD), VDD)


# ----------------------------------------------------------------------------
# The model's step response against the transistors'
# ----------------------------------------------------------------------------
def decay(step, tau, periods=300, offset=0.0, before=0):
    k = np.arange(periods)
    return np.concatenate((np.full(before, offset), offset + step * np.exp(-k * TREF / tau)))


def test_model_error_of_equal_responses_is_zero():
    response = loopmeas.from_step(decay(0.3, 40 * NS), 0.3)
    assert loopmeas.model_error_pct(response, response, 0.3) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("fast, slow", [(40 * NS, 80 * NS), (80 * NS, 40 * NS)])
def test_model_error_of_two_decays_in_either_order(fast, slow):
    # exp(-t/40) - exp(-t/80) peaks at t = 80 ln 2 = 55.5 ns with 0.25; on the
    # 5 ns grid the largest is at 55 ns: 0.2499
    first = loopmeas.from_step(decay(0.3, fast), 0.3)
    second = loopmeas.from_step(decay(0.3, slow), 0.3)
    expected = 100 * max(abs(np.exp(-k * 5 / 40) - np.exp(-k * 5 / 80)) for k in range(60))
    assert expected == pytest.approx(24.99, abs=0.01)
    assert loopmeas.model_error_pct(first, second, 0.3) == pytest.approx(expected, rel=1e-3)


def test_model_error_takes_each_from_its_final_value_and_first_shown_step():
    # the same response with another lock point and three quiet periods before the step
    first = loopmeas.from_step(decay(0.3, 40 * NS), 0.3)
    second = loopmeas.from_step(decay(0.3, 40 * NS, offset=-0.15, before=3), 0.3)
    assert loopmeas.model_error_pct(first, second, 0.3) == pytest.approx(0.0, abs=0.01)


def test_model_error_of_a_response_of_the_wrong_sign():
    first = loopmeas.from_step(decay(0.3, 40 * NS), 0.3)
    second = loopmeas.from_step(decay(-0.3, 40 * NS), 0.3)
    assert loopmeas.model_error_pct(first, second, 0.3) == pytest.approx(200.0, rel=1e-3)


def test_model_error_fails_without_a_step():
    with pytest.raises(ValueError, match="no period shows the step"):
        loopmeas.from_step(np.zeros(40), 0.3)
    with pytest.raises(ValueError, match="step of 0 rad"):
        loopmeas.model_error_pct(np.ones(5), np.ones(5), 0.0)


def test_read_trajectory_of_a_model_step_file(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("".join(f"{0.1 + 5 * k:.3f} {0.3 * np.exp(-5 * k / 40):.6f}\n" for k in range(30)))
    times, errors = loopmeas.read_trajectory(path)
    assert times[:2] == pytest.approx([0.1 * NS, 5.1 * NS])
    assert errors[1] == pytest.approx(0.264749)
    assert len(errors) == 30


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("loopmeas_step_garbled.txt", "line 2: '5.100 0.29x000' is not two numbers"),
    ("loopmeas_step_three_cells.txt", "line 2: 3 cells where 2"),
    ("loopmeas_step_time_back.txt", "line 3: time does not increase"),
    ("loopmeas_empty.txt", "0 rows, at least 21"),
])
def test_read_trajectory_refuses_a_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        loopmeas.read_trajectory(CASES / name)


# ----------------------------------------------------------------------------
# Count error
# ----------------------------------------------------------------------------
def divided_edges(frequency, start=0.3 * NS, end=200 * NS, ratio=64):
    return np.arange(start, end, ratio / frequency)


@pytest.mark.parametrize("frequency, harmonic, expected", [
    (6.4e9, 32, 0),
    (6.6e9, 32, 10),
    (6.2e9, 32, 10),
    (6.2e9, 31, 0),
    (6.4e9, 31, 10),
])
def test_count_error_of_a_divided_clock(frequency, harmonic, expected):
    t_sample = sample_instants(40)
    edges = divided_edges(frequency)
    assert loopmeas.count_error(t_sample, edges, 64, harmonic) == expected


def test_count_error_from_a_divided_square_wave():
    t = grid(200 * NS, step=20 * PS)
    divided = clock(t, 64 / 6.6e9, 3 * NS)
    edges = loopmeas.crossings(t, divided, VDD / 2, "rising")
    assert loopmeas.count_error(sample_instants(40), edges, 64, 32) == 10


def test_count_error_uses_the_last_ten_periods_only():
    edges = np.concatenate((divided_edges(6.0e9, end=140 * NS),
                            divided_edges(6.4e9, start=140.2 * NS)))
    assert loopmeas.count_error(sample_instants(40), edges, 64, 32) == 0


def test_count_error_needs_three_divided_edges():
    edges = np.array([150 * NS, 180 * NS])
    with pytest.raises(ValueError, match="2 divided clock edges"):
        loopmeas.count_error(sample_instants(40), edges, 64, 32)


# ----------------------------------------------------------------------------
# Correction sign
# ----------------------------------------------------------------------------
def ramp(t, step, start=2.5 * NS, end=52.5 * NS, base=0.6):
    return base + step * np.clip((t - start) / (end - start), 0.0, 1.0)


def sign_case(mean_error, c1_step, vctrl_step, kvco_sign=1, c1_window=(2.5 * NS, 52.5 * NS)):
    t_sample = sample_instants(30)
    error = np.full(30, -50 * PS)
    error[:10] = mean_error
    t = np.linspace(0.0, 150 * NS, 3001)
    v_c1 = ramp(t, c1_step, *c1_window)
    v_vctrl = ramp(t, vctrl_step)
    return loopmeas.correction_sign(t_sample, error, t, v_c1, v_vctrl, 30e-12, 0.6e-12, kvco_sign)


@pytest.mark.parametrize("mean_error, c1_step, kvco_sign, expected", [
    (+5 * PS, +1e-3, +1, +1),
    (+5 * PS, +1e-3, -1, -1),
    (-5 * PS, +1e-3, +1, -1),
    (-5 * PS, -1e-3, +1, +1),
    (-5 * PS, -1e-3, -1, -1),
])
def test_correction_sign(mean_error, c1_step, kvco_sign, expected):
    assert sign_case(mean_error, c1_step, c1_step, kvco_sign) == expected


def test_correction_sign_from_c2_alone():
    assert sign_case(+5 * PS, 0.0, +1e-3) == +1
    assert sign_case(+5 * PS, 0.0, -1e-3) == -1


def test_correction_sign_weighs_c1_over_c2():
    # 30 pF x 1 mV outweighs 0.6 pF x -10 mV; swapped capacitors would not
    assert sign_case(+5 * PS, +1e-3, -10e-3) == +1


def test_correction_sign_small_error_cannot_be_judged():
    with pytest.raises(ValueError, match="too small to judge"):
        sign_case(0.3 * PS, +1e-3, +1e-3)


def test_correction_sign_small_charge_cannot_be_judged():
    with pytest.raises(ValueError, match="charge .* too small"):
        sign_case(+5 * PS, 0.0, 0.0)


def test_correction_sign_ignores_charge_after_ten_periods():
    with pytest.raises(ValueError, match="charge .* too small"):
        sign_case(+5 * PS, +1e-3, 0.0, c1_window=(60 * NS, 100 * NS))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def test_power_of_a_constant_current():
    t = grid(200 * NS, step=50 * PS)
    assert loopmeas.power_mw(t, np.full(len(t), -10e-3), VDD, 100 * NS) == pytest.approx(12.0)


def test_power_of_a_square_current_on_unequal_steps():
    # Fine steps while the current flows, coarse ones while it does not
    fine = [np.arange(0.3 * NS, 3.2 * NS, 1 * PS) + k * TREF for k in range(40)]
    coarse = [np.arange(3.2 * NS, 5.3 * NS, 100 * PS) + k * TREF for k in range(40)]
    t = np.unique(np.concatenate([[0.0], *fine, *coarse]))
    current = -20e-3 * clock(t, TREF, 3.0 * NS, high=1.0)
    assert loopmeas.power_mw(t, current, VDD, 100 * NS) == pytest.approx(12.0, rel=1e-3)


def test_power_over_the_last_twenty_periods_only():
    t = grid(200 * NS, step=50 * PS)
    current = np.where(t < 50 * NS, -50e-3, -10e-3)
    assert loopmeas.power_mw(t, current, VDD, 20 * TREF) == pytest.approx(12.0)


def test_power_of_a_sinking_supply_fails():
    t = grid(200 * NS, step=50 * PS)
    with pytest.raises(ValueError, match="negative"):
        loopmeas.power_mw(t, np.full(len(t), +10e-3), VDD, 100 * NS)


def test_power_of_a_short_run_fails():
    t = grid(50 * NS, step=50 * PS)
    with pytest.raises(ValueError, match="shorter than the power window"):
        loopmeas.power_mw(t, np.full(len(t), -10e-3), VDD, 100 * NS)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def write_table(path, columns):
    rows = np.column_stack([columns[name] for name in HEADER[1:]])
    rows = np.column_stack((columns["time"], rows))
    np.savetxt(path, rows, fmt="%.8e", header=" ".join(HEADER), comments=" ")
    return path


def test_read_table_finds_columns_by_name(tmp_path):
    t = np.array([0.0, 1e-12, 3e-12])
    columns = {name: t * 0 + index for index, name in enumerate(HEADER)}
    columns["time"] = t
    path = write_table(tmp_path / "loop.txt", columns)
    table = loopmeas.read_table(path, ["outn", "v(c1)", "I(VDD)"])
    assert table["time"] == pytest.approx(t)
    assert table["outn"] == pytest.approx([3, 3, 3])
    assert table["v(c1)"] == pytest.approx([7, 7, 7])
    assert table["I(VDD)"] == pytest.approx([8, 8, 8])


@pytest.mark.parametrize("name, names, message", [
    ("absent.txt", ["outp"], "no such file"),
    ("loopmeas_empty.txt", ["outp"], "empty file"),
    ("loopmeas_no_divided.txt", ["outp", "div"], "column 'div' not in"),
    ("loopmeas_garbled.txt", ["outp"], "line 4: '0.6x' is not a number"),
    ("loopmeas_truncated.txt", ["outp"], "line 5: 4 cells .*truncated"),
    ("loopmeas_one_row.txt", ["outp"], "fewer than 2 data rows"),
    ("loopmeas_time_back.txt", ["outp"], "line 4: time does not increase"),
    ("loopmeas_time_repeat.txt", ["outp"], "line 4: time does not increase"),
    ("loopmeas_nan.txt", ["outp"], "line 3: 'nan' is not a finite number"),
])
def test_read_table_refuses_a_bad_file(name, names, message):
    with pytest.raises(ValueError, match=message):
        loopmeas.read_table(CASES / name, names)


def test_read_table_with_repeats_keeps_the_last_row_at_a_time(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n 1e-9 4\n 2e-9 5\n")
    table = loopmeas.read_table(path, ["a"], repeats=True)
    assert list(table["time"]) == [0, 1e-9, 2e-9] and list(table["a"]) == [1, 4, 5]
    with pytest.raises(ValueError, match="line 4: time does not increase"):
        loopmeas.read_table(path, ["a"])
    with pytest.raises(ValueError, match="line 4: time does not increase"):
        loopmeas.read_table(CASES / "loopmeas_time_back.txt", ["outp"], repeats=True)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def locking_run(tmp_path_factory):
    """A loop settling from +20 ps with 10 ns over 50 reference periods."""
    t = grid(50 * TREF, step=4 * PS, seed=2)
    delay = 20 * PS * np.exp(-t / (10 * NS))
    outp, outn = tank(t, FVCO, delay)
    settling = 1 - np.exp(-t / (10 * NS))
    columns = {
        "time": t, "v(outp)": outp, "v(outn)": outn,
        "v(clk_s)": clock(t, TREF, 2.5 * NS),
        "v(div)": clock(t, 64 / FVCO, 1.1 * NS),
        "v(vctrl)": 0.6 + 2e-3 * settling, "v(c1)": 0.6 + 2e-3 * settling,
        "i(vdd)": -15e-3 - 1e-3 * np.sin(2 * np.pi * FREF * t),
    }
    return write_table(tmp_path_factory.mktemp("loop") / "loop.txt", columns)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_command_line_on_a_locking_run(locking_run):
    result = run(locking_run, "--fref", 200e6, "--harmonic", 32, "--ratio", 64, "--vdd", 1.2,
                 "--edge", "rising", "--band-ps", 1, "--tank", "outp,outn", "--supply", "i(vdd)")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["phase_start_ps", "phase_final_ps", "hold_pp_ps", "drift_ps", "settle_ns",
                            "count_error", "correction_sign", "power_mw"]
    assert values["phase_start_ps"] == pytest.approx(20 * np.exp(-0.25), abs=0.1)
    assert values["phase_final_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["hold_pp_ps"] < 0.1
    assert values["drift_ps"] < 0.01
    assert values["settle_ns"] == pytest.approx(32.5, abs=1e-3)
    assert values["count_error"] == 0
    assert values["correction_sign"] == 1
    assert values["power_mw"] == pytest.approx(18.0, rel=1e-3)


def test_command_line_with_swapped_tank_sides_and_edge(locking_run):
    # A falling crossing of outn - outp is a rising crossing of outp - outn
    result = run(locking_run, "--tank", "outn,outp", "--edge", "falling")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["phase_start_ps"] == pytest.approx(20 * np.exp(-0.25), abs=0.1)
    assert values["settle_ns"] == pytest.approx(32.5, abs=1e-3)


def test_command_line_prints_what_it_can_and_fails(locking_run):
    result = run(locking_run, "--edge", "rising", "--c1", 0, "--c2", 0)
    assert result.returncode == 1
    assert "correction_sign" not in result.stdout
    assert "power_mw = " in result.stdout
    assert result.stderr.startswith("loopmeas: correction_sign: filter charge")


def test_command_line_counts_against_the_mode_harmonic(locking_run):
    result = run(locking_run, "--edge", "rising", "--harmonic", 31)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["count_error"] == 10


@pytest.mark.parametrize("arguments, message", [
    ([CASES / "loopmeas_garbled.txt"], "loopmeas: .*'0.6x' is not a number"),
    ([CASES / "absent.txt"], "loopmeas: .*no such file"),
    ([CASES / "loopmeas_garbled.txt", "--divided", "nosuch"], "loopmeas: column 'nosuch'"),
    ([CASES / "loopmeas_garbled.txt", "--harmonic", 0], "loopmeas: --harmonic must be positive"),
    ([CASES / "loopmeas_garbled.txt", "--tank", "outp"], "loopmeas: --tank takes two columns"),
])
def test_command_line_refuses_bad_input(arguments, message):
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert any(re.match(message, line) for line in result.stderr.splitlines())


@pytest.mark.parametrize("sign", [1, -1])
def test_figures_judge_the_displacement_from_an_offset_lock_point(sign):
    # The loop locks 20 ps early and starts 8 ps late of that point (or early,
    # for sign -1): the raw error is negative throughout, the displacement
    # carries the sign, and a filter charging with it is the right correction.
    t = grid(50 * TREF, step=4 * PS, seed=3)
    delay = -20 * PS + sign * 8 * PS * np.exp(-t / (10 * NS))
    outp, outn = tank(t, FVCO, delay)
    charge = 0.6 + sign * 2e-3 * (1 - np.exp(-t / (10 * NS)))
    results = loopmeas.loop_figures(t, outp - outn, clock(t, TREF, 2.5 * NS), clock(t, 64 / FVCO, 1.1 * NS),
                                    charge, charge, np.full_like(t, -15e-3), fref=FREF, harmonic=32,
                                    ratio=64, vdd=VDD, c1=30e-12, c2=0.6e-12, kvco_sign=1,
                                    edge="rising", band=1 * PS)
    assert results["phase_final_ps"] == pytest.approx(-20.0, abs=0.05)
    assert results["phase_start_ps"] == pytest.approx(sign * 8 * np.exp(-0.25), abs=0.1)
    assert results["correction_sign"] == 1


# ----------------------------------------------------------------------------
# The settling run: figures from the preset's release
# ----------------------------------------------------------------------------
RELEASE = 43 * NS


def settling_run(error, periods=80, release=RELEASE, lock_rises=(250 * NS,), lock_falls=(),
                 settled_from=150 * NS, clock_period=10 * NS, preset_falls=True):
    """A settling run's table: the falling tank crossing error(t) after each sampling instant."""
    t = grid(periods * TREF, step=2 * PS, seed=3)
    crossing = 2.5 * NS + error(t)
    difference = -0.4 * np.sin(2 * np.pi * FVCO * (t - crossing))
    data = {
        "time": t, "outp": VDD + difference / 2, "outn": VDD - difference / 2,
        "clk_s": clock(t, TREF, 2.5 * NS),
        "vctrl": np.full_like(t, 0.62), "xlpf.c1": np.full_like(t, 0.61),
        "settled": flag(t, [settled_from], []),
        "preset": VDD - flag(t, [release], []) if preset_falls else np.full_like(t, VDD),
        "lock": flag(t, list(lock_rises), list(lock_falls)),
        "lol": np.zeros_like(t),
        "clk100": clock(t, clock_period, 1 * NS),
    }
    return data


def approach(start_ps, final_ps, tau=25 * NS, release=RELEASE):
    return lambda t: (final_ps + start_ps * np.exp(-np.clip(t - release, 0, None) / tau)) * PS


def settle(data):
    return loopmeas.settle_figures(data, fref=FREF, harmonic=32, vdd=VDD, band=1 * PS)


def test_settle_figures_of_a_decay_from_the_release():
    # 17 ps from a final 3 ps with 25 ns: inside 1 ps after 25 ln 17 = 70.8 ns, at the
    # instant 74.5 ns after release (1.05 ps off 5 ns before, 0.87 ps there)
    figures = settle(settling_run(approach(17, 3)))
    assert figures["release_ns"] == pytest.approx(43, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(74.5, abs=0.01)
    assert figures["held_phase_ps"] == pytest.approx(3, abs=0.05)
    assert figures["hold_pp_ps"] < 0.1
    assert figures["drift_ps"] < 0.1
    assert figures["lock_flag_ns"] == pytest.approx(250 - 43, abs=0.01)
    assert figures["settled_low"] == 0
    assert figures["vctrl_v"] == pytest.approx(0.62)
    assert figures["c1_v"] == pytest.approx(0.61)


@pytest.mark.parametrize("start_ps", [17, -17])
def test_settle_start_phase_is_vco_ahead_positive(start_ps):
    # the first instant after release (47.5 ns) is 17 ps e^(-4.5/25) from the final value;
    # a late VCO is behind: -2 pi 14.20 / 156.25 = -0.571 rad
    figures = settle(settling_run(approach(start_ps, 3)))
    expected = -np.sign(start_ps) * 2 * np.pi * 17 * np.exp(-4.5 / 25) * PS / TVCO
    assert figures["start_phase_rad"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("first, second", [(6, -4), (-4, 6)])
def test_settle_counts_from_the_last_excursion_in_either_order(first, second):
    # excursions of unequal size and either sign at 100 and 200 ns: settled after the second
    def error(t):
        bump = lambda centre, size: size * np.exp(-((t - centre) / (3 * NS)) ** 2)
        return (3 + bump(102.5 * NS, first) + bump(202.5 * NS, second)) * PS
    figures = settle(settling_run(error))
    assert figures["settle_ns"] == pytest.approx(207.5 - 43, abs=0.01)


def test_settle_flag_after_chatter_is_the_last_rise():
    figures = settle(settling_run(approach(17, 3), lock_rises=[120 * NS, 220 * NS], lock_falls=[150 * NS]))
    assert figures["lock_flag_ns"] == pytest.approx(220 - 43, abs=0.01)


def test_settle_never_flagged_says_why():
    figures = settle(settling_run(approach(17, 3), lock_rises=[], settled_from=500 * NS))
    assert isinstance(figures["lock_flag_ns"], ValueError)
    assert re.search(r"never flagged: lock never rose; settled read high in 0 of the last 32",
                     str(figures["lock_flag_ns"]))
    assert isinstance(figures["settled_low"], ValueError)
    assert figures["settle_ns"] > 0


def test_settle_settled_low_needs_lock_before_the_window():
    # lock at 350 ns, inside the last 20 periods (from 302.5 ns)
    figures = settle(settling_run(approach(17, 3), lock_rises=[350 * NS]))
    assert "into the last 20 periods" in str(figures["settled_low"])


def test_settle_drift_of_a_moving_lock_point():
    # 0.01 ps a period over the last 20 instants: 0.19 ps
    figures = settle(settling_run(lambda t: (3 + 0.01 * (t - 2.5 * NS) / TREF) * PS))
    assert figures["drift_ps"] == pytest.approx(0.19, abs=0.005)


@pytest.mark.parametrize("change, message", [
    ({"preset_falls": False}, "never released"),
    ({"clock_period": 20 * NS}, "not running"),
])
def test_settle_without_a_working_logic_fails_every_figure(change, message):
    figures = settle(settling_run(approach(17, 3), **change))
    for name in ("settle_ns", "hold_pp_ps", "lock_flag_ns", "settled_low", "release_ns"):
        assert isinstance(figures[name], ValueError) and message in str(figures[name])


def test_settle_with_dead_logic_outputs_fails():
    data = settling_run(approach(17, 3))
    data["clk100"] = np.zeros_like(data["time"])
    data["preset"] = np.zeros_like(data["time"])
    assert "not running" in str(settle(data)["release_ns"])


def test_release_time_needs_a_fall():
    t = grid(100 * NS, step=10 * PS)
    with pytest.raises(ValueError, match="never fell"):
        loopmeas.release_time(t, np.zeros_like(t), VDD)
    with pytest.raises(ValueError, match="high at the end"):
        loopmeas.release_time(t, np.full_like(t, VDD), VDD)


def test_settle_trajectory_is_vco_ahead_in_radians():
    data = settling_run(approach(17, 3))
    instants, phases = loopmeas.settle_trajectory(data, fref=FREF, harmonic=32, vdd=VDD)
    assert instants[0] == pytest.approx(47.5 * NS, abs=1 * PS)
    assert len(instants) == 71
    # late by 3 ps at the end: behind, -2 pi 3 / 156.25
    assert phases[-1] == pytest.approx(-2 * np.pi * 3 / 156.25, abs=1e-3)
    assert phases[0] < phases[-1]


def test_last_mean_of_a_ripple_and_a_short_run():
    t = grid(200 * NS, step=10 * PS)
    v = 0.6 + 0.01 * np.sin(2 * np.pi * FREF * t)
    assert loopmeas.last_mean(t, v, 100 * NS) == pytest.approx(0.6, abs=1e-4)
    with pytest.raises(ValueError, match="shorter than"):
        loopmeas.last_mean(t, v, 300 * NS)
# In-lock run: count from the tank's crossings, sign against the step, tank offset
# ----------------------------------------------------------------------------
def tank_grid(frequency, first, span=100 * NS):
    """Falling tank crossings from first on, frequency apart."""
    return first + np.arange(int(span * frequency)) / frequency


@pytest.mark.parametrize("harmonic, expected", [(32, 320), (31, 310), (33, 330)])
def test_cycle_count_tells_the_harmonics_apart(harmonic, expected):
    instants = sample_instants(11)
    crossings = tank_grid(harmonic * FREF, instants[0] - 20 * NS + 3 * PS)
    assert loopmeas.cycle_count(instants, crossings) == expected
    assert loopmeas.crossing_count_error(instants, crossings, 32) == abs(expected - 320)


def test_cycle_count_one_harmonic_off_fails_the_row():
    instants = sample_instants(11)
    crossings = tank_grid(31 * FREF, instants[0] - 20 * NS)
    assert loopmeas.crossing_count_error(instants, crossings, 32) == 10


@pytest.mark.parametrize("drift", [+8 * PS, -8 * PS])
def test_cycle_count_keeps_a_phase_that_crosses_zero(drift):
    # the error runs from -drift/2 to +drift/2 over the window: a bare count
    # of crossings between the instants would add or drop one
    instants = sample_instants(11)
    frequency = 32 * FREF * (1 - drift / (10 * TREF))
    crossings = instants[0] - drift / 2 + np.arange(-100, 400) / frequency
    assert loopmeas.cycle_count(instants, crossings) == 320


def test_cycle_count_of_a_stopped_tank_fails():
    instants = sample_instants(11)
    crossings = tank_grid(32 * FREF, instants[0] - 20 * NS)
    stopped = crossings[(crossings < instants[0] + 20 * NS) | (crossings > instants[0] + 22 * NS)]
    with pytest.raises(ValueError, match="misses a crossing"):
        loopmeas.cycle_count(instants, stopped)
    with pytest.raises(ValueError, match="within half a cycle"):
        loopmeas.cycle_count(instants, crossings[crossings < instants[0] + 40 * NS])
    with pytest.raises(ValueError, match="sampling instants"):
        loopmeas.cycle_count(instants[:8], crossings)


def test_filter_charge_known_answer():
    t = np.linspace(0, 60 * NS, 601)
    v_c1 = 0.6 + 1e-3 * t / NS          # 1 mV a ns
    v_vctrl = 0.6 + 2e-3 * t / NS
    charge = loopmeas.filter_charge(t, v_c1, v_vctrl, 20e-12, 0.5e-12, 5 * NS, 55 * NS)
    assert charge == pytest.approx(20e-12 * 50e-3 + 0.5e-12 * 100e-3, rel=1e-9)
    with pytest.raises(ValueError, match="outside the run"):
        loopmeas.filter_charge(t, v_c1, v_vctrl, 20e-12, 0.5e-12, 5 * NS, 65 * NS)


@pytest.mark.parametrize("charge, step, kvco_sign, expected", [
    (+1e-15, +5 * PS, 1, 1),     # late oscillator, charge raises vctrl: corrects
    (-1e-15, +5 * PS, 1, -1),
    (-1e-15, -5 * PS, 1, 1),
    (+1e-15, -5 * PS, 1, -1),
    (-1e-15, +5 * PS, -1, 1),    # falling gain: the opposite charge corrects
    (+1e-15, +5 * PS, -1, -1),
])
def test_step_sign_both_ways(charge, step, kvco_sign, expected):
    assert loopmeas.step_sign(charge, step, kvco_sign) == expected


@pytest.mark.parametrize("charge, step, message", [
    (1e-15, 0.1 * PS, "too small to judge"),
    (1e-19, 5 * PS, "too small to judge"),
])
def test_step_sign_refuses_what_it_cannot_judge(charge, step, message):
    with pytest.raises(ValueError, match=message):
        loopmeas.step_sign(charge, step, 1)


def test_mean_between_known_answer():
    t = np.linspace(0, 10 * NS, 11)
    assert loopmeas.mean_between(t, t / NS, 2.5 * NS, 7.5 * NS) == pytest.approx(5.0)


@pytest.mark.parametrize("offset", [+1.5e6, -0.7e6, -13e6, +13e6])
def test_tank_offset_known_answer(offset):
    # 13 MHz slips the phase past half a cycle within the ten periods
    # the tank runs offset + kvco (vctrl - 0.6) from 32 fref while vctrl ramps
    kvco = 75e6
    t = np.linspace(0, 60 * NS, 60001)
    vctrl = 0.6 + 0.02 * np.sin(2 * np.pi * t / (200 * NS))
    frequency = 32 * FREF + offset + kvco * (vctrl - 0.6)
    cycles = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    instants = sample_instants(11)
    # each instant's error: the crossing (whole cycle) nearest it, less the instant
    crossing_times = np.interp(np.arange(int(cycles[-1])) + 0.25, cycles, t)
    error = loopmeas.phase_errors(instants, crossing_times, 1 / (32 * FREF))
    found = loopmeas.tank_offset(instants, error, t, vctrl, 0.6, kvco, 32)
    assert found == pytest.approx(offset, abs=0.05e6)
    # a factor of two in Kvco is seen
    assert abs(loopmeas.tank_offset(instants, error, t, vctrl, 0.6, 2 * kvco, 32) - offset) > 0.1e6


def test_tank_offset_refuses_bad_input():
    t = np.linspace(0, 60 * NS, 601)
    with pytest.raises(ValueError, match="at least 2 pairs"):
        loopmeas.tank_offset(sample_instants(1), np.zeros(1), t, t, 0.6, 75e6, 32)
    with pytest.raises(ValueError, match="Kvco of 0"):
        loopmeas.tank_offset(sample_instants(3), np.zeros(3), t, t, 0.6, 0, 32)
    with pytest.raises(ValueError, match="outside the run"):
        loopmeas.tank_offset(sample_instants(20), np.zeros(20), t, t, 0.6, 75e6, 32)


def test_from_step_with_a_given_final_value():
    error = np.concatenate((np.zeros(3), 0.5 * np.exp(-np.arange(40) / 5)))
    moved = loopmeas.from_step(error + 0.1, 0.5, final=0.1)
    assert moved[0] == pytest.approx(0.5)
    assert len(moved) == 40
