# ----------------------------------------------------------------------
# records.py        Long model records: spectrum, linearity, SNDR vs fin
# ----------------------------------------------------------------------
"""Records too long for CI, from the model at one corner.

    PYTHONPATH=python python3 -m cicar.records spectrum|linearity|frequency|calibration

Each record runs the block runs of the model testbench first, then writes its
data into $SIGNOFF_DIR and prints its figures. Every figure is the model's.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cicar.calibration import COARSE_DECISIONS
from cicar.deckrun import BenchError
from cicar.model import LSB, ModelError, calibrate
from cicar.modelbench import Corner
from cicar.sndr import sndr_db

SPECTRUM_SAMPLES = 8192
SPECTRUM_CYCLES = 821          # prime, 2.505 MHz at 25 MS/s
DENSITY_SAMPLES = 32768
DENSITY_CYCLES = 2053          # prime
FREQUENCY_SAMPLES = 1024
FREQUENCY_CYCLES = (7, 53, 103, 211, 307, 409, 503, 509)   # up to 0.497 fs
SAMPLE_RATE = 25e6


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def sine(samples, cycles, amplitude_dbfs, phase=0.2):
    amplitude = 0.8 * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


# ----------------------------------------------------------------------
# Linearity from code density
# ----------------------------------------------------------------------

def sine_density_linearity(codes, amplitude_codes, offset_codes=128.0):
    """DNL and INL (LSB) of codes 1..254 from the histogram of a sine record.

    The ideal density of a sine of amplitude A (codes) about its centre is
    p(k) = (asin((k + 1 - c)/A) - asin((k - c)/A)) / pi.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0 or codes.min() < 0 or codes.max() > 255:
        raise ValueError("codes must be a non-empty record within 0..255")
    counts = np.bincount(codes, minlength=256).astype(float)
    edges = np.arange(257) - offset_codes
    ratio = np.clip(edges / amplitude_codes, -1, 1)
    ideal = np.diff(np.arcsin(ratio)) / np.pi * codes.size
    inner = slice(1, 255)
    if np.any(ideal[inner] <= 0):
        raise ValueError("the sine does not cover codes 1 to 254")
    dnl = counts[inner] / ideal[inner] - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def spectrum(corner):
    converter = corner.converter(1)
    codes = np.array([converter.convert(value) for value in sine(SPECTRUM_SAMPLES, SPECTRUM_CYCLES, -0.5)])
    np.savetxt(folder() / "spectrum_codes.txt", codes, fmt="%d")
    value = sndr_db(codes, SPECTRUM_CYCLES)
    print(f"note: {SPECTRUM_SAMPLES} conversions, fin {SPECTRUM_CYCLES}/{SPECTRUM_SAMPLES} fs, "
          f"-0.5 dBFS, mismatch draw 1 (model)")
    print(f"sndr_db = {value:.3f}")
    print(f"enob = {(value - 1.76) / 6.02:.3f}")


def linearity(corner):
    worst = None
    for seed in range(1, 21):
        converter = corner.converter(seed)
        codes = np.array([converter.convert(value)
                          for value in sine(DENSITY_SAMPLES, DENSITY_CYCLES, 0.2)])
        amplitude = 0.8 * 10 ** (0.2 / 20) / LSB
        dnl, inl = sine_density_linearity(codes, amplitude)
        figure = max(np.abs(dnl).max(), np.abs(inl).max())
        if worst is None or figure > worst[0]:
            worst = (figure, seed, dnl, inl)
    _, seed, dnl, inl = worst
    np.savetxt(folder() / "linearity.txt", np.column_stack([np.arange(1, 255), dnl, inl]),
               fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb")
    print(f"note: code density of {DENSITY_SAMPLES} conversions of a +0.2 dBFS sine, "
          f"worst of 20 mismatch draws is draw {seed} (model)")
    print(f"dnl_max_lsb = {np.abs(dnl).max():.3f}")
    print(f"inl_max_lsb = {np.abs(inl).max():.3f}")


def frequency(corner):
    rows = []
    for cycles in FREQUENCY_CYCLES:
        converter = corner.converter(1)
        codes = [converter.convert(value) for value in sine(FREQUENCY_SAMPLES, cycles, -0.5)]
        rows.append((cycles / FREQUENCY_SAMPLES * SAMPLE_RATE, sndr_db(codes, cycles)))
    np.savetxt(folder() / "frequency.txt", rows, fmt=["%.6g", "%.3f"], header="fin_hz sndr_db")
    for fin, value in rows:
        print(f"note: fin {fin / 1e6:.3f} MHz: SNDR {value:.2f} dB (model, draw 1)")
    print(f"sndr_min_db = {min(value for _, value in rows):.3f}")


def calibration(corner):
    """Convergence of the three slices of draw 1 from reset, 20 mV forced on one."""
    result = calibrate(corner.slice, 192, forced_v=0.02, coarse=COARSE_DECISIONS)
    trace = np.array(result.trace) * 1e3
    np.savetxt(folder() / "calibration.txt", np.column_stack([np.arange(1, 193), trace]),
               fmt=["%d", "%.4f"], header="decision offset_mv")
    print("note: 20 mV forced, nominal slice (model)")
    print(f"decisions_20mv = {result.first_alternation}")
    print(f"residual_mv = {abs(result.offset_v) * 1e3:.4f}")


RECORDS = {"spectrum": spectrum, "linearity": linearity, "frequency": frequency,
           "calibration": calibration}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        corner.characterise(f"record_{args.record}")
        RECORDS[args.record](corner)
    except (BenchError, ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
