# ----------------------------------------------------------------------
# blockruns.py            short slice, preamp and comparator runs
# ----------------------------------------------------------------------
"""Block runs that give the calibration model its parameters at one corner.

Each function writes one deck in the bench's working folder, runs it through
cicar.deckrun.simulate and returns its figures. Every figure the deck prints
is required: a missing, garbled or non-finite one raises BenchError.
"""

import math
import os
import re
from pathlib import Path

from cicar.calibration import (
    CHARGE_START,
    CHARGE_WIDTH,
    CLEAR_START,
    COUPLING,
    DUMP_START,
    FIRST_EDGE,
    INPUT_LEAD,
    PERIOD,
    bottom_plates,
    fire_time,
    pwl,
    ramp_schedule,
    ramp_trip,
    setup as slice_setup,
    stream,
    trip_saves,
    waveforms,
)
from cicar.deckrun import BenchError, defined_subckts, simulate
from cicar.trip import TripError, decisions_from_levels, sample_at, trip_point

# ----------------------------------------------------------------------
# Slice run
# ----------------------------------------------------------------------

RAMP_SPAN = 12e-3         # trip ramps, each side of zero
WIDE_SPAN = 36e-3         # second try for a trip outside RAMP_SPAN
RAMP_FIRES = 11           # 2.4 mV apart, 7.2 mV on the wide ramps
FIRST_FIRE = -2           # the first CLK edge, see slice_schedule
PACKETS = 6               # decisions from reset, all D1
FORCED_INPUT = 30e-3      # well above any trip the ramps can find
WIDE_FORCED_INPUT = 60e-3
READ_BEFORE = 0.5e-9      # integrator read this long before each dump
SLICE = "s"

# ----------------------------------------------------------------------
# Conversion shift run
# ----------------------------------------------------------------------

OPEN_DELAY = 4e-9         # F1 after the fire R1
DECISION_DELAY = 4e-9     # R2 after F1
OPEN_WIDTH = 8e-9         # top plates open from F1 to F2
SHIFT_SPAN = 5e-3         # series ramp, each side of the raw offset
SHIFT_STEP = 0.2e-3       # series ramp per period
SHIFT_WARMUP = 2          # periods on the ramp's low end, not read
STROBE_DELAY = 3.5e-9     # CP and CN read after each LATCH edge
SHIFT_MAX_STEP = 50e-12

# swing bounds the step-a swing of the whole core at ss
SWING_DIFFERENTIAL = 125e-3   # top plates, P minus N
SWING_COMMON = -11e-3         # top plates, against VCM
SWING_START = 1.0e-9          # after F1
SWING_END = 2.3e-9            # after F1, back at VCM
SWING_EDGE = 0.3e-9

# ----------------------------------------------------------------------
# Preamplifier and comparator runs
# ----------------------------------------------------------------------

