# ----------------------------------------------------------------------
# test_flow.py            figures of the control's ORFS run
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from cicar.flow import FlowError, figures, main

CASES = Path(__file__).parent / "cases"
TAIL = Path("sky130hd") / "cicar_ctrl" / "base"


def make_run(root, slow="flow_corner_slow.rpt", fast="flow_corner_fast.rpt",
             drc="flow_route_drc_clean.rpt", antennas="flow_antennas_clean.log",
             route="flow_route_clean.log"):
    """A run folder laid out as ORFS writes it, from the case files."""
    reports = root / "reports" / TAIL
    logs = root / "logs" / TAIL
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in [
        (slow, reports / "6_corner_slow.rpt"),
        (fast, reports / "6_corner_fast.rpt"),
        (drc, reports / "5_route_drc.rpt"),
        (antennas, reports / "drt_antennas.log"),
        (route, logs / "5_2_route.log"),
    ]:
        if case is not None:
            shutil.copy(CASES / case, target)
    return root


def rename_corner(path, old, new):
    text = path.read_text()
    assert f"corner         {old}\n" in text
    path.write_text(text.replace(f"corner         {old}\n", f"corner         {new}\n"))


# ---- known answers -----------------------------------------------------

def test_worst_corner_of_each_check(tmp_path):
    # setup is worst at slow and hold at fast, so the better corner of
    # either would show as -0.0467 turning into 1.2251 or 0.1388 into 0.4288
    values, notes = figures(make_run(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(-0.0467, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.1388, abs=1e-6)
    assert values["route_violations"] == 0
    assert any("corner slow" in note for note in notes)
    assert any("corner fast" in note for note in notes)


def test_worst_corner_with_corners_swapped(tmp_path):
    run = make_run(tmp_path, slow="flow_corner_fast.rpt", fast="flow_corner_slow.rpt")
    reports = run / "reports" / TAIL
    rename_corner(reports / "6_corner_slow.rpt", "fast", "slow")
    rename_corner(reports / "6_corner_fast.rpt", "slow", "fast")
    values, _ = figures(run)
    assert values["setup_slack_ns"] == pytest.approx(-0.0467, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.1388, abs=1e-6)


def test_violations_add_router_and_antenna(tmp_path):
    run = make_run(tmp_path, drc="flow_route_drc_dirty.rpt",
                   antennas="flow_antennas_dirty.log", route="flow_route_dirty.log")
    values, _ = figures(run)
    assert values["route_violations"] == 2 + 1 + 2


def test_printed_lines(tmp_path, capsys):
    assert main(["flow", str(make_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures_printed = [line for line in lines if not line.startswith("note: ")]
    assert figures_printed == [
        "setup_slack_ns = -0.0467",
        "hold_slack_ns = 0.1388",
        "route_violations = 0",
    ]


# ---- failures ----------------------------------------------------------

@pytest.mark.parametrize("missing", ["slow", "fast", "drc", "antennas", "route"])
def test_missing_report_fails(tmp_path, capsys, missing):
    run = make_run(tmp_path, **{missing: None})
    with pytest.raises(FlowError, match="missing"):
        figures(run)
    assert main(["flow", str(run)]) != 0
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_garbled_slack_fails(tmp_path):
    run = make_run(tmp_path, slow="flow_corner_garbled.rpt")
    with pytest.raises(FlowError, match="not a number"):
        figures(run)
    assert main(["flow", str(run)]) != 0


def test_absent_corner_fails(tmp_path):
    # two reports of the slow corner leave the fast one untimed
    run = make_run(tmp_path, fast="flow_corner_slow.rpt")
    with pytest.raises(FlowError, match="expected corner fast"):
        figures(run)


def test_unconstrained_slack_fails(tmp_path):
    run = make_run(tmp_path)
    path = run / "reports" / TAIL / "6_corner_fast.rpt"
    path.write_text(path.read_text().replace("hold_slack_ns  0.1388", "hold_slack_ns  1e+30"))
    with pytest.raises(FlowError, match="no path"):
        figures(run)


def test_report_disagreeing_with_log_fails(tmp_path):
    run = make_run(tmp_path, drc="flow_route_drc_dirty.rpt")
    with pytest.raises(FlowError, match="2 violations listed"):
        figures(run)
