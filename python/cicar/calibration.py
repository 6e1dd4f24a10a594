# ----------------------------------------------------------------------
# calibration.py          offset calibration testbench of one slice
# ----------------------------------------------------------------------
"""Offset calibration testbench: run as ``python3 -m cicar.calibration``.

Each mismatch sample runs the block runs of cicar.blockruns (the extracted
slice, the schematic preamp and the comparator, all with the sample's
draw), and the model calibrates that slice for 128 decisions from a
mid-rail integrator reset, the first 32 of them coarse as in the converter.
The loop nulls the trip at the calibration fire, where the top plates are
shorted. A conversion decision follows the opening of the top plates at F1
and their step-a swing, and a block run measures by how much its trip
differs (the shift). The figure is the offset at the conversion decisions
after the last calibration decision, which is the fire residual plus the
shift.

With ``--closed-loop`` the transistor slice runs the same 128 decisions
itself instead. A coarse decision takes two periods here, because its
packet is charged and dumped twice while the cal latch holds the decision
from its fire to its clear. Calibration is then frozen and the trip point
is searched in the same deck, first over +-10 mV in 1 mV steps and then
over +-2.5 mV in 0.25 mV steps, each time rising and falling. A trip
beyond the fine window keeps its coarse value. The figure is the worse of
the two directions.
"""

import os
import sys
from pathlib import Path

from cicar.deckrun import BenchError, defined_subckts, kit_cells, simulate
from cicar.trip import (
    TripError,
    decisions_from_edges,
    decisions_from_levels,
    read_table,
    refine,
    sample_at,
    trip_point,
    undecided_count,
    worst_magnitude,
)

# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

PERIOD = 16e-9            # one fire per period, CLK high 3.9 ns
FIRST_EDGE = 40e-9        # first LATCH edge, two fires before calibration
CAL_START = FIRST_EDGE + 2 * PERIOD
CHARGE_START = 4.3e-9     # packet charge after its fire, once LATCH has fallen
CHARGE_WIDTH = 3.5e-9
CLEAR_START = 8.2e-9      # cal and step latch clear after the fire
DUMP_START = 12.2e-9      # packet dump after the fire, 4 ns after the charge
CAL_FIRES = 128
COARSE_DECISIONS = 32     # two packets a decision after an integrator reset
READY_DECISIONS = 40      # READY after the coarse ones and 8 fine
COARSE_FIRES = 21         # fires of one coarse ramp, 1 mV apart
COARSE_SPAN = 10e-3       # coarse window, each side of zero
FINE_FIRES = 21           # fires of one fine ramp, 0.25 mV apart
FINE_SPAN = 2.5e-3        # fine window, each side of zero
COUPLING = 0.85           # top-plate share of a bottom-plate step: 0.85, 0.87, 0.83 at tt, ss, ff
STROBE = CHARGE_START     # cal decision read as the packet charge starts
INPUT_LEAD = 0.2e-9       # input read this long before its fire

SLICE_LEAVES = ["cicar_preamp", "cicar_comp", "cicar_latch", "cicar_calint"]
FIXTURE_LEAVES = ["cicar_topsw", "cicar_topdrv", "cicar_inv", "cicar_buf"]
KIT_CELLS = ["clkbuf_4", "and2_1", "and2b_1", "or2b_1", "buf_1", "buf_8"]


def check_coarse(coarse, decisions=None):
    if coarse < 0 or decisions is not None and coarse > decisions:
        raise ValueError(f"{coarse} coarse decisions out of range"
                         + ("" if decisions is None else f" for {decisions} decisions"))


def fire_time(index, coarse=0):
    """LATCH edge of calibration decision index (0 is the first).

    Each of the first coarse decisions takes two periods. Negative indices
    are the warm-up fires, one period apart.
    """
    check_coarse(coarse)
    return CAL_START + (index + min(max(index, 0), coarse)) * PERIOD


