# ----------------------------------------------------------------------
# test_trip.py            tests of the trip-point extraction
# ----------------------------------------------------------------------
import pytest

from cicar.trip import (
    TripError,
    decisions_from_levels,
    first_alternation,
    read_table,
    sample_at,
    trip_point,
    worst_magnitude,
)

# ramp from -5 mV to +5 mV in 1 mV steps, threshold between +1 and +2 mV
RAMP = [step * 1e-3 for step in range(-5, 6)]
STREAM = [-1 if value < 1.5e-3 else 1 for value in RAMP]


# ---- trip point --------------------------------------------------------

def test_trip_point_known_ramp():
    assert trip_point(RAMP, STREAM) == pytest.approx(1.5e-3, abs=1e-9)


def test_trip_point_sign_follows_threshold():
    stream = [-1 if value < -1.5e-3 else 1 for value in RAMP]
    assert trip_point(RAMP, stream) == pytest.approx(-1.5e-3, abs=1e-9)


def test_trip_point_falling_ramp():
    ramp = list(reversed(RAMP))
    stream = list(reversed(STREAM))
    assert trip_point(ramp, stream) == pytest.approx(1.5e-3, abs=1e-9)


def test_trip_point_inverted_decisions():
    stream = [-decision for decision in STREAM]
    assert trip_point(RAMP, stream) == pytest.approx(1.5e-3, abs=1e-9)


def test_trip_point_dither_averages_crossings():
    stream = [-1, -1, -1, -1, -1, -1, 1, -1, 1, 1, 1]
    # crossings at 0.5, 1.5 and 2.5 mV
    assert trip_point(RAMP, stream) == pytest.approx(1.5e-3, abs=1e-9)


def test_trip_point_without_change_fails():
    with pytest.raises(TripError, match="no decision change"):
        trip_point(RAMP, [1] * len(RAMP))


def test_trip_point_length_mismatch_fails():
    with pytest.raises(TripError, match="inputs but"):
        trip_point(RAMP, STREAM[:-1])


def test_trip_point_garbled_decision_fails():
    stream = list(STREAM)
    stream[3] = 0.5
    with pytest.raises(TripError, match="not \\+1 or -1"):
        trip_point(RAMP, stream)


def test_trip_point_unsorted_inputs_fail():
    ramp = list(RAMP)
    ramp[2], ramp[3] = ramp[3], ramp[2]
    with pytest.raises(TripError, match="monotonically"):
        trip_point(ramp, STREAM)


def test_trip_point_empty_fails():
    with pytest.raises(TripError, match="empty"):
        trip_point([], [])


# ---- decisions ---------------------------------------------------------

def test_decisions_from_levels():
    high = [1.8, 0.0, 1.7]
    low = [0.0, 1.8, 0.1]
    assert decisions_from_levels(high, low, 0.9) == [1, -1, 1]


def test_decisions_from_levels_undecided_fails():
    with pytest.raises(TripError, match="neither set"):
        decisions_from_levels([1.8, 0.1], [0.0, 0.2], 0.9)


def test_decisions_from_levels_both_set_fails():
    with pytest.raises(TripError, match="both set"):
        decisions_from_levels([1.8], [1.8], 0.9)


def test_decisions_from_levels_nan_fails():
    with pytest.raises(TripError, match="not finite"):
        decisions_from_levels([float("nan")], [0.0], 0.9)


# ---- calibration figures -----------------------------------------------

def test_first_alternation_counts_to_first_change():
    assert first_alternation([1, 1, 1, 1, -1, 1, -1]) == 5


def test_first_alternation_sign_of_start_does_not_matter():
    assert first_alternation([-1, -1, 1]) == 3


def test_first_alternation_never_fails():
    with pytest.raises(TripError, match="never changed"):
        first_alternation([1] * 10)


def test_worst_magnitude_both_orders():
    assert worst_magnitude([0.4e-3, -1.7e-3, 1.2e-3]) == pytest.approx(1.7e-3)
    assert worst_magnitude([1.2e-3, -1.7e-3, 0.4e-3]) == pytest.approx(1.7e-3)
    assert worst_magnitude([2.5e-3, -0.3e-3]) == pytest.approx(2.5e-3)
    assert worst_magnitude([-0.3e-3, 2.5e-3]) == pytest.approx(2.5e-3)


def test_worst_magnitude_empty_fails():
    with pytest.raises(TripError, match="no values"):
        worst_magnitude([])


# ---- tables ------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    assert read_table(path, 4) == [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 1e-9, 2.5]]


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(TripError, match="cannot read"):
        read_table(tmp_path / "absent.dat", 4)


def test_read_table_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 oops 2.5\n")
    with pytest.raises(TripError, match="run.dat:2"):
        read_table(path, 4)


def test_read_table_short_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 1.0 0.0\n")
    with pytest.raises(TripError, match="3 columns, expected 4"):
        read_table(path, 4)


def test_read_table_empty_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("\n")
    with pytest.raises(TripError, match="no data"):
        read_table(path, 4)


def test_sample_at_interpolates():
    assert sample_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)


def test_sample_at_outside_fails():
    with pytest.raises(TripError, match="outside"):
        sample_at([0.0, 1.0], [0.0, 1.0], 2.0)
