# ----------------------------------------------------------------------
# sndr.py           Coherent-sampling SNDR of a code record
# ----------------------------------------------------------------------
"""SNDR of a coherently sampled sine record, without a window."""

import math

import numpy as np


def signal_bin(samples, cycles):
    """Check coherence and return the bin of the fundamental."""
    if samples < 8 or cycles <= 0 or 2 * cycles >= samples:
        raise ValueError("need at least 8 samples and 0 < cycles < samples/2")
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent (common factor)")
    return cycles


def sndr_db(codes, cycles):
    """SNDR in dB: fundamental power over every other bin but DC."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ValueError("codes must be a one-dimensional finite record")
    fundamental = signal_bin(record.size, cycles)

    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[1:] *= 2
    if record.size % 2 == 0:
        spectrum[-1] /= 2

    signal = spectrum[fundamental]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal at the fundamental bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def ideal_sndr_db(bits, backoff_db=0.0):
    """Quantization-limited SNDR of a full-scale sine, less the back-off."""
    return 6.02 * bits + 1.76 - backoff_db
