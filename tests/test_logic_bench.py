# ----------------------------------------------------------------------------
# test_logic_bench.py  tests of the logic bench and the model's inputs
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# ---- figures relayed by tb/logic.py ----
def test_case_figures_read_back():
    assert logic.case_figures(text("logic_pass.txt")) == {"failures": 1, "cases": 3}


def test_reset_figure_read_back():
    assert logic.figures(text("reset_pass.txt"), ["reset_unknown_outputs"]) == {"reset_unknown_outputs": 1}


@pytest.mark.parametrize("name", ["logic_missing_cases.txt", "logic_twice.txt", "logic_garbled.txt",
                                  "logic_count_mismatch.txt", "logic_cases_short.txt"])
def test_bad_bench_output_fails(name):
    with pytest.raises(logic.BenchError):
        logic.case_figures(text(name))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.figures("", ["reset_unknown_outputs"])


# ---- the model's parameter file and scenario figures ----
@pytest.fixture(scope="module")
def scenarios(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "scenarios.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-c", "model/sources.f",
                    "model/scenarios.sv"], cwd=ROOT, check=True)
    return image


def run_scenarios(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image)] + list(arguments), cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", ["params_unknown.txt", "params_no_value.txt", "params_twice.txt",
                                  "params_bad_sign.txt", "missing_file.txt"])
def test_bad_parameter_file_fails(scenarios, name):
    result = run_scenarios(scenarios, f"+params={CASES / name}")
    assert result.returncode != 0
    assert "cold_lock_us" not in result.stdout


def test_defaults_lacking_a_name_fail(scenarios):
    result = run_scenarios(scenarios, f"+defaults={CASES / 'params_defaults_short.txt'}")
    assert result.returncode != 0
    assert "osc_start_us" in result.stdout + result.stderr


def test_no_lock_fails(scenarios, tmp_path):
    # a bank far below the target: the band search fails and lock never comes
    params = tmp_path / "low.txt"
    params.write_text("f_code0_ghz 5.0\n")
    result = run_scenarios(scenarios, f"+params={params}")
    assert result.returncode != 0
    assert "no lock" in result.stdout + result.stderr


def test_measure_known_answers(tmp_path):
    image = tmp_path / "measure.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "model/measure.sv",
                    str(CASES / "measure_tb.sv")], cwd=ROOT, check=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["worse_ab"]) == pytest.approx(1.5)
    assert float(figures["worse_ba"]) == pytest.approx(1.5)
    assert float(figures["lock_us"]) == pytest.approx(11.5)


def test_default_scenarios_and_step(scenarios, tmp_path):
    step_file = tmp_path / "step.txt"
    result = run_scenarios(scenarios, "+step=0.5", f"+stepfile={step_file}")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) >= {"cold_lock_us", "relock_standby_us", "relock_mode_us", "assert_failures"}
    assert 5.0 < float(figures["cold_lock_us"]) < 12.0
    assert int(figures["assert_failures"]) == 0

    # the reference advances 0.5 rad: the error starts near -0.5 and returns to 0
    rows = [tuple(map(float, line.split())) for line in step_file.read_text().splitlines()]
    assert len(rows) == 600
    assert all(b[0] > a[0] for a, b in zip(rows, rows[1:]))
    assert rows[0][1] == pytest.approx(-0.5, abs=0.05)
    assert abs(rows[-1][1]) < 0.05


def test_assertions_fail_the_run(scenarios):
    result = run_scenarios(scenarios, f"+params={CASES / 'params_tail_start.txt'}")
    assert result.returncode != 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # the start code differs, and the start code itself is above the limit
    assert int(figures["assert_failures"]) >= 2
    assert "tail code 8 above tail_max_safe" in result.stdout
    assert "starts the tail at 8, the parameters at 6" in result.stdout


def test_slow_start_fails_the_run(scenarios):
    result = run_scenarios(scenarios, f"+params={CASES / 'params_slow_start.txt'}")
    assert result.returncode != 0
    assert "while the oscillator was starting" in result.stdout


# ---- the logic's reference disturbance detectors ----
def test_disturbance_known_answers(tmp_path):
    image = tmp_path / "disturbance.vvp"
    sources = [f"rtl/pesspll_{name}.sv" for name in ("sync", "gray", "measure", "watchdog")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources
                   + [str(CASES / "logic_disturbance_tb.sv")], cwd=ROOT, check=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    figures = {name: int(value) for name, value in
               (line.split(" = ") for line in output.splitlines() if " = " in line)}

    # 64 clk100 cycles of cnt at 116.4 and 91.4 MHz, and with clk100 held 30 ns
    assert figures["measure_fast_count"] in (74, 75)
    assert figures["measure_slow_count"] in (58, 59)
    assert figures["measure_gap_count"] in (66, 67, 68)
    assert figures["measure_fast_flagged"] == 0
    assert figures["measure_slow_flagged"] == 0
    assert figures["measure_gap_flagged"] == 1
    assert figures["measure_extra_flagged"] == 1

    # 40 levels of 40 ns: quiet at both ends of cnt's range, one toggle for a
    # 120 ns level and one for a 6 ns level
    assert figures["watchdog_fast_toggles"] == 0
    assert figures["watchdog_slow_toggles"] == 0
    assert figures["watchdog_missing_toggles"] == 1
    assert figures["watchdog_extra_toggles"] == 1


# ---- the RTL through both of yosys's readers ----
def rtl_modules():
    return sorted(path.stem for path in (ROOT / "rtl").glob("*.sv"))


def test_yosys_reads_every_module():
    files = " ".join(f"rtl/{name}.sv" for name in rtl_modules())
    result = subprocess.run(["yosys", "-p", f"read_verilog -sv {files}; hierarchy -check -top pesspll_ctrl; "
                             "proc; opt; stat"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    hierarchy = result.stdout.split("=== design hierarchy ===")[-1]
    for name in rtl_modules():
        assert name in hierarchy, f"{name} not in the design"


def test_slang_reads_every_module():
    files = [f"rtl/{name}.sv" for name in rtl_modules()]
    result = subprocess.run(["yosys", "-p", f"read_slang {' '.join(files)} --top pesspll_ctrl; "
                             "hierarchy -check -top pesspll_ctrl; proc; opt; stat"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    assert "=== pesspll_ctrl ===" in result.stdout
