# ----------------------------------------------------------------------
# test_post.py      Latch overlap count and wake-up time
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.post import both_set_count, wake_time
from cicar.wrdata import WaveformError

TIME = np.linspace(0, 100e-9, 10001)


def pulse(start, stop):
    return np.where((TIME >= start) & (TIME < stop), 1.8, 0.0)


def test_overlap_counted_once_per_interval():
    d1 = pulse(10e-9, 30e-9) + pulse(50e-9, 60e-9)
    d0 = pulse(20e-9, 40e-9) + pulse(55e-9, 70e-9)
    assert both_set_count(TIME, d1, d0, 0.9, 0.0) == 2
    assert both_set_count(TIME, d0, d1, 0.9, 0.0) == 2


def test_overlap_before_start_ignored_unless_still_set():
    d1 = pulse(0, 15e-9)
    d0 = pulse(0, 12e-9)
    assert both_set_count(TIME, d1, d0, 0.9, 20e-9) == 0
    assert both_set_count(TIME, d1, d0, 0.9, 5e-9) == 1


def test_exclusive_outputs_give_zero():
    d1 = pulse(10e-9, 30e-9)
    d0 = pulse(40e-9, 60e-9)
    assert both_set_count(TIME, d1, d0, 0.9, 0.0) == 0


def test_wake_time_after_last_bad_code():
    times = np.arange(1, 11) * 40e-9
    codes = [0, 0, 200, 126, 127, 128, 127, 128, 127, 126]
    assert wake_time(times, codes, 127, 4) == pytest.approx(4 * 40e-9)
    late = [127, 127, 127, 127, 127, 120, 127, 127, 127, 127]
    assert wake_time(times, late, 127, 4) == pytest.approx(7 * 40e-9)


def test_wake_time_first_code_good():
    times = np.arange(1, 6) * 40e-9
    assert wake_time(times, [127] * 5, 127, 4) == pytest.approx(40e-9)


def test_wake_time_never_settles():
    times = np.arange(1, 9) * 40e-9
    with pytest.raises(WaveformError):
        wake_time(times, [127, 127, 127, 127, 127, 127, 127, 131], 127, 4)
    with pytest.raises(WaveformError):
        wake_time(times[:2], [127, 127], 127, 4)
