# ----------------------------------------------------------------------------
# test_noise.py  tests of the jitter budget's measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY


# ----------------------------------------------------------------------------
# Synthetic oscillator with a known phase response to kicks
# ----------------------------------------------------------------------------
def known_sensitivity(x):
    """rad per C: a DC part and a sine, as a tank node's sensitivity looks."""
    return 1e12 * (0.2 + 3.0 * np.sin(x) + 0.5 * np.cos(2 * x))


def synthetic_record(charge=5e-15, count=32, amplitude=0.6):
    """v = A sin(theta); theta jumps by h(theta) q at each kick; i(vkp), i(vkn) carry the kicks
    and the tank's own current through a 6 fF capacitor."""
    times, interval = noise.kick_times(PERIOD)
    times = times[:count]
    stop = times[-1] + interval
    t = np.arange(0, stop, 0.5e-12)
    theta = 2 * math.pi * FREQUENCY * t
    charges = charge * np.where(np.arange(count) % 2 == 0, 1, -1)
    for instant, q in zip(times, charges):
        x = (2 * math.pi * FREQUENCY * instant + (theta[t <= instant][-1] - 2 * math.pi * FREQUENCY
                                                     * t[t <= instant][-1])) % (2 * math.pi)
        theta = theta + np.where(t > instant, known_sensitivity(x) * q, 0.0)
    v = amplitude * np.sin(theta)
    width = 3e-12
    pulses = sum(-q / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - instant) / width) ** 2)
                 for instant, q in zip(times, charges))
    tank = 6e-15 * amplitude / 2 * 2 * math.pi * FREQUENCY * np.cos(theta)
    wave = {"time": t, "v(outp)": 1.2 + v / 2, "v(outn)": 1.2 - v / 2,
            "i(vkp)": pulses - tank, "i(vkn)": -pulses + tank}
    return wave, times, stop


def test_sensitivity_recovers_known_response():
    wave, kicks, push = synthetic_record()
    coefficients, phases, values, period, charge = noise.sensitivity(wave, kicks, push)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    assert charge == pytest.approx(5e-15, rel=0.01)
    assert values == pytest.approx(known_sensitivity(phases), rel=0.03, abs=0.05e12)
    assert coefficients[0] == pytest.approx(0.2e12, abs=0.03e12)
    assert coefficients[2] == pytest.approx(3.0e12, rel=0.02)      # sin x
    assert coefficients[3] == pytest.approx(0.5e12, abs=0.05e12)   # cos 2x


def test_kick_response_sign_is_phase_advance():
    t = np.arange(0, 12e-9, 0.5e-12)
    kicks = np.array([3e-9, 6e-9, 9e-9])
    steps = np.array([0.02, -0.05, 0.03])
    theta = 2 * math.pi * FREQUENCY * t + sum(np.where(t > k, s, 0.0) for k, s in zip(kicks, steps))
    shifts, phases, period = noise.kick_response(t, np.sin(theta), kicks)
    assert shifts == pytest.approx(steps, abs=2e-4)


def test_kick_charges_cancel_the_tank_current():
    t = np.arange(0, 4e-9, 0.25e-12)
    tank = 1e-4 * np.sin(2 * math.pi * FREQUENCY * t)
    pulse = -3e-15 / (2e-12 * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - 2e-9) / 2e-12) ** 2)
    charge = noise.kick_charges(t, pulse + tank, np.array([2e-9]), PERIOD)
    assert charge[0] == pytest.approx(3e-15, rel=0.01)


def test_fit_refuses_clustered_phases():
    phases = np.linspace(0, 0.5, 20)
    with pytest.raises(noise.BudgetError):
        noise.fit_sensitivity(phases, np.ones_like(phases))


# ----------------------------------------------------------------------------
# Loop shaping: a first-order loop, computed by hand
# ----------------------------------------------------------------------------
# Kd = 0.5 V/rad x 20 uS x 1 fs x 5e14 Hz = 5 uA/rad, with a pump window so short and
# a reference so fast that the hold's delay and averaging vanish; with C1 very large
# and C2 very small, G = Kd R1 Kv / s, so the loop is first order with
# fc = Kd R1 Kvco = 5 uA/rad x 10 kohm x 100 MHz/V = 5 MHz.
FIRST_ORDER = {"sampler_gain_v_rad": 0.5, "gm_us": 20, "pump_window_ns": 1e-6, "fref_mhz": 5e8,
               "kvco_mhz_v": -100, "r1_kohm": 10, "c1_pf": 1e12, "c2_pf": 1e-9}
CORNER = 5e6


def grid():
    return np.logspace(4, 8, 801)


def test_oscillator_noise_is_high_passed():
    f, c = grid(), 100.0
    output = noise.shaped(f, FIRST_ORDER, "oscillator", c / f ** 2)
    assert output == pytest.approx(c / (f ** 2 + CORNER ** 2), rel=1e-4)
    expected = c / CORNER * (math.atan(1e8 / CORNER) - math.atan(1e4 / CORNER))
    assert noise.integrate(f, output) == pytest.approx(expected, rel=1e-4)


