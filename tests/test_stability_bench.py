# ============================================================================
# test_stability_bench.py  loop breaks in an extracted netlist
# ============================================================================

import pytest

from conftest import CASES

import brim_measure as measure
from conftest import ROOT
from stability_bench import SUB_LOOPS, split_cells, split_gates

NETLIST = (CASES / "split_core.spice").read_text()


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_gates_move_and_probe_joins_them():
    text = split_gates(NETLIST, "brim_core", (("loop", "drv", ()),))
    fields = lines_of(text)
    assert ["X1", "OUT", "drv_gate", "VCC", "VCC", "sg13_lv_pmos",
            "w=2u", "l=1u"] in fields
    assert ["X2", "ref", "drv_gate", "VCC", "VCC", "sg13_lv_pmos",
            "w=2u", "l=1u"] in fields
    # the driver's drain and both capacitors stay on the driving net
    assert fields[2][:2] == ["X0", "drv"]
    assert ["X3", "drv", "nul", "cap_cmim", "l=10u", "w=10u"] in fields
    assert ["v_loop_probe", "drv_gate", "drv", "0"] in fields
    assert ["i_loop_inject", "GND", "drv", "0"] in fields
    assert text.splitlines().index("v_loop_probe drv_gate drv 0") \
        < text.splitlines().index(".ends brim_core")


def test_named_capacitor_moves_with_the_gates():
    text = split_gates(NETLIST, "brim_core", (("loop", "drv", ("nul",)),))
    fields = lines_of(text)
    assert ["X3", "drv_gate", "nul", "cap_cmim", "l=10u", "w=10u"] in fields
    assert ["X5", "drv", "GND", "cap_cmim", "l=5u", "w=5u"] in fields


def test_missing_net_fails():
    with pytest.raises(measure.MeasureError):
        split_gates(NETLIST, "brim_core", (("loop", "nowhere", ()),))


def test_net_without_gates_fails():
    with pytest.raises(measure.MeasureError):
        split_gates(NETLIST, "brim_core", (("loop", "nul", ()),))


def test_missing_capacitor_fails():
    with pytest.raises(measure.MeasureError):
        split_gates(NETLIST, "brim_core", (("loop", "drv", ("ref",)),))


def test_missing_cell_fails():
    with pytest.raises(measure.MeasureError):
        split_gates(NETLIST, "nokit_core", (("loop", "drv", ()),))


# ----------------------------------------------------------------------------
# Subtractor's loops, schematic or drawn
# ----------------------------------------------------------------------------

SUB = (CASES / "split_sub.spice").read_text()
LOOPS = (("servo", "amp_o", ()), ("vbc", "vbc_o", ()))
CELLS = (("brim_core", "x_dut.xcore", (("loop", "drv", ()),)),
         ("brim_sub", "x_dut.xsub", LOOPS))


def test_schematic_nets_match_in_any_case():
    text = split_gates(SUB, "brim_sub", LOOPS)
    fields = lines_of(text)
    assert ["xm_ctl", "OUT", "amp_o_gate", "GND", "GND", "sg13_lv_nmos",
            "w=2u", "l=1u"] in fields
    assert ["xm_bot", "VBOT", "vbc_o_gate", "GND", "GND", "sg13_lv_nmos",
            "w=4u", "l=1u"] in fields
    # drivers, the capacitor and the resistor stay on the driving nets
    assert fields[2][:2] == ["xm_amp", "AMP_O"]
    assert ["xc_amp", "AMP_O", "GND", "cap_cmim", "w=10u", "l=10u"] in fields
    assert ["xr_bot", "VBOT", "VBC_O", "GND", "rppd", "w=1u", "l=4u"] \
        in fields
    assert ["v_servo_probe", "amp_o_gate", "amp_o", "0"] in fields
    assert ["v_vbc_probe", "vbc_o_gate", "vbc_o", "0"] in fields
    # continuation lines stay under their device
    lines = text.splitlines()
    assert lines[lines.index("xm_ctl OUT amp_o_gate GND GND sg13_lv_nmos "
                             "w=2u l=1u") + 1].startswith("+ as=0.4p")


def test_schematic_breaks_loops_missing_from_the_netlist():
    netlist, extra = split_cells(NETLIST, {"brim_sub": SUB}, CELLS)
    assert "v_loop_probe drv_gate drv 0" in netlist
    assert len(extra) == 1
    assert "v_vbc_probe vbc_o_gate vbc_o 0" in extra[0]
    assert "v_servo_probe amp_o_gate amp_o 0" in extra[0]


def test_drawn_subtractor_is_broken_in_the_netlist():
    drawn = NETLIST + SUB.lower()
    netlist, extra = split_cells(drawn, {}, CELLS)
    assert extra == []
    assert "v_vbc_probe vbc_o_gate vbc_o 0" in netlist
    assert "xm_bot vbot vbc_o_gate gnd gnd sg13_lv_nmos w=4u l=1u" in netlist


def test_subtractor_nowhere_fails():
    with pytest.raises(measure.MeasureError):
        split_cells(NETLIST, {"other_sub": SUB}, CELLS)


def test_subtractor_without_its_loop_fails():
    with pytest.raises(measure.MeasureError):
        split_gates(SUB.replace("VBC_O", "VBC_X"), "brim_sub", LOOPS)


def test_servo_loop_breaks_in_the_subtractor_schematic():
    schematic = (ROOT / "cells" / "brim_sub.sp").read_text()
    assert "_probe" not in schematic
    text = split_gates(schematic, "brim_sub", SUB_LOOPS)
    assert "v_servo_probe amp_o_gate amp_o 0" in text
    assert sum(line.split()[2:3] == ["amp_o_gate"]
               for line in text.splitlines()) == 1
