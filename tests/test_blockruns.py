# ----------------------------------------------------------------------
# test_blockruns.py       readers of the model's block runs
# ----------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from cicar.blockruns import (
    DUMP_START,
    FORCED_INPUT,
    PACKETS,
    WIDE_SPAN,
    SLICE,
    comparator_figures,
    first_step,
    hysteresis,
    interpolate,
    preamp_figures,
    read_figures,
    root_sum_square,
    slice_figures,
    slice_schedule,
    slice_saves,
)
from cicar.calibration import PERIOD, fire_time, waveforms
from cicar.deckrun import BenchError
from cicar.trip import TripError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 0.1e-9


# ---- figures -------------------------------------------------------------

def test_read_figures_known_values():
    text = "gain = 5.71\nnote: other\ntau_s = 1.38e-10\nf3db                =  1.1e+09\n"
    figures = read_figures(text, ["gain", "tau_s"])
    assert figures == {"gain": pytest.approx(5.71), "tau_s": pytest.approx(1.38e-10)}


@pytest.mark.parametrize("text, message", [
    ("gain = 5.71\n", "no value printed for tau_s"),
    ("gain = 5.71\ntau_s = abc\n", "tau_s is not a number"),
    ("gain = 5.71\ntau_s = nan\n", "tau_s is not finite"),
    ("gain = 5.71\ngain = 5.72\ntau_s = 1e-10\n", "gain is printed twice"),
])
def test_read_figures_bad_text_fails(text, message):
    with pytest.raises(BenchError, match=message):
        read_figures(text, ["gain", "tau_s"])


def test_hysteresis_sign():
    assert hysteresis(3e-3, -1e-3, 1e-3) == pytest.approx(2e-3)
    assert hysteresis(-1e-3, 3e-3, 1e-3) == pytest.approx(-2e-3)


def test_hysteresis_below_one_grid_step_reads_zero():
    assert hysteresis(3.6e-3, 1.2e-3, 2.4e-3) == 0.0
    assert hysteresis(1.2e-3, 3.6e-3, 2.4e-3) == 0.0
    assert hysteresis(3.6e-3, -1.2e-3, 2.4e-3) == pytest.approx(2.4e-3)


def test_root_sum_square():
    assert root_sum_square([3e-4, 4e-4]) == pytest.approx(5e-4)


# ---- aux curve -------------------------------------------------------------

CURVE = [(-0.8, 0.04), (-0.4, 0.03), (0.0, 0.0), (0.4, -0.03), (0.8, -0.04)]


def test_interpolate_known_points():
    assert interpolate(CURVE, -0.2) == pytest.approx(0.015)
    assert interpolate(CURVE, 0.6) == pytest.approx(-0.035)
    assert interpolate(list(reversed(CURVE)), 0.6) == pytest.approx(-0.035)


def test_interpolate_outside_fails():
    with pytest.raises(BenchError, match="outside the aux curve"):
        interpolate(CURVE, 0.9)


def test_first_step_follows_the_first_packet():
    # 3 mV of integrator at 0.075 V/V: 225 uV, the trip rising for a D1 packet
    assert first_step([-3e-3, -6e-3], CURVE) == pytest.approx(225e-6)
    assert first_step([3e-3], CURVE) == pytest.approx(-225e-6)


def test_first_step_without_packets_fails():
    with pytest.raises(BenchError):
        first_step([], CURVE)


# ---- slice run -------------------------------------------------------------

PACKET_VALUES = [-3.3e-3, -6.6e-3, -9.8e-3, -13.0e-3, -16.2e-3, -19.4e-3]


