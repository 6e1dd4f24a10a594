# ----------------------------------------------------------------------
# edges.py          Threshold crossings and windows of digital waveforms
# ----------------------------------------------------------------------
"""Edges of digital waveforms taken from an analog transient."""

import numpy as np


def crossings(time, value, threshold, direction="both"):
    """Interpolated instants where a waveform crosses a threshold."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    elif direction != "both":
        raise ValueError(f"direction must be rise, fall or both, not {direction}")
    first, second = np.asarray(value)[change], np.asarray(value)[change + 1]
    fraction = (threshold - first) / (second - first)
    return time[change] + fraction * (time[change + 1] - time[change])


def high_windows(time, value, threshold):
    """(start, end) pairs of the intervals where a waveform is high."""
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    windows = []
    if value[0] > threshold:
        end = falls[0] if falls.size else time[-1]
        windows.append((time[0], end))
        falls = falls[1:]
    for rise in rises:
        later = falls[falls > rise]
        windows.append((rise, later[0] if later.size else time[-1]))
    return windows


def outside_windows(instants, windows, lag=0.0):
    """Instants that fall in none of the windows, each widened by lag at its end."""
    stray = []
    for instant in instants:
        if not any(start <= instant <= end + lag for start, end in windows):
            stray.append(instant)
    return stray
