# ----------------------------------------------------------------------
# test_trip.py            tests of the trip-point extraction
# ----------------------------------------------------------------------
import pytest

from cicar.trip import (
    TripError,
    both_set_count,
    decisions_from_edges,
    decisions_from_levels,
    first_alternation,
    ramp_inputs,
    refine,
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
    with pytest.raises(TripError, match="not \\+1, -1 or 0"):
        trip_point(RAMP, stream)


def test_trip_point_unsorted_inputs_fail():
    ramp = list(RAMP)
    ramp[2], ramp[3] = ramp[3], ramp[2]
    with pytest.raises(TripError, match="monotonically"):
        trip_point(ramp, STREAM)


def test_trip_point_empty_fails():
    with pytest.raises(TripError, match="empty"):
        trip_point([], [])


# ---- coarse and fine search ----------------------------------------------

def comparator(inputs, trip):
    return [1 if value > trip else -1 for value in inputs]


def search(trip, span=10e-3, fine_span=2.5e-3, coarse_fires=21, fine_fires=41):
    """Coarse then fine trip of an ideal comparator, rising then falling."""
    results = []
    for sign in (1, -1):
        coarse_inputs = ramp_inputs(-sign * span, sign * span, coarse_fires)
        coarse = trip_point(coarse_inputs, comparator(coarse_inputs, trip))
        fine_inputs = ramp_inputs(-sign * fine_span, sign * fine_span, fine_fires)
        results.append(refine(coarse, coarse_inputs, fine_inputs,
                              comparator(fine_inputs, trip)))
    return results


def test_search_trip_inside_window():
    rising, falling = search(1.32e-3)
    assert rising == pytest.approx(1.3125e-3, abs=1e-9)
    assert falling == pytest.approx(1.3125e-3, abs=1e-9)


def test_search_negative_trip():
    rising, falling = search(-0.66e-3)
    assert rising == pytest.approx(-0.6875e-3, abs=1e-9)
    assert falling == pytest.approx(-0.6875e-3, abs=1e-9)


def test_search_trip_beyond_fine_window_keeps_coarse():
    rising, falling = search(6.77e-3)
    assert rising == pytest.approx(6.5e-3, abs=1e-9)
    assert falling == pytest.approx(6.5e-3, abs=1e-9)
    rising, falling = search(-3.2e-3)
    assert rising == pytest.approx(-3.5e-3, abs=1e-9)


def test_search_trip_on_window_edges():
    # between the last two fine fires, and between the last two coarse fires
    assert search(2.44e-3) == pytest.approx([2.4375e-3, 2.4375e-3], abs=1e-9)
    assert search(9.96e-3) == pytest.approx([9.5e-3, 9.5e-3], abs=1e-9)


def test_search_trip_outside_window_fails():
    with pytest.raises(TripError, match="no decision change"):
        search(12e-3)
    with pytest.raises(TripError, match="no decision change"):
        search(-10.5e-3)


def test_search_worst_of_both_directions():
    # a comparator with hysteresis trips at 1.32 mV rising and 0.91 mV falling
    up = ramp_inputs(-2.5e-3, 2.5e-3, 41)
    down = ramp_inputs(2.5e-3, -2.5e-3, 41)
    trips = [trip_point(up, comparator(up, 1.32e-3)), trip_point(down, comparator(down, 0.91e-3))]
    assert trips == pytest.approx([1.3125e-3, 0.9375e-3], abs=1e-9)
    assert max(trips, key=abs) == pytest.approx(1.3125e-3, abs=1e-9)
    assert max(reversed(trips), key=abs) == pytest.approx(1.3125e-3, abs=1e-9)


def test_refine_disagreeing_searches_fail():
    coarse_inputs = ramp_inputs(-10e-3, 10e-3, 21)
    fine_inputs = ramp_inputs(-2.5e-3, 2.5e-3, 41)
    # the fine ramp says the trip is above 2.5 mV, the coarse one says 0.5 mV
    with pytest.raises(TripError, match="disagree|coarse trip is"):
        refine(0.5e-3, coarse_inputs, fine_inputs, [-1] * 41)
    with pytest.raises(TripError, match="coarse trip is"):
        refine(-0.5e-3, coarse_inputs, fine_inputs, [1] * 41)


def test_search_garbled_input_fails():
    inputs = ramp_inputs(-10e-3, 10e-3, 21)
    inputs[7] = float("nan")
    with pytest.raises(TripError, match="not finite"):
        trip_point(inputs, comparator(ramp_inputs(-10e-3, 10e-3, 21), 0.0))
    fine_inputs = ramp_inputs(-2.5e-3, 2.5e-3, 41)
    garbled = comparator(fine_inputs, 0.0)
    garbled[5] = 2
    with pytest.raises(TripError, match="not \\+1, -1 or 0"):
        refine(0.0, ramp_inputs(-10e-3, 10e-3, 21), fine_inputs, garbled)
    garbled = comparator(fine_inputs, 0.0)
    garbled[0] = 0
    with pytest.raises(TripError, match="fire 0 at the end of the ramp is undecided"):
        refine(0.0, ramp_inputs(-10e-3, 10e-3, 21), fine_inputs, garbled)
    with pytest.raises(TripError, match="not a number"):
        refine("0.5e-3", ramp_inputs(-10e-3, 10e-3, 21), fine_inputs, [1] * 41)
    with pytest.raises(TripError, match="two different ends"):
        ramp_inputs(1e-3, 1e-3, 21)


# ---- undecided fires --------------------------------------------------

def test_trip_point_undecided_fire_at_the_change():
    inputs = ramp_inputs(-2.5e-3, 2.5e-3, 21)
    decisions = comparator(inputs, 0.6e-3)
    # the fire at 0.5 mV, 0.1 mV below the trip, sets neither output
    decisions[12] = 0
    assert trip_point(inputs, decisions) == pytest.approx(0.5e-3, abs=1e-9)


def test_trip_point_undecided_fire_on_a_falling_ramp():
    inputs = ramp_inputs(2.5e-3, -2.5e-3, 21)
    decisions = comparator(inputs, -1.05e-3)
    decisions[14] = 0
    assert trip_point(inputs, decisions) == pytest.approx(-1.0e-3, abs=1e-9)


def test_trip_point_undecided_fires_before_a_late_low_decision():
    # as read at ss: two fires set nothing, then one more low decision
    inputs = ramp_inputs(-2.5e-3, 2.5e-3, 21)
    decisions = [-1] * 11 + [0, 0, -1] + [1] * 7
    # half crossings at 0.125 and 0.625 mV, a whole one at 0.875 mV
    assert trip_point(inputs, decisions) == pytest.approx(0.625e-3, abs=1e-9)


def test_trip_point_undecided_fire_away_from_change_pulls_the_trip():
    inputs = ramp_inputs(-2.5e-3, 2.5e-3, 21)
    decisions = comparator(inputs, 0.6e-3)
    decisions[3] = 0
    # half crossings at -1.875 and -1.625 mV, a whole one at 0.625 mV
    assert trip_point(inputs, decisions) == pytest.approx(-0.5625e-3, abs=1e-9)


def test_trip_point_undecided_at_the_end_fails():
    inputs = ramp_inputs(-2.5e-3, 2.5e-3, 21)
    decisions = comparator(inputs, 2.45e-3)
    decisions[20] = 0
    with pytest.raises(TripError, match="fire 20 at the end of the ramp is undecided"):
        trip_point(inputs, decisions)


def test_trip_point_nothing_decided_fails():
    with pytest.raises(TripError, match="no fire decided"):
        trip_point(ramp_inputs(-1e-3, 1e-3, 5), [0] * 5)


def test_refine_undecided_fire_inside_fine_window():
    coarse_inputs = ramp_inputs(-10e-3, 10e-3, 21)
    fine_inputs = ramp_inputs(-2.5e-3, 2.5e-3, 21)
    decisions = comparator(fine_inputs, -0.45e-3)
    decisions[8] = 0
    assert refine(-0.5e-3, coarse_inputs, fine_inputs, decisions) == pytest.approx(
        -0.5e-3, abs=1e-9)


def test_first_alternation_undecided_counts_as_reached():
    assert first_alternation([1, 1, 1, 0, -1, 1]) == 4


def test_first_alternation_undecided_start_fails():
    with pytest.raises(TripError, match="first decision is undecided"):
        first_alternation([0, 1, 1, -1])


def test_decisions_from_levels_undecided_accepted_when_asked():
    assert decisions_from_levels([1.8, 0.1, 0.0], [0.0, 0.2, 1.8], 0.9, undecided=True) == [
        1, 0, -1]
    with pytest.raises(TripError, match="both set"):
        decisions_from_levels([1.8, 1.8], [0.0, 1.8], 0.9, undecided=True)


def test_decisions_from_edges_undecided_accepted_when_asked():
    high = [1.8 if 1.0 <= time <= 3.0 else 0.0 for time in EDGE_TIMES]
    assert decisions_from_edges(EDGE_TIMES, high, [0.0] * 25, EDGE_WINDOWS, 0.9,
                                undecided=True) == [1, 0]


# ---- both-set count ----------------------------------------------------

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]