def synthetic_slice(trip, favour, packets=PACKET_VALUES, reset=0.1e-3, cal=1, span=12e-3):
    """Waveforms of an ideal slice over the slice run's schedule.

    Latch A decides D1 where the input exceeds trip - favour * last
    decision, so favour > 0 repeats the last decision. The cal latch
    decides cal at every packet fire, and the integrator steps to each of
    packets (plus reset) at each dump.
    """
    ramps, forced = slice_schedule(span)
    inputs = {}
    for start, end, low, high in ramps + [forced]:
        for k in range(start, end + 1):
            inputs[k] = low + (high - low) * (k - start) / max(end - start, 1)
    last = -1
    decisions = {}
    for k in sorted(inputs):
        decisions[k] = 1 if inputs[k] > trip - favour * last else -1
        last = decisions[k]
    first_packet = forced[0]
    stop = fire_time(first_packet + PACKETS) + DUMP_START + 1e-9
    names = slice_saves()
    values = {name: [] for name in names}
    times = []
    time = 0.0
    while time <= stop:
        index = math.floor((time - fire_time(0) + 1e-9) / PERIOD)
        since = time - fire_time(index)
        value = inputs[min(max(index, min(inputs)), max(inputs))]
        decided = index in decisions and 0.5e-9 <= since <= 7e-9
        high = decided and decisions[index] > 0
        low = decided and decisions[index] < 0
        packet = index >= first_packet and 0.5e-9 <= since <= 8e-9
        dumped = sum(1 for k in range(first_packet, index + 1)
                     if time >= fire_time(k) + DUMP_START + 1e-9)
        integrator = reset + (packets[dumped - 1] if dumped else 0.0)
        row = {
            f"v(q1{SLICE})": VDD if high else 0.0,
            f"v(q0{SLICE})": VDD if low else 0.0,
            f"v(x{SLICE}.xp)": 0.9 + value / 2,
            f"v(x{SLICE}.xn)": 0.9 - value / 2,
            f"v(x{SLICE}.xs.cd1)": VDD if packet and cal > 0 else 0.0,
            f"v(x{SLICE}.xs.cd0)": VDD if packet and cal < 0 else 0.0,
            f"v(x{SLICE}.xs.intp)": 0.9 + integrator / 2,
            f"v(x{SLICE}.xs.intn)": 0.9 - integrator / 2,
        }
        for name in names:
            values[name].append(row[name])
        times.append(time)
        time += STEP
    return times, values


def test_slice_figures_known_trip_and_hysteresis():
    # trips at 3.6 and -1.4 mV read on the 2.4 mV grid as 3.6 and -1.2 mV
    figures = slice_figures(*synthetic_slice(1.1e-3, 2.5e-3), VDD / 2)
    assert figures["rising_v"] == pytest.approx(3.6e-3, abs=1e-6)
    assert figures["falling_v"] == pytest.approx(-1.2e-3, abs=1e-6)
    assert figures["offset_v"] == pytest.approx(1.2e-3, abs=1e-6)
    assert figures["hysteresis_v"] == pytest.approx(2.4e-3, abs=1e-6)


def test_slice_figures_negative_offset():
    figures = slice_figures(*synthetic_slice(-5.1e-3, 0.0), VDD / 2)
    assert figures["offset_v"] == pytest.approx(-6e-3, abs=1e-6)
    assert figures["hysteresis_v"] == pytest.approx(0.0, abs=1e-9)


def test_slice_figures_integrator_from_its_reset_value():
    figures = slice_figures(*synthetic_slice(0.0, 0.0, reset=0.2e-3), VDD / 2)
    assert figures["integrator_reset_v"] == pytest.approx(0.2e-3, abs=1e-9)
    assert figures["integrator_v"] == pytest.approx(PACKET_VALUES, abs=1e-9)


def test_slice_figures_packet_decided_d0_fails():
    with pytest.raises(TripError, match="expected all D1"):
        slice_figures(*synthetic_slice(0.0, 0.0, cal=-1), VDD / 2)


def test_slice_figures_small_hysteresis_reads_zero():
    # trip 1.1 mV with 0.3 mV of hysteresis: rising reads 1.2, falling 1.2 or -1.2
    figures = slice_figures(*synthetic_slice(1.1e-3, 0.3e-3), VDD / 2)
    assert figures["hysteresis_v"] == 0.0


