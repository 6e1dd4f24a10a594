# ----------------------------------------------------------------------
# test_model.py           behavioural model against known answers
# ----------------------------------------------------------------------

import numpy as np
import pytest

from cicar import model
from cicar.model import (
    LSB,
    AuxCurve,
    Comparator,
    Converter,
    Integrator,
    MimCoefficients,
    ModelError,
    Network,
    SliceParameters,
    calibrate,
    ideal_code,
    read_network,
)

COEFFICIENTS = MimCoefficients(2e-15, 0.15, 4.7e-3)
UNIT = "w=2.6 l=2.6"


def network_text(bridge="w=4.199 l=1.868", drop=None):
    lines = [".subckt cicar_cnet XP XN", "* groups"]
    for side in "pn":
        for group in "abcd":
            node = "X" if group in "ab" else "Y"
            units = 4 if group in "ac" else 1
            for position in (1, 2, 3):
                for unit in range(units):
                    name = f"xc{group}{position}{side}{unit}"
                    if name != drop:
                        lines.append(f"{name} {node}{side.upper()} bp{group}{position}{side} "
                                     f"sky130_fd_pr__cap_mim_m3_1 {UNIT}")
        lines.append(f"xcm{side} Y{side.upper()} bpm{side} sky130_fd_pr__cap_mim_m3_1 {UNIT}")
        lines.append(f"xbr{side} Y{side.upper()} X{side.upper()} sky130_fd_pr__cap_mim_m3_1 {bridge}")
    lines.append("cwxp XP VSSA 12f")
    lines.append(".ends cicar_cnet")
    return "\n".join(lines) + "\n"