def clear_time(index, coarse=0):
    """Start of the cal latch clear that ends decision index."""
    return fire_time(index + 1, coarse) - PERIOD + CLEAR_START


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def includes(root, header, netlist, kit):
    """Include lines: signoff's header and cells, then whatever they lack."""
    have = defined_subckts(netlist)
    lines = [f".include {header}", f".include {netlist}", f".include {kit}"]
    needed = ["cicar_bias", "cicar_slice"] + FIXTURE_LEAVES
    if "cicar_slice" not in have:
        needed += SLICE_LEAVES
    for name in needed:
        if name not in have:
            lines.append(f".include {root}/cells/{name}.spice")
    lines.append(f".include {root}/benches/blocks/slice_fixture.sp")
    return lines


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def ramp_schedule(first, ramps):
    """Fire indices and input ends of consecutive ramps starting at fire first.

    ramps: (fires, start value, end value) for each ramp.
    """
    schedule = []
    for fires, low, high in ramps:
        schedule.append((first, first + fires - 1, low, high))
        first += fires
    return schedule


def pulse_train(starts, width):
    """PWL points of pulses with 100 ps edges, one from each start."""
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + 0.1e-9, "{vdd}"), (start + 0.1e-9 + width, "{vdd}"),
                   (start + 0.2e-9 + width, 0)]
    return points


def clock_sources(coarse, stop):
    """CLK and the clear, free-running at one period except over the coarse decisions."""
    if not coarse:
        return [
            f"VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6g} 100p 100p 3.9n {PERIOD:.6g})",
            f"VCLR cclk 0 PULSE(0 {{vdd}} {FIRST_EDGE + CLEAR_START:.6g} 100p 100p 3.3n {PERIOD:.6g})",
        ]
    fires, clears = [], []
    index = round((FIRST_EDGE - CAL_START) / PERIOD)
    while fire_time(index, coarse) < stop:
        fires.append(fire_time(index, coarse))
        clears.append(clear_time(index, coarse))
        index += 1
    return [
        f"* the first {coarse} decisions are coarse: CLK and the clear run at twice the",
        "* period while the packet phases keep theirs, so each packet moves twice",
        "VCLK clk 0 " + pwl(pulse_train(fires, 3.9e-9)),
        "VCLR cclk 0 " + pwl(pulse_train(clears, 3.3e-9)),
    ]


def bottom_plates(name, schedule, coarse=0):
    """Differential bottom-plate sources of one slice for its ramps."""
    half = 0.5 / COUPLING
    if not schedule:
        return [f"VBP{name} bpp{name} 0 {{vcm}}", f"VBN{name} bpn{name} 0 {{vcm}}"]
    points = [(0, 0.0), (fire_time(schedule[0][0], coarse) - 1.6e-9, 0.0)]
    for start, end, low, high in schedule:
        points += [(fire_time(start, coarse) - 1.5e-9, low), (fire_time(end, coarse), high)]
    positive = [(time, f"{{vcm+{half * value:.6g}}}") for time, value in points]
    negative = [(time, f"{{vcm-{half * value:.6g}}}") for time, value in points]
    return [f"VBP{name} bpp{name} 0 " + pwl(positive), f"VBN{name} bpn{name} 0 " + pwl(negative)]


