# ----------------------------------------------------------------------
# calibration.py          offset calibration testbench of three slices
# ----------------------------------------------------------------------
"""Offset calibration testbench.

Run from the project root as ``python3 -m cicar.calibration`` with the
signoff environment set. Two decks are written and simulated in
$SIGNOFF_DIR:

* three slices with their own mismatch calibrate for 128 decisions from a
  mid-rail integrator reset, then calibration is frozen and a slow
  differential ramp finds each comparator's trip point (offset_mv);
* one slice with 20 mV in series with its input calibrates from reset
  (decisions_20mv).

decisions_20mv counts the decisions from reset up to the first one that
differs from its predecessor, that is until the correction has reached the
forced offset to within one step.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from cicar.trip import (
    TripError,
    decisions_from_levels,
    first_alternation,
    read_table,
    sample_at,
    trip_point,
    worst_magnitude,
)

# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

PERIOD = 8e-9             # one fire per clock period
FIRST_EDGE = 40e-9        # first LATCH edge, two fires before calibration
CAL_START = FIRST_EDGE + 2 * PERIOD
CAL_FIRES = 128
RAMP_FIRES = 31
RAMP_SPAN = 6e-3          # differential input window, centred on zero
FORCED_FIRES = 128
FORCED_OFFSET = 20e-3
COUPLING = 0.85           # top-plate share of a bottom-plate step
STROBE = 3e-9             # decision read this long after its fire
INPUT_LEAD = 0.2e-9       # input read this long before its fire

SLICE_LEAVES = ["cicar_preamp", "cicar_comp", "cicar_latch", "cicar_calint"]
KIT_CELLS = ["clkbuf_4", "and2_1", "or2b_1", "buf_1", "buf_2", "buf_4", "inv_2"]


class BenchError(RuntimeError):
    """The bench could not run or a simulation failed."""


def fire_time(index):
    """LATCH edge of calibration decision index (0 is the first)."""
    return CAL_START + index * PERIOD


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def defined_subckts(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells(pdk_root, names, target):
    """Copy the few kit standard cells the fixture uses into target."""
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit cell library {library}: {error.strerror}") from error
    blocks = []
    for name in names:
        match = re.search(
            rf"^\.subckt sky130_fd_sc_hd__{name} .*?^\.ends", text, re.M | re.S | re.I
        )
        if not match:
            raise BenchError(f"kit cell sky130_fd_sc_hd__{name} not found in {library}")
        blocks.append(match.group(0))
    Path(target).write_text("\n".join(blocks) + "\n")


def includes(root, header, netlist, kit):
    """Include lines: signoff's header and cells, then whatever they lack."""
    have = defined_subckts(netlist)
    lines = [f".include {header}", f".include {netlist}", f".include {kit}"]
    needed = ["cicar_bias", "cicar_slice"]
    if "cicar_slice" not in have:
        needed += SLICE_LEAVES
    for name in needed:
        if name not in have:
            lines.append(f".include {root}/cells/{name}.spice")
    lines.append(f".include {root}/benches/blocks/slice_fixture.sp")
    return lines


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def deck(title, include_lines, slices, fires, ramp, save, data_file, stop):
    """One calibration deck. slices: list of (name, series offset)."""
    last = fire_time(fires - 1)
    freeze = last + 7.9e-9
    lines = [title] + include_lines + [
        "",
        "* supplies and references",
        "VDDA vdda 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        "VRP vrp 0 {vrefp}",
        "VRN vrn 0 {vrefn}",
        "VCMS vcms 0 {vcm}",
        "RRP vrp vrefp 10",
        "RRN vrn vrefn 10",
        "RCM vcms vcm 10",
        "",
        "* bias",
        "VEN enraw 0 {vdd}",
        "XBEN enraw 0 0 vddd vddd biasen sky130_fd_sc_hd__buf_1",
        "XBIA biasen vbn vddb 0 cicar_bias",
        "* wire estimate, VBN to three slices",
        "CVBN vbn 0 30f",
        "",
        "* clock and phases",
        f"VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6g} 100p 100p 3.9n {PERIOD:.6g})",
        "* packet phases start with the first decision, so nothing is dumped in reset",
        f"VPCH pclk 0 PULSE(0 {{vdd}} {CAL_START + 1.3e-9:.6g} 100p 100p 2.5n {PERIOD:.6g} {fires})",
        f"VPDM dclk 0 PULSE(0 {{vdd}} {CAL_START + 4.3e-9:.6g} 100p 100p 3.3n {PERIOD:.6g} {fires})",
        f"VCLR cclk 0 PULSE(0 {{vdd}} {FIRST_EDGE + 4.2e-9:.6g} 100p 100p 3.3n {PERIOD:.6g})",
        "* integrator reset over two warm-up fires, released before the first dump",
        "VRST rstp 0 " + pwl([(0, "{vdd}"), (fire_time(0) + 2e-9, "{vdd}"), (fire_time(0) + 2.1e-9, 0)]),
        "* the cal latch is cleared at the operating point; packets flow until the",
        "* last decision is dumped, then stay blocked",
        "VSCA selcal 0 " + pwl([(0, 0), (FIRST_EDGE - 3e-9, 0), (FIRST_EDGE - 2.9e-9, "{vdd}"),
                                (freeze, "{vdd}"), (freeze + 0.1e-9, 0)]),
    ]
    if ramp:
        first = fires + 1
        start = fire_time(first)
        end = fire_time(first + RAMP_FIRES - 1)
        half = 0.5 / COUPLING
        low, high = -RAMP_SPAN / 2, RAMP_SPAN / 2
        lines += [
            "* trip ramp into latch A with the top plates open",
            "VSLA sela 0 " + pwl([(0, 0), (start - 3e-9, 0), (start - 2.9e-9, "{vdd}")]),
            "VSMP samp 0 " + pwl([(0, "{vdd}"), (start - 2.5e-9, "{vdd}"), (start - 2.4e-9, 0)]),
            "VBPP bpp 0 " + pwl([(0, "{vcm}"), (start - 1.6e-9, "{vcm}"),
                                 (start - 1.5e-9, f"{{vcm+{half * low:.6g}}}"),
                                 (end, f"{{vcm+{half * high:.6g}}}")]),
            "VBPN bpn 0 " + pwl([(0, "{vcm}"), (start - 1.6e-9, "{vcm}"),
                                 (start - 1.5e-9, f"{{vcm-{half * low:.6g}}}"),
                                 (end, f"{{vcm-{half * high:.6g}}}")]),
        ]
    else:
        lines += [
            "VSLA sela 0 0",
            "VSMP samp 0 {vdd}",
            "VBPP bpp 0 {vcm}",
            "VBPN bpn 0 {vcm}",
        ]
    lines += [
        "",
        "* shared control gates and the slices",
        "XC clk selcal sela pclk dclk cclk rstp samp latch armcal arma pchg pdmp clrc clr"
        " rsti sampt samptb vddd 0 slice_controls",
    ]
    for name, offset in slices:
        lines += [
            f"X{name} latch armcal arma pchg pdmp clrc clr rsti sampt samptb bpp bpn vbn"
            f" vrefp vrefn vcm q1{name} q0{name} vdda vddd 0 slice_fixture_cal vos={offset:.6g}",
        ]
    lines += [
        "",
        "* Gear integration: with trapezoidal steps of a nanosecond the comparator",
        "* resolves sub-millivolt inputs wrongly at ss.",
        ".option method=gear",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(save),
        f"tran 1n {stop:.6g}",
        f"wrdata {data_file} " + " ".join(save),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def simulate(workdir, name, text):
    deck_path = Path(workdir) / f"{name}.sp"
    log_path = Path(workdir) / f"{name}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT
        )
    log_text = log_path.read_text(errors="replace")
    failed = [
        line for line in log_text.splitlines()
        if re.search(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix", line, re.I)
        and "warning" not in line.lower()
    ]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"ngspice exit status {result.returncode}"
        raise BenchError(f"{name}: simulation failed ({detail}), see {log_path}")


def columns(rows, count):
    """Split wrdata rows (time, value pairs) into a time list and value lists."""
    times = [row[0] for row in rows]
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def stream(times, high, low, fires, first, threshold):
    levels_high = [sample_at(times, high, fire_time(first + k) + STROBE) for k in range(fires)]
    levels_low = [sample_at(times, low, fire_time(first + k) + STROBE) for k in range(fires)]
    return decisions_from_levels(levels_high, levels_low, threshold)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set")
    root = str(Path.cwd())
    threshold = vdd / 2
    kit = str(Path(workdir) / "kit_cells.spice")
    kit_cells(pdk_root, KIT_CELLS, kit)
    include_lines = includes(root, header, netlist, kit)

    # three slices, natural offsets
    names = ["s1", "s2", "s3"]
    save = []
    for name in names:
        save += [f"v(q1{name})", f"v(q0{name})", f"v(x{name}.inps)", f"v(x{name}.xn)"]
    stop = fire_time(CAL_FIRES + 1 + RAMP_FIRES) + 2e-9
    simulate(workdir, "calibration", deck(
        "* CICAR offset calibration, three slices", include_lines,
        [(name, 0.0) for name in names], CAL_FIRES, True, save, "calibration.dat", stop))
    rows = read_table(Path(workdir) / "calibration.dat", 2 * len(save))
    times, values = columns(rows, len(save))
    first = CAL_FIRES + 1
    offsets = []
    for index, name in enumerate(names):
        high, low, inp, inn = values[4 * index:4 * index + 4]
        decisions = stream(times, high, low, RAMP_FIRES, first, threshold)
        inputs = [
            sample_at(times, inp, fire_time(first + k) - INPUT_LEAD)
            - sample_at(times, inn, fire_time(first + k) - INPUT_LEAD)
            for k in range(RAMP_FIRES)
        ]
        try:
            trip = trip_point(inputs, decisions)
        except TripError as error:
            edge = max(abs(inputs[0]), abs(inputs[-1]))
            print(f"note: slice {name}: {error}; its offset is printed as the "
                  f"window edge {edge * 1e3:.2f} mV, a lower bound")
            trip = edge
        print(f"offset_{name}_mv = {trip * 1e3:.4f}")
        offsets.append(trip)
    print(f"offset_mv = {worst_magnitude(offsets) * 1e3:.4f}")

    # one slice with 20 mV forced in its input path
    save = ["v(xf.xs.cd1)", "v(xf.xs.cd0)"]
    stop = fire_time(FORCED_FIRES) + 2e-9
    simulate(workdir, "calibration_forced", deck(
        "* CICAR offset calibration, 20 mV forced", include_lines,
        [("f", FORCED_OFFSET)], FORCED_FIRES, False, save, "calibration_forced.dat", stop))
    rows = read_table(Path(workdir) / "calibration_forced.dat", 2 * len(save))
    times, (high, low) = columns(rows, 2)
    decisions = stream(times, high, low, FORCED_FIRES, 0, threshold)
    try:
        print(f"decisions_20mv = {first_alternation(decisions)}")
    except TripError as error:
        print(f"note: 20 mV not reached: {error}")


def main():
    try:
        run()
    except (BenchError, TripError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
