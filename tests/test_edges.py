# ----------------------------------------------------------------------
# test_edges.py     Crossings and windows of digital waveforms
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.edges import crossings, high_windows, outside_windows
from cicar.post import ideal_code, LSB

TIME = np.linspace(0, 10e-9, 1001)


def square(rise, fall):
    return np.where((TIME >= rise) & (TIME < fall), 1.8, 0.0)


def test_rise_and_fall_not_swapped():
    wave = square(2e-9, 7e-9)
    assert crossings(TIME, wave, 0.9, "rise") == pytest.approx([2e-9 - 5e-12], abs=6e-12)
    assert crossings(TIME, wave, 0.9, "fall") == pytest.approx([7e-9 - 5e-12], abs=6e-12)


def test_crossing_interpolated():
    ramp = TIME * 1.8 / 10e-9
    assert crossings(TIME, ramp, 0.45) == pytest.approx([2.5e-9], rel=1e-6)


def test_windows_and_strays():
    windows = high_windows(TIME, square(2e-9, 4e-9) + square(6e-9, 8e-9), 0.9)
    assert len(windows) == 2
    stray = outside_windows([3e-9, 5e-9, 8.2e-9, 9.5e-9], windows, lag=0.5e-9)
    assert stray == [5e-9, 9.5e-9]


def test_bad_direction():
    with pytest.raises(ValueError):
        crossings(TIME, TIME, 0.5, "up")


def test_ideal_code_edges():
    assert ideal_code(-0.8 + 0.5 * LSB) == 0
    assert ideal_code(-0.8 + 127.5 * LSB) == 127
    assert ideal_code(-0.8 + 128.5 * LSB) == 128
    assert ideal_code(0.8 - 0.5 * LSB) == 255
    assert ideal_code(0.0) == 128
    assert ideal_code(-LSB / 4) == 127
