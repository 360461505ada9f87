# ============================================================================
# test_datasheet.py  datasheet tables, curves and failures
# ============================================================================

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, write_columns

import datasheet
from test_results_table import LIMITS as TABLE_LIMITS

CONFIGS = [str(ROOT / path) for path in datasheet.CONFIGS]
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPS   = (-40, 27, 125)
SAMPLES = 12
SHEET   = """Title
=====

Text before.

.. stress-begin
.. stress-end
.. conditions-begin
stale text
.. conditions-end
.. characteristics-begin
stale text
.. characteristics-end
.. curves-begin
.. curves-end

Text between.

.. calibration-begin
.. calibration-end
.. tester-begin
.. tester-end
.. loop-begin
.. loop-end

Text after.
"""


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------
# Transfer levels rise by 5 mV/dB from 100 mV at -31 dBm, so every slope is
# 5 mV/dB, and the step run's rise is 1 ns, so the bandwidth is 350 MHz.

SLOPE_V_DB = 5e-3


def transfer_level(power):
    return 0.1 + SLOPE_V_DB * (power + 31)


def write_transfer(path):
    time, value = [0.0, 2e-9], [0.09, 0.09]
    for index, power in enumerate(range(-31, -3)):
        begin = 2e-9 + index * 4e-9
        time += [begin + 50e-12, begin + 1e-9, begin + 4e-9]
        value += [transfer_level(power) + 0.02, transfer_level(power),
                  transfer_level(power)]
    write_columns(path, ["time", "v(OUT)"], [time, value])


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n"
                            for name, value in figures.items()))


# The test stage sets the mission-mode VCE at every corner but slow_cold,
# where the detector does
def write_soa_worst(path, corner):
    blocks = {name: "brim_test" for name, _ in datasheet.STRESS_FIGURES}
    blocks["vbe_reverse_max_v"] = "brim_core"
    if corner == "slow_cold":
        blocks["vce_mission_max_v"] = "brim_core"
    values = {name: 1.5 + 0.01 * index + 0.001 * CORNERS.index(corner)
              for index, (name, _) in enumerate(datasheet.STRESS_FIGURES)}
    values["vbc_every_test_mv"] = {"fast_hot": 307.2}.get(corner, 281.4)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(
        f"{name:24s} {values[name]:10.4f}  {blocks[name]:10s} x_dut.xq (a b "
        f"c 0)\n" for name in values)
        + "above_bvceo_v              1.5982  brim_test  x_dut.xq (a b c 0)\n"
        + "above_bvceo_v              1.4521  brim_core  x_dut.xd (d e f 0)\n")


