# ----------------------------------------------------------------------------
# test_loop.py  tests of the loop bench's own measurements
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import loopmeas  # noqa: E402

FVCO = loop.HARMONIC * loop.FREF
PERIOD = 1 / FVCO
CASES = Path(__file__).resolve().parent / "cases"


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
# The bank predicted from its ends, and the trials the search runs
# ----------------------------------------------------------------------------
def test_bank_prediction_from_equal_capacitance_steps():
    # 1/f^2 linear in the code: the middle code sits at the ends' 1/f^2 mean
    predict = loop.bank_prediction(7.0e9, 6.0e9)
    assert predict(0) == pytest.approx(7.0e9)
    assert predict(63) == pytest.approx(6.0e9)
    assert predict(31.5) == pytest.approx(((7.0e9 ** -2 + 6.0e9 ** -2) / 2) ** -0.5)


@pytest.mark.parametrize("ends", [(6.0e9, 7.0e9), (0.0, 6.0e9), (7.0e9, 7.0e9)])
def test_bank_prediction_refuses_ends_in_the_wrong_order(ends):
    with pytest.raises(ValueError, match="code 63 must run slower"):
        loop.bank_prediction(*ends)


def test_sure_side_runs_only_the_codes_near_the_target():
    predict = loop.bank_prediction(7.0e9, 6.0e9)
    side = loop.sure_side(predict, FVCO, -16e6, margin=5)
    near = [code for code in range(64) if side(code) is None]
    assert all(abs(predict(code) - FVCO) < 80e6 for code in near)
    assert all(abs(predict(code) - FVCO) >= 80e6 for code in range(64) if code not in near)
    assert 3 <= len(near) <= 12
    assert side(0) == pytest.approx(7.0e9)


# ----------------------------------------------------------------------------
# Tail code by the calibration's rule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("amplitudes", [{8: 0.16, 16: 0.24}, {16: 0.24, 8: 0.16}])
def test_calibrated_tail_is_the_first_code_over_the_trip(amplitudes):
    # 10 mV a code from 0.08 V at code 0: 0.205 V needs code 12.5, so 13; 0.20 V is code 12 exactly
    assert loop.calibrated_tail(amplitudes, 0.205) == 13
    assert loop.calibrated_tail(amplitudes, 0.20) == 12


def test_calibrated_tail_starts_at_the_start_up_code():
    assert loop.calibrated_tail({8: 0.16, 16: 0.24}, 0.05) == loop.TAIL_START


@pytest.mark.parametrize("amplitudes, trip, message", [
    ({8: 0.24, 16: 0.16}, 0.2, "does not grow"),
    ({8: 0.16, 16: 0.16}, 0.2, "does not grow"),
    ({8: 0.16, 16: 0.24}, 0.5, "calibration's failure"),
])
def test_calibrated_tail_failures(amplitudes, trip, message):
    with pytest.raises(ValueError, match=message):
        loop.calibrated_tail(amplitudes, trip)


# ----------------------------------------------------------------------------
# The behavioural oscillator's fit
# ----------------------------------------------------------------------------
def curve_runs(f_mid, k1, k2, vmid, voltages):
    return [{"vctrl": v, "frequency": f_mid + k1 * (v - vmid) + k2 * (v - vmid) ** 2} for v in voltages]


