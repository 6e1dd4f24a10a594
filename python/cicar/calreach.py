# ----------------------------------------------------------------------
# calreach.py             calibration reach of one slice, 20 mV forced
# ----------------------------------------------------------------------
"""Calibration reach testbench: run as ``python3 -m cicar.calreach``.

One slice calibrates from reset with 20 mV in series with its input, in
the converter's sequence up to READY: 32 coarse decisions of two packets
each, then 8 fine ones. Its trip point is then searched as in the offset
calibration testbench.

decisions_20mv counts the decisions from reset up to the first one that
differs from its predecessor, that is until the correction has reached the
forced offset to within one step. residual_mv is the input-referred offset
left when READY would rise, after the 40 decisions. cal_bothset counts the
fires whose cal latch held D1 and D0 high together before its clear. The
same slice's block runs then give the model its parameters, and
model_decisions_20mv and model_residual_mv are the model's figures for the
same sequence.
"""

import sys

from cicar.blockruns import model_parameters
from cicar.calibration import (
    COARSE_DECISIONS,
    READY_DECISIONS,
    BenchError,
    calibrate_and_search,
    clear_time,
    fire_time,
    setup,
    stream,
)
from cicar.model import calibrate
from cicar.trip import TripError, both_set_count, first_alternation

FORCED_OFFSET = 20e-3


def run():
    workdir, vdd, include_lines = setup()
    high, low = "v(xf.xs.cd1)", "v(xf.xs.cd0)"
    times, values, offsets = calibrate_and_search(
        workdir, vdd, include_lines, [("f", FORCED_OFFSET)], "calreach",
        READY_DECISIONS, COARSE_DECISIONS, (high, low))

    print(f"coarse_decisions = {COARSE_DECISIONS}")
    print(f"ready_decisions = {READY_DECISIONS}")
    windows = [(fire_time(k, COARSE_DECISIONS), clear_time(k, COARSE_DECISIONS))
               for k in range(READY_DECISIONS)]
    print(f"cal_bothset = {both_set_count(times, values[high], values[low], windows, vdd / 2)}")
    decisions = stream(times, values[high], values[low], 0, READY_DECISIONS, vdd / 2,
                       COARSE_DECISIONS)
    print(f"residual_mv = {abs(offsets['f']) * 1e3:.4f}")
    print(f"decisions_20mv = {first_alternation(decisions)}")

    parameters = model_parameters(workdir, vdd, include_lines)
    result = calibrate(parameters, decisions=READY_DECISIONS, forced_v=FORCED_OFFSET, seed=1,
                       coarse=COARSE_DECISIONS)
    print(f"model_decisions_20mv = {result.first_alternation}")
    print(f"model_residual_mv = {abs(result.offset_v) * 1e3:.4f}")


def main():
    try:
        run()
    except (BenchError, TripError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