def write_run(spec):
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        write_soa_worst(spec / "soa" / f"{corner}_vdd_1.58" / "soa_worst.txt",
                        corner)
        folder = spec / "transfer" / corner
        folder.mkdir(parents=True)
        write_transfer(folder / "transfer.dat")

        folder = spec / "step" / corner
        folder.mkdir(parents=True)
        write_columns(folder / "step.dat", ["time", "v(OUT)"],
                      [[0, 12e-9, 12.5e-9, 38e-9], [0.1, 0.1, 0.3, 0.3]])
        write_log(folder / "post.log", {"rise_ns": 1.0})

        # 33.3 Ohm measured is 100 Ohm at the port, so S11 is -9.54 dB
        folder = spec / "s11" / corner
        folder.mkdir(parents=True)
        frequency = np.linspace(76e9, 81e9, 26)
        write_columns(folder / "s11.dat",
                      ["frequency", "real(z_port)", "imag(z_port)"],
                      [frequency, np.full(26, 100 / 3), np.zeros(26)])

        for temp in TEMPS:
            step = 90 + temp / 10
            write_log(spec / "testmode" / f"{corner}_temp_{temp}" / "post.log",
                      {"ratio_db": 20 * math.log10(step / 90),
                       "rf_step_mv": 90, "test_step_mv": step,
                       "test_ripple_mv": 4, "settle_enable_ns": 80,
                       "settle_zero_ns": 60, "settle_tone_ns": 60})
            lines.append(f"test_ratio_low,{corner} temp={temp},0,dB,x")

        for sample in range(1, SAMPLES + 1):
            folder = spec / "drift" / f"{corner}_sample_{sample}"
            write_log(folder / "post.log", {"err_db": 0.5, "err_m40_db": -0.5,
                                            "err_125_db": 0.5,
                                            "law_n": 0.8})
            write_log(folder / "run.log", {
                "cal_zero_v": 0.1, "cal_m15_v": 0.19,
                "zero_t_m40_v": 0.1, "drift_t_m40_v": 0.18,
                "zero_t_125_v": 0.1, "drift_t_125_v": 0.2})
        lines.append(f"rise,{corner},1.0,ns,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec)
    out = tmp_path / "doc"
    out.mkdir()
    (out / "datasheet.rst").write_text(SHEET)
    (out / "brim_core_layout.png").write_bytes(b"\x89PNG")
    return spec, out


def generate(spec, out, *extra):
    return datasheet.main([str(spec), "--out", str(out), "--run", "test",
                           *map(str, extra)])


# ----------------------------------------------------------------------------
# Readers and arithmetic
# ----------------------------------------------------------------------------

def test_transfer_levels_use_post_transfer_windows(run):
    spec, _ = run
    levels = datasheet.transfer_levels(spec, datasheet.Setup(CONFIGS), "tt")
    assert sorted(levels) == list(range(-31, -3))
    for power, level in levels.items():
        assert level == pytest.approx(transfer_level(power), abs=1e-9)
    assert datasheet.slope_at(levels, -15) == pytest.approx(SLOPE_V_DB)


def test_volts_per_watt_of_a_square_law():
    # V = 1000 V/W times P, whose slope per dB is P ln(10) / 10
    watts = 1e-3 * 10 ** (-20 / 10)
    slope = 1000 * watts * math.log(10) / 10
    assert datasheet.volts_per_watt(slope, -20) == pytest.approx(1000)


def test_s11_curve_from_port_impedance(run):
    spec, _ = run
    _, level = datasheet.s11_curve(spec, datasheet.Setup(CONFIGS), "tt")
    assert level == pytest.approx(np.full(26, 20 * math.log10(1 / 3)))


def test_round_up_to_a_wait():
    assert datasheet.round_up(890) == 1000
    assert datasheet.round_up(1000) == 1000
    assert datasheet.round_up(210) == 500


def test_gain_change_is_in_output_db():
    outputs = {"cal_zero_v": 0.1, "cal_m15_v": 0.2,
               "zero_t_125_v": 0.12, "drift_t_125_v": 0.32}
    assert datasheet.gain_change(outputs, "125", "x") == pytest.approx(
        20 * math.log10(2))


# ----------------------------------------------------------------------------
# Characteristics table
# ----------------------------------------------------------------------------

# The rise and slope rows are those of the results table's tests.
LIMITS = """
[[corner]]
name = "tt"
vdd = 1.5
temp = 27
params = {vdig = 1.2}

[[corner]]
name = "slow_cold"
vdd = 1.43
temp = -40
params = {vdig = 1.08}

[[cell]]
name = "brim_core"
layout = "core.gds"
""" + TABLE_LIMITS + """
[[spec]]
name = "power"
figure = "power.mission_mw"
max = 5.5
corners = ["tt"]

[[spec]]
name = "model"
figure = "model.err_db"
max = 0.5
stretch = true
"""


def table_rows(text):
    """Cells of each body row of a generated list-table."""
    rows, cells = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows.append(cells)
        elif line.startswith("     - ") and cells is not None:
            cells.append(line[7:])
    return {row[0]: row[2:] for row in rows[1:]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_per_corner_in_either_order(tmp_path, order):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    lines = [("rise", "tt", 1.2), ("rise", "tt", 1.9),
             ("rise", "slow_cold", 1.5), ("rise", "slow_cold", 0.8),
             ("slope", "tt", 0.9), ("slope", "tt", 0.75),
             ("slope", "slow_cold", 1.1), ("slope", "slow_cold", 2.0),
             ("model", "tt", 0.3)][::order]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner} sample 1,{value},,model\n"
        for row, corner, value in lines))
    setup = datasheet.Setup([limits])
    table = table_rows(datasheet.characteristics_block(
        setup, datasheet.results_table.read_values(values, setup.names),
        "test"))
    assert table["rise"] == ["<= 2 ns", "1.9", "1.5", "extracted core"]
    assert table["slope"] == [">= 0.7", "0.75", "1.1", "extracted core"]
    assert table["power"] == ["<= 5.5", "not run", "n/a", "none"]
    assert table["model (stretch)"] == ["<= 0.5", "0.3", "not run", "model"]


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def test_stress_table_gives_each_corner_and_the_block_that_sets_it(run):
    spec, _ = run
    setup = datasheet.Setup(CONFIGS)
    worst = {corner: datasheet.soa_worst(spec, setup, corner)
             for corner in setup.names}
    text = datasheet.stress_block(setup, worst, "test")
    rows = {}
    for block in text.split("   * - ")[2:]:
        cells = [block.splitlines()[0]] + [
            line.strip()[2:] for line in block.splitlines()[1:]
            if line.strip().startswith("- ")]
        rows[cells[0]] = cells[1:]
    assert rows["Largest npn13G2 VCE, mission mode"] == [
        "1.500 V", "1.501 V", "1.502 V",
        "brim_test (tt, fast_hot), brim_core (slow_cold)"]
    assert rows["Largest npn13G2 VCE in brim_test, mission mode"] == [
        "1.510 V", "1.511 V", "1.512 V", "brim_test"]
    assert rows["Largest reverse VBE"][-1] == "brim_core"
    assert rows["Largest forward VBC, test mode"] == [
        "281 mV", "281 mV", "307 mV", "brim_test"]
    assert "30 ns of +5 dBm overdrive" in text
    assert "supply of 1.58 V" in text and "Quantity at 1.58 V" in text


