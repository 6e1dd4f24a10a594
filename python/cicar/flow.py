# ----------------------------------------------------------------------
# flow.py                 slack and violations of the routed control
# ----------------------------------------------------------------------
"""Figures of the control's ORFS run: ``python3 -m cicar.flow build/flow``.

Slack comes from the one-corner timing reports that flow/run.sh writes
after the final stage, and violations from the detailed router's DRC
report and the antenna check of the routed design.
"""

import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "cicar_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")

# OpenSTA reports an unconstrained design as a slack of about 1e30
NO_PATH = 1e29


class FlowError(Exception):
    pass


def stage_dirs(work):
    """Reports and logs folders of the run."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def number(text, name, path):
    """The one value of a 'name value' line."""
    found = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: expected one '{name}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{path}: '{name}' is not a number: {found[0]!r}") from None
    if value != value or abs(value) >= NO_PATH:
        raise FlowError(f"{path}: '{name}' is {found[0]}, so no path was timed")
    return value


def corner_slack(path, corner):
    """Setup and hold slack (ns) of one corner's timing report."""
    text = read_text(path)
    names = re.findall(r"^corner\s+(\S+)\s*$", text, re.MULTILINE)
    if names != [corner]:
        raise FlowError(f"{path}: expected corner {corner}, found {names or 'none'}")
    return number(text, "setup_slack_ns", path), number(text, "hold_slack_ns", path)


def last_count(text, pattern, path):
    """The number in the last line that matches pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: no line matches {pattern!r}")
    return int(found[-1])


def drc_count(report, log):
    """Violations left by the detailed router.

    The report lists each violation and is empty when routing is clean, so
    it is checked against the count of the router's last iteration.
    """
    text = read_text(report)
    listed = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if listed == 0 and text.strip():
        raise FlowError(f"{report}: text without any 'violation type' entry")
    logged = last_count(read_text(log), r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if listed != logged:
        raise FlowError(f"{report}: {listed} violations listed, but {log} ends with {logged}")
    return listed


def antenna_count(report, log):
    """Net and pin violations of the last antenna check in the route log.

    check_antennas writes its report only for violations, so the counts come
    from its log lines and the report must exist and be empty at zero.
    """
    text = read_text(report)
    log_text = read_text(log)
    nets = last_count(log_text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = last_count(log_text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if nets + pins == 0 and text.strip():
        raise FlowError(f"{report}: report not empty, but {log} counts no violation")
    return nets + pins


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(work):
    """Figures and notes of a finished run under work."""
    reports, logs = stage_dirs(work)
    notes = []
    setups, holds = {}, {}
    for corner in CORNERS:
        path = reports / f"6_corner_{corner}.rpt"
        setups[corner], holds[corner] = corner_slack(path, corner)
        notes.append(f"corner {corner}: setup {setups[corner]:.4f} ns, "
                     f"hold {holds[corner]:.4f} ns ({path})")

    route_log = logs / "5_2_route.log"
    drc_path = reports / "5_route_drc.rpt"
    antenna_path = reports / "drt_antennas.log"
    drc = drc_count(drc_path, route_log)
    antenna = antenna_count(antenna_path, route_log)
    notes.append(f"detailed route: {drc} DRC violations ({drc_path}, {route_log})")
    notes.append(f"antenna check: {antenna} violations ({antenna_path}, {route_log})")

    values = {
        "setup_slack_ns": min(setups.values()),
        "hold_slack_ns": min(holds.values()),
        "route_violations": drc + antenna,
    }
    return values, notes


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cicar.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        values, notes = figures(argv[1])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
