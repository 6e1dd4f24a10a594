# ----------------------------------------------------------------------
# modelbench.py     Model testbench: block runs, then the model
# ----------------------------------------------------------------------
"""Model testbench: run as ``python3 -m cicar.modelbench``.

The C-net, slice and preamplifier are simulated at the corner through the
signoff header and netlist, and the model built from those runs converts a
coherent sine near fs/10 for 20 fixed-seed mismatch draws. sndr_db is the
worst draw.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from cicar import blockruns
from cicar.blockruns import first_step
from cicar.deckrun import BenchError, simulate
from cicar.model import (
    Comparator,
    Converter,
    ModelError,
    Network,
    SliceParameters,
    input_pair_sigma,
    mim_coefficients,
    read_network,
)
from cicar.sndr import sndr_db

RECORD = 1024
CYCLES = 103              # 2.51 MHz at 25 MS/s, near fs/10, prime
AMPLITUDE_DBFS = -0.5
DRAWS = 20
CAL_DECISIONS = 128


# ----------------------------------------------------------------------
# Node parasitics of one C-net
# ----------------------------------------------------------------------

POSITIONS = [f"{group}{position}" for group in "ABCD" for position in (1, 2, 3)]


def network_deck(include_lines, high_groups):
    """AC deck: groups in high_groups on VREFP, the rest on VREFN, VREFP driven."""
    lines = ["* CICAR C-net node parasitics"] + include_lines + [
        "VDDA vdda 0 {vdd}",
        "VRP vrefp 0 DC {vrefp} AC 1",
        "VRN vrefn 0 {vrefn}",
        "VCMS vcm 0 {vcm}",
        "VIP vinp 0 {vcm}",
        "VIN vinn 0 {vcm}",
        "VLO lo 0 0",
        "* top plates open, input switches off; 1 Tohm gives the floating plates a DC level",
        "RXP xp vcm 1e12",
        "RXN xn vcm 1e12",
    ]
    ports = []
    for position in POSITIONS:
        level = "vdda" if position[0] in high_groups else "lo"
        other = "lo" if level == "vdda" else "vdda"
        ports.append(f"{level} {other} {other} {level}")
    ports.append("lo vdda vdda lo")          # dummy low
    lines += [
        "XNET vinp vinn vrefp vrefn vcm xp xn lo vdda lo",
        "+ " + " ".join(ports),
        "+ vdda 0 cicar_cnet",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let gain = real(v(xp))",
        'echo "xp_gain = $&gain"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node_parasitics(workdir, include_lines, network, coefficients):
    """Parasitic capacitance on Y and on X of one side, from two AC runs.

    With groups a and b driven, X moves by Cab Cyy / det; with c and d
    driven, by Cb Ccd / det. The ratio gives Cyy, and the first gain then
    gives Cxx.
    """
    gains = {}
    for tag, groups in (("xab", "AB"), ("ycd", "CD")):
        log = simulate(workdir, f"network_{tag}", network_deck(include_lines, groups))
        match = re.search(r"^xp_gain\s*=\s*([-\d.eE+]+)", log, re.M)
        if not match:
            raise BenchError(f"network_{tag}: no xp_gain printed")
        gains[tag] = float(match.group(1))
        if not 0 < gains[tag] < 1:
            raise BenchError(f"network_{tag}: gain {gains[tag]} outside 0 to 1")

    capacitors = {(c.group, c.position): c for c in network.geometry.sides["p"]}

    def total(groups):
        return sum(coefficients.capacitance(*unit) for (group, _), c in capacitors.items()
                   if group in groups for unit in c.units)

    bridge = coefficients.capacitance(*network.geometry.bridges["p"])
    cyy = bridge * total("cd") / (gains["ycd"] / gains["xab"] * total("ab"))
    cxx = (total("ab") * cyy / gains["xab"] + bridge ** 2) / cyy
    parasitic_y = cyy - total("cdm") - bridge
    parasitic_x = cxx - total("ab") - bridge
    if parasitic_y < 0 or parasitic_x < 0:
        raise BenchError(f"negative node parasitic (Y {parasitic_y:.3g} F, X {parasitic_x:.3g} F)")
    return parasitic_y, parasitic_x


# ----------------------------------------------------------------------
# Block runs at the corner
# ----------------------------------------------------------------------

class Corner:
    """Every parameter the model takes from the netlist and from block runs."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.workdir = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BenchError(f"environment variable {error.args[0]} is not set")
        except ValueError as error:
            raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}")
        if not Path(self.header).exists():
            self.header = self.header_from_deck()
        self.coefficients = mim_coefficients(self.header)
        self.network_file = self.find_network()
        self.geometry = read_network(self.network_file)
        kit_global = Path(re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)",
                                    Path(self.header).read_text(), re.M).group(1)).parent / "models_global.spice"
        self.offset_sigma = input_pair_sigma(Path.cwd() / "cells/cicar_preamp.spice", kit_global)

    def header_from_deck(self):
        """The model and corner lines of run.sp, for a deck bench's post.

        signoff names SIGNOFF_HEADER in a post's environment but writes the
        header into run.sp only, ahead of its .include of cells.spice. Those
        lines go to a file of their own, and SIGNOFF_HEADER is pointed at it
        so that the block runs include exactly what the deck ran with.
        """
        deck = Path(self.workdir) / "run.sp"
        if not deck.exists():
            raise BenchError(f"neither {self.header} nor {deck} exists")
        lines = deck.read_text().splitlines()
        try:
            end = lines.index(".include cells.spice")
        except ValueError:
            raise BenchError(f"{deck} has no '.include cells.spice' line after its header") from None
        header = Path(self.workdir) / "model_header.spice"
        header.write_text("\n".join(lines[:end]) + "\n")
        os.environ["SIGNOFF_HEADER"] = str(header)
        return str(header)

    def find_network(self):
        """The C-net as simulated: the signoff netlist, else the bench's own deck.

        A whole-converter deck includes the C-net itself, and signoff writes
        it into run.sp, so that copy is the one the transistors ran.
        """
        for path in (Path(self.netlist), Path(self.workdir) / "run.sp"):
            if path.exists() and re.search(r"^\.subckt\s+cicar_cnet\b", path.read_text(), re.M | re.I):
                if path.name == "run.sp":
                    body = re.search(r"^\.subckt\s+cicar_cnet\b.*?^\.ends\b.*?$", path.read_text(),
                                     re.M | re.S | re.I).group(0)
                    copy = Path(self.workdir) / "model_network.spice"
                    copy.write_text(body + "\n")
                    return copy
                return path
        raise BenchError("no .subckt cicar_cnet in the signoff netlist or the bench deck")

    def characterise(self, tag="model"):
        workdir, vdd, include_lines = blockruns.setup()
        network_lines = [f".include {self.header}", f".include {self.netlist}"]
        if Path(self.network_file) != Path(self.netlist):
            network_lines.append(f".include {self.network_file}")
        nominal = Network(self.geometry, self.coefficients, 0.0, 0.0)
        self.parasitic_y, self.parasitic_x = node_parasitics(
            workdir, network_lines, nominal, self.coefficients)
        self.slice = blockruns.model_parameters(workdir, vdd, include_lines, tag)
        print(f"note: C-net parasitics {self.parasitic_y * 1e15:.2f} fF on Y, "
              f"{self.parasitic_x * 1e15:.2f} fF on X (schematic C-net, AC runs)")
        print(f"note: slice offset {self.slice.offset_v * 1e3:.3f} mV, hysteresis "
              f"{self.slice.hysteresis_v * 1e6:.1f} uV, noise {self.slice.noise_v * 1e6:.1f} uV rms "
              f"(.noise estimate), first integrator step {self.slice.integrator_v[0] * 1e3:.3f} mV")
        print(f"note: raw offset sigma {self.offset_sigma * 1e3:.2f} mV (input pair, kit Pelgrom coefficient)")

    def converter(self, seed, mismatch=True, noise=True, calibration=True, settle=True):
        rng = np.random.default_rng(seed)
        networks = [Network(self.geometry, self.coefficients, self.parasitic_y, self.parasitic_x,
                            rng if mismatch else None) for _ in range(3)]
        comparators = []
        for _ in range(3):
            offset = self.slice.offset_v + (rng.normal() * self.offset_sigma if mismatch else 0.0)
            parameters = SliceParameters(offset, self.slice.hysteresis_v, self.slice.integrator_v,
                                         self.slice.aux_curve, self.slice.noise_v if noise else 0.0,
                                         self.slice.shift_v)
            comparators.append(Comparator(parameters, rng if noise else None))
        converter = Converter(networks, comparators, self.temperature, rng if noise else None, calibration)
        if calibration and settle:
            for _ in range(CAL_DECISIONS):
                for comparator in comparators:
                    comparator.calibrate_once()
        return converter


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def sine_record(converter, samples=RECORD, cycles=CYCLES, amplitude_dbfs=AMPLITUDE_DBFS, phase=0.2):
    amplitude = 0.8 * 10 ** (amplitude_dbfs / 20)
    index = np.arange(samples)
    inputs = amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)
    return np.array([converter.convert(value) for value in inputs])


def run():
    corner = Corner()
    corner.characterise()
    nominal = corner.converter(1, mismatch=False, noise=False, calibration=False)
    step = first_step(corner.slice.integrator_v, corner.slice.aux_curve)
    print(f"note: kT/C at the input {nominal.ktc_v[0] * 1e6:.1f} uV rms, calibration step "
          f"{abs(step) * 1e6:.1f} uV at reset, {CAL_DECISIONS} decisions before each record")
    results = []
    for seed in range(1, DRAWS + 1):
        codes = sine_record(corner.converter(seed))
        results.append(sndr_db(codes, CYCLES))
    worst = min(results)
    print(f"note: SNDR over {DRAWS} draws {min(results):.2f} to {max(results):.2f} dB (model), "
          f"fin {CYCLES}/{RECORD} fs, {AMPLITUDE_DBFS} dBFS")
    print(f"sndr_db = {worst:.3f}")


def main():
    try:
        run()
    except (BenchError, ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