@pytest.fixture
def geometry(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(network_text())
    return read_network(path)


def ideal_slice(noise=0.0, offset=0.0, hysteresis=0.0, shift=0.0):
    return SliceParameters(offset, hysteresis, [0.0075, 0.0149, 0.0222],
                           [(-0.8, -0.12), (0.0, 0.0), (0.8, 0.12)], noise, shift)


def converter(geometry, parasitic_y, rng=None, slices=None):
    networks = [Network(geometry, COEFFICIENTS, parasitic_y, 28e-15, rng) for _ in range(3)]
    comparators = [Comparator(parameters) for parameters in (slices or [ideal_slice()] * 3)]
    return Converter(networks, comparators, 27, rng, calibration=False)


def design_parasitic():
    unit = COEFFICIENTS.capacitance(2.6, 2.6)
    bridge = COEFFICIENTS.capacitance(4.199, 1.868)
    return 15 * bridge - 16 * unit


# ---- netlist and kit ---------------------------------------------------

def test_reads_every_capacitor(geometry):
    assert len(geometry.sides["p"]) == 13
    units = sum(len(capacitor.units) for capacitor in geometry.sides["n"])
    assert units == 12 + 3 + 12 + 3 + 1
    assert geometry.bridges["p"] == (4.199, 1.868, 1.0)


def test_missing_capacitor_fails(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(network_text(drop="xcb2p0"))
    with pytest.raises(ModelError, match="missing"):
        read_network(path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(network_text().replace("xbrn YN XN", "xbrn YN QQ"))
    with pytest.raises(ModelError):
        read_network(path)


def test_no_network_fails(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ModelError, match="no .subckt cicar_cnet"):
        read_network(path)


def test_kit_capacitance_and_sigma():
    # 2 fF/um2 on (2.6 + 0.15)^2 um2
    assert COEFFICIENTS.capacitance(2.6, 2.6) == pytest.approx(15.125e-15, rel=1e-9)
    assert COEFFICIENTS.sigma(2.6, 2.6) == pytest.approx(4.7e-3 / 2.75, rel=1e-9)
    assert COEFFICIENTS.sigma(2.6, 2.6, 4) == pytest.approx(4.7e-3 / 5.5, rel=1e-9)


def test_kit_coefficients_from_header(tmp_path):
    cap = tmp_path / "parameters_cap_high.spice"
    cap.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + x\n"
                   ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + y\n")
    (tmp_path / "models_global.spice").write_text("+ sw_mm_cmim = 4.700e-03 ;  MIM\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {cap}\n")
    coefficients = model.mim_coefficients(header)
    assert coefficients.area_f_per_um2 == pytest.approx(2.23e-15)
    assert coefficients.edge_um == pytest.approx(0.245)
    header.write_text(f".include {cap}\n")
    with pytest.raises(ModelError, match="corner_factor"):
        model.mim_coefficients(header)


# ---- conversion --------------------------------------------------------

def test_code_centres_convert_exactly(geometry):
    adc = converter(geometry, design_parasitic())
    for code in range(256):
        assert adc.convert(-0.8 + (code + 0.5) * LSB) == code


def test_thresholds_sit_on_code_edges(geometry):
    adc = converter(geometry, design_parasitic())
    for code in (1, 64, 100, 128, 200, 255):
        edge = -0.8 + code * LSB
        assert adc.convert(edge - 0.02 * LSB) == code - 1
        assert adc.convert(edge + 0.02 * LSB) == code


def test_double_bridge_breaks_the_lsb_side(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(network_text(bridge="w=8.398 l=1.868"))
    adc = converter(read_network(path), design_parasitic())
    errors = [adc.convert(-0.8 + (code + 0.5) * LSB) - code for code in range(256)]
    assert max(abs(error) for error in errors) >= 2


def test_offset_sign_moves_codes_down(geometry):
    # a positive trip offset needs a higher input for the same decision
    slices = [ideal_slice(offset=2 * LSB)] * 3
    adc = converter(geometry, design_parasitic(), slices=slices)
    assert adc.convert(-0.8 + 100.5 * LSB) in (98, 99)


def test_shift_moves_a_code_exactly_past_its_edge(geometry):
    # 0.4 LSB above the edge of code 100, which the comparators see as margin
    edge = -0.8 + 100 * LSB
    margin = converter(geometry, design_parasitic()).tables[0][1] / 2 * 0.4 * LSB
    for scale, code in ((0.8, 100), (1.2, 99), (-1.2, 100)):
        slices = [ideal_slice(shift=scale * margin)] * 3
        adc = converter(geometry, design_parasitic(), slices=slices)
        assert adc.convert(edge + 0.4 * LSB) == code, scale
    # and 0.4 LSB below it, where only a negative shift moves the code
    for scale, code in ((-0.8, 99), (-1.2, 100), (1.2, 99)):
        slices = [ideal_slice(shift=scale * margin)] * 3
        adc = converter(geometry, design_parasitic(), slices=slices)
        assert adc.convert(edge - 0.4 * LSB) == code, scale


def test_ideal_code():
    assert ideal_code(-0.8 + 0.5 * LSB) == 0
    assert ideal_code(0.0) == 128
    assert ideal_code(0.9) == 255
    assert ideal_code(-0.9) == 0


# ---- calibration loop --------------------------------------------------

def test_integrator_fit_recovers_alpha():
    alpha, packet = 0.0041, -0.8
    steps = [packet * (1 - (1 - alpha) ** n) for n in range(1, 7)]
    integrator = Integrator(steps)
    assert integrator.alpha == pytest.approx(alpha, rel=1e-6)
    assert integrator.packet_v == pytest.approx(packet)
    integrator.step(1)
    assert integrator.value == pytest.approx(-alpha * 0.8)


def test_integrator_rejects_scattered_or_turning_steps():
    with pytest.raises(ModelError, match="scatter"):
        Integrator([0.01, 0.03, 0.06])
    with pytest.raises(ModelError, match="sign"):
        Integrator([0.01, 0.005, 0.012])
    with pytest.raises(ModelError):
        Integrator([0.0, 0.01])


def test_loop_reaches_offset_within_a_step():
    parameters = ideal_slice(offset=5e-3)
    result = calibrate(parameters, 128)
    step = 0.0075 * 0.15
    assert abs(result.offset_v) <= step
    # about 5 mV / 1.1 mV a step before the first change
    assert 4 <= result.first_alternation <= 7


def test_loop_follows_forced_input():
    result = calibrate(ideal_slice(), 128, forced_v=0.02)
    assert abs(result.offset_v) < 1.2e-3
    assert 16 <= result.first_alternation <= 22
    assert result.decisions[0] == 1


def test_shift_moves_the_conversion_offset_only():
    plain = calibrate(ideal_slice(offset=5e-3), 128)
    for shift in (3e-3, -3e-3):
        shifted = calibrate(ideal_slice(offset=5e-3, shift=shift), 128)
        assert shifted.decisions == plain.decisions
        assert shifted.offset_v == plain.offset_v
        assert shifted.trace == plain.trace
        assert shifted.conversion_offset_v == pytest.approx(plain.offset_v + shift, abs=1e-12)
    assert plain.conversion_offset_v == plain.offset_v


def test_fire_and_conversion_decisions_use_their_own_trips():
    comparator = Comparator(ideal_slice(offset=1e-3, shift=3e-3))
    assert comparator.trip() == pytest.approx(1e-3)
    assert comparator.conversion_trip() == pytest.approx(4e-3)
    assert comparator.decide(2e-3, fire=True) == 1
    assert comparator.decide(2e-3) == -1
    assert comparator.decide(4.5e-3) == 1
    assert comparator.calibrate_once(2e-3) == 1


def test_wrong_sign_loop_is_refused():
    parameters = SliceParameters(0.0, 0.0, [0.0075, 0.0149, 0.0222],
                                 [(-0.8, 0.12), (0.0, 0.0), (0.8, -0.12)], 0.0)
    with pytest.raises(ModelError, match="positive feedback"):
        calibrate(parameters, 10)


def test_aux_curve_clamps_at_its_ends():
    curve = AuxCurve([(-0.8, -0.04), (0.0, 0.0), (0.8, 0.03)])
    assert curve(2.0) == pytest.approx(0.03)
    assert curve(0.4) == pytest.approx(0.015)


def test_hysteresis_favours_last_decision():
    comparator = Comparator(ideal_slice(hysteresis=1e-3))
    assert comparator.decide(0.5e-3) == 1
    # after a D1, a slightly negative input still reads D1
    assert comparator.decide(-0.5e-3) == 1
    assert comparator.decide(-1.5e-3) == -1


def test_noise_spreads_a_near_tie():
    comparator = Comparator(ideal_slice(noise=1e-3), np.random.default_rng(3))
    decisions = [comparator.decide(0.0) for _ in range(2000)]
    assert 0.45 < decisions.count(1) / len(decisions) < 0.55


# ---- coarse decisions --------------------------------------------------

def geometric_slice(offset=0.0):
    """Integrator with a sharing ratio of exactly 0.01 and a 0.8 V packet, aux gain 0.15."""
    steps = [0.8 * (1 - 0.99 ** count) for count in (1, 2, 3)]
    return SliceParameters(offset, 0.0, steps, [(-0.8, -0.12), (0.0, 0.0), (0.8, 0.12)], 0.0)


def test_coarse_decision_moves_two_packets():
    result = calibrate(geometric_slice(), 1, forced_v=0.02, coarse=1)
    # 0.8 V (1 - 0.99^2) on the integrator, times 0.15
    assert result.offset_v == pytest.approx(0.15 * 0.8 * 0.0199 - 0.02, rel=1e-9)
    fine = calibrate(geometric_slice(), 1, forced_v=0.02)
    assert fine.offset_v == pytest.approx(0.15 * 0.8 * 0.01 - 0.02, rel=1e-9)


def test_coarse_decisions_come_first():
    # coarse D1 leaves a 2.388 mV trip, above the 2 mV input, so the fine one is D0
    result = calibrate(geometric_slice(), 2, forced_v=2e-3, coarse=1)
    assert result.decisions == [1, -1]
    integrator = 0.8 * 0.0199
    integrator += 0.01 * (-0.8 - integrator)
    assert result.offset_v == pytest.approx(0.15 * integrator - 2e-3, rel=1e-9)
    assert result.first_alternation == 2
    assert result.trace[0] == pytest.approx(0.15 * 0.8 * 0.0199 - 2e-3, rel=1e-9)


def test_no_coarse_keeps_the_fine_loop():
    old = calibrate(ideal_slice(offset=5e-3), 128)
    new = calibrate(ideal_slice(offset=5e-3), 128, coarse=0)
    assert new.decisions == old.decisions
    assert new.offset_v == old.offset_v
    assert len(new.trace) == 128


def test_coarse_reaches_20mv_sooner():
    fine = calibrate(ideal_slice(), 40, forced_v=0.02)
    coarse = calibrate(ideal_slice(), 40, forced_v=0.02, coarse=32)
    assert coarse.first_alternation < fine.first_alternation
    assert 8 <= coarse.first_alternation <= 12
    assert abs(coarse.offset_v) < 1.2e-3


def test_coarse_out_of_range_fails():
    with pytest.raises(ModelError, match="coarse"):
        calibrate(ideal_slice(), 10, coarse=-1)
    with pytest.raises(ModelError, match="11 coarse decisions out of range for 10"):
        calibrate(ideal_slice(), 10, coarse=11)
