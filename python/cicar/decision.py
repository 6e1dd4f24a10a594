# ----------------------------------------------------------------------
# decision.py             comparator offset at the step-a decision, whole core
# ----------------------------------------------------------------------
"""Decision offset testbench: run as ``python3 -m cicar.decision``.

The whole core (three C-nets with their drivers and done gates, three
slices, bias) runs in slots of 16 ns: the calibration fire at R1 with the
top plates shorted, the sampling edge F1 four nanoseconds later, and the
step-a decision at R2 four nanoseconds after that. The integrators start
from reset and the loop takes 128 decisions of one packet each while every
slot converts its step a. The converter's first 32 decisions after a reset
move two packets each, which only shortens the reach, so the bench leaves
them out to save a fifth of its run. Calibration is then frozen and each
comparator in turn gets the input on its own step-a threshold, while a slow
ramp in series with its slice input finds the input at which the fire and
the step-a decision change sign.

Both trips are referred to the C-net, so fire_<k>_mv is what the loop has
left at the fire and stepa_<k>_mv is the offset that a conversion sees.
offset_mv is the worst step-a offset of the three comparators. Comparator
2 carries FORCED_OFFSET in series with its input throughout, so that one
comparator holds a large correction. The series ramps are inserted into a
copy of the core netlist in the run folder.
"""

import os
import re
import sys
from pathlib import Path

from cicar.calibration import (
    CAL_FIRES,
    CHARGE_START,
    CHARGE_WIDTH,
    DUMP_START,
    pwl,
    waveforms,
)
from cicar.deckrun import BenchError, defined_subckts, kit_cells, simulate
from cicar.trip import TripError, decisions_from_edges, sample_at, trip_point, worst_magnitude

# ----------------------------------------------------------------------
# Timing and levels
# ----------------------------------------------------------------------

SLOT = 16e-9              # R1 fire, F1 at +4 ns, R2 step a at +8 ns
FIRST_SLOT = 120e-9       # after the bias start-up at ss
WARM_SLOTS = 4            # slots before the first decision, integrators in reset
HIGH = 3.8e-9             # LATCH and ARM pulse width
CLEAR_LEAD = 7.8e-9       # cal latch clear this long before the next fire
CLEAR_WIDTH = 3.3e-9
RELEASE = 2e-9            # integrator reset released after the first fire
INPUT_LEAD = 0.1e-9       # slice input read this long before a LATCH edge
LEVEL_STEP = 3.5e-9       # input moves this long before a block's first fire
RAMP_SLOTS = 24           # slots of one comparator's ramp
RAMP_SPAN = 5e-3          # ramp, each side of the comparator's own zero
FORCED_OFFSET = {1: 0.0, 2: 15e-3, 3: 0.0}
LSB = 1.6 / 256
THRESHOLDS = {k: (64 * k - 128) * LSB for k in (1, 2, 3)}   # step-a threshold of comparator k

KIT_CELLS = ["nor2_4", "nand2_1", "clkbuf_4", "buf_1", "buf_2", "buf_8", "inv_1"]
CORE_CELLS = ["cicar_bias", "cicar_slice", "cicar_cnet", "cicar_capsw", "cicar_capdrv",
              "cicar_capdrv_direct", "cicar_capdrv_dummy", "cicar_topsw", "cicar_topdrv",
              "cicar_buf", "cicar_inv", "cicar_done"]


def slot_time(slot):
    return FIRST_SLOT + slot * SLOT


def fire_slots(decisions=CAL_FIRES, coarse=0):
    """Slots of the calibration fires; a coarse decision takes two slots."""
    if not 0 <= coarse <= decisions:
        raise ValueError(f"{coarse} coarse decisions out of range for {decisions} decisions")
    slots, slot = [], 0
    for index in range(decisions):
        slots.append(slot)
        slot += 2 if index < coarse else 1
    return slots, slot


def ramp_blocks(first):
    """First slot of each comparator's ramp block, comparators 1 to 3 in turn."""
    return {k: first + (k - 1) * RAMP_SLOTS for k in (1, 2, 3)}


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def series_core(text, ramps):
    """The core netlist with a series source at each slice's INP.

    ramps: comparator to PWL text. Slice k takes XN_k at INP, so the source
    sits between XN_k and the slice and adds to the slice's input.
    """
    for k, source in ramps.items():
        pattern = rf"^(XSLICE{k}\s+)XN{k}(\s)"
        if not re.search(pattern, text, re.M | re.I):
            raise BenchError(f"the core netlist has no slice {k} taking XN{k} at its input")
        text = re.sub(pattern, rf"VSERIES{k} XN{k}S XN{k} {source}\n\g<1>XN{k}S\2", text,
                      count=1, flags=re.M | re.I)
    return text


