# ----------------------------------------------------------------------------
# test_wincmp.py  tests of the wincmp window measurement
# ----------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "wincmpmeas.py"
HALF = 0.6
GAIN = 0.25                  # V/rad
START = 31.0e-12             # first coarse sample's trig-targ time
ZERO_SHARE = 0.3             # the zero lies this far from coarse sample 6 to 7
FINE = 48                    # fine decisions, as the deck runs them
FIRST_PS = -4.7              # the first decision's error from the lock point


def volts(error_ps):
    """Held voltage of a sampler with GAIN about the lock point."""
    return GAIN * error_ps * 1e-12 * 2 * math.pi * 6.4e9


def write_log(path, low_ps=2.2, high_ps=2.0, coarse=12, fine=FINE, extra_high=(), extra_low=(),
              cross=True, skip=None, repeat=None, jump=None, fine_start_ps=FIRST_PS, text=None,
              coarse_shift_ps=0.0, fine_cross=True, first_held=None):
    """A log as the deck prints it: coarse sweep, decision level, fine sweep.

    Decisions fall on odd tenths of a ps, so no decision sits on a limit.
    settled is high for errors inside (-low_ps, +high_ps), and also at
    extra_high and low at extra_low (indexes of fine decisions). The fine
    sweep's held voltage crosses zero at the lock point, the coarse sweep's
    coarse_shift_ps later; first_held replaces the first decision's held
    voltage (the blocks' start-up).
    """
    zero = START + (5 + ZERO_SHARE) * 4e-12
    lines = ["Circuit: * wincmp.sp  window comparator decisions on a swept held error"]
    for index in range(coarse):
        late = START + index * 4e-12
        held = volts((late - zero) * 1e12 - coarse_shift_ps) if cross else 0.05 + index * 1e-3
        lines.append(f"wincmp_coarse {index + 1} {late:.10e} {held:.10e}")
    if fine:
        lines.append(f"wincmp_half {HALF}")
    for index in range(fine):
        error_ps = fine_start_ps + 0.2 * index
        if repeat is not None and index == repeat:
            error_ps -= 0.2
        if jump is not None and index == jump:
            error_ps -= 1.0
        high = -low_ps < error_ps < high_ps
        if index in extra_high:
            high = True
        if index in extra_low:
            high = False
        late = zero + error_ps * 1e-12
        common = 0.30 + 0.001 * index
        settled = 1.2 if high else 1e-3
        held = volts(error_ps) if fine_cross else 0.05 + index * 1e-3
        if index == 0 and first_held is not None:
            held = first_held
        if index != skip:
            lines.append(f"wincmp_fine {index + 1} {late:.10e} {held:.10e} {common:.6f} {settled}")
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    return path