def deck(title, include_lines, slices, fires, ramps, save, data_file, stop, coarse=0):
    """One calibration deck.

    slices: (name, series offset) pairs; fires: calibration decisions from
    reset, the first coarse of them coarse; ramps: per slice, the schedule
    of its trip ramps (empty keeps the top plates shorted).
    """
    check_coarse(coarse, fires)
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
    ] + clock_sources(coarse, stop)
    freeze = fire_time(fires, coarse) - 0.1e-9
    packets = fires + coarse
    lines += [
        "* packet phases start with the first decision, so nothing is dumped in reset.",
        "* As in the converter, the packet charges after the decision and is dumped",
        "* 4 ns after its charge ends, once the slow packet switch gates have opened.",
        f"VPCH pclk 0 PULSE(0 {{vdd}} {CAL_START + CHARGE_START:.6g} 100p 100p"
        f" {CHARGE_WIDTH:.6g} {PERIOD:.6g} {packets})",
        f"VPDM dclk 0 PULSE(0 {{vdd}} {CAL_START + DUMP_START:.6g} 100p 100p 3.3n"
        f" {PERIOD:.6g} {packets})",
        "* integrator reset over two warm-up fires, released before the first dump",
        "VRST rstp 0 " + pwl([(0, "{vdd}"), (fire_time(0) + 2e-9, "{vdd}"),
                              (fire_time(0) + 2.1e-9, 0)]),
        "* the cal latch is cleared at the operating point; packets flow until the",
        "* last decision is dumped, then stay blocked",
        "VSCA selcal 0 " + pwl([(0, 0), (FIRST_EDGE - 3e-9, 0), (FIRST_EDGE - 2.9e-9, "{vdd}"),
                                (freeze, "{vdd}"), (freeze + 0.1e-9, 0)]),
    ]
    starts = [schedule[0][0] for schedule in ramps.values() if schedule]
    if starts:
        start = fire_time(min(starts), coarse)
        lines += [
            "* latch A listens and the top plates stay open from the first ramp on",
            "VSLA sela 0 " + pwl([(0, 0), (start - 3e-9, 0), (start - 2.9e-9, "{vdd}")]),
            "VSMP samp 0 " + pwl([(0, "{vdd}"), (start - 2.5e-9, "{vdd}"), (start - 2.4e-9, 0)]),
        ]
    else:
        lines += ["VSLA sela 0 0", "VSMP samp 0 {vdd}"]
    lines += ["", "* bottom plates, differential around VCM"]
    for name, _ in slices:
        lines += bottom_plates(name, ramps.get(name, []), coarse)
    lines += [
        "",
        "* shared control gates and the slices",
        "XC clk selcal sela pclk dclk cclk rstp samp latch armcal arma pchg pdmp clrc clr"
        " rsti sampt vddd 0 slice_controls",
    ]
    for name, offset in slices:
        lines += [
            f"X{name} latch armcal arma pchg pdmp clrc clr rsti sampt bpp{name} bpn{name} vbn"
            f" vrefp vrefn vcm q1{name} q0{name} vdda vddd 0 slice_fixture vos={offset:.6g}",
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
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def waveforms(path, names):
    """Time and one value list per saved vector from a wrdata table."""
    rows = read_table(path, 2 * len(names))
    times = [row[0] for row in rows]
    return times, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


def stream(times, high, low, first, count, threshold, coarse=0):
    """Cal latch decisions at the strobe; 0 where the fire set neither output."""
    strobes = [fire_time(first + k, coarse) + STROBE for k in range(count)]
    levels_high = [sample_at(times, high, when) for when in strobes]
    levels_low = [sample_at(times, low, when) for when in strobes]
    return decisions_from_levels(levels_high, levels_low, threshold, undecided=True)


def ramp_stream(times, values, name, segment, threshold, coarse=0):
    """Inputs and decisions of one slice over one ramp of its schedule.

    Latch A is read over the whole period of each fire, not at a strobe,
    because near the trip the comparator can resolve after CLK falls and the
    latch holds that decision until its clear. Only the sign matters here.
    A fire so near the trip that latch A is still clear at the end of its
    period is kept as 0 (see trip_point).
    """
    start, end, _, _ = segment
    count = end - start + 1
    windows = [(fire_time(start + k, coarse), fire_time(start + k + 1, coarse) - 0.1e-9)
               for k in range(count)]
    decisions = decisions_from_edges(times, values[f"v(q1{name})"], values[f"v(q0{name})"],
                                     windows, threshold, undecided=True)
    inputs = [
        sample_at(times, values[f"v(x{name}.xp)"], fire_time(start + k, coarse) - INPUT_LEAD)
        - sample_at(times, values[f"v(x{name}.xn)"], fire_time(start + k, coarse) - INPUT_LEAD)
        for k in range(count)
    ]
    return inputs, decisions


def ramp_trip(times, values, name, segment, threshold, coarse=0):
    """Trip point of one slice over one ramp of its schedule."""
    inputs, decisions = ramp_stream(times, values, name, segment, threshold, coarse)
    try:
        return trip_point(inputs, decisions), inputs
    except TripError as error:
        raise TripError(f"slice {name}, fires {segment[0]} to {segment[1]}: {error}") from error


def trip_saves(name):
    return [f"v(q1{name})", f"v(q0{name})", f"v(x{name}.xp)", f"v(x{name}.xn)"]


def setup():
    """Signoff environment, kit cells and include lines of every deck."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set")
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD is not a number: {error}")
    kit = str(Path(workdir) / "kit_cells.spice")
    kit_cells(pdk_root, KIT_CELLS, kit)
    return workdir, vdd, includes(str(Path.cwd()), header, netlist, kit)


def calibrate_and_search(workdir, vdd, include_lines, slices, tag, fires, coarse, extra_save=()):
    """Calibrate from reset, then coarse and fine trip searches both ways.

    fires: decisions from reset, the first coarse of them coarse. Returns
    the waveforms of the deck and, per slice, the worse of its rising and
    falling trips.
    """
    check_coarse(coarse, fires)
    threshold = vdd / 2
    names = [name for name, _ in slices]
    schedule = ramp_schedule(fires + 1, [
        (COARSE_FIRES, -COARSE_SPAN, COARSE_SPAN), (COARSE_FIRES, COARSE_SPAN, -COARSE_SPAN),
        (FINE_FIRES, -FINE_SPAN, FINE_SPAN), (FINE_FIRES, FINE_SPAN, -FINE_SPAN)])
    save = list(extra_save)
    for name in names:
        save += trip_saves(name)
    stop = fire_time(schedule[-1][1], coarse) + PERIOD
    simulate(workdir, tag, deck(
        f"* CICAR offset calibration, {tag}", include_lines, slices, fires,
        {name: schedule for name in names}, save, f"{tag}.dat", stop, coarse))
    times, values = waveforms(Path(workdir) / f"{tag}.dat", save)

    offsets = {}
    for name in names:
        trips = []
        undecided = 0
        for coarse_segment, fine_segment in zip(schedule[:2], schedule[2:]):
            wide, wide_inputs = ramp_trip(times, values, name, coarse_segment, threshold, coarse)
            fine_inputs, fine_decisions = ramp_stream(times, values, name, fine_segment, threshold,
                                                      coarse)
            undecided += undecided_count(fine_decisions)
            try:
                trips.append(refine(wide, wide_inputs, fine_inputs, fine_decisions))
            except TripError as error:
                raise TripError(f"slice {name}: {error}") from error
        print(f"note: slice {name}: trips {trips[0] * 1e3:.4f} mV rising, "
              f"{trips[1] * 1e3:.4f} mV falling, {undecided} fine-ramp fires undecided")
        offsets[name] = max(trips, key=abs)
    return times, values, offsets


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run():
    workdir, vdd, include_lines = setup()
    # One slice a sample: three drawn slices with the 16 ns phases cost about
    # 20 CPU-minutes a sample, which the ten samples at three corners cannot
    # afford within the time CI has.
    slices = [("s1", 0.0)]
    _, _, offsets = calibrate_and_search(workdir, vdd, include_lines, slices, "calibration",
                                         CAL_FIRES, COARSE_DECISIONS)
    for name, _ in slices:
        print(f"offset_{name}_mv = {offsets[name] * 1e3:.4f}")
    print(f"offset_mv = {worst_magnitude(offsets.values()) * 1e3:.4f}")


def run_model():
    from cicar.blockruns import first_step, model_parameters, model_seed
    from cicar.model import calibrate

    workdir, vdd, include_lines = setup()
    parameters = model_parameters(workdir, vdd, include_lines)
    result = calibrate(parameters, decisions=CAL_FIRES, forced_v=0.0, seed=model_seed(),
                       coarse=COARSE_DECISIONS)
    step = first_step(parameters.integrator_v, parameters.aux_curve)
    print(f"note: model loop of {CAL_FIRES} decisions, {COARSE_DECISIONS} coarse, "
          f"first change at decision {result.first_alternation}")
    print(f"raw_offset_mv = {parameters.offset_v * 1e3:.4f}")
    print(f"hysteresis_mv = {parameters.hysteresis_v * 1e3:.4f}")
    print(f"step_uv = {step * 1e6:.2f}")
    print(f"noise_uv = {parameters.noise_v * 1e6:.1f}")
    print(f"offset_fire_mv = {abs(result.offset_v) * 1e3:.4f}")
    print(f"shift_mv = {parameters.shift_v * 1e3:.4f}")
    print(f"offset_mv = {abs(result.conversion_offset_v) * 1e3:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--closed-loop"]):
        print(f"error: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        if argv:
            run()
        else:
            run_model()
    except (BenchError, TripError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