def test_slice_figures_wide_ramps_find_a_large_offset():
    figures = slice_figures(*synthetic_slice(15e-3, 0.0, span=WIDE_SPAN), VDD / 2, WIDE_SPAN)
    assert figures["offset_v"] == pytest.approx(18e-3, abs=1e-6)


def test_slice_figures_trip_outside_the_ramps_fails():
    assert FORCED_INPUT > 20e-3
    with pytest.raises(TripError, match="no decision change"):
        slice_figures(*synthetic_slice(15e-3, 0.0), VDD / 2)


def test_slice_figures_missing_waveform_fails():
    times, values = synthetic_slice(0.0, 0.0)
    del values[f"v(x{SLICE}.xs.intp)"]
    with pytest.raises(TripError, match=r"no waveform of v\(xs.xs.intp\)"):
        slice_figures(times, values, VDD / 2)


def test_slice_figures_garbled_table_fails():
    with pytest.raises(TripError, match="blockruns_slice_garbled.dat:3: 15 columns"):
        waveforms(CASES / "blockruns_slice_garbled.dat", slice_saves())


# ---- preamp and comparator logs -------------------------------------------

def test_preamp_figures_known_log():
    figures = preamp_figures((CASES / "blockruns_preamp.log").read_text(), 0.8, "case")
    assert figures["gain"] == pytest.approx(5.71057)
    assert figures["tau_s"] == pytest.approx(1.38436e-10)
    assert figures["noise_v"] == pytest.approx(0.00296357 / 5.71057)
    assert figures["load_noise_share"] == pytest.approx((0.000791807 / 0.00296357) ** 2)
    curve = dict(figures["aux_curve"])
    assert len(curve) == 17
    assert curve[0.0] == 0.0
    assert curve[-0.8] == pytest.approx(0.0436243 - 3.35113e-08, abs=1e-10)
    assert curve[0.1] == pytest.approx(-0.0143107 - 3.35113e-08, abs=1e-10)


def test_preamp_figures_garbled_log_fails():
    with pytest.raises(BenchError, match="null5 is not a number"):
        preamp_figures((CASES / "blockruns_preamp_garbled.log").read_text(), 0.8, "case")


def test_preamp_figures_silent_loads_fail():
    text = (CASES / "blockruns_preamp.log").read_text()
    text = text.replace("load_noise_v = 0.000791807", "load_noise_v = 0")
    with pytest.raises(BenchError, match="loads add no noise"):
        preamp_figures(text, 0.8, "case")


def test_preamp_figures_missing_point_fails():
    text = (CASES / "blockruns_preamp.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("null16 "))
    with pytest.raises(BenchError, match="no value printed for null16"):
        preamp_figures(text, 0.8, "case")


COMPARATOR_LOG = """clk_level_v = 0.813059
input_null_v = -0.0155734
balance_v = 1e-09
gain = 2.0
evaluating_v = 2.82842712e-04
total_v = 3e-07
"""


def test_comparator_figures_known_log():
    # 200 nV/rtHz at the output over 2 MHz, gain 2, 0.1 ns window: 5 GHz
    figures = comparator_figures(COMPARATOR_LOG, VDD, 5.0, "case")
    assert figures["density_v"] == pytest.approx(1e-7, rel=1e-6)
    assert figures["comparator_v"] == pytest.approx(1e-7 * math.sqrt(5e9), rel=1e-6)
    assert figures["noise_v"] == pytest.approx(1e-7 * math.sqrt(5e9) / 5, rel=1e-6)


def test_comparator_figures_unbalanced_fails():
    text = COMPARATOR_LOG.replace("balance_v = 1e-09", "balance_v = -0.4")
    with pytest.raises(BenchError, match="not balanced"):
        comparator_figures(text, VDD, 5.0, "case")


def test_comparator_figures_missing_fails():
    text = COMPARATOR_LOG.replace("gain = 2.0\n", "")
    with pytest.raises(BenchError, match="no value printed for gain"):
        comparator_figures(text, VDD, 5.0, "case")
