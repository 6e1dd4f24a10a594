# ----------------------------------------------------------------------
# test_blockruns.py       readers of the model's block runs
# ----------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from cicar.blockruns import (
    DECISION_DELAY,
    DUMP_START,
    FORCED_INPUT,
    OPEN_DELAY,
    OPEN_WIDTH,
    PACKETS,
    SHIFT_SPAN,
    WIDE_SPAN,
    SLICE,
    comparator_figures,
    first_step,
    hysteresis,
    interpolate,
    preamp_figures,
    read_figures,
    read_shift,
    root_sum_square,
    shift_deck,
    shift_figures,
    shift_fires,
    shift_saves,
    slice_figures,
    slice_schedule,
    slice_saves,
)
from cicar.calibration import COUPLING, PERIOD, fire_time, waveforms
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


# ---- conversion shift run -------------------------------------------------

def synthetic_shift(fire_trip, conversion_trip, centre=0.0, residue=0.4e-3, kick=1.5e-3):
    """Waveforms of an ideal comparator over the shift run's schedule.

    The series ramp runs as in the deck. While the top plates are open they
    add residue to the input, and the comparator decides at R1 against
    fire_trip and at R2 against conversion_trip. CP or CN is high from 0.5
    to 3.9 ns after each LATCH edge, and both are low in precharge. Kickback
    adds kick to the input while LATCH is high.
    """
    fires = shift_fires()

    def ramp(time):
        share = min(max((time - fires[0]) / (fires[-1] - fires[0]), 0.0), 1.0)
        return centre - SHIFT_SPAN + 2 * SHIFT_SPAN * share

    values = {name: [] for name in shift_saves()}
    times = []
    time = 0.0
    while time <= fires[-1] + PERIOD:
        start = fires[0] + math.floor((time - fires[0]) / PERIOD) * PERIOD
        since = time - start
        opened = OPEN_DELAY + 0.2e-9 <= since < OPEN_DELAY + OPEN_WIDTH
        if since < OPEN_DELAY:
            edge, trip, held = start, fire_trip, ramp(start)
        else:
            edge = start + OPEN_DELAY + DECISION_DELAY
            trip, held = conversion_trip, ramp(edge) + residue
        decided = edge + 0.5e-9 <= time <= edge + 3.9e-9
        evaluating = edge <= time <= edge + 3.9e-9
        row = {
            f"v(x{SLICE}.xs.cp)": VDD if decided and held > trip else 0.0,
            f"v(x{SLICE}.xs.cn)": VDD if decided and held <= trip else 0.0,
            f"v(x{SLICE}.inps)": 0.9 + ramp(time) + (residue if opened else 0.0)
                                 + (kick if evaluating else 0.0),
            f"v(x{SLICE}.xn)": 0.9,
        }
        for name in values:
            values[name].append(row[name])
        times.append(time)
        time += STEP
    return times, values


def test_shift_figures_conversion_below_the_fire():
    figures = shift_figures(*synthetic_shift(1.1e-3, -1.9e-3), VDD / 2)
    assert figures["fire_v"] == pytest.approx(1.1e-3, abs=0.15e-3)
    assert figures["conversion_v"] == pytest.approx(-1.9e-3, abs=0.15e-3)
    assert figures["shift_v"] == pytest.approx(-3e-3, abs=0.3e-3)


def test_shift_figures_conversion_above_the_fire():
    figures = shift_figures(*synthetic_shift(-2.0e-3, -0.5e-3, centre=-1e-3), VDD / 2)
    assert figures["shift_v"] == pytest.approx(1.5e-3, abs=0.3e-3)


def test_shift_figures_far_centre():
    figures = shift_figures(*synthetic_shift(14.3e-3, 17.1e-3, centre=15e-3), VDD / 2)
    assert figures["fire_v"] == pytest.approx(14.3e-3, abs=0.15e-3)
    assert figures["shift_v"] == pytest.approx(2.8e-3, abs=0.3e-3)


