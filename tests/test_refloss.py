# ----------------------------------------------------------------------------
# test_refloss.py  tests of the refloss deck's edge count
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_deck(tmp_path, refbuf, vdd=1.2):
    """The refloss deck on a stand-in refbuf, as signoff would give it a corner."""
    deck = (ROOT / "benches" / "refloss.sp").read_text()
    lines = [f"* refloss on {refbuf}", f".param vdd={vdd}"]
    if refbuf is not None:
        lines.append(f".include {CASES / refbuf}")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n" + deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)


def figures(text):
    return {key: float(value) for key, value in re.findall(r"^([\w.]+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("vdd", [1.2, 1.14])
def test_known_edges(tmp_path, vdd):
    run = run_deck(tmp_path, "refbuf_edges.spice", vdd)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "Error" not in run.stdout + run.stderr
    named = figures(run.stdout)
    # per output and run: ref200 moves only in the run that stops high
    expected = {"clk_s": 5, "clk_sb": 0, "equalize": 2, "pgate": 1}
    for level in (0, 1):
        for node, count in expected.items():
            assert named[f"refloss.{node}.stop{level}"] == count
    assert named["refloss.ref200.stop0"] == 0
    assert named["refloss.ref200.stop1"] == 6
    # the crossing at 495.5 ns settles, the one at 505.5 ns counts
    assert named["edges"] == 22
    assert named["settling_edges"] == 6


def test_quiet_outputs(tmp_path):
    run = run_deck(tmp_path, "refbuf_quiet.spice")
    assert run.returncode == 0, run.stdout[-2000:]
    named = figures(run.stdout)
    assert named["edges"] == 0
    assert named["settling_edges"] == 0


@pytest.mark.parametrize("refbuf", [None, "refbuf_garbled.spice"])
def test_missing_or_garbled_refbuf_fails(tmp_path, refbuf):
    run = run_deck(tmp_path, refbuf)
    assert run.returncode != 0 or "Error" in run.stdout + run.stderr
    assert "edges" not in figures(run.stdout)