def pulses(starts, width, level="{vdd}"):
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + 0.1e-9, level), (start + 0.1e-9 + width, level),
                   (start + 0.2e-9 + width, 0)]
    return points


def schedule():
    """Slot numbers of the run: fires, calibration slots, ramp blocks, end."""
    fires, calibration = fire_slots()
    blocks = ramp_blocks(calibration)
    last = calibration + 3 * RAMP_SLOTS
    return fires, calibration, blocks, last


def series_ramps(blocks):
    """PWL text of each comparator's series source: forced offset plus its ramp."""
    sources = {}
    for k, start in blocks.items():
        forced = FORCED_OFFSET[k]
        # the ramp runs on through the block's last step-a decision
        begin = slot_time(start) - 2e-9
        end = slot_time(start + RAMP_SLOTS - 1) + 10e-9
        rate = 2 * RAMP_SPAN / (slot_time(start + RAMP_SLOTS - 1) - slot_time(start))
        low = -RAMP_SPAN - rate * 2e-9
        high = RAMP_SPAN + rate * 10e-9
        points = [(0, forced), (begin - 1e-9, forced), (begin, forced + low), (end, forced + high),
                  (end + 1e-9, forced)]
        sources[k] = pwl(points)
    return sources


def deck(title, include_lines, core_file, save, data_file):
    fires, calibration, blocks, last = schedule()
    stop = slot_time(last) + 1e-9
    slots = range(-WARM_SLOTS, last)
    fire_times = [slot_time(n) for n in fires] + [slot_time(n) for n in range(calibration, last)]
    clears = [(later - CLEAR_LEAD, later - CLEAR_LEAD + CLEAR_WIDTH)
              for later in fire_times[1:] + [stop + CLEAR_LEAD]]

    sample = [(0, "{vdd}")]
    clear = [(0, "{vdd}")]
    current = [(0, 0)]
    for n in slots:
        start = slot_time(n)
        sample += [(start + 4e-9, "{vdd}"), (start + 4.1e-9, 0), (start + 12e-9, 0),
                   (start + 12.1e-9, "{vdd}")]
        clear += [(start + 4e-9, "{vdd}"), (start + 4.1e-9, 0), (start + 16e-9, 0),
                  (start + 16.1e-9, "{vdd}")]
        current += [(start, 0), (start + 0.1e-9, "{vdd}"), (start + 12e-9, "{vdd}"),
                    (start + 12.1e-9, 0)]
    cal_clear = [(0, "{vdd}"), (fire_times[0] - 3e-9, "{vdd}"), (fire_times[0] - 2.9e-9, 0)]
    for start, end in clears:
        cal_clear += [(start, 0), (start + 0.1e-9, "{vdd}"), (end, "{vdd}"), (end + 0.1e-9, 0)]

    levels = [(0, THRESHOLDS[1])]
    for k in (2, 3):
        move = slot_time(blocks[k]) - LEVEL_STEP
        levels += [(move, THRESHOLDS[k - 1]), (move + 1e-9, THRESHOLDS[k])]
    positive = [(time, f"{{vcm+{level / 2:.6g}}}") for time, level in levels]
    negative = [(time, f"{{vcm-{level / 2:.6g}}}") for time, level in levels]

    lines = [title] + include_lines + [
        f".include {core_file}",
        "",
        "* supplies, references and input",
        "VDDA   vdda   0 {vdd}",
        "VDDD   vddd   0 {vdd}",
        "VREFP  refp_s 0 {vrefp}",
        "VREFN  refn_s 0 {vrefn}",
        "VVCM   vcm_s  0 {vcm}",
        "RREFP  refp_s vrefp 10",
        "RREFN  refn_s vrefn 10",
        "RVCM   vcm_s  vcm   10",
        "VINP   vinp_s 0 " + pwl(positive),
        "VINN   vinn_s 0 " + pwl(negative),
        "RINP   vinp_s vinp 50",
        "RINN   vinn_s vinn 50",
        "",
        "* clock-gate outputs",
        "VLAT   s_lat  0 " + pwl(pulses([slot_time(n) + edge for n in slots for edge in (0, 8e-9)], HIGH)),
        "VARMA  s_arma 0 " + pwl(pulses([slot_time(n) + 8e-9 for n in slots], HIGH)),
        "VARMK  s_armk 0 " + pwl(pulses(fire_times, HIGH)),
        "VSMP   s_smp  0 " + pwl(sample),
        "",
        "* control outputs; packets follow the decisions up to the freeze",
        "VCLR   s_clr  0 " + pwl(clear),
        "VCLRC  s_clrc 0 " + pwl(cal_clear),
        "VPCHG  s_pchg 0 " + pwl(pulses([slot_time(n) + CHARGE_START for n in range(calibration)],
                                         CHARGE_WIDTH - 0.2e-9)),
        "VPDMP  s_pdmp 0 " + pwl(pulses([slot_time(n) + DUMP_START for n in range(calibration)],
                                         3.1e-9)),
        "VRSTI  s_rsti 0 " + pwl([(0, "{vdd}"), (fire_times[0] + RELEASE, "{vdd}"),
                                  (fire_times[0] + RELEASE + 0.1e-9, 0)]),
        "VCURA  s_cura 0 " + pwl(current),
        "VHIGH  s_high 0 {vdd}",
        "VLOW   s_low  0 0",
        "XBLAT  s_lat  0 0 vddd vddd latch_i  sky130_fd_sc_hd__clkbuf_4",
        "XBARMA s_arma 0 0 vddd vddd arma_i   sky130_fd_sc_hd__clkbuf_4",
        "XBARMK s_armk 0 0 vddd vddd armk_i   sky130_fd_sc_hd__clkbuf_4",
        "XBSMP  s_smp  0 0 vddd vddd sample_i sky130_fd_sc_hd__clkbuf_4",
        "* clears and packet phases through the top cell's buffers",
        "XBCLR  s_clr  0 0 vddd vddd clr      sky130_fd_sc_hd__buf_8",
        "XBCLRC s_clrc 0 0 vddd vddd clrc     sky130_fd_sc_hd__buf_8",
        "XBPCHG s_pchg 0 0 vddd vddd pchg     sky130_fd_sc_hd__buf_2",
        "XBPDMP s_pdmp 0 0 vddd vddd pdmp     sky130_fd_sc_hd__buf_8",
        "XBRSTI s_rsti 0 0 vddd vddd rsti     sky130_fd_sc_hd__buf_2",
        "XBCURA s_cura 0 0 vddd vddd cur_a    sky130_fd_sc_hd__buf_1",
        "XBCURB s_low  0 0 vddd vddd cur_b    sky130_fd_sc_hd__buf_1",
        "XBCURC s_low  0 0 vddd vddd cur_c    sky130_fd_sc_hd__buf_1",
        "XBCURD s_low  0 0 vddd vddd cur_d    sky130_fd_sc_hd__buf_1",
        "XBPSTA s_low  0 0 vddd vddd past_a   sky130_fd_sc_hd__buf_1",
        "XBPSTB s_low  0 0 vddd vddd past_b   sky130_fd_sc_hd__buf_1",
        "XBPSTC s_low  0 0 vddd vddd past_c   sky130_fd_sc_hd__buf_1",
        "XBPSTD s_low  0 0 vddd vddd past_d   sky130_fd_sc_hd__buf_1",
        "XBBIAS s_high 0 0 vddd vddd bias_en  sky130_fd_sc_hd__buf_1",
        "XBPD   s_high 0 0 vddd vddd pd       sky130_fd_sc_hd__inv_1",
        "",
        "* wire estimates, as in the top cell",
        "CWCLR  clr      0 40f",
        "CWCLRC clrc     0 40f",
        "CWPCHG pchg     0 40f",
        "CWPDMP pdmp     0 40f",
        "CWRSTI rsti     0 40f",
        "CWLAT  latch_i  0 15f",
        "CWARMA arma_i   0 15f",
        "CWARMK armk_i   0 15f",
        "CWSMP  sample_i 0 15f",
        "",
        "XCORE vinp vinn vrefp vrefn vcm latch_i arma_i s_low s_low s_low armk_i sample_i",
        "+ pd clr clrc pchg pdmp rsti cur_a cur_b cur_c cur_d past_a past_b past_c past_d",
        "+ bias_en q_a1 q_a2 q_a3 q_b1 q_b2 q_b3 q_c1 q_c2 q_c3 q_d1 q_d2 q_d3 vdda 0 cicar_core",
        "",
        "* Gear integration: trapezoidal steps misjudge sub-millivolt comparator inputs at ss.",
        ".option method=gear",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(save),
        f"tran 0.1n {stop:.6g} 0 0.2n",
        f"wrdata {data_file} " + " ".join(save),
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def saves():
    names = []
    for k in (1, 2, 3):
        names += [f"v(xcore.xn{k}s)", f"v(xcore.xp{k})", f"v(xcore.xslice{k}.cd1)",
                  f"v(xcore.xslice{k}.cd0)", f"v(q_a{k})", f"v(xcore.d0_a{k})"]
    return names


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def trips(times, values, threshold):
    """Fire and step-a trips of each comparator, referred to its C-net.

    Each slot of a comparator's block gives one fire, read from its cal latch
    until that latch is cleared, and one step-a decision, read from its
    group-a latch until CLR at the next fire. The input of each is the
    slice's own input difference just before its LATCH edge, less the forced
    offset.
    """
    _, _, blocks, _ = schedule()
    found = {}
    for k, start in blocks.items():
        slots = [slot_time(n) for n in range(start, start + RAMP_SLOTS)]
        positive, negative = values[f"v(xcore.xn{k}s)"], values[f"v(xcore.xp{k})"]

        def inputs(edge):
            return [sample_at(times, positive, t + edge - INPUT_LEAD)
                    - sample_at(times, negative, t + edge - INPUT_LEAD) - FORCED_OFFSET[k]
                    for t in slots]

        fires = decisions_from_edges(times, values[f"v(xcore.xslice{k}.cd1)"],
                                     values[f"v(xcore.xslice{k}.cd0)"],
                                     [(t, t + SLOT - CLEAR_LEAD) for t in slots], threshold,
                                     undecided=True)
        steps = decisions_from_edges(times, values[f"v(q_a{k})"], values[f"v(xcore.d0_a{k})"],
                                     [(t + 8e-9, t + SLOT - 0.1e-9) for t in slots], threshold,
                                     undecided=True)
        try:
            found[k] = (trip_point(inputs(0.0), fires), trip_point(inputs(8e-9), steps))
        except TripError as error:
            raise TripError(f"comparator {k}: {error}") from error
    return found


def report(found):
    """Printed figures from trips(): per comparator, then the worst."""
    lines = []
    for k in sorted(found):
        fire, step = found[k]
        lines += [f"fire_{k}_mv = {fire * 1e3:.4f}", f"stepa_{k}_mv = {step * 1e3:.4f}"]
    lines.append(f"fire_mv = {worst_magnitude(fire for fire, _ in found.values()) * 1e3:.4f}")
    lines.append(f"shift_mv = {worst_magnitude(step - fire for fire, step in found.values()) * 1e3:.4f}")
    lines.append(f"offset_mv = {worst_magnitude(step for _, step in found.values()) * 1e3:.4f}")
    return lines


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def setup():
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
    have = defined_subckts(netlist)
    missing = [cell for cell in CORE_CELLS if cell not in have]
    if missing:
        raise BenchError(f"the signoff netlist lacks {', '.join(missing)}")
    kit = Path(workdir) / "kit_cells.spice"
    kit_cells(pdk_root, [name for name in KIT_CELLS if f"sky130_fd_sc_hd__{name}" not in have], kit)
    return workdir, vdd, [f".include {header}", f".include {netlist}", f".include {kit}"]


def run():
    workdir, vdd, include_lines = setup()
    _, _, blocks, _ = schedule()
    core = Path(workdir) / "decision_core.spice"
    core.write_text("* cicar_core with series ramps at the slice inputs, written by cicar.decision\n"
                    + series_core(Path("cells/cicar_core.spice").read_text(), series_ramps(blocks)))
    names = saves()
    simulate(workdir, "decision", deck("* CICAR decision offset at step a", include_lines, core.name,
                                       names, "decision.dat"))
    times, values = waveforms(Path(workdir) / "decision.dat", names)
    for line in report(trips(times, values, vdd / 2)):
        print(line)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"error: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        run()
    except (BenchError, TripError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
