# ----------------------------------------------------------------------------
# test_loop.py  tests of the loop bench's own measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

FVCO = loop.HARMONIC * loop.FREF
PERIOD = 1 / FVCO


def open_run(offset, gain, first_error, frequency=FVCO, count=12):
    """An open-loop run whose phase slips by frequency - FVCO: held = gain sin(w (e - offset))."""
    samples = 10e-9 + np.arange(count) / loop.FREF
    # phase error of each instant, wrapped into half a period
    error = first_error + (frequency - FVCO) / FVCO * (samples - samples[0])
    error = (error + PERIOD / 2) % PERIOD - PERIOD / 2
    falling = np.sort(np.concatenate([samples + error, samples + error + PERIOD, samples + error - PERIOD]))
    held = gain * np.sin(2 * math.pi * (error - offset) / PERIOD)
    return {"vctrl": 0.6, "frequency": frequency, "falling": falling, "samples": samples, "held": held}


def sweep(offset, gain):
    return [open_run(offset, gain, -30e-12, FVCO - 12e6),
            open_run(offset, gain, 5e-12, FVCO),
            open_run(offset, gain, 40e-12, FVCO + 15e6)]


@pytest.mark.parametrize("offset", [-21e-12, 14e-12])
def test_lock_point_finds_offset_and_gain(offset):
    found, gain = loop.lock_point(sweep(offset, 0.31))
    assert found == pytest.approx(offset, abs=0.3e-12)
    assert gain == pytest.approx(0.31, rel=0.03)


def test_lock_point_is_the_rising_zero():
    # held = -gain sin(...) crosses zero rising half a period away
    found, _ = loop.lock_point(sweep(-21e-12, -0.31))
    assert abs(found - (-21e-12 + PERIOD / 2)) < 0.3e-12 or abs(found - (-21e-12 - PERIOD / 2)) < 0.3e-12


def test_lock_point_refuses_a_dead_sampler():
    with pytest.raises(RuntimeError, match="does not follow"):
        loop.lock_point(sweep(0.0, 0.0))


def test_bits_are_least_significant_first():
    assert loop.bits(5, 6) == ["hi", "lo", "hi", "lo", "lo", "lo"]
    assert loop.bits(32, 6) == ["lo"] * 5 + ["hi"]


def test_deck_ties_the_pump_by_the_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    setup = {"corner": "tt", "header": header, "netlist": "n.spice", "stdcells": "s.spice"}
    closed = loop.deck(setup, 31, 12, 0.6, 1e-9, 10, True, "t.txt")
    opened = loop.deck(setup, 31, 12, 0.6, 1e-9, 10, False, "t.txt")
    assert "Xpump   pen  vdd 0 sg13g2_tiehi" in closed
    assert "Xpump   pen  vdd 0 sg13g2_tielo" in opened
    assert "hi pen lo lo lo lo hi hi hi hi hi lo" in closed
    assert "circuits/wires.spice" in closed
    header.write_text('.include "circuits/wires.spice"\n')
    assert "circuits/wires.spice" not in loop.deck(setup, 31, 12, 0.6, 1e-9, 10, True, "t.txt")


@pytest.mark.parametrize("slope, expected", [(0.1e-12, 0.60128), (-0.1e-12, 0.59872), (0.0, 0.6)])
def test_holding_voltage_corrects_by_the_drift(slope, expected):
    # a late-growing error (slow oscillator) asks for a higher vctrl: 0.1 ps a
    # period is 2e-5, or 128 kHz at 6.4 GHz, or 1.28 mV at 100 MHz/V
    t = np.linspace(0, 50e-9, 5001)
    vctrl = 0.6 + 0.01 * np.sin(2 * math.pi * loop.FREF * t)
    samples = 2e-9 + np.arange(10) / loop.FREF
    error = -18e-12 + slope * np.arange(10)
    assert loop.holding_voltage(t, vctrl, samples, error, 100e6) == pytest.approx(expected, abs=2e-5)


def test_holding_voltage_needs_instants():
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(RuntimeError, match="sampling instants"):
        loop.holding_voltage(t, np.full_like(t, 0.6), np.array([1e-9, 6e-9]), np.zeros(2), 100e6)


def test_held_phase_is_the_mean_of_the_last_periods():
    # ten instants: the first six far off, the last four at -3, -2, -1, 0 ps
    t = np.linspace(0, 50e-9, 501)
    samples = 1e-9 + np.arange(10) / loop.FREF
    error = np.array([40, 30, 20, 10, 5, 1, -3, -2, -1, 0]) * 1e-12
    assert loop.held_phase(t, samples, error) == pytest.approx(-1.5e-12, abs=1e-16)


