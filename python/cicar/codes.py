# ----------------------------------------------------------------------
# codes.py          Output code extraction from converter waveforms
# ----------------------------------------------------------------------
"""Read DOUT codes from a transient of the whole converter."""

import numpy as np

from .wrdata import WaveformError, column

BITS = 8


def level_at(time, value, instants):
    """Linear interpolation of a waveform at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the simulated time")
    return np.interp(instants, time, value)


def strobe_centres(time, value, threshold):
    """Centres of the complete high pulses of a strobe such as DVALID."""
    high = (np.asarray(value) > threshold).astype(int)
    edges = np.diff(high)
    rises = np.flatnonzero(edges == 1) + 1
    falls = np.flatnonzero(edges == -1) + 1
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        centres.append(0.5 * (time[rise] + time[later[0]]))
    return np.array(centres)


def codes_at(data, instants, threshold, prefix="v(dout", suffix=")"):
    """Offset-binary codes read from DOUT0..DOUT7 at the given instants."""
    time = column(data, "time")
    codes = np.zeros(len(instants), dtype=int)
    for bit in range(BITS):
        level = level_at(time, column(data, f"{prefix}{bit}{suffix}"), instants)
        codes += (level > threshold).astype(int) << bit
    return codes


def frame_instants(start, period, count):
    """Read instants of a run of equally spaced frames."""
    if period <= 0 or count <= 0:
        raise ValueError("period and count must be positive")
    return start + period * np.arange(count)


def worst_error(codes, expected):
    """Largest absolute code error, in codes."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.shape != expected.shape or codes.size == 0:
        raise ValueError("codes and expected codes must be non-empty and of one length")
    return int(np.max(np.abs(codes - expected)))