@pytest.mark.parametrize("voltages", [(0.46, 0.61, 0.76), (0.76, 0.46, 0.61)])
def test_oscillator_fit_of_a_known_curve_in_any_order(voltages):
    fit = loop.oscillator_fit(curve_runs(6.391e9, 72e6, -40e6, 0.61, voltages), 0.61)
    assert fit["f_mid"] == pytest.approx(6.391e9, abs=1)
    assert fit["k1"] == pytest.approx(72e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(-40e6, rel=1e-6)
    assert loop.fitted_frequency(fit, 0.71, 0.61) == pytest.approx(6.391e9 + 7.2e6 - 0.4e6, abs=1)


@pytest.mark.parametrize("runs, message", [
    (curve_runs(6.4e9, 70e6, 0, 0.6, (0.45, 0.6)), "three runs"),
    (curve_runs(6.4e9, 70e6, 0, 0.6, (0.45, 0.6, 0.6)), "distinct"),
    ([{"vctrl": 0.45, "frequency": float("nan")}, {"vctrl": 0.6, "frequency": 6.4e9},
      {"vctrl": 0.75, "frequency": 6.41e9}], "not a positive number"),
])
def test_oscillator_fit_refuses_bad_runs(runs, message):
    with pytest.raises(ValueError, match=message):
        loop.oscillator_fit(runs, 0.6)


def test_tank_common_is_the_mean_of_the_sides_late_in_the_run():
    t = np.linspace(0, 12e-9, 4001)
    swing = 0.2 * np.sin(2 * math.pi * FVCO * t)
    start = np.where(t < 3e-9, 0.1, 0.0)
    assert loop.tank_common(t, 1.19 + swing + start, 1.19 - swing + start) == pytest.approx(1.19, abs=1e-4)
    with pytest.raises(ValueError, match="fewer than 10"):
        loop.tank_common(t[:12], swing[:12], swing[:12])


def made_run(band, tail, vctrl, **settings):
    """A block run's result, as the model bench's oscillator_run returns it, of a tank at 6.4 GHz."""
    t = np.linspace(0, 6e-9, 2001)
    swing = 0.2 * np.sin(2 * math.pi * FVCO * t)
    clock = np.where(np.mod(t, 1 / loop.FREF) < 2.5e-9, 1.2, 0.0)
    return {"name": f"osc_b{band}_t{tail}", "settings": loop.blocks.oscillator_settings(band, tail, vctrl, **settings),
            "t": t, "frequency": FVCO, "amplitude": 0.2, "outp": 1.15 + swing, "outn": 1.15 - swing, "clk_s": clock}


def test_tank_run_takes_the_block_runs_run_of_the_same_settings(monkeypatch, tmp_path):
    def no_run(*args, **kwargs):
        raise AssertionError("ran again")
    monkeypatch.setattr(loop.blocks, "oscillator_run", no_run)
    made = [made_run(23, 8, 0.6106, stop_ns=5), made_run(23, 8, 0.6106), made_run(23, 16, 0.6106)]
    result = loop.tank_run({"dir": tmp_path, "vdd": 1.2}, 23, 8, 0.6106, made)
    assert result["frequency"] == FVCO and result["amplitude"] == 0.2
    assert result["common"] == pytest.approx(1.15, abs=1e-3)
    # the clock falls at 2.5 ns of each 5 ns period: once in the 6 ns run
    assert result["samples"] == pytest.approx([2.5e-9], abs=0.01e-9)


@pytest.mark.parametrize("settings", [{"stop_ns": 5}, {"temp": -40}, {"sweep": True}, {"period": 1 / 199e6},
                                      {"kick": 0.05}])
def test_tank_run_runs_again_when_a_setting_differs(monkeypatch, tmp_path, settings):
    asked = []

    def run(setup, band, tail, vctrl):
        asked.append((band, tail, vctrl))
        return made_run(band, tail, vctrl)
    monkeypatch.setattr(loop.blocks, "oscillator_run", run)
    loop.tank_run({"dir": tmp_path, "vdd": 1.2}, 23, 8, 0.6106, [made_run(23, 8, 0.6106, **settings),
                                                                  made_run(24, 8, 0.6106), made_run(23, 8, 0.6107)])
    assert asked == [(23, 8, 0.6106)]


def test_tank_resistance_is_q_omega_l():
    assert loop.tank_resistance(6.4e9) == pytest.approx(402.1, abs=0.1)


# ----------------------------------------------------------------------------
# The start of the settling run
# ----------------------------------------------------------------------------
def test_first_instant_after_a_time():
    samples = 3.93e-9 + np.arange(3) / loop.FREF
    assert loop.first_instant(samples, 43e-9) == pytest.approx(43.93e-9)
    assert loop.first_instant(samples, 44e-9) == pytest.approx(48.93e-9)
    assert loop.first_instant(samples, 0.0) == pytest.approx(3.93e-9)
    with pytest.raises(ValueError, match="no sampling instant"):
        loop.first_instant(np.array([]), 43e-9)


@pytest.mark.parametrize("start_error, offset, displacement", [(3e6, -0.2, 0.8), (-7e6, 0.3, 0.8), (0.0, 0.0, -0.6)])
def test_start_phase_puts_the_tank_late_by_the_displacement(start_error, offset, displacement):
    # the fitted oscillator's phase at the instant, with theta grown at 2 pi start_error:
    # its falling crossing comes (offset + displacement) / omega after the instant
    instant = 43.93e-9
    phase0 = loop.start_phase(instant, start_error, offset, displacement)
    phase = 2 * math.pi * FVCO * instant + phase0 + 2 * math.pi * start_error * instant
    late = math.remainder(math.pi - phase, 2 * math.pi)
    assert late == pytest.approx(offset + displacement, abs=1e-6)


def test_values_file_holds_the_includes_and_values(tmp_path):
    # a run folder with capitals: ngspice lower-cases the .model line, so the image goes by its name alone
    folder = tmp_path / "Run.AB"
    folder.mkdir()
    header = folder / "tt.spice"
    header.write_text(".temp 27\n")
    setup = {"corner": "tt", "header": header, "netlist": "cells.spice", "stdcells": "std.spice", "dir": folder}
    text = loop.values_file(setup, {"band": 23, "k1": 71.5e6, "logic": folder / "ctrl.vvp", "stop": 9.01e-7})
    assert f".include {header}" in text and "circuits/wires.spice" in text
    assert "benches/behavioural/settle_vco.spice" in text
    assert 'sim_args=["ctrl.vvp"]' in text
    assert ".param band = 23" in text and ".param k1   = 71500000" in text and ".param stop = 9.01e-07" in text
    header.write_text('.include "circuits/wires.spice"\n')
    assert text.count("wires.spice") == 1
    assert "circuits/wires.spice" not in loop.values_file(setup, {"band": 23, "logic": folder / "x"}).replace(str(header), "")
    # an image outside the run folder could not be named so
    with pytest.raises(RuntimeError, match="not in the run folder"):
        loop.values_file(setup, {"band": 23, "logic": tmp_path / "ctrl.vvp"})


# ----------------------------------------------------------------------------
# The logic in d_cosim
# ----------------------------------------------------------------------------
needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                                 reason="ngspice and iverilog are not on the path")


