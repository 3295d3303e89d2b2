# ----------------------------------------------------------------------------
# test_startup.py  tests of the start-up bench's measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402

EN = 2e-9
T = np.arange(0, 400e-9, 2e-12)


def run(tau_vmid=5e-9, grow_at=40e-9, tau_grow=2e-9, step_at=152e-9, step=5e6, amplitude=0.2):
    """vmid rising from 0 to 0.58 V, a tank growing from grow_at and its frequency stepping at step_at."""
    after = np.clip(T - EN, 0, None)
    vmid = 0.58 * (1 - np.exp(-after / tau_vmid))
    envelope = amplitude / (1 + np.exp(-(T - grow_at) / tau_grow))
    frequency = np.where(T < step_at, 6.0e9, 6.0e9 + step)
    phase = 2 * math.pi * np.cumsum(frequency) * (T[1] - T[0])
    return 2 * envelope * np.sin(phase), vmid


def test_settle_time_of_an_exponential():
    # 1 - exp(-t/tau) is within 2 % of 1 from tau ln 50 on
    t = np.arange(0, 100e-9, 1e-12)
    x = 1 - np.exp(-t / 10e-9)
    assert startup.loopmeas.band_entry(t, x, 0.02, 1.0) == pytest.approx(10e-9 * math.log(50), abs=2e-12)


def test_settle_time_never_outside():
    t = np.arange(0, 10e-9, 1e-12)
    assert startup.loopmeas.band_entry(t, np.full_like(t, 0.6), 0.002, 0.6) == 0.0


def test_settle_time_outside_at_the_end_fails():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError, match="not settled"):
        startup.loopmeas.band_entry(t, t * 1e8, 0.002, 0.0)


def test_figures_of_a_known_start():
    tank, vmid = run()
    values = startup.figures(T, tank, vmid, EN)
    # vmid: 0.58 exp(-t/5 ns) < 2 mV from 5 ns ln 290 = 28.4 ns after en
    assert values["bias_start_ns"] == pytest.approx(5 * math.log(290), abs=0.05)
    # amplitude within 5 % of 0.2 V: logistic past 40 ns by 2 ns ln 19 = 5.9 ns, read on 2 ns windows
    assert 40 + 5.9 - 2 - 2 <= values["amplitude_start_ns"] <= 40 + 5.9 - 2 + 2
    # the frequency step at 152 ns spoils the window from 140 ns; settled from 160 ns
    assert values["frequency_start_ns"] == pytest.approx(158, abs=0.01)
    assert values["amplitude_v"] == pytest.approx(0.2, rel=0.01)
    assert values["frequency_mhz"] == pytest.approx(6005, abs=0.05)


@pytest.mark.parametrize("step", [+5e6, -5e6])
def test_frequency_steps_either_way(step):
    tank, vmid = run(step_at=252e-9, step=step)
    assert startup.figures(T, tank, vmid, EN)["frequency_start_ns"] == pytest.approx(258, abs=0.01)


def test_a_small_frequency_step_is_settled():
    # 0.3 MHz is inside the 0.5 MHz band: the frequency settles with the amplitude
    tank, vmid = run(step_at=252e-9, step=0.3e6)
    assert startup.figures(T, tank, vmid, EN)["frequency_start_ns"] < 60


def test_a_tank_that_does_not_start_fails():
    tank, vmid = run(amplitude=0.005)
    with pytest.raises(ValueError, match="did not start"):
        startup.figures(T, tank, vmid, EN)


def test_a_short_run_fails():
    tank, vmid = run()
    short = T < 150e-9
    with pytest.raises(ValueError, match="at least"):
        startup.figures(T[short], tank[short], vmid[short], EN)


def test_a_vmid_still_moving_at_the_end_fails():
    tank, vmid = run(tau_vmid=300e-9)
    with pytest.raises(ValueError, match="not settled"):
        startup.figures(T, tank, vmid, EN)


def test_deck_steps_en_and_saves_vmid(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text('.include "circuits/wires.spice"\n')
    text = startup.deck(header, tmp_path / "n.spice")
    assert "Ven     en   0    pwl(0 0 2.0n 0 2.1n {vdd})" in text
    assert "wrdata startup.txt v(outp) v(outn) v(vmid)" in text
    assert ".tran 1p 400n" in text