def test_held_phase_needs_instants():
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(RuntimeError, match="sampling instants"):
        loop.held_phase(t, np.array([1e-9, 6e-9]), np.zeros(2))


@pytest.mark.parametrize("held, expected_ps", [(-4e-12, 1000 + 10 + 4 - 7.4604),
                                               (6e-12, 1000 + 10 - 6 - 7.4604)])
def test_start_delay_places_the_start_from_the_held_phase(held, expected_ps):
    # the probe's first instant sat at the open-loop point, +10 ps, with a
    # 1 ns delay; a start 0.3 rad (7.46 ps at 6.4 GHz) late of the held phase
    # needs a shorter delay, by the held phase's distance below that point
    start = {"offset": 10e-12, "delay_lock": 1e-9}
    assert loop.start_delay(start, held, 0.3) * 1e12 == pytest.approx(expected_ps, abs=1e-3)


def test_start_delay_wraps_by_a_vco_period():
    # a held phase 150 ps from the open-loop point is 6.25 ps the other way round
    start = {"offset": 0.0, "delay_lock": 1e-9}
    delay = loop.start_delay(start, 150e-12, 0.0)
    assert delay * 1e12 == pytest.approx(1000 + PERIOD * 1e12 - 150, abs=1e-3)
    assert abs(delay - 1e-9) <= PERIOD / 2


# ----------------------------------------------------------------------------
# Band search by the logic's rule
# ----------------------------------------------------------------------------
def linear_bank(centre, step=19e6):
    """A bank falling by step a code, at the target exactly at code centre."""
    measured = []

    def measure(code):
        measured.append(code)
        return FVCO + step * (centre - code)
    return measure, measured


@pytest.mark.parametrize("centre, expected", [(31.4, 31), (31.6, 32), (40.3, 40), (40.7, 41)])
def test_band_search_ends_on_the_nearer_code(centre, expected):
    measure, measured = linear_bank(centre)
    code, seen = loop.band_search(measure, FVCO)
    assert code == expected
    assert len(measured) == 6 and set(seen) == set(measured)


def test_band_search_walks_the_bits_from_the_top():
    measure, measured = linear_bank(31.4)
    loop.band_search(measure, FVCO)
    assert measured == [32, 16, 24, 28, 30, 31]


@pytest.mark.parametrize("centre, expected", [(80.0, 63), (-5.0, 1)])
def test_band_search_beyond_the_bank_stops_at_its_end(centre, expected):
    # every code fast: the top code; every code slow: code 1, the last tried (code 0 never is)
    measure, _ = linear_bank(centre)
    code, seen = loop.band_search(measure, FVCO)
    assert code == expected


def test_band_search_on_a_bank_rising_with_the_code():
    # every trial runs fast, so every bit is kept; the nearest code found high is still the first
    code, seen = loop.band_search(lambda code: FVCO + 19e6 * (code - 31.4), FVCO)
    assert sorted(seen) == [32, 48, 56, 60, 62, 63]
    assert code == 32


# ----------------------------------------------------------------------------
# Paused runs in ngspice's pipe mode
# ----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def paused(tmp_path, name, monkeypatch):
    monkeypatch.setattr(loop, "PROBES", ["b"])
    return loop.Paused({"dir": tmp_path}, "rc", (CASES / name).read_text())


def last_time(path):
    return float(path.read_text().splitlines()[-1].split()[0])


def batch(name):
    # the cases run in pipe mode; in batch mode they need to write their table
    return (CASES / name).read_text().replace(".end", ".control\nrun\nwrdata rc.txt v(b)\n.endc\n.end")


def test_simulate_runs_every_deck(tmp_path):
    setup = {"dir": tmp_path, "started": 0.0}
    loop.simulate(setup, {"first": batch("loop_rc.sp").replace("rc.txt", "first.txt"),
                          "second": batch("loop_rc.sp").replace("rc.txt", "second.txt")})
    assert last_time(tmp_path / "first.txt") == pytest.approx(200e-9, rel=1e-3)
    assert last_time(tmp_path / "second.txt") == pytest.approx(200e-9, rel=1e-3)


@pytest.mark.parametrize("order", [("good", "broken"), ("broken", "good")])
def test_simulate_names_the_broken_deck_in_either_place(tmp_path, order):
    setup = {"dir": tmp_path, "started": 0.0}
    texts = {"good": batch("loop_rc.sp"), "broken": batch("loop_rc_broken.sp")}
    with pytest.raises(RuntimeError, match="ngspice broken"):
        loop.simulate(setup, {name: texts[name] for name in order})


