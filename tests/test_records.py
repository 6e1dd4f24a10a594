# ----------------------------------------------------------------------
# test_records.py         code-density linearity against known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.records import sine_density_linearity

SAMPLES = 200003
CYCLES = 12347


def sine_codes(edges_shift=None, amplitude=128.5):
    wave = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.1) + 128
    edges = np.arange(1, 256, dtype=float)
    if edges_shift:
        for code, shift in edges_shift.items():
            edges[code - 1] += shift
    return np.searchsorted(edges, wave, side="right"), amplitude


def test_ideal_quantizer_has_flat_density():
    codes, amplitude = sine_codes()
    dnl, inl = sine_density_linearity(codes, amplitude, offset_codes=128)
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


def test_wide_code_reads_its_width():
    # edge of code 101 moved up by 0.5 LSB: code 100 is 1.5 LSB, code 101 is 0.5
    codes, amplitude = sine_codes({101: 0.5})
    dnl, _ = sine_density_linearity(codes, amplitude, offset_codes=128)
    assert dnl[100 - 1] == pytest.approx(0.5, abs=0.05)
    assert dnl[101 - 1] == pytest.approx(-0.5, abs=0.05)


def test_out_of_range_codes_fail():
    with pytest.raises(ValueError):
        sine_density_linearity(np.array([0, 300, 5]), 128.5)
    with pytest.raises(ValueError):
        sine_density_linearity(np.array([], dtype=int), 128.5)


def test_small_sine_fails():
    codes, amplitude = sine_codes(amplitude=40)
    with pytest.raises(ValueError, match="cover"):
        sine_density_linearity(codes, amplitude, offset_codes=128)