def test_detector_noise_is_low_passed():
    f, level = grid(), 1e-14
    output = noise.shaped(f, FIRST_ORDER, "detector", np.full_like(f, level))
    expected = level * CORNER * (math.atan(1e8 / CORNER) - math.atan(1e4 / CORNER))
    assert noise.integrate(f, output) == pytest.approx(expected, rel=1e-4)


def test_pump_current_is_referred_by_kd():
    f = grid()
    current = noise.shaped(f, FIRST_ORDER, "current", np.full_like(f, 25e-24))
    detector = noise.shaped(f, FIRST_ORDER, "detector", np.full_like(f, 25e-24 / 5e-6 ** 2))
    assert current == pytest.approx(detector, rel=1e-6)


def test_resistor_noise_through_the_divider():
    # with C1 very large and C2 very small, all of R1's voltage reaches vctrl
    f = np.array([1e5, 1e6, 1e7])
    output = noise.shaped(f, FIRST_ORDER, "resistor", np.ones(3))
    kv = 2 * math.pi * 100e6
    expected = kv ** 2 / ((2 * math.pi * f) ** 2 + (2 * math.pi * CORNER) ** 2)
    assert output == pytest.approx(expected, rel=1e-4)


def test_hold_averages_over_the_pump_window():
    # a 2.5 ns window ending half a 200 MHz period after the sample: no delay, and
    # |D| = sin(pi f tau) / (pi f tau) = 0.97450 at 50 MHz
    held = dict(FIRST_ORDER, pump_window_ns=2.5, fref_mhz=200)
    ideal = noise.loop_functions(np.array([50e6]), FIRST_ORDER)[0]
    gain = noise.loop_functions(np.array([50e6]), held)[0]
    assert abs(gain[0] / ideal[0]) == pytest.approx(0.97450, abs=2e-5)


# ----------------------------------------------------------------------------
# Integration and jitter
# ----------------------------------------------------------------------------
def test_integral_of_known_spectra():
    f = grid()
    assert noise.integrate(f, 1 / f) == pytest.approx(math.log(1e4), rel=1e-6)
    assert noise.integrate(f, np.full_like(f, 2.0)) == pytest.approx(2 * (1e8 - 1e4), rel=1e-4)
    assert noise.integrate(f, 1 / f ** 2) == pytest.approx(1e-4 - 1e-8, rel=1e-4)


def test_integral_needs_the_whole_band():
    f = np.logspace(4, 7, 100)
    with pytest.raises(noise.BudgetError):
        noise.integrate(f, np.ones_like(f))


