# ----------------------------------------------------------------------------
# test_oscmeas.py  oscillator bench measurements on known waveforms
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import oscmeas  # noqa: E402

VDD = 1.2
NS = 1e-9


def grid(span, step=3e-12, seed=1):
    """Unequal time steps, as a simulator takes."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(span / step) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= span]


def tank(t, frequency, amplitude):
    phase = 2 * np.pi * frequency * t + 0.3
    return VDD + amplitude * np.sin(phase), VDD - amplitude * np.sin(phase)


# ----------------------------------------------------------------------------
# Frequency and amplitude
# ----------------------------------------------------------------------------
def test_frequency_of_a_sine():
    t = grid(4 * NS)
    positive, negative = tank(t, 6.4e9, 0.2)
    assert oscmeas.frequency(t, positive - negative, 1 * NS) == pytest.approx(6.4e9, rel=1e-5)


def test_frequency_tells_close_tones_apart():
    t = grid(4 * NS)
    low = oscmeas.frequency(t, np.subtract(*tank(t, 6.400e9, 0.2)), 1 * NS)
    high = oscmeas.frequency(t, np.subtract(*tank(t, 6.401e9, 0.2)), 1 * NS)
    assert high - low == pytest.approx(1e6, rel=0.02)


def test_frequency_without_oscillation_fails():
    t = grid(4 * NS)
    with pytest.raises(ValueError):
        oscmeas.frequency(t, 1e-3 * np.exp(-t / 1e-10), 1 * NS)


@pytest.mark.parametrize("frequency", [5.8e9, 6.4e9, 6.8e9])
def test_frequency_both_in_a_short_window(frequency):
    # the bank's window: 0.2 to 0.6 ns, two to three periods
    t = grid(0.6 * NS)
    positive, negative = tank(t, frequency, 0.2)
    assert oscmeas.frequency_both(t, positive - negative, 0.2 * NS) == pytest.approx(frequency, rel=2e-5)


def test_frequency_both_is_not_off_by_a_half_period():
    # a half-period slip would read twice or half the tone; an offset shifts
    # the rising and falling crossings apart but not their mean period
    t = grid(0.6 * NS)
    positive, negative = tank(t, 6.4e9, 0.2)
    # (linear interpolation off the sine's zero costs about 0.2 MHz here)
    assert oscmeas.frequency_both(t, positive - negative + 0.1, 0.2 * NS) == pytest.approx(6.4e9, rel=1e-4)
    positive, negative = tank(t, 12.8e9, 0.2)
    assert oscmeas.frequency_both(t, positive - negative, 0.2 * NS) == pytest.approx(12.8e9, rel=2e-5)


def test_frequency_both_tells_close_tones_apart():
    t = grid(0.6 * NS)
    low = oscmeas.frequency_both(t, np.subtract(*tank(t, 6.40e9, 0.2)), 0.2 * NS)
    high = oscmeas.frequency_both(t, np.subtract(*tank(t, 6.41e9, 0.2)), 0.2 * NS)
    assert high - low == pytest.approx(10e6, rel=0.05)


def test_frequency_both_without_oscillation_fails():
    t = grid(0.6 * NS)
    with pytest.raises(ValueError):
        oscmeas.frequency_both(t, 1e-3 * np.exp(-t / 1e-10), 0.2 * NS)
    # one period and a little after the start: too few crossings
    positive, negative = tank(t, 6.4e9, 0.2)
    with pytest.raises(ValueError):
        oscmeas.frequency_both(t, positive - negative, 0.45 * NS)


def test_amplitude_is_a_side():
    t = grid(4 * NS)
    positive, negative = tank(t, 6.4e9, 0.2)
    assert oscmeas.amplitude(t, positive, negative, 1 * NS) == pytest.approx(0.2, rel=2e-3)


# ----------------------------------------------------------------------------
# Overlap of adjacent codes
# ----------------------------------------------------------------------------
def test_overlap_is_the_worst_pair():
    low = [6.80, 6.78, 6.76, 6.74]
    high = [6.83, 6.81, 6.785, 6.77]
    worst, pair = oscmeas.overlap(low, high)
    assert worst == pytest.approx(0.005)
    assert pair == (1, 2)


def test_overlap_in_both_orders():
    low = [6.80, 6.78, 6.76, 6.74]
    high = [6.83, 6.81, 6.785, 6.77]
    # the same codes numbered the other way, and the window's ends swapped
    worst, pair = oscmeas.overlap(high[::-1], low[::-1])
    assert worst == pytest.approx(0.005)
    assert pair == (1, 2)


def test_overlap_gap_is_negative():
    worst, pair = oscmeas.overlap([6.80, 6.70], [6.82, 6.75])
    assert worst == pytest.approx(-0.05)
    assert pair == (0, 1)


def test_overlap_needs_two_codes():
    with pytest.raises(ValueError):
        oscmeas.overlap([6.8], [6.9])
    with pytest.raises(ValueError):
        oscmeas.overlap([6.8, 6.7], [6.9])


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
def test_stress_is_the_worst_pair_of_the_worst_device():
    t = np.linspace(0, 1, 101)
    voltages = {"0": 0.0, "vdd": VDD, "d": VDD + 0.3 * np.sin(2 * np.pi * t), "g": 0.6 - 0.2 * np.sin(2 * np.pi * t),
                "s": 0.2 + 0 * t}
    devices = {"m1": ["d", "g", "s", "0"], "m2": ["vdd", "g", "vdd", "vdd"]}
    worst, where = oscmeas.stress(devices, voltages)
    # drain to bulk, 1.5 V, beats drain to gate, 1.1 V
    assert worst == pytest.approx(VDD + 0.3, rel=1e-6)
    assert where == ("m1", "d", "0")
    devices["m1"] = ["d", "g", "s", "s"]
    worst, where = oscmeas.stress(devices, voltages)
    assert worst == pytest.approx(VDD + 0.3 - 0.2, rel=1e-6)
    assert where == ("m1", "d", "s")


def test_stress_in_both_orders():
    voltages = {"a": np.array([0.0, 1.5]), "b": np.array([0.0, 0.1]), "0": 0.0}
    first, _ = oscmeas.stress({"m1": ["a", "0"], "m2": ["b", "0"]}, voltages)
    second, _ = oscmeas.stress({"m2": ["b", "0"], "m1": ["a", "0"]}, voltages)
    assert first == second == pytest.approx(1.5)
    # a negative swing counts as much as a positive one
    worst, where = oscmeas.stress({"m": ["0", "b"], "n": ["a", "b"]}, {"a": np.array([-1.7, 0.0]), "b": 0.0, "0": 0.0})
    assert worst == pytest.approx(1.7)
    assert where == ("n", "a", "b")


def test_stress_without_a_waveform_fails():
    with pytest.raises(ValueError):
        oscmeas.stress({"m1": ["d", "x"]}, {"d": np.zeros(3)})
    with pytest.raises(ValueError):
        oscmeas.stress({}, {"d": np.zeros(3)})


# ----------------------------------------------------------------------------
# Conduction angle
# ----------------------------------------------------------------------------
def truncated_cosine(t, frequency, half_angle):
    phase = 2 * np.pi * frequency * t
    return np.maximum(np.cos(phase) - math.cos(half_angle), 0.0) / (1 - math.cos(half_angle))


@pytest.mark.parametrize("angle", [90, 150, 240])
def test_conduction_angle_of_truncated_cosines(angle):
    t = grid(5 * NS, step=1e-12)
    current = 2e-3 * truncated_cosine(t, 6.4e9, math.radians(angle / 2))
    # the share above 5 % of the peak, in closed form
    expected = 2 * math.degrees(math.acos(0.05 + 0.95 * math.cos(math.radians(angle / 2))))
    measured = oscmeas.conduction_angle(t, current, 1 / 6.4e9, 1 * NS)
    assert measured == pytest.approx(expected, abs=1.0)


def test_conduction_angle_of_a_square_half_wave():
    t = grid(5 * NS, step=1e-12)
    current = np.where(np.sin(2 * np.pi * 6.4e9 * t) > 0, 1e-3, 0.0)
    assert oscmeas.conduction_angle(t, current, 1 / 6.4e9, 1 * NS) == pytest.approx(180, abs=2.0)


def test_conduction_angle_needs_current_and_periods():
    t = grid(5 * NS, step=1e-12)
    with pytest.raises(ValueError):
        oscmeas.conduction_angle(t, np.zeros_like(t), 1 / 6.4e9, 1 * NS)
    with pytest.raises(ValueError):
        oscmeas.conduction_angle(t, np.ones_like(t), 1 / 6.4e9, 4.9 * NS)


# ----------------------------------------------------------------------------
# Kvco, spread and calibration
# ----------------------------------------------------------------------------
def test_slopes_and_spread():
    middles, kvco = oscmeas.slopes([0.3, 0.5, 0.7], [6.30e9, 6.316e9, 6.328e9])
    assert middles == pytest.approx([0.4, 0.6])
    assert kvco == pytest.approx([80e6, 60e6])
    assert oscmeas.spread_percent(kvco) == pytest.approx(100 * 10 / 70)
    assert oscmeas.spread_percent(kvco[::-1]) == pytest.approx(100 * 10 / 70)
    with pytest.raises(ValueError):
        oscmeas.slopes([0.5, 0.3], [6.3e9, 6.31e9])


def test_calibration_counts_up_from_the_start_code():
    trips = {0: False, 1: False, 2: True, 3: True}
    assert oscmeas.calibrated_code(trips, 0) == 2
    assert oscmeas.calibrated_code(trips, 3) == 3
    with pytest.raises(ValueError):
        oscmeas.calibrated_code({0: False, 1: False}, 0)
    # a code skipped by the count is never assumed
    with pytest.raises(ValueError):
        oscmeas.calibrated_code({0: False, 2: True}, 0)


@pytest.mark.parametrize("boundary", [8, 9, 12, 15, 24])
@pytest.mark.parametrize("guess", [8, 9, 10, 12, 20, 24])
def test_boundary_code_from_any_guess(boundary, guess):
    tried = []

    def trial(code):
        tried.append(code)
        return code >= boundary
    assert oscmeas.boundary_code(trial, guess, 8, 24) == boundary
    # no code is tried twice, and the search grows only with the log of the distance
    assert len(tried) == len(set(tried))
    assert len(tried) <= 2 * math.ceil(math.log2(abs(boundary - guess) + 1)) + 2
    # a boundary next to the guess costs the guess and its neighbour
    if boundary == guess + 1 or (boundary == guess and guess > 8):
        assert len(tried) == 2


def test_boundary_code_reads_known_trials():
    tried = []

    def trial(code):
        tried.append(code)
        return code >= 12
    # the corner's own count from 8 to 12 at the same temperature: nothing to run
    known = {8: False, 9: False, 10: False, 11: False, 12: True}
    assert oscmeas.boundary_code(trial, 12, 8, 24, known) == 12
    assert tried == []
    # a guess beyond the known codes runs only codes not known
    assert oscmeas.boundary_code(trial, 16, 8, 24, {11: False, 12: True}) == 12
    assert 11 not in tried and 12 not in tried


def test_boundary_code_fails_without_a_trip_or_outside():
    with pytest.raises(ValueError):
        oscmeas.boundary_code(lambda code: False, 10, 8, 24)
    with pytest.raises(ValueError):
        oscmeas.boundary_code(lambda code: True, 7, 8, 24)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_table_reads_its_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(outp) v(outn)\n0 1.2 1.2\n1e-12 1.3 1.1\n2e-12 1.25 1.15\n")
    columns = oscmeas.read_table(path, ["v(outp)", "v(outn)"])
    assert columns["v(outn)"] == pytest.approx([1.2, 1.1, 1.15])


@pytest.mark.parametrize("name", ["oscmeas_garbled.txt", "oscmeas_no_outn.txt", "oscmeas_time_back.txt",
                                  "oscmeas_short_row.txt", "oscmeas_missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        oscmeas.read_table(CASES / name, ["v(outp)", "v(outn)"])


# ----------------------------------------------------------------------------
# The bench's view of the oscillator's devices
# ----------------------------------------------------------------------------
def test_bench_finds_every_device_and_its_nets():
    import osc
    devices = osc.devices()
    text = (ROOT / "circuits" / "vco.spice").read_text()
    count = sum(1 for line in text.splitlines() if line.split()[5:6] and line.split()[5].startswith("sg13_lv_"))
    assert len(devices) == count
    assert devices["xm1"] == ["outp", "gp", "tl", "vss"]
    assert [osc.top_net(net, 33, 5) for net in devices["xmb0"]] == ["xvco.a0", "hi", "xvco.b0", "0"]
    assert [osc.top_net(net, 33, 5) for net in devices["xms1"]] == ["xvco.tl", "lo", "xvco.x1", "0"]


def test_ties_hold_each_bit_on_one_side():
    import osc
    values = osc.ties({"band": 5, "tail": 18})
    assert values["rband0h"] == 1 and values["rband0l"] == 1e12
    assert values["rband1h"] == 1e12 and values["rband1l"] == 1
    assert values["rband2h"] == 1 and values["rband5l"] == 1
    assert values["rtail1h"] == 1 and values["rtail4h"] == 1 and values["rtail0l"] == 1
    assert len(values) == 22


def test_session_deck_alters_codes_and_resets_only_for_a_new_start(tmp_path):
    import osc
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    setup = {"corner": "tt", "header": str(header), "netlist": "cells.spice", "stdcells": "cells.spice",
             "devices": osc.devices()}
    runs = [{"band": 0, "tail": 8, "vctrl": 0.3, "kick": 0.02, "stop_ns": 1.0},
            {"band": 1, "tail": 8, "vctrl": 0.3, "kick": 0.02, "stop_ns": 1.0},
            {"band": 1, "tail": 8, "vctrl": 0.9, "kick": 0.02, "stop_ns": 2.0}]
    text = osc.deck(setup, runs[0], runs)
    control = text[text.index(".control"):]
    assert control.count("\nreset") == 1
    assert "alterparam vc=0.90000" in control and ".param vc=0.30000 kick=0.02000" in text
    assert [line.split()[2] for line in control.splitlines() if line.startswith("tran")] == ["1.0n", "1.0n", "2.0n"]
    assert [line.split()[1] for line in control.splitlines() if line.startswith("wrdata")] == \
        ["table0.txt", "table1.txt", "table2.txt"]
    # the second run's alters set band bit 0 high; the reset comes before the third run's alters
    second = control.split("wrdata table0.txt")[1].split("wrdata table1.txt")[0]
    assert "alter rband0h = 1\n" in second and "alter rband0l = 1e+12\n" in second
    third = control.split("wrdata table1.txt")[1]
    assert third.index("reset") < third.index("alter rband0h")


@pytest.mark.parametrize("short", [None, 0, 1])
def test_session_refuses_a_run_that_stopped_short(tmp_path, monkeypatch, short):
    import subprocess
    import osc
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    setup = {"corner": "tt", "header": str(header), "netlist": "cells.spice", "stdcells": "cells.spice",
             "devices": osc.devices(), "dir": tmp_path}
    runs = [{"band": band, "tail": 8, "vctrl": 0.3, "kick": 0.02, "stop_ns": 1.0} for band in (0, 1)]

    def fake(command, cwd, stdout, **_):
        stdout.write("ngspice done\n")
        for index in range(2):
            end = 0.5e-9 if index == short else 1e-9
            t = np.linspace(0, end, 50)
            rows = "\n".join(f"{x:.6e} {1.2 + 0.1 * np.sin(4e10 * x):.6f} {1.2 - 0.1 * np.sin(4e10 * x):.6f}"
                             for x in t)
            (cwd / f"table{index}.txt").write_text("time v(outp) v(outn)\n" + rows + "\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(osc.subprocess, "run", fake)
    if short is None:
        tables = osc.simulate(setup, "bank_low", runs[0], runs)
        assert len(tables) == 2 and tables[1]["time"][-1] == pytest.approx(1e-9)
    else:
        with pytest.raises(RuntimeError, match=f"table{short}.txt ends at 0.5 ns"):
            osc.simulate(setup, "bank_low", runs[0], runs)


def test_bench_tells_a_crossing_from_its_corner():
    import osc
    # the corners' own supply and temperature, from the limits
    assert not osc.crossing({"corner": "tt", "vdd": 1.2, "temp": 27.0})
    assert not osc.crossing({"corner": "slow", "vdd": 1.14, "temp": 105.0})
    # the specification's crossings
    assert osc.crossing({"corner": "fast", "vdd": 1.14, "temp": 105.0})
    assert osc.crossing({"corner": "slow", "vdd": 1.26, "temp": -40.0})
    assert osc.crossing({"corner": "fast", "vdd": 1.26, "temp": 105.0})
    with pytest.raises(RuntimeError):
        osc.crossing({"corner": "sf", "vdd": 1.2, "temp": 27.0})