def test_both_set_count_one_overlap():
    d1 = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0]
    d0 = [0.0, 0.0, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert both_set_count(TIMES, d1, d0, [(0.5, 3.5), (4.5, 6.5)], 0.9) == 1
    # either output may be the one that rises second
    assert both_set_count(TIMES, d0, d1, [(0.5, 3.5), (4.5, 6.5)], 0.9) == 1


def test_both_set_count_below_threshold():
    d1 = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0]
    d0 = [0.0, 0.0, 0.8, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert both_set_count(TIMES, d1, d0, [(0.5, 3.5), (4.5, 6.5)], 0.9) == 0


def test_both_set_count_each_window():
    d1 = [1.8] * 8
    d0 = [1.8] * 8
    assert both_set_count(TIMES, d1, d0, [(0.0, 1.0), (2.0, 3.0), (5.0, 7.0)], 0.9) == 3


def test_both_set_count_window_outside_fails():
    with pytest.raises(TripError, match="outside"):
        both_set_count(TIMES, [0.0] * 8, [0.0] * 8, [(6.5, 8.5)], 0.9)


def test_both_set_count_short_column_fails():
    with pytest.raises(TripError, match="differ in length"):
        both_set_count(TIMES, [0.0] * 7, [0.0] * 8, [(0.5, 1.5)], 0.9)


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


EDGE_TIMES = [index * 0.5 for index in range(25)]
EDGE_WINDOWS = [(0.0, 5.5), (6.0, 11.5)]


def test_decisions_from_edges_late_decision():
    high = [1.8 if 4.5 <= time <= 5.0 else 0.0 for time in EDGE_TIMES]
    low = [1.8 if 7.0 <= time <= 9.0 else 0.0 for time in EDGE_TIMES]
    assert decisions_from_edges(EDGE_TIMES, high, low, EDGE_WINDOWS, 0.9) == [1, -1]


def test_decisions_from_edges_undecided_fails():
    high = [1.8 if 1.0 <= time <= 3.0 else 0.0 for time in EDGE_TIMES]
    with pytest.raises(TripError, match="fire 1: .* neither set"):
        decisions_from_edges(EDGE_TIMES, high, [0.0] * 25, EDGE_WINDOWS, 0.9)


def test_decisions_from_edges_both_ways_fails():
    high = [1.8 if 1.0 <= time <= 2.0 else 0.0 for time in EDGE_TIMES]
    low = [1.8 if 3.0 <= time <= 4.0 or 7.0 <= time <= 8.0 else 0.0 for time in EDGE_TIMES]
    with pytest.raises(TripError, match="fire 0: .* set both ways"):
        decisions_from_edges(EDGE_TIMES, high, low, EDGE_WINDOWS, 0.9)


def test_decisions_from_edges_not_clear_at_fire_fails():
    high = [1.8 if 1.0 <= time <= 6.5 else 0.0 for time in EDGE_TIMES]
    low = [1.8 if 7.0 <= time <= 8.0 else 0.0 for time in EDGE_TIMES]
    with pytest.raises(TripError, match="fire 1: .* not clear"):
        decisions_from_edges(EDGE_TIMES, high, low, EDGE_WINDOWS, 0.9)


def test_decisions_from_edges_window_outside_fails():
    with pytest.raises(TripError, match="outside"):
        decisions_from_edges(EDGE_TIMES, [0.0] * 25, [0.0] * 25, [(10.0, 13.0)], 0.9)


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
