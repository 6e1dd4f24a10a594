# ----------------------------------------------------------------------
# wrdata.py         Reader for ngspice wrdata tables
# ----------------------------------------------------------------------
"""Read the tables that ngspice writes with wr_singlescale and wr_vecnames set."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, empty or not of the expected form."""


def read(path):
    """Return a dict of column name to numpy array, time first."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read waveform file {path}: {error}") from error

    if not header or header[0] != "time":
        raise WaveformError(f"{path}: first line must name the columns, starting with time")
    if not rows:
        raise WaveformError(f"{path}: no data rows")

    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsable data row ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not have {len(header)} columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")

    # wrdata of "all" names node voltages bare, so both spellings are kept
    data = {}
    for index, name in enumerate(header):
        key = name.lower()
        data[key] = table[:, index]
        if index and "(" not in key and "#" not in key:
            data.setdefault(f"v({key})", table[:, index])
    return data


def column(data, name):
    """One column by its ngspice name, with a clear error when it is absent."""
    key = name.lower()
    if key not in data:
        raise WaveformError(f"column {name} missing; columns are {', '.join(data)}")
    return data[key]
