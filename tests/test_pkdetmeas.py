# ----------------------------------------------------------------------------
# test_pkdetmeas.py  tests of pkdet's trip measurement
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pkdetmeas.py"
HALF = 0.6
START = 0.144                # V a side at the first edge
STEP = 0.002                 # V a clock period
EDGES = 37


def write_log(path, trip_v=0.1812, edges=EDGES, chatter=(), level_at=None, text=None, skip=None,
              repeat=None, half=HALF):
    """A log as the deck prints it: the decision level, then one row an edge.

    cmp is high at every edge whose amplitude is at or above trip_v, and the
    other way at the edges in chatter; level_at = (index, volts) sets one
    edge's cmp level. skip drops an edge, repeat prints one twice.
    """
    lines = ["Circuit: * pkdet.sp  pkdet's trip on a tank-like sine whose amplitude ramps through it",
             "i_ua = 4.326e+01", f"pkdet_half {half}"]
    for index in range(edges):
        if index == skip:
            continue
        k = index + 1
        amplitude = START + STEP * max(index - 0.5, 0)
        high = amplitude >= trip_v
        if index in chatter:
            high = not high
        level = 2 * HALF if high else 7.5e-6
        if level_at is not None and level_at[0] == index:
            level = level_at[1]
        row = f"pkdet_edge {k} {5e-9 + k * 10e-9:.10e} {amplitude:.10e} {level:.10e}"
        lines.append(row)
        if index == repeat:
            lines.append(row)
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stderr


def test_known_trip(tmp_path):
    # the first edge at or above 180.5 mV is 181.0 mV (edges at 144, 145, 147, ...)
    code, figures, _ = run(write_log(tmp_path / "run.log", trip_v=0.1805))
    assert code == 0
    assert abs(float(figures["trip_mv"]) - 181.0) < 1.0


def test_trip_follows_the_ramp(tmp_path):
    # a trip 20 mV higher reads 20 mV higher: catches a factor or a sign
    _, low, _ = run(write_log(tmp_path / "a.log", trip_v=0.1700))
    _, high, _ = run(write_log(tmp_path / "b.log", trip_v=0.1900))
    assert abs(float(high["trip_mv"]) - float(low["trip_mv"]) - 20.0) < 1.0


def test_chatter_before_the_trip_is_not_the_trip(tmp_path):
    # cmp high once at 171 mV, then low again: the trip is where it stays high
    index = round((0.171 - START) / STEP + 0.5)
    code, figures, _ = run(write_log(tmp_path / "run.log", trip_v=0.1900, chatter=(index,)))
    assert code == 0
    assert abs(float(figures["trip_mv"]) - 191.0) < 1.0


def test_never_high_fails(tmp_path):
    code, figures, err = run(write_log(tmp_path / "run.log", trip_v=0.300))
    assert code == 1 and "trip_mv" not in figures
    assert "above the ramp" in err


def test_high_at_the_start_fails(tmp_path):
    code, figures, err = run(write_log(tmp_path / "run.log", trip_v=0.100))
    assert code == 1 and "trip_mv" not in figures
    assert "below the ramp" in err


def test_low_at_the_end_fails(tmp_path):
    code, figures, _ = run(write_log(tmp_path / "run.log", trip_v=0.1800, chatter=(EDGES - 1,)))
    assert code == 1 and "trip_mv" not in figures


def test_undecided_level_fails(tmp_path):
    code, figures, err = run(write_log(tmp_path / "run.log", level_at=(20, 0.6)))
    assert code == 1 and "trip_mv" not in figures
    assert "undecided" in err


def test_garbled_file_fails(tmp_path):
    code, figures, _ = run(write_log(tmp_path / "run.log", text="pkdet_half 0.6\npkdet_edge 1 2.5e-08 0.1x4 0\n"))
    assert code == 1 and "trip_mv" not in figures


def test_missing_table_fails(tmp_path):
    code, figures, _ = run(write_log(tmp_path / "run.log", text="Circuit: * pkdet.sp\nError: no such vector\n"))
    assert code == 1 and "trip_mv" not in figures


def test_missing_file_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.log")
    assert code == 1 and "trip_mv" not in figures


def test_short_or_broken_tables_fail(tmp_path):
    for name, options in {"short": {"edges": 5}, "gap": {"skip": 12}, "repeat": {"repeat": 12},
                          "no level": {"half": 5.0}}.items():
        code, figures, _ = run(write_log(tmp_path / f"{name.replace(' ', '_')}.log", **options))
        assert code == 1 and "trip_mv" not in figures, name