@pytest.mark.parametrize("corners, expected", [
    (("tt", "fast_hot"), "brim_test"),
    (("slow_cold", "tt"), "brim_core (slow_cold), brim_test (tt)"),
])
def test_set_by_names_corners_only_where_blocks_differ(corners, expected):
    blocks = {"tt": "brim_test", "fast_hot": "brim_test",
              "slow_cold": "brim_core"}
    assert datasheet.set_by(blocks, corners) == expected


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("vce_test_max_v", "vce_other_v"),
     "missing vce_test_max_v"),
    (lambda text: text.replace("1.5220", "fast"), "not a number"),
    (lambda text: text.replace("1.5220", "nan"), "not finite"),
    (lambda text: text + "vce_test_max_v 1.6\n", "garbled"),
    (lambda text: text + text.splitlines()[0] + "\n", "twice"),
])
def test_garbled_soa_worst_table_fails(run, damage, message, capsys):
    spec, out = run
    path = spec / "soa" / "fast_hot_vdd_1.58" / "soa_worst.txt"
    path.write_text(damage(path.read_text()))
    assert generate(spec, out) == 1
    assert message in capsys.readouterr().err
    assert (out / "datasheet.rst").read_text() == SHEET


# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------

def test_marker_replacement_keeps_the_text_outside():
    text = datasheet.replace_block(SHEET, "characteristics", "new table")
    assert "new table" in text
    assert text.count("stale text") == 1
    before, after = SHEET.split("stale text\n.. characteristics-end")
    assert text.startswith(before + "\nnew table\n\n.. characteristics-end")
    assert text.endswith(".. characteristics-end" + after)


@pytest.mark.parametrize("sheet", [
    SHEET.replace(".. loop-end\n", ""),
    SHEET.replace(".. loop-begin\n", ".. loop-begin\n.. loop-begin\n"),
    SHEET.replace(".. loop-begin\n.. loop-end", ".. loop-end\n.. loop-begin"),
])
def test_marker_faults_fail(sheet):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(sheet, "loop", "body")


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def test_whole_run_writes_sheet_and_curves(run):
    spec, out = run
    assert generate(spec, out) == 0
    text = (out / "datasheet.rst").read_text()
    assert text.startswith("Title\n=====\n\nText before.")
    assert "Text between." in text and text.endswith("Text after.\n")
    assert "stale text" not in text
    assert "Generated by `python3 tools/datasheet.py" in text

    # 5 mV/dB at -20 dBm is 5e-3 / (1e-5 ln(10) / 10) = 2171 V/W
    assert "5.00      2171" in text
    assert re.search(r"^tt +350$", text, re.MULTILINE)
    for name in ("blocks", "transfer", "step", "s11", "test_ratio", "drift"):
        image = out / f"datasheet_{name}.png"
        assert image.read_bytes()[:4] == b"\x89PNG"
        assert b"Generated by" in image.read_bytes()