AUX_POINTS = 17           # aux curve points over the integrator's range
NULL_SPAN = 0.1           # input sweep of each null, each side of zero
NULL_STEP = 5e-3          # interpolated null within 10 uV of a 0.5 mV sweep's
NOISE_BAND = (1e6, 20e9)  # Hz
COMPARATOR_WINDOW = 0.1e-9
COMPARATOR_BAND = (99e6, 101e6)
COMPARATOR_NULL = 0.1     # input sweep that balances DP and DN, each side
EVALUATING = {
    "xi1": "nfet_01v8", "xi2": "nfet_01v8", "xmt": "nfet_01v8",
    "xn1": "nfet_01v8", "xn2": "nfet_01v8", "xp1": "pfet_01v8", "xp2": "pfet_01v8",
}
LOADS = ("xrp", "xrn")
RESISTOR_PARTS = ("rbody", "rhead")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source="log"):
    """Values of the 'name = number' lines a deck printed, one per name.

    A name that is missing, printed twice, not a number or not finite
    raises BenchError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise BenchError(f"{source}: {name} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {name} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise BenchError(f"{source}: {name} is not finite: {match.group(2)!r}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def hysteresis(rising, falling, grid):
    """Half the rising trip minus the falling trip.

    Positive when the comparator favours repeating its last decision: on a
    rising ramp it last decided D0, so it trips late. Both ramps run on the
    same grid, so a hysteresis well under one grid step either reads zero or,
    when a grid point falls inside it, a whole step. A difference of one
    step or less is therefore below the ramps' resolution and is taken as
    zero.
    """
    if abs(rising - falling) <= 1.5 * grid:
        return 0.0
    return 0.5 * (rising - falling)


def first_step(integrator_v, aux_curve):
    """Input-referred trip shift of the first packet, from the aux curve."""
    if not integrator_v:
        raise BenchError("no integrator voltage to take a step from")
    return interpolate(aux_curve, integrator_v[0]) - interpolate(aux_curve, 0.0)


def interpolate(curve, where):
    """Linear interpolation in a (v_int, shift) table sorted by v_int."""
    points = sorted(curve)
    if len(points) < 2:
        raise BenchError("the aux curve needs two or more points")
    if not points[0][0] <= where <= points[-1][0]:
        raise BenchError(f"{where:.4g} V lies outside the aux curve")
    for (low, low_shift), (high, high_shift) in zip(points, points[1:]):
        if low <= where <= high:
            if high == low:
                raise BenchError(f"the aux curve repeats {low:.4g} V")
            return low_shift + (where - low) / (high - low) * (high_shift - low_shift)
    raise BenchError(f"{where:.4g} V lies outside the aux curve")


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# ----------------------------------------------------------------------
# Slice: trip, hysteresis and integrator
# ----------------------------------------------------------------------

def ramp_grid(span):
    return 2 * span / (RAMP_FIRES - 1)


def slice_schedule(span=RAMP_SPAN):
    """Rising and falling trip ramps from the first CLK edge, then the forced input.

    The calibration bench's two warm-up fires are not needed here: latch A
    is held clear until the ramps start, and the cal latch until the packets.
    """
    ramps = ramp_schedule(FIRST_FIRE, [(RAMP_FIRES, -span, span), (RAMP_FIRES, span, -span)])
    first_packet = ramps[-1][1] + 1
    forced_input = FORCED_INPUT if span <= RAMP_SPAN else WIDE_FORCED_INPUT
    forced = (first_packet, first_packet + PACKETS - 1, forced_input, forced_input)
    return ramps, forced


SUPPLIES = [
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
]


def slice_deck(title, include_lines, data_file, save, span=RAMP_SPAN):
    ramps, forced = slice_schedule(span)
    first_packet = forced[0]
    stop = fire_time(first_packet + PACKETS) + DUMP_START
    release = fire_time(first_packet) + 2e-9
    select = fire_time(first_packet) - 3e-9
    start = fire_time(FIRST_FIRE)
    lines = [title] + include_lines + SUPPLIES + [
        "",
        "* clock and phases",
        f"VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6g} 100p 100p 3.9n {PERIOD:.6g})",
        f"VCLR cclk 0 PULSE(0 {{vdd}} {FIRST_EDGE + CLEAR_START:.6g} 100p 100p 3.3n {PERIOD:.6g})",
        "* Packets run only after the ramps, in the converter's order. One more",
        "* packet is charged than dumped, so that the last integrator read follows",
        "* the same coupling from a packet charge as every other read.",
        f"VPCH pclk 0 PULSE(0 {{vdd}} {fire_time(first_packet) + CHARGE_START:.6g} 100p 100p"
        f" {CHARGE_WIDTH:.6g} {PERIOD:.6g} {PACKETS + 1})",
        f"VPDM dclk 0 PULSE(0 {{vdd}} {fire_time(first_packet) + DUMP_START:.6g} 100p 100p 3.3n"
        f" {PERIOD:.6g} {PACKETS})",
        "* integrator held in reset over both ramps",
        "VRST rstp 0 " + pwl([(0, "{vdd}"), (release, "{vdd}"), (release + 0.1e-9, 0)]),
        "VSCA selcal 0 " + pwl([(0, 0), (select, 0), (select + 0.1e-9, "{vdd}")]),
        "* latch A listens and the top plates stay open from the first ramp on",
        "VSLA sela 0 " + pwl([(0, 0), (start - 3e-9, 0), (start - 2.9e-9, "{vdd}")]),
        "VSMP samp 0 " + pwl([(0, "{vdd}"), (start - 2.5e-9, "{vdd}"), (start - 2.4e-9, 0)]),
        "",
        "* bottom plates, differential around VCM",
    ]
    lines += bottom_plates(SLICE, ramps + [forced])
    lines += [
        "",
        "* control gates and the slice",
        "XC clk selcal sela pclk dclk cclk rstp samp latch armcal arma pchg pdmp clrc clr"
        " rsti sampt vddd 0 slice_controls",
        f"X{SLICE} latch armcal arma pchg pdmp clrc clr rsti sampt bpp{SLICE} bpn{SLICE}"
        f" vbn vrefp vrefn vcm q1{SLICE} q0{SLICE} vdda vddd 0 slice_fixture vos=0",
        "",
        "* Gear integration: with trapezoidal steps of a nanosecond the comparator",
        "* resolves sub-millivolt inputs wrongly at ss. At reltol=1e-3 the packet",
        "* increments scatter by 0.3 percent at ss, near the 0.4 percent by which",
        "* each packet shrinks, so this deck runs at 3e-4.",
        ".option method=gear reltol=3e-4",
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


def slice_parameters(workdir, vdd, include_lines, tag="slice_parameters"):
    """Raw trip, hysteresis and integrator voltages of one slice.

    include_lines: as cicar.calibration.setup gives them.
    """
    try:
        simulate(workdir, tag, slice_deck(f"* CICAR slice parameters, {tag}", include_lines,
                                          f"{tag}.dat", slice_saves()))
        times, values = waveforms(Path(workdir) / f"{tag}.dat", slice_saves())
        return slice_figures(times, values, vdd / 2)
    except TripError as error:
        # A raw offset beyond the ramps is rare but legal: run wider, coarser ramps.
        print(f"note: {error}; the slice runs again on +-{WIDE_SPAN * 1e3:.0f} mV ramps")
    wide = f"{tag}_wide"
    simulate(workdir, wide, slice_deck(f"* CICAR slice parameters, {wide}", include_lines,
                                       f"{wide}.dat", slice_saves(), WIDE_SPAN))
    times, values = waveforms(Path(workdir) / f"{wide}.dat", slice_saves())
    return slice_figures(times, values, vdd / 2, WIDE_SPAN)


def slice_saves():
    return trip_saves(SLICE) + [f"v(x{SLICE}.xs.{net})" for net in ("cd1", "cd0", "intp", "intn")]


def slice_figures(times, values, threshold, span=RAMP_SPAN):
    """Figures of one slice run from its saved waveforms.

    The integrator voltages are v(intp) - v(intn) after each packet, less
    their value between the reset's release and the first dump. Every fire
    and packet charge couples about 0.1 mV into the integrator for a few
    nanoseconds, so each voltage is read at the same phase of its period,
    just before the next dump.
    """
    missing = [name for name in slice_saves() if name not in values]
    if missing:
        raise TripError(f"no waveform of {', '.join(missing)}")
    high, low, intp, intn = slice_saves()[-4:]
    ramps, forced = slice_schedule(span)
    rising, falling = [ramp_trip(times, values, SLICE, segment, threshold)[0] for segment in ramps]

    first_packet = forced[0]
    decisions = stream(times, values[high], values[low], first_packet, PACKETS, threshold)
    if any(decision != 1 for decision in decisions):
        raise TripError(f"packet decisions {decisions} with {forced[2] * 1e3:.0f} mV forced,"
                        " expected all D1")

    def integrator(when):
        return sample_at(times, values[intp], when) - sample_at(times, values[intn], when)

    reads = [integrator(fire_time(first_packet + k) + DUMP_START - READ_BEFORE)
             for k in range(PACKETS + 1)]
    return {
        "offset_v": 0.5 * (rising + falling),
        "hysteresis_v": hysteresis(rising, falling, ramp_grid(span)),
        "rising_v": rising,
        "falling_v": falling,
        "integrator_v": [value - reads[0] for value in reads[1:]],
        "integrator_reset_v": reads[0],
    }


# ----------------------------------------------------------------------
# Slice: threshold shift from the fire to a conversion decision
# ----------------------------------------------------------------------

def shift_fires():
    """LATCH edges R1 of the periods read, one per ramp point."""
    count = round(2 * SHIFT_SPAN / SHIFT_STEP) + 1
    return [FIRST_EDGE + (SHIFT_WARMUP + k) * PERIOD for k in range(count)]


def decision_edges(fires):
    """LATCH edges R2, one conversion decision after each fire."""
    return [fire + OPEN_DELAY + DECISION_DELAY for fire in fires]


def shift_saves():
    return [f"v(x{SLICE}.xs.cp)", f"v(x{SLICE}.xs.cn)", f"v(x{SLICE}.inps)", f"v(x{SLICE}.xn)"]


def shift_deck(title, include_lines, data_file, centre):
    fires = shift_fires()
    low, high = centre - SHIFT_SPAN, centre + SHIFT_SPAN
    opening = FIRST_EDGE + OPEN_DELAY
    flat = SWING_END - SWING_START - 2 * SWING_EDGE
    lines = [title] + include_lines + SUPPLIES + [
        "",
        "* LATCH fires at R1 and R2 of every period; the top plates open from F1 to F2",
        f"VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6g} 1e-10 1e-10 3.9e-09 {PERIOD / 2:.6g})",
        f"VSMP samp 0 PULSE({{vdd}} 0 {opening:.6g} 1e-10 1e-10 {OPEN_WIDTH - 0.1e-9:.6g}"
        f" {PERIOD:.6g})",
        "",
        "* swing on the bottom plates after each F1",
    ]
    for source, node, sign in (("VBP", "bpp", 1), ("VBN", "bpn", -1)):
        step = (sign * SWING_DIFFERENTIAL / 2 + SWING_COMMON) / COUPLING
        lines.append(
            f"{source}{SLICE} {node}{SLICE} 0 PULSE({{vcm}} {{vcm{step:+.6g}}}"
            f" {opening + SWING_START:.6g} {SWING_EDGE:.6g} {SWING_EDGE:.6g} {flat:.6g}"
            f" {PERIOD:.6g})")
    lines += [
        "",
        "* series ramp, held at its ends",
        "VRMP ramp 0 " + pwl([(0, f"{low:.6g}"), (fires[0], f"{low:.6g}"),
                              (fires[-1], f"{high:.6g}")]),
        "",
        "* The cal latch and latch A stay clear and the integrator in reset, and",
        "* the comparator outputs are read directly.",
        "XC clk 0 0 0 0 0 vddd samp latch armcal arma pchg pdmp clrc clr rsti sampt vddd 0"
        " slice_controls",
        f"X{SLICE} latch armcal arma pchg pdmp clrc clr rsti sampt bpp{SLICE} bpn{SLICE}"
        f" vbn vrefp vrefn vcm q1{SLICE} q0{SLICE} vdda vddd 0 ramp slice_fixture_ramp",
        "",
        "* Gear integration with steps of at most 50 ps. With 1 ns steps the R2 trip",
        "* moves by up to 1 mV at ss, several times the shift, while 50 ps and",
        "* tighter settings agree to within the ramp's step.",
        ".option method=gear reltol=3e-4",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(shift_saves()),
        f"tran {SHIFT_MAX_STEP:.6g} {fires[-1] + PERIOD:.6g}",
        f"wrdata {data_file} " + " ".join(shift_saves()),
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decision_trip(times, values, edges, threshold, name):
    """Input at which the comparator's decisions at the given LATCH edges change sign."""
    high, low, positive, negative = (values[save] for save in shift_saves())
    strobes = [edge + STROBE_DELAY for edge in edges]
    reads = [edge - INPUT_LEAD for edge in edges]
    try:
        decisions = decisions_from_levels([sample_at(times, high, when) for when in strobes],
                                          [sample_at(times, low, when) for when in strobes],
                                          threshold, undecided=True)
        inputs = [sample_at(times, positive, when) - sample_at(times, negative, when)
                  for when in reads]
        return trip_point(inputs, decisions)
    except TripError as error:
        raise TripError(f"{name} decisions: {error}") from error


