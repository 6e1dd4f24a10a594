# ----------------------------------------------------------------------
# model.py          Behavioural model of errors and noise
# ----------------------------------------------------------------------
"""Behavioural model of the converter: capacitor networks, comparators,
background calibration, kT/C and comparator noise.

Each C-net side is two top-plate nodes, X and Y, joined by the bridge. After
the top plates open, a bottom-plate step dV on a capacitor C moves the nodes
by the solution of

    [ Cxx  -Cb ] [dX]   [ sum over X capacitors of C dV ]
    [ -Cb  Cyy ] [dY] = [ sum over Y capacitors of C dV ]

where Cxx and Cyy are every capacitance on the node, the bridge and the
parasitic included. The comparator input is X(P) - X(N), so a code is the
sequence of signs of a linear form in the bottom-plate levels and the held
input. Noise from .noise is an estimate, and every figure this model gives
is marked as the model's.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
GROUPS = "abcd"
GROUP_WEIGHTS = (64, 16, 4, 1)
COMPARATORS = 3
FULL_SCALE = 1.6          # differential peak-to-peak, V
LSB = FULL_SCALE / 256
VREFP = 1.3
VREFN = 0.5
VCM = 0.9


class ModelError(ValueError):
    """An input of the model is missing, garbled or inconsistent."""


# ----------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------

@dataclass
class MimCoefficients:
    area_f_per_um2: float     # sw_cap_mim_ca at the corner, F per um2
    edge_um: float            # sw_cap_mim_dw at the corner, added to W and L
    mismatch_um: float        # sw_mm_cmim, sigma(dC/C) times sqrt(area)

    def capacitance(self, width, length, multiple=1):
        return multiple * self.area_f_per_um2 * (width + self.edge_um) * (length + self.edge_um)

    def sigma(self, width, length, multiple=1):
        return self.mismatch_um / math.sqrt((width + self.edge_um) * (length + self.edge_um) * multiple)


def _param_expression(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.M | re.I)
    if not match:
        raise ModelError(f"no .param {name} in the kit's capacitor parameters")
    return match.group(1)


def _evaluate(expression, names):
    if not re.fullmatch(r"[\w.+\-*/()e ]+", expression):
        raise ModelError(f"cannot evaluate kit expression {expression!r}")
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(names)))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise ModelError(f"cannot evaluate kit expression {expression!r}: {error}") from error


def mim_coefficients(header):
    """MIM density, edge and mismatch of the corner that a signoff header loads.

    The header includes the kit's continuous parameters_cap_*.spice of the
    corner; sw_mm_cmim comes from models_global.spice beside it (SKY130
    combined device models, global model parameters, MIM capacitor Ca).
    """
    text = Path(header).read_text()
    match = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", text, re.M)
    if not match:
        raise ModelError(f"{header} includes no parameters_cap file")
    corner = re.search(r"^\.param\s+corner_factor\s*=\s*([-\d.eE+]+)", text, re.M)
    if not corner:
        raise ModelError(f"{header} sets no corner_factor")
    names = {"corner_factor": float(corner.group(1))}
    parameters = Path(match.group(1))
    cap_text = parameters.read_text()
    area = _evaluate(_param_expression(cap_text, "sw_cap_mim_ca"), names)
    edge = _evaluate(_param_expression(cap_text, "sw_cap_mim_dw"), names) * 1e6
    global_text = (parameters.parent / "models_global.spice").read_text()
    mismatch = re.search(r"sw_mm_cmim\s*=\s*([-\d.eE+]+)", global_text)
    if not mismatch:
        raise ModelError("no sw_mm_cmim in the kit's models_global.spice")
    return MimCoefficients(area, edge, float(mismatch.group(1)))


def input_pair_sigma(preamp_path, kit_global):
    """Pelgrom sigma of the preamplifier input pair's offset (V).

    Each side's fingers are summed; the kit gives sigma(Vth) of one device
    as sw_mm_vth0 / sqrt(W L) in um.
    """
    text = Path(preamp_path).read_text()
    areas = {}
    model = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("XM1") and not fields[0].upper().startswith("XM2"):
            continue
        model = fields[5]
        size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        side = fields[0].upper()[:3]
        areas[side] = areas.get(side, 0.0) + float(size["w"]) * float(size["l"])
    if set(areas) != {"XM1", "XM2"} or model is None:
        raise ModelError(f"{preamp_path}: no input pair XM1*/XM2* found")
    coefficient = re.search(rf"sw_mm_vth0_{model}\s*=\s*([-\d.eE+]+)", Path(kit_global).read_text())
    if not coefficient:
        raise ModelError(f"no sw_mm_vth0 for {model} in {kit_global}")
    value = float(coefficient.group(1))
    return math.sqrt(sum(value ** 2 / area for area in areas.values()))


# ----------------------------------------------------------------------
# Capacitor network from the netlist
# ----------------------------------------------------------------------

@dataclass
class Capacitor:
    node: str                 # "x" or "y"
    group: str                # a b c d, or m for the dummy
    position: int             # 1..3, 0 for the dummy
    units: list               # (w, l, m) of each instance


@dataclass
class NetworkGeometry:
    sides: dict               # "p"/"n": list of Capacitor
    bridges: dict             # "p"/"n": (w, l, m)


CAP_INSTANCE = re.compile(
    r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.I)
BOTTOM_PLATE = re.compile(r"^bp([abcdm])(\d?)([pn])$", re.I)


def _subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no .subckt {name} in the netlist")
    return match.group(1)


def read_network(netlist, name="cicar_cnet"):
    """Capacitor units of one C-net, by side, node, group and position."""
    body = _subckt_body(Path(netlist).read_text(), name)
    sides = {"p": {}, "n": {}}
    bridges = {}
    for line in body.splitlines():
        match = CAP_INSTANCE.match(line)
        if not match:
            continue
        _, top, bottom, rest = match.groups()
        size = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", rest)}
        if "w" not in size or "l" not in size:
            raise ModelError(f"capacitor without w and l: {line.strip()}")
        unit = (size["w"], size["l"], size.get("m", 1.0) * size.get("mult", 1.0))
        nodes = {top.upper(), bottom.upper()}
        if nodes in ({"XP", "YP"}, {"XN", "YN"}):
            side = "p" if "XP" in nodes else "n"
            if side in bridges:
                raise ModelError(f"two bridges on side {side}")
            bridges[side] = unit
            continue
        plate = BOTTOM_PLATE.match(bottom)
        if not plate or top.upper() not in ("XP", "XN", "YP", "YN"):
            raise ModelError(f"capacitor between unknown nodes: {line.strip()}")
        group, position, side = plate.group(1).lower(), int(plate.group(2) or 0), plate.group(3).lower()
        if side != top[-1].lower():
            raise ModelError(f"capacitor crosses sides: {line.strip()}")
        key = (group, position)
        capacitor = sides[side].setdefault(key, Capacitor(top[0].lower(), group, position, []))
        if capacitor.node != top[0].lower():
            raise ModelError(f"capacitor {group}{position} spans X and Y: {line.strip()}")
        capacitor.units.append(unit)

    expected = {(group, position) for group in GROUPS for position in (1, 2, 3)} | {("m", 0)}
    for side in ("p", "n"):
        if set(sides[side]) != expected:
            missing = sorted(expected - set(sides[side]))
            raise ModelError(f"side {side} of {name}: capacitors missing or extra ({missing})")
        if side not in bridges:
            raise ModelError(f"side {side} of {name} has no bridge")
    return NetworkGeometry({side: list(sides[side].values()) for side in sides}, bridges)


# ----------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------

@dataclass
class Network:
    """One C-net with drawn capacitances; coefficients give dX per bottom-plate step."""
    geometry: NetworkGeometry
    coefficients: MimCoefficients
    parasitic_y: float        # F, per side, besides capacitors and bridge
    parasitic_x: float        # F, per side
    rng: np.random.Generator = None
    order: list = field(default_factory=list)
    gain: dict = field(default_factory=dict)
    node_x: dict = field(default_factory=dict)

    def __post_init__(self):
        self.order = [(capacitor.group, capacitor.position) for capacitor in self.geometry.sides["p"]]
        for side in ("p", "n"):
            by_key = {(c.group, c.position): c for c in self.geometry.sides[side]}
            values = []
            for key in self.order:
                capacitor = by_key[key]
                total = 0.0
                for width, length, multiple in capacitor.units:
                    value = self.coefficients.capacitance(width, length, multiple)
                    if self.rng is not None:
                        value *= 1 + self.rng.normal() * self.coefficients.sigma(width, length, multiple)
                    total += value
                values.append(total)
            width, length, multiple = self.geometry.bridges[side]
            bridge = self.coefficients.capacitance(width, length, multiple)
            if self.rng is not None:
                bridge *= 1 + self.rng.normal() * self.coefficients.sigma(width, length, multiple)
            on_x = np.array([by_key[key].node == "x" for key in self.order])
            values = np.array(values)
            cxx = values[on_x].sum() + bridge + self.parasitic_x
            cyy = values[~on_x].sum() + bridge + self.parasitic_y
            determinant = cxx * cyy - bridge ** 2
            self.node_x[side] = cxx
            # dX = (Cyy Qx + Cb Qy) / det for charge Qx on X and Qy on Y
            self.gain[side] = np.where(on_x, cyy, bridge) * values / determinant

    def contributions(self):
        """Per capacitor, X(P) - X(N) with it high and with it low, less the input term.

        The top plate is then the sum over capacitors of their entries minus
        vin times input_gain / 2, because a high P-side plate sits at VREFP and
        its N-side mirror at VREFN.
        """
        table = {}
        for index, key in enumerate(self.order):
            gain_p, gain_n = self.gain["p"][index], self.gain["n"][index]
            high = gain_p * (VREFP - VCM) - gain_n * (VREFN - VCM)
            low = gain_p * (VREFN - VCM) - gain_n * (VREFP - VCM)
            table[key] = (float(low), float(high))
        input_gain = float(self.gain["p"].sum() + self.gain["n"].sum())
        return table, input_gain


@dataclass
class SliceParameters:
    offset_v: float
    hysteresis_v: float
    integrator_v: list
    aux_curve: list
    noise_v: float
    shift_v: float = 0.0      # conversion decision's trip less the fire's


class Integrator:
    """Passive integrator: each packet shares charge, v <- v + alpha (d vp - v).

    The packet capacitors charge to the packet references, so vp is
    VREFP - VREFN with the sign of a D1 step. Successive steps differ by well
    under a percent, too little to fit vp as well, so alpha is the least-
    squares fit of the measured steps with vp fixed.
    """

    def __init__(self, integrator_v, packet_v=VREFP - VREFN):
        values = [float(value) for value in integrator_v]
        if len(values) < 2 or values[0] == 0:
            raise ModelError("the integrator needs two or more voltages after packets, the first nonzero")
        steps = np.diff([0.0] + values)
        if np.any(np.sign(steps) != np.sign(steps[0])):
            raise ModelError(f"integrator steps change sign: {values}")
        self.packet_v = math.copysign(packet_v, steps[0])
        room = self.packet_v - np.array([0.0] + values[:-1])
        self.alpha = float(steps @ room / (room @ room))
        if not 0 < self.alpha < 0.5:
            raise ModelError(f"integrator sharing ratio {self.alpha:.4g} out of range")
        spread = np.abs(steps - self.alpha * room).max() / abs(steps[0])
        if spread > 0.05:
            raise ModelError(f"integrator steps scatter by {spread:.1%} about the fit: {values}")
        self.value = 0.0

    def step(self, decision):
        self.value += self.alpha * (decision * self.packet_v - self.value)


class AuxCurve:
    def __init__(self, points):
        table = sorted((float(v), float(shift)) for v, shift in points)
        if len(table) < 3:
            raise ModelError("the aux transfer curve needs three or more points")
        self.voltage = np.array([v for v, _ in table])
        self.shift = np.array([shift for _, shift in table])
        if np.any(np.diff(self.voltage) <= 0):
            raise ModelError("aux transfer curve has repeated voltages")
        slopes = np.diff(self.shift)
        if not (np.all(slopes > 0) or np.all(slopes < 0)):
            raise ModelError("aux transfer curve is not monotonic")

    def __call__(self, voltage):
        if voltage < self.voltage[0] or voltage > self.voltage[-1]:
            voltage = min(max(voltage, self.voltage[0]), self.voltage[-1])
        return float(np.interp(voltage, self.voltage, self.shift))


class Comparator:
    """Slice at the comparator input: raw offset, aux correction, hysteresis, noise.

    The calibration fire decides with the top plates shorted, and the loop
    nulls that trip. A conversion decision follows the swing of the top
    plates after F1 and trips shift_v higher.
    """

    def __init__(self, parameters, rng=None):
        self.parameters = parameters
        self.integrator = Integrator(parameters.integrator_v)
        self.aux = AuxCurve(parameters.aux_curve)
        slope = self.aux(self.integrator.packet_v * 0.1) - self.aux(-self.integrator.packet_v * 0.1)
        if slope <= 0:
            raise ModelError("a D1 packet would lower the trip point: the loop has positive feedback")
        self.rng = rng
        self.last = 0

    def trip(self):
        return self.parameters.offset_v + self.aux(self.integrator.value)

    def conversion_trip(self):
        return self.trip() + self.parameters.shift_v

    def decide(self, value, fire=False):
        """Conversion decision on value, or with fire the calibration fire's."""
        noise = self.rng.normal() * self.parameters.noise_v if self.rng is not None else 0.0
        trip = self.trip() if fire else self.conversion_trip()
        threshold = trip - self.parameters.hysteresis_v * self.last
        decision = 1 if value + noise > threshold else -1
        self.last = decision
        return decision

    def calibrate_once(self, forced_v=0.0, packets=1):
        decision = self.decide(forced_v, fire=True)
        for _ in range(packets):
            self.integrator.step(decision)
        return decision