@pytest.mark.parametrize("fire, conversion, stream", [
    (1e-3, 5.5e-3, "R2"),
    (-5.5e-3, 0.0, "R1"),
])
def test_shift_figures_trip_outside_the_ramp_fails(fire, conversion, stream):
    with pytest.raises(TripError, match=f"{stream} decisions: no decision change"):
        shift_figures(*synthetic_shift(fire, conversion), VDD / 2)


def test_shift_figures_missing_waveform_fails():
    times, values = synthetic_shift(0.0, 0.0)
    del values[f"v(x{SLICE}.xs.cn)"]
    with pytest.raises(TripError, match=r"no waveform of v\(xs.xs.cn\)"):
        shift_figures(times, values, VDD / 2)


def test_shift_figures_nothing_decided_fails():
    times, values = synthetic_shift(0.0, 0.0)
    values[f"v(x{SLICE}.xs.cp)"] = [0.0] * len(times)
    values[f"v(x{SLICE}.xs.cn)"] = [0.0] * len(times)
    with pytest.raises(TripError, match="R1 decisions: .*no fire decided"):
        shift_figures(times, values, VDD / 2)


def test_read_shift_garbled_table_fails():
    with pytest.raises(TripError, match="blockruns_shift_garbled.dat:3"):
        read_shift(CASES / "blockruns_shift_garbled.dat", VDD / 2)


def pulse_levels(line):
    """Initial and pulsed values, delay, edges and width of a PULSE source."""
    fields = line[line.index("PULSE(") + 6:line.rindex(")")].split()
    return fields[0], fields[1], [float(field) for field in fields[2:]]


def test_shift_deck_swing_and_timing():
    text = shift_deck("* shift", [], "shift.dat", 2e-3)
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] == "V"}
    steps = {}
    for name in (f"VBP{SLICE}", f"VBN{SLICE}"):
        initial, pulsed, (delay, rise, fall, width, period) = pulse_levels(lines[name])
        assert initial == "{vcm}" and pulsed.startswith("{vcm")
        steps[name] = float(pulsed[4:-1])
        # F1 at 44 ns, the swing from 45 ns, back at VCM by 46.3 ns
        assert delay == pytest.approx(45e-9)
        assert rise == fall == pytest.approx(0.3e-9)
        assert delay + rise + width + fall == pytest.approx(46.3e-9)
        assert period == pytest.approx(PERIOD)
    top_p, top_n = (COUPLING * step for step in steps.values())
    assert top_p - top_n == pytest.approx(125e-3, abs=1e-6)
    assert (top_p + top_n) / 2 == pytest.approx(-11e-3, abs=1e-6)

    _, _, (delay, _, _, width, period) = pulse_levels(lines["VCLK"])
    assert delay == pytest.approx(fire_time(-2)) and period == pytest.approx(PERIOD / 2)
    initial, low, (delay, _, _, width, period) = pulse_levels(lines["VSMP"])
    assert (initial, low) == ("{vdd}", "0")
    assert delay == pytest.approx(fire_time(-2) + 4e-9) and period == pytest.approx(PERIOD)
    assert delay + width == pytest.approx(fire_time(-2) + 12e-9, abs=0.2e-9)

    ramp = lines["VRMP"]
    points = ramp[ramp.index("PWL(") + 4:ramp.rindex(")")].split()
    assert [float(value) for value in points[1::2]] == pytest.approx([-3e-3, -3e-3, 7e-3])
    assert float(points[2]) == pytest.approx(shift_fires()[0])
    assert float(points[4]) == pytest.approx(shift_fires()[-1])

    # 1 ns steps move the R2 trip by more than the shift at ss
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[1]) <= 0.1e-9
    assert ".option method=gear" in text


def test_shift_fires_step_the_ramp_finely():
    fires = shift_fires()
    assert 2 * SHIFT_SPAN / (len(fires) - 1) <= 0.25e-3
    assert SHIFT_SPAN >= 4.5e-3
    assert fires[1] - fires[0] == pytest.approx(PERIOD)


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