def cosim(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "cosim_order.vvp"), str(CASES / "cosim_order.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    shutil.copy(CASES / "cosim_order.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "cosim_order.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    assert run.returncode == 0
    return loopmeas.read_table(tmp_path / "cosim_order.txt",
                               ["a", "b", "c", "d", "e", "o0", "o1", "o2", "o3", "o4", "oh", "ol"], repeats=True)


def edges(t, v):
    return np.sort(np.concatenate([loopmeas.crossings(t, v, 0.6, "rising"), loopmeas.crossings(t, v, 0.6, "falling")]))


@needs_tools
def test_cosim_maps_scalar_ports_in_module_order(tmp_path):
    table = cosim(tmp_path)
    t = table["time"]
    for source, copy in zip("abcde", ["o0", "o1", "o2", "o3", "o4"]):
        inputs, outputs = edges(t, table[source]), edges(t, table[copy])
        assert len(inputs) == len(outputs) >= 8
        # bridge and co-simulator delays only: 10 ps in, 100 ps out, the output's 50 ps edge
        assert np.all((outputs - inputs > 0.05e-9) & (outputs - inputs < 0.2e-9))
    assert table["oh"][len(t) // 2:].min() > 1.1
    assert table["ol"][len(t) // 2:].max() < 0.1


def test_trouble_names_a_cosimulation_without_its_image(tmp_path):
    # a missing image gives ngspice no error, only this warning and outputs that never move
    log = tmp_path / "settle.log"
    log.write_text("ctrl.vvp: Unable to open input file.\n"
                   "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n")
    assert "mismatched XSPICE/co-simulator input counts" in loop.trouble(log, 0)
    log.write_text("No. of Data Rows : 6269\n")
    assert loop.trouble(log, 0) is None
    assert loop.trouble(log, 1) == "exit 1"


@needs_tools
def test_settle_wrapper_releases_preset_and_divides_the_reference(tmp_path):
    # ref200 alone: clk100 follows at half its rate, preset falls and en_pump rises at
    # one clk100 edge, the helper and lock stay low with no rotation and no settled
    image = tmp_path / "settle_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-Psettle_ctrl.BAND=20", "-Psettle_ctrl.TAIL=12",
                            *loop.LOGIC], cwd=loop.ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    (tmp_path / "wrapper.sp").write_text(f"""* settle_ctrl in d_cosim
Vr      r    0    pulse(0 1.2 1n 50p 50p 2.45n 5n)
Vc      c    0    pulse(0 1.2 1.3n 50p 50p 4.95n 10n)
Vz      z    0    0
Ain     [r c z z z] [dr dc ds di dq] to_logic
Actl    [dr dc ds di dq] [d100 dpre dup ddn den dlock dlol] ctl
Aout    [d100 dpre dup ddn den dlock dlol] [clk100 preset up dn en_pump lock lol] from_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model ctl d_cosim simulation="ivlng" sim_args=["{image}"] delay=100p
.tran 10p 120n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wrapper.txt v(r) v(clk100) v(preset) v(up) v(dn) v(en_pump) v(lock) v(lol)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "wrapper.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    assert run.returncode == 0
    table = loopmeas.read_table(tmp_path / "wrapper.txt", ["r", "clk100", "preset", "up", "dn", "en_pump", "lock", "lol"],
                                repeats=True)
    t = table["time"]
    assert loopmeas.logic_alive(t, table["clk100"], 1.2)
    rises = loopmeas.crossings(t, table["clk100"], 0.6, "rising")
    reference = loopmeas.crossings(t, table["r"], 0.6, "rising")
    assert np.diff(rises) == pytest.approx(10e-9, abs=20e-12)
    assert np.min(np.abs(reference[:, None] - rises[None, :] + 0.16e-9), axis=0).max() < 0.05e-9
    release = loopmeas.release_time(t, table["preset"], 1.2)
    assert 30e-9 < release < 70e-9
    assert np.min(np.abs(rises - release)) < 0.05e-9
    assert loopmeas.crossings(t, table["en_pump"], 0.6, "rising")[0] == pytest.approx(release, abs=20e-12)
    for name in ("up", "dn", "lock", "lol"):
        assert table[name].max() < 0.1


# ----------------------------------------------------------------------------
# Paused runs in ngspice's pipe mode
# ----------------------------------------------------------------------------
def paused(tmp_path, name, monkeypatch):
    return loop.Paused({"dir": tmp_path}, "rc", CASES / name, ["b"])


def last_time(path):
    return float(path.read_text().splitlines()[-1].split()[0])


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
# The search's rotation handed to the settling run's logic
# ----------------------------------------------------------------------------
def test_search_rotation_known_answers():
    # 2 x error x 640 ns quadrant steps a window: 7.05 MHz gives 9.02, so 9
    assert loop.search_rotation(7.05e6) == 9
    assert loop.search_rotation(-7.05e6) == -9
    # a factor of two in the window or the halving would give 18 or 4
    assert loop.search_rotation(3.0e6) == 3
    # under one step a window reads none
    assert loop.search_rotation(0.7e6) == 0
    assert loop.search_rotation(-0.7e6) == 0
    assert loop.search_rotation(0.79e6) == 1


def test_settled_enough_needs_drift_and_an_early_lock():
    # run to 1300 ns, release at 46.6 ns: the judged 20 periods start at 1200 ns
    assert loop.settled_enough(0.09, 1100.0, 46.6, 1300)
    # lock rose inside the judged periods (46.6 + 1229.8 > 1200)
    assert not loop.settled_enough(0.09, 1229.8, 46.6, 1300)
    # a drift at or over the limit, either order of the two failures
    assert not loop.settled_enough(0.2, 500.0, 46.6, 1300)
    assert not loop.settled_enough(0.25, 1229.8, 46.6, 1300)
    # no figure is no stop
    assert not loop.settled_enough(ValueError("no drift"), 500.0, 46.6, 1300)
    assert not loop.settled_enough(0.1, ValueError("never flagged"), 46.6, 1300)
    assert not loop.settled_enough(0.1, 500.0, ValueError("no release"), 1300)