def run(path, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([str(path)] if path is not None else [])
    return subprocess.run(arguments, capture_output=True, text=True, env=environment, timeout=60)


def figures(text):
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("low_ps, high_ps", [(2.2, 2.0), (1.4, 2.6)])
def test_known_window(tmp_path, low_ps, high_ps):
    result = run(write_log(tmp_path / "run.log", low_ps, high_ps))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    # edges sit halfway between the last decision outside and the first inside
    assert named["window_low_ps"] == pytest.approx(low_ps, abs=1e-6)
    assert named["window_high_ps"] == pytest.approx(high_ps, abs=1e-6)
    assert named["window_ps"] == pytest.approx(max(low_ps, high_ps), abs=1e-6)
    assert named["window_min_ps"] == pytest.approx(min(low_ps, high_ps), abs=1e-6)
    assert named["window_low_mv"] == pytest.approx(volts(low_ps) * 1e3, rel=1e-5)
    assert named["window_high_mv"] == pytest.approx(volts(high_ps) * 1e3, rel=1e-5)
    assert named["rises"] == 1 and named["falls"] == 1
    assert named["false_settled"] == 0
    assert named["missed_settled"] == 0
    # lock point from the fine sweep, errors measured from it
    assert named["zero_held_error_ps"] == pytest.approx((START + 5.3 * 4e-12) * 1e12, abs=1e-6)
    assert named["coarse_zero_error_ps"] == pytest.approx((START + 5.3 * 4e-12) * 1e12, abs=1e-6)
    assert named["first_error_ps"] == pytest.approx(FIRST_PS, abs=1e-6)
    assert named["last_error_ps"] == pytest.approx(FIRST_PS + 0.2 * (FINE - 1), abs=1e-6)
    assert named["last_error_ps"] == pytest.approx(4.7, abs=1e-6)
    assert named["sampler_gain_v_rad"] == pytest.approx(GAIN, rel=1e-5)
    assert named["hold_cm_v"] == pytest.approx(0.30 + 0.001 * (FINE - 1) / 2, abs=1e-6)


@pytest.mark.parametrize("shift_ps", [0.45, -0.8])
def test_lock_point_from_the_fine_sweep(tmp_path, shift_ps):
    # the coarse sweep crosses zero shift_ps away from the fine one (it only
    # placed the fine sweep): the window is measured from the fine sweep's zero
    result = run(write_log(tmp_path / "run.log", 2.2, 2.0, coarse_shift_ps=shift_ps))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    zero_ps = (START + 5.3 * 4e-12) * 1e12
    assert named["zero_held_error_ps"] == pytest.approx(zero_ps, abs=1e-6)
    assert named["coarse_zero_error_ps"] == pytest.approx(zero_ps + shift_ps, abs=1e-3)
    assert named["window_low_ps"] == pytest.approx(2.2, abs=1e-6)
    assert named["window_high_ps"] == pytest.approx(2.0, abs=1e-6)
    assert named["first_error_ps"] == pytest.approx(FIRST_PS, abs=1e-6)


def test_start_up_decision_is_no_lock_point(tmp_path):
    # the first decision's held voltage, still in the start-up, on the other
    # side of zero: the lock point is the later crossing
    result = run(write_log(tmp_path / "run.log", 2.2, 2.0, first_held=0.02))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    assert named["zero_held_error_ps"] == pytest.approx((START + 5.3 * 4e-12) * 1e12, abs=1e-6)
    assert named["window_low_ps"] == pytest.approx(2.2, abs=1e-6)


def test_fine_sweep_without_zero_prints_nothing(tmp_path):
    # the coarse sweep crosses zero but the fine sweep does not: no lock point
    result = run(write_log(tmp_path / "run.log", fine_cross=False))
    assert result.returncode == 1
    assert "fine sweep" in result.stderr and "no lock point" in result.stderr
    assert figures(result.stdout) == {}


def test_window_off_the_lock_point(tmp_path):
    # settled high from +0.4 to +2.8 ps: the low side reads negative, and
    # the seven decisions from -0.9 to +0.3 ps are missed
    result = run(write_log(tmp_path / "run.log", -0.4, 2.8))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    assert named["window_low_ps"] == pytest.approx(-0.4, abs=1e-6)
    assert named["window_min_ps"] == pytest.approx(-0.4, abs=1e-6)
    assert named["window_ps"] == pytest.approx(2.8, abs=1e-6)
    assert named["missed_settled"] == 7


@pytest.mark.parametrize("index, error_ps", [(43, 3.9), (4, -3.9)])
def test_false_settled(tmp_path, index, error_ps):
    # one decision high outside the window, beyond 3 ps, late or early: no single window
    result = run(write_log(tmp_path / "run.log", extra_high=(index,)))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    assert FIRST_PS + 0.2 * index == pytest.approx(error_ps)
    assert named["false_settled"] == 1
    assert named["missed_settled"] == 0
    assert "window_ps" not in named


@pytest.mark.parametrize("index, error_ps", [(22, -0.3), (26, 0.5)])
def test_missed_settled(tmp_path, index, error_ps):
    # one decision low within 1 ps, either side of the lock point
    assert FIRST_PS + 0.2 * index == pytest.approx(error_ps)
    result = run(write_log(tmp_path / "run.log", extra_low=(index,)))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    assert named["missed_settled"] == 1
    assert named["false_settled"] == 0
    assert named["rises"] == 2 and named["falls"] == 2
    assert "window_ps" not in named and "window_min_ps" not in named


def test_inverted_window_prints_none(tmp_path):
    # high early, low from -2.3 ps on: a fall with no rise before it is no window
    result = run(write_log(tmp_path / "run.log", extra_high=range(0, 12), extra_low=range(12, 34)))
    assert result.returncode == 0, result.stderr
    named = figures(result.stdout)
    assert "window_ps" not in named
    assert named["missed_settled"] > 0 and named["false_settled"] > 0


def test_no_lock_point_case(tmp_path):
    # the deck's own output when the coarse sweep does not cross zero
    result = run(CASES / "wincmp_no_lock_point.txt")
    assert result.returncode == 1
    assert "no lock point" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("fine", [FINE, 0])
def test_no_lock_point_prints_nothing(tmp_path, fine):
    # even with a fine table present, no zero crossing means no figure
    result = run(write_log(tmp_path / "run.log", cross=False, fine=fine))
    assert result.returncode == 1
    assert figures(result.stdout) == {}


def test_crossing_in_start_up_pair_is_no_lock_point(tmp_path):
    # a sign change between the first two coarse samples is the blocks' start-up
    lines = []
    for index in range(12):
        held = -0.01 if index == 0 else 0.02 + index * 1e-3
        lines.append(f"wincmp_coarse {index + 1} {START + index * 4e-12:.10e} {held:.10e}")
    result = run(write_log(tmp_path / "run.log", text="\n".join(lines) + "\n"))
    assert result.returncode == 1
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("change", [
    {"fine": FINE - 1},             # truncated fine table
    {"fine": 80},                   # a longer sweep than the deck runs
    {"coarse": 11},                 # truncated coarse table
    {"skip": 40},                   # a row missing in the middle
    {"repeat": 30},                 # a failed measure kept the last value
    {"jump": 30},                   # rows out of order
    {"fine_start_ps": -1.0},        # the fine sweep misses the window's early side
])
def test_garbled_tables_fail(tmp_path, change):
    result = run(write_log(tmp_path / "run.log", **change))
    assert result.returncode == 1
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("bad", ["nan", "1.2.3", ""])
def test_garbled_cell_fails(tmp_path, bad):
    path = write_log(tmp_path / "run.log")
    text = path.read_text().replace("wincmp_fine 41 ", f"wincmp_fine 41 {bad} ", 1)
    if bad == "":
        text = text.replace("wincmp_fine 41 ", "wincmp_fine 41 1e-11 ", 1)
    path.write_text(text)
    result = run(path)
    assert result.returncode == 1
    assert figures(result.stdout) == {}


def test_missing_log_fails(tmp_path):
    result = run(tmp_path / "run.log")
    assert result.returncode == 1
    result = run(None, environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert figures(result.stdout) == {}


def test_reads_signoff_dir(tmp_path):
    write_log(tmp_path / "run.log")
    result = run(None, environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["window_ps"] == pytest.approx(2.2, abs=1e-6)
