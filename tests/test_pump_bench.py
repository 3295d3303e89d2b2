# ----------------------------------------------------------------------------
# test_pump_bench.py  tests of the pump bench's measurements
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GM = 20e-6
HIGH = 8e-6 * math.tanh(GM * 0.45 / 8e-6)
LOW = 6e-6 * math.tanh(GM * 0.45 / 6e-6)


STANDIN_CELLS = ("bias", "refbuf", "lpf", "sampler", "wincmp")


def standin(cell):
    """One subcircuit of the stand-in blocks, as its own file's text."""
    text = (CASES / "pump_standin_blocks.spice").read_text()
    found = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends {cell}$", text)
    assert found, f"no stand-in {cell}"
    return found.group(0) + "\n"


def run_bench(tmp_path, pump, offset=0.05e-6, slope=0.2e-6, deck="pump.sp"):
    """A pump bench on a stand-in pump, in a copy of the project's layout.

    The bench's other blocks and the corner header are stand-ins with known
    behaviour and no kit device (tests/cases/pump_standin_*.spice): the tests
    are about the bench's arithmetic, and the sign-off runs the deck on the
    transistors."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    shutil.copy(ROOT / "benches" / deck, tmp_path / "benches")
    shutil.copy(ROOT / "circuits" / "wires.spice", tmp_path / "circuits")
    for cell in STANDIN_CELLS:
        (tmp_path / "circuits" / f"{cell}.spice").write_text(standin(cell))
    if pump is not None:
        text = (CASES / pump).read_text()
        text = text.replace("offset_known=0.05u", f"offset_known={offset:.6e}")
        text = text.replace("slope_known=0.2u", f"slope_known={slope:.6e}")
        (tmp_path / "circuits" / "pump.spice").write_text(text)
    (tmp_path / "build" / "header").mkdir(parents=True)
    (tmp_path / "build" / "spice").mkdir()
    shutil.copy(CASES / "pump_standin_header.spice", tmp_path / "build" / "header" / "tt.spice")
    (tmp_path / "build" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", f"../../benches/{deck}"], cwd=tmp_path / "build" / "spice",
                          capture_output=True, text=True, timeout=120)


def figures(text):
    """The bench's named figures and its table of vctrl, offset, Gm, rise and fall."""
    named = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    table = [tuple(float(cell) for cell in line.split())
             for line in re.findall(r"^(?:[-+0-9.eE]+ +){4}[-+0-9.eE]+$", text, re.M)]
    return named, table


@pytest.mark.parametrize("slope", [0.2e-6, -0.3e-6])
def test_known_pump(tmp_path, slope):
    offset = 0.05e-6
    run = run_bench(tmp_path, "pump_linear.spice", offset, slope)
    assert run.returncode == 0, run.stdout[-2000:]
    named, table = figures(run.stdout)
    assert len(table) == 7
    vmid = table[2][0]
    # output at zero input follows the stand-in's offset and slope, in sign too
    for vctrl, measured, gm, high, low in table:
        assert measured == pytest.approx((offset + slope * (vctrl - 0.6)) * 1e6, abs=2e-3)
        assert gm == pytest.approx(GM * 1e6, rel=0.01)
        assert high == pytest.approx(HIGH * 1e6, rel=0.01)
        assert low == pytest.approx(LOW * 1e6, rel=0.01)
    # the worst is taken over the lock range only, at whichever end it lies
    inside = [abs(offset + slope * (row[0] - 0.6)) for row in table if abs(row[0] - vmid) < 0.11]
    assert len(inside) == 5
    assert named["lock_range_offset_ua"] == pytest.approx(max(inside) * 1e6, abs=2e-3)
    level = offset + slope * (vmid - 0.6)
    assert named["helper_up_ua"] == pytest.approx((10e-6 + level) * 1e6, rel=0.01)
    assert named["helper_down_ua"] == pytest.approx((-7e-6 + level) * 1e6, rel=0.01)
    # gated runs: the stand-in refbuf's pgate is high for refin's low half,
    # 2.5 ns; the tanh limit reads 2.8 % low at +-0.1 V
    assert named["on_time_ns"] == pytest.approx(2.5 * 0.972, rel=0.03)
    assert named["switched_offset_ua"] == pytest.approx(offset * 1e6 / 0.972, rel=0.05)


def test_missing_pump_fails(tmp_path):
    run = run_bench(tmp_path, None)
    assert run.returncode != 0
    assert "on_time_ns" not in run.stdout


def test_dead_pump_fails(tmp_path):
    run = run_bench(tmp_path, "pump_dead.spice")
    assert run.returncode != 0
    assert "pump bench: " in run.stdout


@pytest.mark.parametrize("offset", [0.1e-6, -0.2e-6])
def test_track_finds_the_lock_point(tmp_path, offset):
    # zero charge where Gm times the held error cancels the offset
    run = run_bench(tmp_path, "pump_linear.spice", offset, 0.0, deck="pump_track.sp")
    assert run.returncode == 0, run.stdout[-2000:]
    named, _ = figures(run.stdout)
    assert named["lock_held_mv"] == pytest.approx(-offset / GM * 1e3, rel=0.08)
    # charge per period: the stand-in refbuf's pgate is open 2.5 ns
    assert named["offset_fc"] * 1e-15 / offset == pytest.approx(2.5e-9, rel=0.05)
    assert named["fc_per_mv"] == pytest.approx(GM * 2.5e-9 * 1e15 / 1e3, rel=0.05)


def test_track_missing_pump_fails(tmp_path):
    run = run_bench(tmp_path, None, deck="pump_track.sp")
    assert run.returncode != 0
    assert "lock_held_mv" not in run.stdout