def shift_figures(times, values, threshold):
    """Fire and conversion trips of one shift run from its saved waveforms.

    The fire trip is the input at which the decisions at R1 change sign, the
    top plates shorted. The conversion trip is the same at R2, after the top
    plates have opened at F1 and carried the swing. Both are read as
    v(inps) - v(xn) just before their edge, so the charge the switches inject
    at F1 is part of the input, not of the shift.
    """
    missing = [name for name in shift_saves() if name not in values]
    if missing:
        raise TripError(f"no waveform of {', '.join(missing)}")
    fires = shift_fires()
    fire = decision_trip(times, values, fires, threshold, "R1")
    conversion = decision_trip(times, values, decision_edges(fires), threshold, "R2")
    return {"fire_v": fire, "conversion_v": conversion, "shift_v": conversion - fire}


def conversion_shift(workdir, vdd, include_lines, centre, tag="conversion_shift"):
    """Trip at the fire, at a conversion decision and their difference, in V.

    centre: the slice's raw offset, from slice_parameters. A trip outside
    SHIFT_SPAN of it raises TripError.
    """
    simulate(workdir, tag, shift_deck(f"* CICAR conversion shift, {tag}", include_lines,
                                      f"{tag}.dat", centre))
    return read_shift(Path(workdir) / f"{tag}.dat", vdd / 2)