def test_paused_run_writes_its_table_at_each_stop(tmp_path, monkeypatch):
    run = paused(tmp_path, "loop_rc.sp", monkeypatch)
    try:
        run.run_to(50, "rc.txt")
        assert 50e-9 <= last_time(tmp_path / "rc.txt") < 50.2e-9
        run.run_to(120, "rc.txt")
        assert 120e-9 <= last_time(tmp_path / "rc.txt") < 120.2e-9
    finally:
        run.close()
    assert (tmp_path / "rc.txt").read_text().split()[:2] == ["time", "v(b)"]


def test_paused_run_of_a_broken_deck_fails(tmp_path, monkeypatch):
    run = paused(tmp_path, "loop_rc_broken.sp", monkeypatch)
    with pytest.raises(RuntimeError, match="ngspice rc"):
        try:
            run.run_to(50, "rc.txt")
        finally:
            run.close()


def test_paused_close_after_ngspice_ended_unseen(tmp_path, monkeypatch):
    # ngspice may end between close()'s poll and its quit: the write then
    # meets a broken pipe, which close() must take as the end it is
    run = paused(tmp_path, "loop_rc.sp", monkeypatch)
    run.command("quit")
    run.process.wait(timeout=60)
    monkeypatch.setattr(run.process, "poll", lambda: None)

    def broken(line):
        raise BrokenPipeError(32, "Broken pipe")
    monkeypatch.setattr(run, "command", broken)
    run.close()


# ----------------------------------------------------------------------------
# The transistors' step in the model's terms
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("late, expected", [(7.8125e-12, -math.pi / 10), (-7.8125e-12, math.pi / 10)])
def test_transistor_step_is_vco_phase_ahead_in_radians(late, expected):
    # 7.8125 ps is a twentieth of the 156.25 ps VCO period: pi/10; a late VCO is behind
    assert loop.transistor_step(np.array([late]))[0] == pytest.approx(expected)


# ----------------------------------------------------------------------------
# The state that the model comparison starts from, and the model started there
# ----------------------------------------------------------------------------
def settling_c1(start, settled, tau=40e-9, stop=400e-9):
    t = np.linspace(0, stop, 4001)
    return t, settled + (start - settled) * np.exp(-t / tau)


@pytest.mark.parametrize("start, settled", [(0.62, 0.60), (0.58, 0.60), (0.61, 0.575)])
def test_control_displacement_is_c1_less_settled(start, settled):
    t, v_c1 = settling_c1(start, settled)
    assert loop.control_displacement(t, v_c1, 0.0) == pytest.approx(start - settled, abs=2e-5)
    # 40 ns on, a time constant later, the displacement is a factor e smaller
    assert loop.control_displacement(t, v_c1, 40e-9) == pytest.approx((start - settled) / math.e, abs=2e-5)


def test_control_displacement_averages_the_ripple():
    t, v_c1 = settling_c1(0.62, 0.60)
    ripple = 5e-3 * np.sin(2 * math.pi * loop.FREF * t)
    assert loop.control_displacement(t, v_c1 + ripple, 0.0) == pytest.approx(0.02, abs=1e-4)


def test_control_displacement_needs_a_settled_stretch():
    t, v_c1 = settling_c1(0.62, 0.60, stop=150e-9)
    with pytest.raises(ValueError, match="no settled C1"):
        loop.control_displacement(t, v_c1, 0.0)


def test_compared_from_is_the_first_instant_after_the_start_up():
    samples = np.arange(4.1e-9, 100e-9, 5e-9)
    assert loop.compared_from(samples, 20e-9) == 4
    assert loop.compared_from(samples, 3e-9) == 0


def test_compared_from_needs_a_later_instant():
    with pytest.raises(ValueError, match="no sampling instant"):
        loop.compared_from(np.array([4.1e-9, 9.1e-9]), 20e-9)


def model_run(tmp_path, displacement):
    setup = {"dir": tmp_path}
    return loop.model_step(setup, loop.ROOT / "model" / "params_default.txt", 0.3, displacement)


def test_model_step_raises_the_vco_with_the_control(tmp_path):
    # a control voltage above lock runs the VCO fast (Kvco > 0): its phase pulls ahead
    # of the plain step's, and a displacement of the other sign pulls it behind; the
    # first instant is the same, since the displacement starts there
    plain = model_run(tmp_path, 0.0)
    high = model_run(tmp_path, 0.017)
    low = model_run(tmp_path, -0.017)
    assert high[0] == pytest.approx(plain[0], abs=1e-6)
    assert high[1] - plain[1] > 0.03
    assert low[1] - plain[1] < -0.03
