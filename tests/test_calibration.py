# ----------------------------------------------------------------------
# test_calibration.py     trip extraction of the calibration testbenches
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from cicar import blockruns, calibration
from cicar.calibration import (
    CAL_FIRES,
    COARSE_DECISIONS,
    PERIOD,
    clear_time,
    deck,
    fire_time,
    main,
    ramp_schedule,
    ramp_trip,
    stream,
    waveforms,
)
from cicar.model import SliceParameters, calibrate
from cicar.trip import TripError, both_set_count

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 0.1e-9


def synthetic(segment, trip, delay=0.5e-9):
    """Latch A outputs and top-plate nodes of an ideal comparator on one ramp.

    The input of each fire is applied 1 ns before it, and the latch output
    is high from delay to 7 ns after it.
    """
    start, end, low, high = segment
    count = end - start + 1
    times, q1, q0, xp, xn = [], [], [], [], []
    time = fire_time(start) - PERIOD
    while time <= fire_time(end) + PERIOD:
        index = int((time - fire_time(start) + 1e-9) // PERIOD)
        index = min(max(index, 0), count - 1)
        value = low + (high - low) * index / (count - 1)
        since = time - fire_time(start + index)
        decided = delay <= since <= 7e-9
        times.append(time)
        q1.append(VDD if decided and value > trip else 0.0)
        q0.append(VDD if decided and value <= trip else 0.0)
        xp.append(0.9 + value / 2)
        xn.append(0.9 - value / 2)
        time += STEP
    return times, {"v(q1s)": q1, "v(q0s)": q0, "v(xs.xp)": xp, "v(xs.xn)": xn}


def test_ramp_trip_rising():
    segment = ramp_schedule(10, [(21, -10e-3, 10e-3)])[0]
    times, values = synthetic(segment, 3.32e-3)
    trip, inputs = ramp_trip(times, values, "s", segment, VDD / 2)
    assert trip == pytest.approx(3.5e-3, abs=1e-6)
    assert inputs[0] == pytest.approx(-10e-3, abs=1e-6)
    assert inputs[-1] == pytest.approx(10e-3, abs=1e-6)


def test_ramp_trip_falling():
    segment = ramp_schedule(10, [(21, 10e-3, -10e-3)])[0]
    times, values = synthetic(segment, -4.6e-3)
    trip, _ = ramp_trip(times, values, "s", segment, VDD / 2)
    assert trip == pytest.approx(-4.5e-3, abs=1e-6)


def test_ramp_trip_fine_window():
    segment = ramp_schedule(1, [(21, 2.5e-3, 4.5e-3)])[0]
    times, values = synthetic(segment, 3.32e-3)
    trip, _ = ramp_trip(times, values, "s", segment, VDD / 2)
    assert trip == pytest.approx(3.35e-3, abs=1e-6)


def test_ramp_trip_decision_after_clk_falls():
    segment = ramp_schedule(10, [(21, -10e-3, 10e-3)])[0]
    times, values = synthetic(segment, 3.32e-3, delay=5.5e-9)
    trip, _ = ramp_trip(times, values, "s", segment, VDD / 2)
    assert trip == pytest.approx(3.5e-3, abs=1e-6)


def test_ramp_trip_outside_window_fails():
    segment = ramp_schedule(10, [(21, -10e-3, 10e-3)])[0]
    times, values = synthetic(segment, 12e-3)
    with pytest.raises(TripError, match="slice s, fires 10 to 30: no decision change"):
        ramp_trip(times, values, "s", segment, VDD / 2)


def test_ramp_trip_nothing_decided_fails():
    segment = ramp_schedule(10, [(21, -10e-3, 10e-3)])[0]
    times, values = synthetic(segment, 3.32e-3)
    values["v(q1s)"] = [0.0] * len(times)
    values["v(q0s)"] = [0.0] * len(times)
    with pytest.raises(TripError, match="no fire decided"):
        ramp_trip(times, values, "s", segment, VDD / 2)


def unset(times, values, fire):
    """Clear latch A over the period of one fire, as an unresolved near-tie leaves it."""
    start, end = fire_time(fire), fire_time(fire + 1)
    for name in ("v(q1s)", "v(q0s)"):
        values[name] = [0.0 if start <= time < end else value
                        for time, value in zip(times, values[name])]


def test_ramp_trip_undecided_fire_at_the_trip():
    segment = ramp_schedule(10, [(21, -10e-3, 10e-3)])[0]
    times, values = synthetic(segment, 3.02e-3)
    # fire 23 reads 3 mV, 0.02 mV below the trip, and sets neither output
    unset(times, values, 23)
    trip, _ = ramp_trip(times, values, "s", segment, VDD / 2)
    assert trip == pytest.approx(3.0e-3, abs=1e-6)


def test_ramp_trip_undecided_first_fire_fails():
    segment = ramp_schedule(10, [(21, -10e-3, 10e-3)])[0]
    times, values = synthetic(segment, 3.02e-3)
    unset(times, values, 10)
    with pytest.raises(TripError, match="slice s, fires 10 to 30: fire 0 at the end"):
        ramp_trip(times, values, "s", segment, VDD / 2)


def test_ramp_schedule_follows_on():
    assert ramp_schedule(129, [(21, -1.0, 1.0), (41, 1.0, -1.0)]) == [
        (129, 149, -1.0, 1.0), (150, 190, 1.0, -1.0)]


def test_waveforms_reads_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1.8 0 0.0\n 1e-9 1.7 1e-9 0.1\n")
    times, values = waveforms(path, ["v(d1)", "v(d0)"])
    assert times == [0.0, 1e-9]
    assert values == {"v(d1)": [1.8, 1.7], "v(d0)": [0.0, 0.1]}


def test_waveforms_garbled_case_fails():
    with pytest.raises(TripError, match="garbled_wrdata.dat:3"):
        waveforms(CASES / "garbled_wrdata.dat", ["v(d1)", "v(d0)"])


def test_cal_both_set_windows():
    times = [index * 0.5e-9 for index in range(40)]
    d1 = [VDD if 2e-9 <= time <= 6e-9 else 0.0 for time in times]
    d0 = [VDD if 5e-9 <= time <= 7e-9 or 12e-9 <= time <= 15e-9 else 0.0 for time in times]
    windows = [(0.0, 4.2e-9), (4.5e-9, 8.7e-9), (9e-9, 13.2e-9)]
    assert both_set_count(times, d1, d0, windows, VDD / 2) == 1


def test_unknown_argument_fails(capsys):
    assert main(["--closed"]) == 2
    assert "unknown arguments --closed" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert main(["--closed-loop"]) == 1
    assert "is not set" in capsys.readouterr().err


# ---- coarse decisions --------------------------------------------------

def test_coarse_fire_times():
    # CAL_START is 72 ns; each of the 32 coarse decisions takes 32 ns
    assert fire_time(31, 32) == pytest.approx(72e-9 + 62 * 16e-9)
    assert fire_time(32, 32) == pytest.approx(1096e-9)
    assert fire_time(33, 32) == pytest.approx(1112e-9)
    assert fire_time(33) == pytest.approx(600e-9)
    assert fire_time(-2, 32) == pytest.approx(40e-9)
    assert fire_time(-1, 32) == pytest.approx(56e-9)


def test_coarse_clear_times():
    assert clear_time(0, 32) == pytest.approx(72e-9 + 24.2e-9)
    assert clear_time(31, 32) == pytest.approx(1064e-9 + 24.2e-9)
    assert clear_time(32, 32) == pytest.approx(1096e-9 + 8.2e-9)
    assert clear_time(0) == pytest.approx(72e-9 + 8.2e-9)


def test_negative_coarse_fails():
    with pytest.raises(ValueError, match="coarse"):
        fire_time(3, -1)


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def rising_edges(line):
    """Times at which a PWL source steps from 0 to {vdd}."""
    fields = line[line.index("PWL(") + 4:line.rindex(")")].split()
    points = list(zip(fields[0::2], fields[1::2]))
    return [float(points[index - 1][0]) for index in range(1, len(points))
            if points[index - 1][1] == "0" and points[index][1] == "{vdd}"]


def coarse_deck(fires=40, coarse=32):
    schedule = ramp_schedule(fires + 1, [(21, -10e-3, 10e-3)])
    stop = fire_time(schedule[-1][1], coarse) + PERIOD
    return deck("* coarse", [], [("f", 0.02)], fires, {"f": schedule}, ["v(q1f)"],
                "coarse.dat", stop, coarse)


def test_coarse_deck_clock_and_clear():
    text = coarse_deck()
    fires = rising_edges(source(text, "VCLK"))
    clears = rising_edges(source(text, "VCLR"))
    assert fires[:4] == pytest.approx([40e-9, 56e-9, 72e-9, 104e-9])
    # warm-up 2, coarse 32, fine 8, one idle fire and a ramp of 21
    assert len(fires) == 2 + 32 + 8 + 1 + 21
    assert fires[2 + 31] == pytest.approx(1064e-9)
    assert fires[2 + 32] == pytest.approx(1096e-9)
    assert fires[2 + 33] == pytest.approx(1112e-9)
    assert clears[2] == pytest.approx(96.2e-9)
    assert clears[2 + 32] == pytest.approx(1104.2e-9)


def test_coarse_deck_packet_pulses():
    text = coarse_deck()
    for name in ("VPCH", "VPDM"):
        fields = source(text, name).rstrip(")").split()
        assert fields[-1] == "72"
        assert float(fields[-2]) == pytest.approx(PERIOD)
    assert "{vdd} 1.2239e-06 {vdd}" in source(text, "VSCA")


def test_fine_deck_keeps_free_running_clock():
    text = coarse_deck(128, 0)
    assert source(text, "VCLK") == "VCLK clk 0 PULSE(0 {vdd} 4e-08 100p 100p 3.9n 1.6e-08)"
    assert source(text, "VCLR") == "VCLR cclk 0 PULSE(0 {vdd} 4.82e-08 100p 100p 3.3n 1.6e-08)"
    assert source(text, "VPCH").endswith(" 128)")


def test_coarse_beyond_decisions_fails():
    with pytest.raises(ValueError, match="41 coarse decisions out of range for 40"):
        coarse_deck(40, 41)


def test_stream_reads_coarse_decisions():
    expected = [1, 1, -1, 1, -1, -1]
    times = [index * 0.1e-9 for index in range(int(fire_time(6, 3) / 0.1e-9))]
    high, low = [], []
    for time in times:
        level = [0.0, 0.0]
        for index, decision in enumerate(expected):
            if fire_time(index, 3) + 0.5e-9 <= time < clear_time(index, 3):
                level = [VDD, 0.0] if decision > 0 else [0.0, VDD]
        high.append(level[0])
        low.append(level[1])
    assert stream(times, high, low, 0, 6, VDD / 2, 3) == expected
    assert stream(times, high, low, 0, 6, VDD / 2) != expected


# ---- model figures -----------------------------------------------------

def model_figures(monkeypatch, capsys, shift):
    parameters = SliceParameters(2.3e-3, 0.0, [0.0075, 0.0149, 0.0222],
                                 [(-0.8, -0.12), (0.0, 0.0), (0.8, 0.12)], 0.0, shift)
    monkeypatch.setattr(calibration, "setup", lambda: ("work", 1.8, []))
    monkeypatch.setattr(blockruns, "model_parameters", lambda *args, **kwargs: parameters)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert main([]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    result = calibrate(parameters, decisions=CAL_FIRES, forced_v=0.0, seed=1,
                       coarse=COARSE_DECISIONS)
    return figures, result.offset_v


def test_model_offset_is_taken_at_the_conversion_decisions(monkeypatch, capsys):
    figures, fire = model_figures(monkeypatch, capsys, 0.6e-3)
    shifted, _ = model_figures(monkeypatch, capsys, -0.6e-3)
    # the residual and the shift differ in sign in one of the two cases
    assert fire != 0
    assert figures["offset_fire_mv"] == pytest.approx(abs(fire) * 1e3, abs=1e-4)
    assert figures["shift_mv"] == pytest.approx(0.6, abs=1e-4)
    assert shifted["shift_mv"] == pytest.approx(-0.6, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(abs(fire * 1e3 + 0.6), abs=1e-4)
    assert shifted["offset_mv"] == pytest.approx(abs(fire * 1e3 - 0.6), abs=1e-4)
    assert shifted["offset_fire_mv"] == figures["offset_fire_mv"]
    for name in ("raw_offset_mv", "hysteresis_mv", "step_uv", "noise_uv"):
        assert name in figures
