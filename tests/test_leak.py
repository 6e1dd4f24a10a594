# ----------------------------------------------------------------------
# test_leak.py            tests of the power-down breakdown netlist
# ----------------------------------------------------------------------
import pytest

from cicar.leak import BenchError, block_of, figures, probe_core

CORE = """\
* small core
.subckt cicar_core IN OUT PD VDDA VSSA
XDTNOR IN PD VSSA VSSA VDDA VDDA SAMPTN sky130_fd_sc_hd__nor2_4
XDS1   IN SMP1 VDDA VSSA cicar_inv wn=1  wp=2
XDRV_A1P D1 D0 PRE SMP1 H HB L LB
+ VDDA VSSA cicar_capdrv drive=1 $ continued
XDONE_B D1 D0 VDDA VSSA cicar_done
XCREFN VDDA VREFN VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2
CWSMP  SMP1  VSSA 150f
.ends cicar_core
"""


# ---- blocks ------------------------------------------------------------

def test_block_of_prefixes():
    assert block_of("XDSMPB") == "sampling"
    assert block_of("XDTOP1") == "sampling"
    assert block_of("XDONE_C") == "done"
    assert block_of("XDLATCH") == "clock"
    assert block_of("XDARMK") == "clock"
    assert block_of("XDRV_D3N") == "drivers"
    assert block_of("xslice2") == "slices"
    assert block_of("XCVCM") == "decoupling"
    assert block_of("XUNKNOWN") is None


# ---- netlist -----------------------------------------------------------

def test_probe_core_moves_each_supply_pin():
    text, blocks = probe_core(CORE)
    assert blocks == ["drivers", "sampling", "done", "decoupling"]
    lines = text.splitlines()
    assert lines[0] == (".subckt cicar_core_probe IN OUT PD VDDA VSSA "
                        "VDDA_DRIVERS VDDA_SAMPLING VDDA_DONE VDDA_DECOUPLING")
    assert "XDTNOR IN PD VSSA VSSA VDDA_SAMPLING VDDA_SAMPLING SAMPTN sky130_fd_sc_hd__nor2_4" in lines
    assert "XDRV_A1P D1 D0 PRE SMP1 H HB L LB VDDA_DRIVERS VSSA cicar_capdrv drive=1" in lines
    assert ("XCREFN VDDA_DECOUPLING VREFN VDDA_DECOUPLING VDDA_DECOUPLING "
            "sky130_fd_pr__pfet_01v8 w=10 l=2") in lines
    assert "CWSMP SMP1 VSSA 150f" in lines
    assert lines[-1] == ".ends cicar_core_probe"
    body = "\n".join(lines[1:-1])
    assert " VDDA " not in body + " "


def test_probe_core_rejects_instance_outside_blocks():
    text = CORE.replace("XDS1 ", "XSPARE ")
    with pytest.raises(BenchError, match="XSPARE"):
        probe_core(text)


def test_probe_core_missing_subckt():
    with pytest.raises(BenchError, match="not found"):
        probe_core("* nothing here\n")


def test_probe_core_missing_ends():
    with pytest.raises(BenchError, match="no .ends"):
        probe_core(CORE.replace(".ends cicar_core\n", ""))


# ---- figures -----------------------------------------------------------

def test_figures_read_once_each():
    log = "drivers_ua = 1.5e-02\nnoise\nidd_ua = 0.25\n"
    assert figures(log, ["drivers_ua", "idd_ua"]) == {"drivers_ua": 0.015, "idd_ua": 0.25}


def test_figures_missing_or_repeated_or_garbled():
    with pytest.raises(BenchError, match="0 times"):
        figures("idd_ua = 1\n", ["drivers_ua"])
    with pytest.raises(BenchError, match="2 times"):
        figures("idd_ua = 1\nidd_ua = 2\n", ["idd_ua"])
    with pytest.raises(BenchError, match="not a number"):
        figures("idd_ua = nan-ish\n", ["idd_ua"])