def read_shift(path, threshold):
    """Figures of a shift run from its wrdata table; see shift_figures."""
    times, values = waveforms(path, shift_saves())
    return shift_figures(times, values, threshold)


# ----------------------------------------------------------------------
# Preamplifier: gain, tau, aux curve and noise
# ----------------------------------------------------------------------

def block_includes(root, header, netlist, kit, cells):
    """Header, then each cell from the signoff netlist or else the schematic."""
    have = defined_subckts(netlist)
    lines = [f".include {header}", f".include {kit}"]
    if any(cell in have for cell in cells):
        lines.append(f".include {netlist}")
    lines += [f".include {root}/cells/{cell}.spice" for cell in cells if cell not in have]
    return lines


def aux_levels(span):
    """Integrator differential voltages of the aux curve, -span to +span."""
    return [span * (2 * k / (AUX_POINTS - 1) - 1) for k in range(AUX_POINTS)]


def preamp_deck(title, include_lines, span):
    low, high = NOISE_BAND
    lines = [title] + include_lines + [
        "",
        "* supplies and bias",
        "VDDA vdda 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        "VEN  enraw 0 {vdd}",
        "XBEN enraw 0 0 vddd vddd biasen sky130_fd_sc_hd__buf_1",
        "XBIA biasen vbn vddb 0 cicar_bias",
        "",
        "* input from 50 ohm, VIP alone carries the differential input",
        "VCMS vcms 0 {vcm}",
        "VIP  vip vcms DC 0 AC 1",
        "VIN  vin vcms DC 0",
        "RIP  vip inp 50",
        "RIN  vin inn 50",
        "VAP  auxp vcms DC 0",
        "VAN  auxn vcms DC 0",
        "",
        "* preamplifier with the comparator in precharge as load",
        "XPRE inp inn outp outn auxp auxn vbn vdda 0 cicar_preamp",
        "* wire estimates, preamplifier to comparator",
        "CWP outp 0 2f",
        "CWN outn 0 2f",
        "VCKL ckl 0 0",
        "XCMP outp outn ckl cp cn vdda 0 cicar_comp",
        "",
        ".control",
        "set num_threads=1",
        "* The kit's noise models do not run under KLU, and this small deck",
        "* needs no KLU, so every analysis here uses Sparse.",
        "option sparse",
        "op",
        "let ocm = (v(outp)+v(outn))/2",
        'echo "output_cm_v = $&ocm"',
        "",
        "* gain and tau",
        "ac dec 40 1meg 100g",
        "let vo = v(outp)-v(outn)",
        "let mag = abs(vo)",
        "let g0 = mag[0]",
        "let g3 = g0/sqrt(2)",
        "meas ac f3db when mag=$&g3 fall=1",
        "let tau = 1/(2*3.14159265*f3db)",
        'echo "gain = $&g0"',
        'echo "tau_s = $&tau"',
        "",
        "* aux curve: input that nulls the output at each integrator voltage",
    ]
    for index, level in enumerate(aux_levels(span)):
        lines += [
            f"alter VAP dc={level / 2:.6g}",
            f"alter VAN dc={-level / 2:.6g}",
            f"dc VIP {-NULL_SPAN:.6g} {NULL_SPAN:.6g} {NULL_STEP:.6g}",
            "let vd = v(outp)-v(outn)",
            "let vi = v(inp)-v(inn)",
            f"meas dc found{index} find vi when vd=0",
            f'echo "null{index} = $&found{index}"',
        ]
    lines += [
        "alter VAP dc=0",
        "alter VAN dc=0",
        "",
        "* output noise over the band, loads' share",
        f"noise v(outp,outn) VIP dec 20 {low:.6g} {high:.6g} 1",
        'echo "onoise_v = $&onoise_total"',
    ]
    parts = [f"onoise_total_r.xpre.{load}.{part}" for load in LOADS for part in RESISTOR_PARTS]
    lines += [
        "let loads = sqrt(" + " + ".join(f"{part}^2" for part in parts) + ")",
        'echo "load_noise_v = $&loads"',
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def preamp_parameters(workdir, include_lines, span, tag="preamp_parameters"):
    """Gain, tau, aux curve and input-referred noise of the schematic preamp.

    span: largest integrator differential voltage, VREFP - VREFN. The
    noise is the output noise over NOISE_BAND divided by the gain at the
    band's low end, an estimate.
    """
    log = simulate(workdir, tag, preamp_deck(f"* CICAR preamp parameters, {tag}",
                                             include_lines, span))
    return preamp_figures(log, span, f"{tag}.log")


def preamp_figures(log, span, source):
    """Preamp figures from its deck's log; see preamp_parameters."""
    levels = aux_levels(span)
    names = ["output_cm_v", "gain", "tau_s", "onoise_v", "load_noise_v"]
    names += [f"null{index}" for index in range(len(levels))]
    figures = read_figures(log, names, source)
    if figures["gain"] <= 0 or figures["tau_s"] <= 0:
        raise BenchError(f"{source}: gain {figures['gain']:.4g} and tau {figures['tau_s']:.4g} s")
    if figures["onoise_v"] <= 0:
        raise BenchError(f"{source}: output noise {figures['onoise_v']:.4g} V")
    share = (figures["load_noise_v"] / figures["onoise_v"]) ** 2
    if not share > 0:
        raise BenchError(f"{source}: the res_high_po loads add no noise")
    centre = figures[f"null{len(levels) // 2}"]
    curve = [(level, figures[f"null{index}"] - centre) for index, level in enumerate(levels)]
    return {
        "gain": figures["gain"],
        "tau_s": figures["tau_s"],
        "output_cm_v": figures["output_cm_v"],
        "aux_curve": curve,
        "noise_v": figures["onoise_v"] / figures["gain"],
        "load_noise_share": share,
    }


# ----------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------

def comparator_deck(title, include_lines, vdd, input_cm):
    low, high = COMPARATOR_BAND
    lines = [title] + include_lines + [
        "",
        "VDDA vdda 0 {vdd}",
        "VDDL vdd 0 {vdd}",
        f"VCMI cmi 0 {input_cm:.6g}",
        "VIP  inp cmi DC 0 AC 1",
        "VIN  inn cmi DC 0",
        "VCK  ck 0 DC 0",
        "XCMP inp inn ck cp cn vdda 0 cicar_comp",
        "* the slice's five latches as load",
        "XLA cp cn 0 vdd la1 la0 vdda 0 cicar_latch",
        "XLB cp cn 0 vdd lb1 lb0 vdda 0 cicar_latch",
        "XLC cp cn 0 vdd lc1 lc0 vdda 0 cicar_latch",
        "XLD cp cn 0 vdd ld1 ld0 vdda 0 cicar_latch",
        "XLE cp cn 0 vdd le1 le0 vdda 0 cicar_latch",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "* A clocked comparator has no noise analysis in ngspice. Its noise is",
        "* estimated at the DC level of CLK that leaves DP and DN at VDDA/2 on",
        "* average, with the input that balances them, where the input pair",
        "* conducts in saturation as early in evaluation: the input-referred",
        "* density of the devices that conduct in evaluation (precharge devices",
        "* left out) is taken over the noise bandwidth 1/(2 t) of a 0.1 ns",
        "* integration window. The pair runs lighter here than in evaluation.",
        f"dc VCK 0 {vdd:.6g} 0.01",
        "let middle = (v(xcmp.dp)+v(xcmp.dn))/2",
        f"meas dc clk_level when middle={vdd / 2:.6g} fall=1",
        'echo "clk_level_v = $&clk_level"',
        "alter VCK dc=$&clk_level",
        f"dc VIP {-COMPARATOR_NULL:.6g} {COMPARATOR_NULL:.6g} {COMPARATOR_NULL / 50:.6g}",
        "let difference = v(xcmp.dp)-v(xcmp.dn)",
        "meas dc input_null when difference=0",
        'echo "input_null_v = $&input_null"',
        "alter VIP dc=$&input_null",
        "op",
        "let balance = v(xcmp.dp)-v(xcmp.dn)",
        'echo "balance_v = $&balance"',
        f"noise v(xcmp.dp,xcmp.dn) VIP lin 3 {low:.6g} {high:.6g} 1",
        "setplot previous",
        "let gain = onoise_spectrum[1]/inoise_spectrum[1]",
        'echo "gain = $&gain"',
        "setplot next",
    ]
    parts = [f"onoise_total.m.xcmp.{device}.msky130_fd_pr__{model}"
             for device, model in EVALUATING.items()]
    lines += [
        "let evaluating = sqrt(" + " + ".join(f"{part}^2" for part in parts) + ")",
        'echo "evaluating_v = $&evaluating"',
        'echo "total_v = $&onoise_total"',
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def comparator_noise(workdir, vdd, include_lines, input_cm, preamp_gain,
                     tag="comparator_noise"):
    """StrongARM input-referred rms noise, at its input and at the slice input."""
    log = simulate(workdir, tag, comparator_deck(f"* CICAR comparator noise, {tag}",
                                                 include_lines, vdd, input_cm))
    return comparator_figures(log, vdd, preamp_gain, f"{tag}.log")


def comparator_figures(log, vdd, preamp_gain, source):
    """Comparator noise figures from its deck's log; see comparator_noise."""
    names = ["clk_level_v", "input_null_v", "balance_v", "gain", "evaluating_v", "total_v"]
    figures = read_figures(log, names, source)
    if abs(figures["balance_v"]) > 0.05 * vdd:
        raise BenchError(f"{source}: DP and DN differ by {figures['balance_v']:.4g} V, not balanced")
    if figures["gain"] <= 0 or figures["evaluating_v"] <= 0:
        raise BenchError(f"{source}: gain {figures['gain']:.4g}, noise {figures['evaluating_v']:.4g} V")
    if preamp_gain <= 0:
        raise BenchError(f"preamp gain {preamp_gain:.4g} cannot refer the comparator noise")
    low, high = COMPARATOR_BAND
    density = figures["evaluating_v"] / math.sqrt(high - low) / figures["gain"]
    at_comparator = density * math.sqrt(1 / (2 * COMPARATOR_WINDOW))
    return {
        "density_v": density,
        "comparator_v": at_comparator,
        "noise_v": at_comparator / preamp_gain,
        "clk_level_v": figures["clk_level_v"],
        "input_null_v": figures["input_null_v"],
    }


# ----------------------------------------------------------------------
# Model parameters of one slice
# ----------------------------------------------------------------------

PREAMP_CELLS = ["cicar_bias", "cicar_preamp", "cicar_comp", "cicar_latch"]


def environment(name, convert=str):
    try:
        return convert(os.environ[name])
    except KeyError:
        raise BenchError(f"environment variable {name} is not set")
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {error}")


def model_seed():
    """The sample's seed, so every sample draws its own model noise; 1 without samples."""
    if not os.environ.get("SIGNOFF_SEED", ""):
        return 1
    return environment("SIGNOFF_SEED", int)


def setup():
    """Working folder, VDD and the slice deck's include lines, from signoff."""
    return slice_setup()


def model_parameters(workdir, vdd, include_lines, tag="blocks"):
    """Slice, shift, preamp and comparator runs at the corner, as SliceParameters.

    include_lines: the slice deck's, from setup.
    tag: first part of the deck names, so that runs in one folder differ.
    """
    from cicar.model import SliceParameters

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    span = environment("SIGNOFF_VREFP", float) - environment("SIGNOFF_VREFN", float)
    if span <= 0:
        raise BenchError(f"VREFP - VREFN is {span:.4g} V")
    kit = str(Path(workdir) / "kit_cells.spice")

    trips = slice_parameters(workdir, vdd, include_lines, f"{tag}_slice")
    shift = conversion_shift(workdir, vdd, include_lines, trips["offset_v"], f"{tag}_shift")
    # The aux curve, gain and noise come from the schematic preamp with this
    # sample's draw: the extracted slice runs its loads 5.5 percent high.
    block_lines = block_includes(str(Path.cwd()), header, netlist, kit, PREAMP_CELLS)
    preamp = preamp_parameters(workdir, block_lines, span, f"{tag}_preamp")
    comparator = comparator_noise(workdir, vdd, block_lines, preamp["output_cm_v"], preamp["gain"],
                                  f"{tag}_comparator")
    noise = root_sum_square([preamp["noise_v"], comparator["noise_v"]])

    print(f"note: slice trips {trips['rising_v'] * 1e3:.3f} mV rising, "
          f"{trips['falling_v'] * 1e3:.3f} mV falling (extracted slice, integrator in reset)")
    print(f"note: comparator trips {shift['fire_v'] * 1e3:.3f} mV at the fire R1, "
          f"{shift['conversion_v'] * 1e3:.3f} mV at R2 after the swing (extracted slice)")
    print("note: integrator after packets 1 to {}: {} mV, {:.3f} mV at release".format(
        PACKETS, " ".join(f"{value * 1e3:.3f}" for value in trips["integrator_v"]),
        trips["integrator_reset_v"] * 1e3))
    print(f"note: schematic preamp gain {preamp['gain']:.3f}, tau {preamp['tau_s'] * 1e9:.3f} ns, "
          f"aux shift {preamp['aux_curve'][0][1] * 1e3:.2f} and {preamp['aux_curve'][-1][1] * 1e3:.2f} mV"
          f" at {-span:.2f} and {span:.2f} V")
    print(f"note: .noise estimate at the slice input: preamp {preamp['noise_v'] * 1e6:.1f} uV "
          f"({NOISE_BAND[0]:.0e} to {NOISE_BAND[1]:.0e} Hz, loads {preamp['load_noise_share'] * 100:.1f}"
          f" percent of its output noise), comparator {comparator['noise_v'] * 1e6:.1f} uV")

    return SliceParameters(
        offset_v=trips["offset_v"],
        hysteresis_v=trips["hysteresis_v"],
        integrator_v=trips["integrator_v"],
        aux_curve=preamp["aux_curve"],
        noise_v=noise,
        shift_v=shift["shift_v"],
    )