@dataclass
class CalibrationResult:
    offset_v: float           # at the fire, which the loop nulls
    conversion_offset_v: float
    decisions: list
    first_alternation: int
    trace: list               # fire offset after each decision


def calibrate(parameters, decisions=128, forced_v=0.0, seed=1, coarse=0):
    """Loop of one slice from a reset integrator, with forced_v at its input.

    The first coarse decisions move two packets each, as the converter's
    do after an integrator reset.
    """
    if not 0 <= coarse <= decisions:
        raise ModelError(f"{coarse} coarse decisions out of range for {decisions} decisions")
    comparator = Comparator(parameters, np.random.default_rng(seed))
    stream, trace = [], []
    for index in range(decisions):
        stream.append(comparator.calibrate_once(forced_v, 2 if index < coarse else 1))
        trace.append(comparator.trip() - forced_v)
    change = next((index + 1 for index in range(1, len(stream)) if stream[index] != stream[index - 1]),
                  len(stream) + 1)
    return CalibrationResult(comparator.trip() - forced_v, comparator.conversion_trip() - forced_v,
                             stream, change, trace)


class Converter:
    """Three C-nets and three slices, two bits a step, background calibration."""

    def __init__(self, networks, comparators, temperature_c, rng=None, calibration=True):
        if len(networks) != COMPARATORS or len(comparators) != COMPARATORS:
            raise ModelError("the converter needs three networks and three comparators")
        self.networks = networks
        self.comparators = comparators
        self.rng = rng
        self.calibration = calibration
        self.tables = [network.contributions() for network in networks]
        # kT/C of X on each side when the top plates open, referred to the input
        kelvin = temperature_c + 273.15
        self.ktc_v = [math.sqrt(BOLTZMANN * kelvin * (1 / network.node_x["p"] + 1 / network.node_x["n"]))
                      / (input_gain / 2) for network, (_, input_gain) in zip(networks, self.tables)]
        self.keys = [key for key in networks[0].order]

    def convert(self, vin):
        if self.calibration:
            for comparator in self.comparators:
                comparator.calibrate_once()
        code = 0
        tops = []
        for net, (table, input_gain) in enumerate(self.tables):
            noise = self.rng.normal() * self.ktc_v[net] if self.rng is not None else 0.0
            # groups not yet reached sit low, the dummy too
            tops.append(sum(table[key][0] for key in self.keys) - (vin + noise) * input_gain / 2)
        for index, group in enumerate(GROUPS):
            decisions = []
            for net, (table, _) in enumerate(self.tables):
                # presets of the current group: positions 1..net+1 high
                top = tops[net] + sum(table[(group, position)][1] - table[(group, position)][0]
                                      for position in range(1, net + 2))
                # D1 when the held input is above the threshold, which drives X(P) - X(N) negative
                decisions.append(self.comparators[net].decide(-top))
            for net, (table, _) in enumerate(self.tables):
                for position in (1, 2, 3):
                    if decisions[position - 1] > 0:
                        tops[net] += table[(group, position)][1] - table[(group, position)][0]
            code += GROUP_WEIGHTS[index] * sum(1 for decision in decisions if decision > 0)
        return code


def ideal_code(vin):
    return int(min(255, max(0, math.floor((vin + FULL_SCALE / 2) / LSB))))