def test_jitter_of_a_known_variance():
    variance = (2 * math.pi * FREQUENCY * 1.5e-12) ** 2
    assert noise.jitter_ps(variance, FREQUENCY) == pytest.approx(1.5, rel=1e-9)
    assert noise.jitter_ps(variance, FREQUENCY / 2) == pytest.approx(3.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Device groups from a noise rawfile
# ----------------------------------------------------------------------------
def test_groups_sum_device_totals_only():
    vectors = noise.read_raw(CASES / "noise_raw_small.raw")
    groups = noise.group_density(vectors, {"coil": ["xcoil."], "pair": ["xvco.xm1"]})
    assert groups["coil"] == pytest.approx([16e-24, 16e-24], rel=1e-9)
    assert groups["pair"] == pytest.approx([9e-24, 4e-24], rel=1e-9)


def test_device_joins_first_matching_group_and_skip_drops_it():
    vectors = noise.read_raw(CASES / "noise_raw_small.raw")
    groups = noise.group_density(vectors, {"coil": ["xcoil."], "rest": [""]})
    assert groups["rest"] == pytest.approx([9e-24, 4e-24], rel=1e-9)
    with pytest.raises(noise.BudgetError):
        noise.group_density(vectors, {"rest": ["xvco."]}, skip=["xvco.xm1."])


def test_group_without_devices_fails():
    vectors = noise.read_raw(CASES / "noise_raw_small.raw")
    with pytest.raises(noise.BudgetError):
        noise.group_density(vectors, {"tail": ["xvco.xmt"]})


# ----------------------------------------------------------------------------
# The pair's instances, held at a bias point
# ----------------------------------------------------------------------------
def test_pair_instances_are_found_through_includes():
    lines = noise.subckt_lines(CASES / "noise_netlist_top.spice", "vco")
    assert sorted(lines) == ["XM1", "XM2", "XRG1"]
    copy = noise.pinned_device(lines["XM1"], "XP1_0", ("d1_0", "g1_0", "s1_0", "0"))
    assert copy == "XP1_0 d1_0 g1_0 s1_0 0 sg13_lv_nmos w=48u l=0.13u ng=16 as=10.3p ad=9.12p"


def test_pair_deck_senses_half_of_each_drain_current():
    lines = noise.subckt_lines(CASES / "noise_netlist_top.spice", "vco")
    setup = {"header": CASES / "noise_netlist_top.spice", "netlist": "n.spice", "pdk": "/pdk"}
    text, runs = noise.pair_deck(setup, lines, [(1.4, 1.0, 0.9, 0.6, 0.35)])
    assert runs == ["1_0", "2_0"]
    assert "Vd1_0 d1_0 0 dc 1.400000" in text and "Vd2_0 d2_0 0 dc 1.000000" in text
    assert "H1_0 o1_0 0 Vd1_0 0.5" in text and "H2_0 o2_0 0 Vd2_0 -0.5" in text


def test_missing_block_fails():
    with pytest.raises(noise.BudgetError):
        noise.subckt_lines(CASES / "noise_netlist_top.spice", "divq")
    with pytest.raises(noise.BudgetError):
        noise.subckt_lines(CASES / "absent.spice", "vco")


# ----------------------------------------------------------------------------
# Parameters and codes
# ----------------------------------------------------------------------------
def test_parameters_and_codes():
    params = noise.read_parameters(CASES / "noise_params_tt.txt")
    assert params["kvco_mhz_v"] == 72
    assert noise.codes(params, 6.4e9) == (36, 12, "")
    assert noise.codes(params, 6.4e9 + 3 * 19e6) == (33, 12, "")
    rising = dict(params, band_lsb_mhz=19, f_code0_ghz=5.9)
    assert noise.codes(rising, 6.4e9)[0] == 26


def test_calibration_short_of_lvl_runs_at_the_top_code_and_says_so():
    params = noise.read_parameters(CASES / "noise_params_tt.txt")
    band, tail, note = noise.codes(dict(params, amp_v_per_code=0.005), 6.4e9)
    assert tail == 31 and "code 60" in note and "safe 20" in note
    band, tail, note = noise.codes(dict(params, amp_v_per_code=0.0125), 6.4e9)
    assert tail == 24 and "lvl" not in note and "safe 20" in note


def test_band_out_of_reach_fails():
    params = noise.read_parameters(CASES / "noise_params_tt.txt")
    with pytest.raises(noise.BudgetError):
        noise.codes(dict(params, f_code0_ghz=8.0), 6.4e9)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["noise_params_unknown.txt", "noise_params_missing.txt",
                                  "noise_params_garbled.txt", "noise_params_absent.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises((noise.BudgetError, OSError)):
        noise.read_parameters(CASES / name)


@pytest.mark.parametrize("name", ["noise_raw_truncated.raw", "noise_raw_garbled.raw", "absent.raw"])
def test_bad_noise_rawfiles_fail(name):
    with pytest.raises(noise.BudgetError):
        noise.read_raw(CASES / name)


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "noise_table_nan.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(noise.BudgetError):
        noise.read_table(CASES / name, 2)


def binary_raw(path, rows, points):
    head = (b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: %d\nVariables:\n"
            b"\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\nBinary:\n" % points)
    path.write_bytes(head + np.array(rows, dtype="<f8").tobytes())


def test_transient_rawfile_and_its_last_time(tmp_path):
    path = tmp_path / "kicks.raw"
    binary_raw(path, [0.0, 1.2, 1e-12, 1.25, 2e-12, 1.3], 3)
    wave = noise.read_binary_raw(path)
    assert wave["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert wave["v(outp)"] == pytest.approx([1.2, 1.25, 1.3])
    assert noise.simulated(path) == pytest.approx(2e-12)


@pytest.mark.parametrize("rows, points", [([0.0, 1.2, 1e-12, 1.25, 2e-12], 3),   # cut short
                                          ([0.0, 1.2, 1e-12, 1.25], 3),           # fewer points
                                          ([0.0, 1.0], 1),                        # one point
                                          ([0.0, 1.2, 1e-12, float("nan")], 2),   # not finite
                                          ([1e-12, 1.2, 0.0, 1.25], 2)])          # time falls
def test_bad_transient_rawfiles_fail(tmp_path, rows, points):
    path = tmp_path / "kicks.raw"
    binary_raw(path, rows, points)
    with pytest.raises(noise.BudgetError):
        noise.read_binary_raw(path)


def test_command_fails_without_parameters(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    code = noise.main(["--header", "h.spice", "--netlist", "n.spice", "--dir", str(tmp_path),
                       "--params", str(tmp_path / "absent.txt")])
    assert code != 0


def test_the_budget_knows_every_name_of_the_model():
    # the budget reads the model's defaults file, so a name the model adds must be known here
    names = [line.split()[0] for line in (Path(noise.__file__).parent / "params_default.txt").read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    assert sorted(names) == sorted(noise.PARAMETERS)
