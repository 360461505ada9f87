# ============================================================================
# test_results_table.py  README results table from a sign-off run
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table as rt

HEADER = "row,where,value,unit,netlist\n"

LIMITS = """
[[spec]]
name = "rise"
figure = "step.rise_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "slope"
figure = "transfer.slope"
min = 0.7

[[spec]]
name = "zero"
figure = "startup.zero_v"
min = 0.14
max = 0.16
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def build(tmp_path, values):
    limits = write(tmp_path, "limits.toml", LIMITS)
    table = write(tmp_path, "values.csv", HEADER + values)
    return rt.table(rt.read_rows([limits]), rt.read_values(table))


def test_known_rows(tmp_path):
    text = build(tmp_path, "rise,tt,1.2,ns,schematic\nslope,tt,0.8,,schematic\n")
    assert "| rise | <= 2 ns | 1.2 | not run | not run | schematic |" in text
    assert "| slope | >= 0.7 | 0.8 |" in text


@pytest.mark.parametrize("order", [("0.9", "1.7"), ("1.7", "0.9")])
def test_max_row_takes_largest_in_both_orders(tmp_path, order):
    values = "".join(f"rise,tt sample {k},{v},ns,schematic\n" for k, v in enumerate(order))
    assert "| rise | <= 2 ns | 1.7 |" in build(tmp_path, values)


@pytest.mark.parametrize("order", [("0.9", "0.75"), ("0.75", "0.9")])
def test_min_row_takes_smallest_in_both_orders(tmp_path, order):
    values = "".join(f"slope,fast_hot temp={t},{v},,schematic\n"
                     for t, v in zip((-40, 125), order))
    assert "| slope | >= 0.7 | not run | not run | 0.75 |" in build(tmp_path, values)


@pytest.mark.parametrize("order", [("0.141", "0.175"), ("0.175", "0.141")])
def test_window_row_takes_the_further_side(tmp_path, order):
    values = "".join(f"zero,slow_cold vdd={d},{v},V,schematic\n"
                     for d, v in zip((1.43, 1.58), order))
    assert "| zero | 0.14 to 0.16 | not run | 0.175 |" in build(tmp_path, values)


@pytest.mark.parametrize("order", [("0.147", "0.156"), ("0.156", "0.147")])
def test_window_row_inside_takes_the_smaller_margin(tmp_path, order):
    values = "".join(f"zero,tt temp={t},{v},V,schematic\n"
                     for t, v in zip((-40, 125), order))
    assert "| zero | 0.14 to 0.16 | 0.156 |" in build(tmp_path, values)


@pytest.mark.parametrize("order", [("0.141", "0.152"), ("0.152", "0.141")])
def test_window_row_inside_near_the_low_bound(tmp_path, order):
    values = "".join(f"zero,fast_hot temp={t},{v},V,schematic\n"
                     for t, v in zip((-40, 125), order))
    assert "| zero | 0.14 to 0.16 | not run | not run | 0.141 |" in build(tmp_path, values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(rt.TableError):
        build(tmp_path, "rise,tt,fast,ns,schematic\n")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(rt.TableError):
        build(tmp_path, "rise,nokit_corner,1.0,ns,schematic\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(rt.TableError):
        rt.read_values(tmp_path / "absent.csv")


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path, "values.csv", "a,b\n1,2\n")
    with pytest.raises(rt.TableError):
        rt.read_values(path)


def test_no_rows_fails(tmp_path):
    path = write(tmp_path, "empty.toml", "kind = 'models'\n")
    with pytest.raises(rt.TableError):
        rt.read_rows([path])


def test_named_corners_keep_only_rows_run_there(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    corners = ("fast_hot_low", "slow_cold_high")
    table = write(tmp_path, "values.csv", HEADER
                  + "rise,fast_hot_low,1.4,ns,schematic\n"
                  + "rise,slow_cold_high,1.9,ns,schematic\n")
    text = rt.table(rt.read_rows([limits]), rt.read_values(table, corners),
                    corners, only_run=True)
    assert "| Row | Limit | fast_hot_low | slow_cold_high | From |" in text
    assert "| rise | <= 2 ns | 1.4 | 1.9 | schematic |" in text
    assert "slope" not in text


def test_corner_outside_the_named_ones_fails(tmp_path):
    table = write(tmp_path, "values.csv", HEADER + "rise,tt,1.2,ns,schematic\n")
    with pytest.raises(rt.TableError):
        rt.read_values(table, ("fast_hot_low",))


def test_row_held_to_other_corners_is_left_out(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS + '''
[[spec]]
name = "rise_tt"
figure = "step.rise_ns"
max = 2.0
corners = ["tt"]
''')
    corners = ("fast_hot_low",)
    table = write(tmp_path, "values.csv", HEADER
                  + "rise,fast_hot_low,1.4,ns,schematic\n"
                  + "rise_tt,fast_hot_low,1.4,ns,schematic\n")
    text = rt.table(rt.read_rows([limits]), rt.read_values(table, corners),
                    corners, only_run=True)
    assert "| rise | <= 2 ns | 1.4 | schematic |" in text
    assert "rise_tt" not in text


def test_source_replaces_the_run_labels_only_where_run(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    table = write(tmp_path, "values.csv", HEADER + "rise,tt,1.2,ns,schematic\n")
    text = rt.table(rt.read_rows([limits]), rt.read_values(table),
                    label="extracted core")
    assert "| rise | <= 2 ns | 1.2 | not run | not run | extracted core |" in text
    assert "| slope | >= 0.7 | not run | not run | not run | none |" in text


def test_model_bench_rows_come_from_the_model(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS + '''
[[spec]]
name = "model"
figure = "model.err_db"
max = 0.5
corners = ["tt"]
''')
    table = write(tmp_path, "values.csv", HEADER + "rise,tt,1.2,ns,schematic\n"
                  + "model,tt,0.11,dB,schematic\n")
    text = rt.table(rt.read_rows([limits]), rt.read_values(table),
                    label="extracted core")
    assert "| model | <= 0.5 | 0.11 | not run | not run | model |" in text
    assert "| rise | <= 2 ns | 1.2 | not run | not run | extracted core |" in text