def test_model_records_draw_their_curves(run, tmp_path):
    spec, out = run
    model = tmp_path / "model"
    model.mkdir()
    (model / "temperature.csv").write_text(
        "temp_c,level_dbm,out_v,error_db\n"
        "-40,-15,0.18,-0.2\n27,-15,0.19,0\n125,-15,0.2,0.3\n")
    assert generate(spec, out, "--model-records", model) == 0
    assert "lines (model)" in (out / "datasheet.rst").read_text()


@pytest.mark.parametrize("content", [
    None,
    "temp_c,level_dbm,out_v\n-40,-15,0.18\n27,-15,0.19\n",
    "temp_c,level_dbm,out_v,error_db\n-40,-15,0.18,nan\n27,-15,0.19,0\n",
    "temp_c,level_dbm,out_v,error_db\n-40,-15,0.18,x\n27,-15,0.19,0\n",
    "temp_c,level_dbm,out_v,error_db\n",
])
def test_missing_or_garbled_model_records_fail(run, tmp_path, content,
                                               capsys):
    spec, out = run
    model = tmp_path / "model"
    model.mkdir()
    if content is not None:
        (model / "temperature.csv").write_text(content)
    assert generate(spec, out, "--model-records", model) == 1
    assert "temperature.csv" in capsys.readouterr().err
    assert (out / "datasheet.rst").read_text() == SHEET
    assert not (out / "datasheet_drift.png").exists()


@pytest.mark.parametrize("damage", [
    "soa/slow_cold_vdd_1.58/soa_worst.txt",
    "drift/tt_sample_7/post.log",
    "testmode/fast_hot_temp_125/post.log",
    "transfer/slow_cold/transfer.dat",
    "values.csv",
])
def test_missing_run_file_fails(run, damage, capsys):
    spec, out = run
    (spec / damage).unlink()
    assert generate(spec, out) == 1
    assert damage.split("/")[-1] in capsys.readouterr().err
    assert (out / "datasheet.rst").read_text() == SHEET


def test_garbled_run_files_fail(run, capsys):
    spec, out = run
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("1.0,ns", "fast,ns"))
    assert generate(spec, out) == 1
    assert "not a number" in capsys.readouterr().err

    second = spec.parent / "second"
    shutil.copytree(spec, second)
    (second / "step" / "tt" / "post.log").write_text("rise_ns = 1.0 ns\n")
    (second / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert generate(second, out) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.rst").write_text(SHEET)
    assert generate(tmp_path / "absent", tmp_path / "doc") == 1
    assert "run folder not found" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Run naming
# ----------------------------------------------------------------------------

def test_run_is_named_by_a_clean_commit(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True,
                       capture_output=True)

    git("init", "-q")
    (tmp_path / "cell.sp").write_text("* cell\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.rst").write_text(SHEET)
    git("add", ".")
    git("-c", "user.name=x", "-c", "user.email=x@x", "commit", "-q", "-m", "x")
    spec = tmp_path / "build" / "spec"
    spec.mkdir(parents=True)
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short",
                           "HEAD"], capture_output=True, text=True).stdout
    out = tmp_path / "doc"

    (out / "datasheet.rst").write_text("rewritten")
    assert datasheet.run_name(spec, out, None) == "commit " + head.strip()
    assert datasheet.run_name(spec, out, "given") == "given"

    (tmp_path / "cell.sp").write_text("* changed cell\n")
    with pytest.raises(datasheet.DatasheetError, match="--run"):
        datasheet.run_name(spec, out, None)
