# ----------------------------------------------------------------------
# leak.py                 power-down current of the core by block
# ----------------------------------------------------------------------
"""Power-down current testbench: run as ``python3 -m cicar.leak``.

The core netlist is copied with the VDDA pin of each instance moved to a
supply of its own block, so every block's current is read from its own
source while the circuit stays exactly the core.
"""

import os
import re
import sys
from pathlib import Path

from cicar.deckrun import BenchError, defined_subckts, kit_cells, simulate

# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

# Instance name prefixes of each block in cicar_core, longest match wins
BLOCKS = {
    "drivers": ("XDRV_",),
    "sampling": ("XDT", "XDS"),
    "done": ("XDONE_",),
    "slices": ("XSLICE",),
    "clock": ("XDLATCH", "XDARM"),
    "bias": ("XBIAS",),
    "cnets": ("XCNET",),
    "decoupling": ("XCREF", "XCVCM"),
}

LEAVES = [
    "cicar_bias", "cicar_preamp", "cicar_comp", "cicar_latch", "cicar_calint",
    "cicar_capsw", "cicar_capdrv", "cicar_capdrv_direct", "cicar_capdrv_dummy", "cicar_topsw", "cicar_topdrv",
    "cicar_buf", "cicar_inv", "cicar_done",
]
PARENTS = ["cicar_slice", "cicar_cnet", "cicar_core"]
KIT_CELLS = ["nor2_4", "nand2_1", "buf_1", "buf_2", "inv_1"]

SETTLE = 20e-9            # the average starts here
STOP = 40e-9


def block_of(instance):
    """Block of an instance name, by the longest matching prefix.

    A resistor of the core's own supply branches is named R<block>.
    """
    if instance.upper().startswith("R"):
        name = instance[1:].lower()
        return name if name in BLOCKS else None
    best = None
    for block, prefixes in BLOCKS.items():
        for prefix in prefixes:
            if instance.upper().startswith(prefix) and (best is None or len(prefix) > best[1]):
                best = (block, len(prefix))
    return best[0] if best else None


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("continuation line before any element")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def probe_core(text, name="cicar_core", probe="cicar_core_probe"):
    """Copy of subckt name with each instance's VDDA moved to its block's supply.

    Returns the new subckt text and the block names in port order.
    """
    lines = logical_lines(text)
    try:
        start = next(i for i, line in enumerate(lines)
                     if re.match(rf"\.subckt\s+{name}\s", line, re.I))
    except StopIteration:
        raise BenchError(f"subckt {name} not found") from None
    try:
        end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    except StopIteration:
        raise BenchError(f"subckt {name} has no .ends") from None

    header = lines[start].split()
    if "VDDA" not in [token.upper() for token in header]:
        raise BenchError(f"subckt {name} has no VDDA pin")
    body = []
    used = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens[0][0].upper() not in "XR" or "VDDA" not in [t.upper() for t in tokens]:
            body.append(" ".join(tokens))
            continue
        block = block_of(tokens[0])
        if block is None:
            raise BenchError(f"element {tokens[0]} is on VDDA but in no block")
        if block not in used:
            used.append(block)
        supply = f"VDDA_{block.upper()}"
        body.append(" ".join(supply if t.upper() == "VDDA" else t for t in tokens))

    blocks = [block for block in BLOCKS if block in used]
    ports = header[2:] + [f"VDDA_{block.upper()}" for block in blocks]
    out = [f".subckt {probe} " + " ".join(ports)] + body + [f".ends {probe}"]
    return "\n".join(out) + "\n", blocks


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(include_lines, probe_text, blocks):
    """Core held powered down: bias off, latches clear, capacitors parked low,
    top plates on VCM, integrator switches open and LATCH, ARM and SAMPLE low."""
    blocks = blocks + ["other"]
    supplies = [f"VS_{block} vdda_{block} 0 {{vdd}}" for block in blocks]
    rails = " ".join(f"vdda_{block}" for block in blocks if block != "other")
    lines = ["* CICAR power-down current by block"] + include_lines + [
        probe_text,
        "* supplies and references",
        "VDDD vddd 0 {vdd}",
        *supplies,
        "VRP vrp 0 {vrefp}",
        "VRN vrn 0 {vrefn}",
        "VCMS vcms 0 {vcm}",
        "RRP vrp vrefp 10",
        "RRN vrn vrefn 10",
        "RCM vcms vcm 10",
        "VIP vip 0 {vcm+0.1}",
        "VIN vin 0 {vcm-0.1}",
        "RIP vip vinp 50",
        "RIN vin vinn 50",
        "",
        "* power-down levels through kit buffers",
        "VHI hi 0 {vdd}",
        "VLO lo 0 0",
        "XBH hi 0 0 vddd vddd high sky130_fd_sc_hd__buf_2",
        "XBL lo 0 0 vddd vddd low sky130_fd_sc_hd__buf_2",
        "",
        "* clocks and SAMPLE low; PD, CLR and CLRC high; packets, RSTI, CUR, PAST",
        "* and BIAS_EN low. VDDA itself now reaches only elements outside BLOCKS.",
        "XCORE vinp vinn vrefp vrefn vcm low low low low low low low",
        "+ high high high low low low low low low low low low low low low",
        "+ q_a1 q_a2 q_a3 q_b1 q_b2 q_b3 q_c1 q_c2 q_c3 q_d1 q_d2 q_d3 vdda_other 0",
        f"+ {rails} cicar_core_probe",
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {STOP:.6g} 0 1n",
    ]
    for block in blocks:
        lines.append(f"meas tran i_{block} avg i(vs_{block}) from={SETTLE:.6g} to={STOP:.6g}")
        lines.append(f"let {block}_ua = -i_{block}*1e6")
        lines.append(f'echo "{block}_ua = $&{block}_ua"')
    total = " + ".join(f"{block}_ua" for block in blocks)
    lines += [
        f"let idd_ua = {total}",
        'echo "idd_ua = $&idd_ua"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(log_text, names):
    """name = value lines of the log, each name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise BenchError(f"figure {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {found[0]}") from None
    return values


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set")
    root = Path.cwd()
    try:
        core_text = (root / "cells/cicar_core.spice").read_text()
    except OSError as error:
        raise BenchError(f"cannot read the core netlist: {error.strerror}") from error
    probe_text, blocks = probe_core(core_text)

    kit = str(Path(workdir) / "kit_cells.spice")
    kit_cells(pdk_root, KIT_CELLS, kit)
    have = defined_subckts(netlist)
    include_lines = [f".include {header}", f".include {netlist}", f".include {kit}"]
    for name in LEAVES:
        if name not in have:
            include_lines.append(f".include {root}/cells/{name}.spice")
    for name in PARENTS:
        if name not in have:
            include_lines.append(f".include {root}/cells/{name}.spice")

    log_text = simulate(workdir, "leak", deck(include_lines, probe_text, blocks))
    names = [f"{block}_ua" for block in blocks + ["other"]] + ["idd_ua"]
    values = figures(log_text, names)
    for name in names:
        print(f"{name} = {values[name] + 0.0:.6g}")


def main():
    try:
        run()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
