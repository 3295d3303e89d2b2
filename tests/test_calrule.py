"""The benches' emulation of the logic's tail-code binary search."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calrule  # noqa: E402


@pytest.mark.parametrize("first_high", [1, 2, 5, 8, 16, 17, 30, 31])
def test_lowest_tripping_code(first_high):
    assert calrule.sar_tail(lambda code: code >= first_high) == first_high


def test_code_zero_tripping_gives_one():
    # code 0 is never a result: the search's lowest trial is 1
    assert calrule.sar_tail(lambda code: True) == 1


def test_no_code_trips_fails():
    with pytest.raises(calrule.CalibrationFailure):
        calrule.sar_tail(lambda code: False)


def test_trials_msb_first():
    code, made = calrule.trials(lambda c: c >= 11)
    assert [trial for trial, _ in made] == [16, 8, 12, 10, 11]
    assert [high for _, high in made] == [True, False, True, False, True]
    assert code == 10


def test_from_amplitude_linear():
    # 0.30 V at code 0, 5 mV a code: 0.42 V first reached at code 24
    amplitude = lambda code: 0.30 + 0.005 * code
    assert calrule.sar_tail_from_amplitude(amplitude, 0.42) == 24
    assert calrule.sar_tail_from_amplitude(amplitude, 0.4201) == 25


def test_read_is_called_five_times():
    calls = []
    calrule.sar_tail(lambda c: calls.append(c) or c >= 7)
    assert len(calls) == 5
