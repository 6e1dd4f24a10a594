# ----------------------------------------------------------------------
# test_sndr.py      Coherent SNDR against known records
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from cicar.sndr import ideal_sndr_db, sndr_db

SAMPLES = 64
CYCLES = 7


def sine(amplitude, samples=SAMPLES, cycles=CYCLES, phase=0.3):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)


def quantized(amplitude_lsb, bits=8, samples=4096, cycles=1031):
    wave = sine(amplitude_lsb, samples, cycles) + 2 ** (bits - 1) - 0.5
    return np.clip(np.floor(wave + 0.5), 0, 2 ** bits - 1), cycles


def test_known_noise_ratio():
    # sine of rms 1 plus a single interfering tone of rms 0.01: exactly 40 dB
    record = sine(math.sqrt(2)) + 0.01 * math.sqrt(2) * np.sin(2 * np.pi * 13 * np.arange(SAMPLES) / SAMPLES)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_factor_of_two_in_error_moves_six_db():
    n = np.arange(SAMPLES)
    error = 0.01 * np.sin(2 * np.pi * 13 * n / SAMPLES) + 0.004 * np.cos(2 * np.pi * 21 * n / SAMPLES)
    first = sndr_db(sine(1.0) + error, CYCLES)
    second = sndr_db(sine(1.0) + 2 * error, CYCLES)
    assert first - second == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_ideal_quantizer_near_theory():
    codes, cycles = quantized(127.5 * 10 ** (-0.5 / 20))
    assert sndr_db(codes, cycles) == pytest.approx(ideal_sndr_db(8, 0.5), abs=0.5)


def test_wrong_bin_gives_poor_figure():
    record = sine(1.0) + 0.001 * np.sin(2 * np.pi * 5 * np.arange(SAMPLES) / SAMPLES)
    assert sndr_db(record, CYCLES) > 55
    assert sndr_db(record, 5) < -55


def test_incoherent_record_refused():
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(sine(1.0), 8)


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")] * 32, np.ones((8, 8))])
def test_garbled_record_refused(bad):
    with pytest.raises(ValueError):
        sndr_db(bad, CYCLES)
