# ============================================================================
# test_stability_bench.py  loop breaks in an extracted netlist
# ============================================================================

import pytest

from conftest import CASES

import brim_measure as measure
from stability_bench import split_gates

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
