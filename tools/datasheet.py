#!/usr/bin/env python3
# ============================================================================
# datasheet.py       datasheet curves and tables from a sign-off run
# ============================================================================

import argparse
import csv
import math
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.patches import FancyBboxPatch

sys.path.insert(0, str(Path(__file__).resolve().parent))
import brim_measure as measure
import results_table
import soa_bench

ROOT        = Path(__file__).resolve().parent.parent
CONFIGS     = ("signoff/brim.limits.toml", "signoff/brim.toml")
SHEET       = "datasheet.rst"
LAYOUT_PLOT = "brim_core_layout.png"

# ----------------------------------------------------------------------------
# Choices of the tester procedure and the loop guidance
# ----------------------------------------------------------------------------
# No limits file carries the tester's settling budget, so it is set here
# with the datasheet's own tester and loop requirements.

SETTLE_BUDGET_NS  = 10000.0
WAIT_MARGIN       = 10
TONE_ACCURACY_DB  = 0.2
VOLTMETER_MV      = 0.5
LOOP_POINTS_DBM   = (-20, -15, -10, -5)
RISE_BANDWIDTH    = 0.35
CROSSOVER_SHARE   = 0.2

# Device stress: the soa bench's figures in the absolute limits, each with
# its words, from the worst table that the bench writes in its run folder
SOA_WORST = "soa_worst.txt"
STRESS_FIGURES = (
    ("vce_mission_max_v",       "Largest npn13G2 VCE, mission mode"),
    ("vce_mission_brim_test_v", "Largest npn13G2 VCE in brim_test, mission "
                                "mode"),
    ("vce_test_max_v",          "Largest npn13G2 VCE, test mode"),
    ("vbe_reverse_max_v",       "Largest reverse VBE"),
    ("thin_oxide_max_v",        "Largest thin-oxide terminal voltage"),
    ("vbc_every_mission_mv",    "Largest forward VBC, mission mode without "
                                "the overdrive"),
    ("vbc_every_test_mv",       "Largest forward VBC, test mode"),
)

# Figures
FIGURE_SIZE   = (5.0, 3.2)
FIGURE_DPI    = 100
COLOURS       = ("black", "tab:blue", "tab:red", "tab:green", "tab:purple")
MODEL_COLUMNS = ("temp_c", "level_dbm", "out_v", "error_db")


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

class Setup:
    """Corners, rows, goals, benches and cells of the sign-off files."""

    def __init__(self, paths):
        self.corners, self.goals, self.cells = [], [], []
        self.benches = {}
        for path in paths:
            try:
                data = tomllib.loads(Path(path).read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                fail(f"{path}: {error}")
            self.corners += data.get("corner", [])
            self.goals += data.get("goal", [])
            self.cells += data.get("cell", [])
            for bench in data.get("bench", []):
                self.benches[bench["name"]] = bench
        self.rows = results_table.read_rows(paths)
        if not self.corners:
            fail("no [[corner]] found in " + ", ".join(map(str, paths)))
        self.names = tuple(corner["name"] for corner in self.corners)

    def row_by_figure(self, figure):
        for row in self.rows:
            if row.get("figure") == figure:
                return row
        fail(f"no [[spec]] row has the figure {figure}")

    def post(self, bench, key="post"):
        """Positional words and --options of a bench's post command, or of
        its command where key is "command"."""
        entry = self.benches.get(bench)
        if not entry or key not in entry:
            fail(f"bench {bench} has no {key} command in the configuration")
        words = shlex.split(entry[key])
        scripts = [index for index, word in enumerate(words)
                   if word.endswith(".py")]
        if not scripts:
            fail(f"bench {bench}'s post command runs no Python script")
        words = words[scripts[0] + 1:]
        positional, options = [], {}
        while words:
            word = words.pop(0)
            if word.startswith("--"):
                if not words:
                    fail(f"bench {bench}: {word} has no value")
                options[word[2:]] = words.pop(0)
            else:
                positional.append(word)
        return positional, options

    def post_number(self, bench, name, key="post"):
        value = self.post(bench, key)[1].get(name)
        if value is None:
            fail(f"bench {bench}'s {key} command has no --{name}")
        return number(value, f"bench {bench} --{name}")

    def source(self, row):
        """What a row's figure was simulated on."""
        if row.get("figure", "").startswith("model."):
            return "model"
        drawn = any(cell.get("name") == "brim_core" and "layout" in cell
                    for cell in self.cells)
        return "extracted core" if drawn else "schematic"


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


def words(count):
    names = ("no", "one", "two", "three", "four", "five", "six", "seven",
             "eight", "nine", "ten", "eleven", "twelve")
    return names[count] if 0 <= count < len(names) else str(count)


def temperature_of(label):
    """Temperature of a drift label such as m40 or 125."""
    text = "-" + label[1:] if label.startswith("m") else label
    return number(text, f"drift temperature label {label}")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def run_file(spec, *parts):
    path = spec.joinpath(*parts)
    if not path.is_file():
        fail(f"{path}: file not found")
    return path


def read_log(spec, names, *parts):
    return dict(zip(names, measure.read_values(run_file(spec, *parts),
                                               names)))


def transfer_levels(spec, setup, corner):
    """Settled output of each staircase step, keyed by dBm."""
    files, _ = setup.post("transfer")
    time, output = measure.read_trace(run_file(spec, "transfer", corner,
                                               files[0]))
    return measure.staircase_levels(
        time, output, setup.post_number("transfer", "start"),
        setup.post_number("transfer", "dwell"),
        int(setup.post_number("transfer", "first")),
        int(setup.post_number("transfer", "last")),
        setup.post_number("transfer", "window"))


def step_trace(spec, setup, corner):
    """Time from the edge and output of the step run."""
    files, _ = setup.post("step")
    time, output = measure.read_trace(run_file(spec, "step", corner,
                                               files[0]))
    return time - setup.post_number("step", "edge"), output


def s11_curve(spec, setup, corner):
    files, _ = setup.post("s11")
    frequency, measured = measure.read_port(run_file(spec, "s11", corner,
                                                     files[0]))
    magnitude = np.abs(measure.port_reflection(measured))
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-10))


TESTMODE_NAMES = ("ratio_db", "rf_step_mv", "test_step_mv", "test_ripple_mv",
                  "settle_enable_ns", "settle_zero_ns", "settle_tone_ns")


def testmode_temperatures(setup):
    row = setup.row_by_figure("testmode.ratio_db")
    temperatures = row.get("at", {}).get("temp")
    if not temperatures:
        fail(f"row {row['name']} names no temperatures in its 'at'")
    return [float(temperature) for temperature in temperatures]


def testmode_runs(spec, setup):
    """Post figures of every test-mode run, keyed by corner and
    temperature."""
    runs = {}
    for corner in setup.names:
        for temperature in testmode_temperatures(setup):
            folder = f"{corner}_temp_{temperature:g}"
            runs[corner, temperature] = read_log(
                spec, TESTMODE_NAMES, "testmode", folder, "post.log")
    return runs


def drift_runs(spec, setup):
    """Post figures of every drift sample, keyed by corner, and the
    temperatures that they read."""
    labels, _ = setup.post("drift")
    if not labels:
        fail("the drift bench's post command names no temperature")
    row = setup.row_by_figure("drift.err_db")
    samples = int(row.get("samples", 0))
    if samples < 1:
        fail(f"row {row['name']} gives no mismatch samples")
    names = ["law_n"] + [f"err_{label}_db" for label in labels]
    levels = ["cal_zero_v", "cal_m15_v"]
    for label in labels:
        levels += [f"zero_t_{label}_v", f"drift_t_{label}_v"]
    temperatures = [temperature_of(label) for label in labels]
    runs = {}
    for corner in row.get("corners", setup.names):
        runs[corner] = []
        for sample in range(1, samples + 1):
            folder = f"{corner}_sample_{sample}"
            figures = read_log(spec, names, "drift", folder, "post.log")
            outputs = read_log(spec, levels, "drift", folder, "run.log")
            runs[corner].append({
                "law_n": figures["law_n"],
                "errors": {temperature: figures[f"err_{label}_db"]
                           for temperature, label
                           in zip(temperatures, labels)},
                "gains": {temperature: gain_change(outputs, label,
                                                   f"{corner} {folder}")
                          for temperature, label
                          in zip(temperatures, labels)}})
    return runs, temperatures


def gain_change(outputs, label, where):
    """Change of the -15 dBm step from 27 C to a drift temperature, in
    output dB, each step taken from its own temperature's zero."""
    calibrated = outputs["cal_m15_v"] - outputs["cal_zero_v"]
    drifted = outputs[f"drift_t_{label}_v"] - outputs[f"zero_t_{label}_v"]
    if calibrated <= 0 or drifted <= 0:
        fail(f"{where}: the -15 dBm step is not positive")
    return 20 * math.log10(drifted / calibrated)


def soa_supply(setup):
    """Supply of the soa rows, which names their run folders."""
    vdd = setup.row_by_figure("soa.vce_max_v").get("at", {}).get("vdd")
    if not isinstance(vdd, (int, float)):
        fail("the soa_vce row names no single supply in its 'at'")
    return float(vdd)


def soa_worst(spec, setup, corner):
    """Each stress figure of the soa run at a corner, as (value, block)."""
    folder = f"{corner}_vdd_{soa_supply(setup):g}"
    path = run_file(spec, "soa", folder, SOA_WORST)
    found = {}
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path.name}:{index}"
        if len(fields) < 4:
            fail(f"{where}: garbled line: {line.strip()}")
        if fields[0] == "above_bvceo_v":
            continue
        if fields[0] in found:
            fail(f"{where}: {fields[0]} given twice")
        found[fields[0]] = (number(fields[1], where), fields[2])
    missing = [name for name, _ in STRESS_FIGURES if name not in found]
    if missing:
        fail(f"{path}: missing {', '.join(missing)}")
    return found


def model_records(folder):
    """Model error against temperature, one curve per input level."""
    path = Path(folder) / "temperature.csv"
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"{path}: {error}")
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or set(MODEL_COLUMNS) - set(reader.fieldnames):
        fail(f"{path}: header lacks {', '.join(MODEL_COLUMNS)}")
    curves = {}
    for line_number, line in enumerate(reader, start=2):
        where = f"{path.name}:{line_number}"
        values = {name: number(line[name], where) for name in MODEL_COLUMNS}
        curves.setdefault(values["level_dbm"], []).append(
            (values["temp_c"], values["error_db"]))
    if not curves:
        fail(f"{path}: no records")
    for level, points in curves.items():
        if len(points) < 2:
            fail(f"{path}: {level:g} dBm has fewer than two temperatures")
        curves[level] = sorted(points)
    return curves


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def slope_at(levels, power):
    """Central slope in V/dB at an integer dBm."""
    if power - 1 not in levels or power + 1 not in levels:
        fail(f"staircase has no levels either side of {power} dBm")
    return (levels[power + 1] - levels[power - 1]) / 2


def volts_per_watt(slope, power):
    watts = 1e-3 * 10 ** (power / 10)
    return slope / (watts * math.log(10) / 10)


def round_up(value):
    """Smallest 1, 2, 5 times a power of ten at or above value."""
    if value <= 0:
        fail(f"cannot round {value:g} up to a wait")
    decade = 10 ** math.floor(math.log10(value))
    for step in (1, 2, 5, 10):
        if step * decade >= value * (1 - 1e-12):
            return step * decade


def ratio_to_calibration(runs, corners, temperatures, reference=27.0):
    """Test step over the same corner's 77 GHz step at the reference
    temperature, in dB: what a tester reads against a 27 C calibration."""
    if reference not in temperatures:
        fail(f"the test-mode runs have no {reference:g} C run")
    return {(corner, temperature):
            20 * math.log10(runs[corner, temperature]["test_step_mv"]
                            / runs[corner, reference]["rf_step_mv"])
            for corner in corners for temperature in temperatures}


# ----------------------------------------------------------------------------
# reST output
# ----------------------------------------------------------------------------

def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column)
              for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(f"{cell:<{width}}"
                         for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, text(header), rule]
                     + [text(cells) for cells in lines] + [rule])


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1",
           "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


def replace_block(text, name, body):
    """Text with the lines between `.. NAME-begin` and `.. NAME-end`
    replaced by body; everything else is kept."""
    begin, end = f".. {name}-begin", f".. {name}-end"
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line == begin]
    stops = [index for index, line in enumerate(lines) if line == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        fail(f"{SHEET} needs one '{begin}' line followed by one '{end}' "
             f"line")
    return "\n".join(lines[:starts[0] + 1] + ["", body.strip("\n"), ""]
                     + lines[stops[0]:])


def decibels(value):
    return f"{value:+.2f}"


# ----------------------------------------------------------------------------
# Generated blocks
# ----------------------------------------------------------------------------

def conditions_block(setup):
    supplies = [corner["vdd"] for corner in setup.corners]
    temperatures = [corner["temp"] for corner in setup.corners]
    logic = [corner.get("params", {}).get("vdig") for corner in setup.corners]
    if None in logic:
        fail("a corner gives no vdig, the logic supply of TEST_EN")
    lines = [[corner["name"], corner.get("process", "tt"),
              f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
              corner.get("res", "typ"), corner.get("cap", "typ"),
              corner.get("hbt", "typ"), f"{vdig:.2f} V"]
             for corner, vdig in zip(setup.corners, logic)]
    return "\n\n".join([
        f"Brim operates from a supply of {min(supplies):.2f} to "
        f"{max(supplies):.2f} V over {min(temperatures):g} to "
        f"{max(temperatures):g} C, with TEST_EN driven from a logic supply "
        f"of {min(logic):.2f} to {max(logic):.2f} V. Every figure of this "
        f"datasheet is judged at the {words(len(setup.corners))} corners "
        f"in the table below.",
        simple_table(["Corner", "MOS", "VCC", "Temperature", "Resistors",
                      "Capacitors", "HBT", "Logic supply"], lines)])


def characteristics_block(setup, values, run):
    header = ["Row", "Parameter", "Limit"] + list(setup.names) + ["Source"]
    lines = []
    for row in setup.rows:
        cells, found = [], False
        for corner in setup.names:
            entries = values.get((row["name"], corner))
            if not entries and corner not in row.get("corners", setup.names):
                cells.append("n/a")
                continue
            if not entries:
                cells.append("not run")
                continue
            cells.append(f"{results_table.worst(row, entries)[0]:.4g}")
            found = True
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "").split(";")[0].strip()
        about = about[:1].upper() + about[1:]
        lines.append([name, about, results_table.limit_text(row)] + cells
                     + [setup.source(row) if found else "none"])
    widths = [14, 34, 12] + [9] * len(setup.names) + [11]
    return "\n\n".join([
        f"The table below gives every row of the specification and the "
        f"project's own rows, with the worst figure of each row at each "
        f"corner over its temperatures, supplies or mismatch samples. The "
        f"figures come from the sign-off run of {run}. \"Extracted core\" "
        f"means that brim_core was simulated as extracted from its layout "
        f"and brim_sub and brim_test as schematics. A stretch row is "
        f"printed for information and gates nothing, and n/a marks a "
        f"corner at which a row is not specified.",
        list_table(header, lines, widths)])


def curves_block(setup, run, with_model):
    source = setup.source(setup.row_by_figure("transfer.monotonic"))
    samples = setup.row_by_figure("drift.err_db").get("samples")
    every = f"the {words(len(setup.names))} corners"
    figures = [
        ("datasheet_transfer.png",
         f"Output against 77 GHz input power at {every}, from the "
         f"transfer runs of the sign-off run of {run} ({source})."),
        ("datasheet_step.png",
         f"Output for a -25 to -10 dBm input step at {every}, from "
         f"the step runs of the sign-off run of {run} ({source})."),
        ("datasheet_s11.png",
         f"Input reflection at the port over 76 to 81 GHz with the test "
         f"path off, from the s11 runs of the sign-off run of {run} "
         f"({source})."),
        ("datasheet_test_ratio.png",
         f"Ratio of the 1 GHz test step to the 77 GHz step, both at "
         f"-15 dBm, against temperature at {every}, from the "
         f"testmode runs of the sign-off run of {run} ({source})."),
        ("datasheet_drift.png",
         f"Error at -15 dBm after the one 27 C calibration, in dB of "
         f"equivalent input, for the {samples} mismatch samples of each "
         f"corner as points from the drift runs of the sign-off run of "
         f"{run} ({source})"
         + (", with the model's error at each level of its records "
            "(doc/model_records.md) as lines (model)." if with_model
            else ".")),
        (LAYOUT_PLOT,
         "Layout of brim_core as drawn, plotted by "
         "`make doc/brim_core_layout.png` from the GDS that `make layout` "
         "writes, with no simulation behind it."),
    ]
    out = []
    for order, (image, caption) in enumerate(figures, start=2):
        out += [f".. figure:: {image}", "   :width: 70%", "",
                f"   Figure {order}. {caption}", ""]
    return "\n".join(out)


def calibration_block(setup, drift, temperatures):
    row = setup.row_by_figure("drift.err_db")
    lines = []
    for corner, samples in drift.items():
        laws = [sample["law_n"] for sample in samples]
        cells = [corner, f"{min(laws):.3f} to {max(laws):.3f}"]
        for temperature in temperatures:
            errors = [sample["errors"][temperature] for sample in samples]
            cells.append(f"{decibels(min(errors))} to "
                         f"{decibels(max(errors))}")
        lines.append(cells)
    worst = max(abs(error) for samples in drift.values()
                for sample in samples for error in sample["errors"].values())
    count = len(next(iter(drift.values())))
    verdict = ("lies within" if worst <= row["max"] else "exceeds")
    return "\n\n".join([
        f"The drift runs repeat this calibration on each of {count} "
        f"mismatch samples at each corner and then read the output at "
        f"-15 dBm at " + " and ".join(f"{value:g} C" for value in
                                      temperatures)
        + " against it. The table below gives the range of the law "
        f"exponent over the samples and the range of the error that "
        f"remains, in dB of equivalent input, from the sign-off run. Every "
        f"error {verdict} the specification's {row['max']:g} dB, and the "
        f"drift row of section 6 gives the worst.",
        simple_table(["Corner", "Law exponent n"]
                     + [f"Error at {value:g} C (dB)" for value in
                        temperatures], lines)])


def tester_block(setup, runs, drift, drift_temperatures):
    corners = setup.names
    temperatures = testmode_temperatures(setup)
    against = ratio_to_calibration(runs, corners, temperatures)
    goal = next((goal for goal in setup.goals
                 if goal.get("figure") == "test_ratio_spread_db"), None)
    if goal is None or "max" not in goal:
        fail("no [[goal]] test_ratio_spread_db with a max")

    # Measured ratios
    ratios = {key: run["ratio_db"] for key, run in runs.items()}
    low = min(ratios, key=ratios.get)
    high = max(ratios, key=ratios.get)
    spread = ratios[high] - ratios[low]
    lines = [[corner, f"{temperature:g} C",
              f"{runs[corner, temperature]['test_step_mv']:.1f}",
              decibels(ratios[corner, temperature]),
              decibels(against[corner, temperature]),
              f"{runs[corner, temperature]['test_ripple_mv']:.1f}"]
             for corner in corners for temperature in temperatures]
    met = spread <= goal["max"]
    spread_text = (
        f"Over the {words(len(corners))} corners and "
        f"{words(len(temperatures))} temperatures the ratio runs "
        f"from {decibels(ratios[low])} dB ({low[0]}, {low[1]:g} C) to "
        f"{decibels(ratios[high])} dB ({high[0]}, {high[1]:g} C). That "
        f"spread of {spread:.2f} dB "
        + (f"meets the specification's goal of {goal['max']:g} dB."
           if met else
           f"is larger than the specification's goal of {goal['max']:g} "
           f"dB, so the goal is not met. The pass limits below therefore "
           f"take the measured range at each tester temperature, with "
           f"guard bands, rather than a window of the goal's width."))

    # Waits
    events = [("TEST_EN rising, tone on", "settle_enable_ns"),
              ("Tone stopped", "settle_zero_ns"),
              ("Tone started", "settle_tone_ns")]
    wait_lines, within = [], True
    for label, name in events:
        key = max(runs, key=lambda key: runs[key][name])
        settle = runs[key][name]
        wait = round_up(WAIT_MARGIN * settle)
        within = within and wait <= SETTLE_BUDGET_NS
        wait_lines.append([label, f"{settle:.0f} ns ({key[0]}, {key[1]:g} C)",
                           f"{wait / 1000:g} us"])
    wait_text = (
        f"Each wait below is {WAIT_MARGIN} times the longest settling of "
        f"the {words(len(runs))} runs, rounded up, where settling ends when "
        f"the mean of "
        f"OUT over one tone period stays within 1 % of the test step of its "
        f"final level. "
        + ("Every wait is within the tester settling budget of "
           f"{SETTLE_BUDGET_NS / 1000:g} us that the Brim architecture, "
           f"section 3, sets." if within else
           f"A wait exceeds the tester settling budget of "
           f"{SETTLE_BUDGET_NS / 1000:g} us that the Brim architecture, "
           f"section 3, sets."))

    # Guard bands
    law = max(sample["law_n"] for samples in drift.values()
              for sample in samples)
    tone_guard = 2 * law * TONE_ACCURACY_DB
    smallest = min(run["test_step_mv"] for run in runs.values())
    meter_guard = 20 * math.log10(1 + 2 * VOLTMETER_MV / smallest)
    mismatch = {}
    for temperature in temperatures:
        if temperature not in drift_temperatures:
            mismatch[temperature] = (0.0, 0.0)
            continue
        below = above = 0.0
        for samples in drift.values():
            gains = [sample["gains"][temperature] for sample in samples]
            centre = float(np.mean(gains))
            below = max(below, centre - min(gains))
            above = max(above, max(gains) - centre)
        mismatch[temperature] = (below, above)
    guard_text = (
        f"The detection law exponent at -15 dBm is at most {law:.3f} in the "
        f"drift runs' calibrations, so a tone level error of x dB moves the "
        f"test step by up to {2 * law:.2f} x dB. The tone must therefore be "
        f"held within {TONE_ACCURACY_DB:g} dB of its level, which moves the "
        f"ratio by up to {tone_guard:.2f} dB. The voltmeter must read OUT "
        f"within {VOLTMETER_MV:g} mV, and that error on each of the two "
        f"readings moves the smallest test step of the runs, "
        f"{smallest:.1f} mV, by up to {meter_guard:.2f} dB.",
        "The test step is taken from the zero at the tester's "
        "temperature, so the zero level's drift does not enter it, but "
        "away from 27 C the part's gain has moved from its calibration by "
        "an amount that differs between mismatch samples. The drift runs "
        "give each sample's -15 dBm step at each temperature end against "
        "its own step at 27 C, and the spread of that change about each "
        "corner's mean widens the limits at that end. The test-mode runs "
        "themselves carry no mismatch draw, so the limits do not cover "
        "mismatch between the test path and the 77 GHz path.")

    limit_lines = []
    groups = [(f"{temperature:g} C", [temperature])
              for temperature in temperatures]
    groups.append((f"{min(temperatures):g} to {max(temperatures):g} C",
                   temperatures))
    for label, members in groups:
        values = [against[corner, temperature] for corner in corners
                  for temperature in members]
        below = max(mismatch[temperature][0] for temperature in members)
        above = max(mismatch[temperature][1] for temperature in members)
        lower = min(values) - tone_guard - meter_guard - below
        upper = max(values) + tone_guard + meter_guard + above
        limit_lines.append([label, decibels(min(values)),
                            decibels(max(values)),
                            f"{below:.2f}, {above:.2f}",
                            decibels(lower), decibels(upper)])

    return "\n\n".join([
        "The table below gives each test-mode run's test step, its ratio "
        "to the 77 GHz step at -15 dBm of the same run, its ratio to the "
        "same corner's 77 GHz step at 27 C, which stands in for the part's "
        "own calibration, and the 1 GHz ripple at OUT, peak to peak.",
        simple_table(["Corner", "Temperature", "Test step (mV)",
                      "Ratio (dB)", "Ratio to 27 C (dB)", "Ripple (mV)"],
                     lines),
        spread_text,
        wait_text,
        simple_table(["Event", "Longest settling", "Wait"], wait_lines),
        *guard_text,
        "The pass limits for each tester temperature follow in the table "
        "below. Each is the measured range of the ratio to the 27 C "
        f"response at that temperature, widened by the tone guard of "
        f"{tone_guard:.2f} dB, the voltmeter guard of {meter_guard:.2f} dB "
        f"and the mismatch guard below and above. A tester at any other "
        f"temperature in the range uses the last line.",
        simple_table(["Tester temperature", "Least (dB)", "Greatest (dB)",
                      "Mismatch guard (dB)", "Lower limit (dB)",
                      "Upper limit (dB)"], limit_lines)])


def set_by(blocks, corners):
    """The blocks that set a figure, each with its corners where they
    differ."""
    by_block = {}
    for corner in corners:
        by_block.setdefault(blocks[corner], []).append(corner)
    if len(by_block) == 1:
        return next(iter(by_block))
    return ", ".join(f"{block} ({', '.join(names)})"
                     for block, names in by_block.items())


def stress_block(setup, worst, run):
    vdd = soa_supply(setup)
    overdrive = setup.post_number("soa", "overdrive", "command")
    lines = []
    for figure, about in STRESS_FIGURES:
        cells, blocks = [], {}
        for corner in setup.names:
            value, blocks[corner] = worst[corner][figure]
            cells.append(f"{value:.0f} mV" if figure.endswith("_mv")
                         else f"{value:.3f} V")
        lines.append([about] + cells + [set_by(blocks, setup.names)])
    source = setup.source(setup.row_by_figure("soa.vce_max_v"))
    widths = [34] + [11] * len(setup.names) + [22]
    return "\n\n".join([
        f"The soa bench of the sign-off reads every npn13G2 and thin-oxide "
        f"MOS at a supply of {vdd:.2f} V at each corner. In mission mode it "
        f"runs from zero input through -15 dBm, -5 dBm and "
        f"{overdrive * 1e9:g} ns of +5 dBm overdrive, and separately from "
        f"zero input straight to -5 dBm with a {soa_bench.EDGE * 1e12:g} ps "
        f"edge. In test mode it raises TEST_EN with the tone applied. The "
        f"table below gives its worst figures from the sign-off run of "
        f"{run} ({source}, brim_sub and brim_test as schematics) with the "
        f"block that sets each.",
        list_table([f"Quantity at {vdd:.2f} V"] + list(setup.names)
                   + ["Set by"], lines, widths)])


def loop_block(setup, levels, rises):
    corners = setup.names
    lines = []
    slopes = {}
    for power in LOOP_POINTS_DBM:
        cells = [f"{power} dBm"]
        for corner in corners:
            slope = slope_at(levels[corner], power)
            if slope <= 0:
                fail(f"{corner}: the slope at {power} dBm is not positive")
            slopes[corner, power] = slope
            cells += [f"{slope * 1e3:.2f}",
                      f"{volts_per_watt(slope, power):.0f}"]
        lines.append(cells)
    header = ["Input"]
    for corner in corners:
        header += [f"{corner} mV/dB", f"{corner} V/W"]

    bandwidths = {corner: RISE_BANDWIDTH / rises[corner] * 1e3
                  for corner in corners}
    slowest = min(bandwidths, key=bandwidths.get)
    crossover = CROSSOVER_SHARE * bandwidths[slowest]
    lag = math.degrees(math.atan(CROSSOVER_SHARE))
    steepest = max(slopes, key=slopes.get)
    flattest = min(slopes, key=slopes.get)
    return "\n\n".join([
        "The table below gives the output's small-signal slope at the "
        "loop's operating points, in mV per dB of input and in V per W of "
        "input power, at each corner. Each slope is the central difference "
        "of the settled transfer levels 1 dB either side, from the transfer "
        "runs of the sign-off run.",
        simple_table(header, lines),
        f"Over these points the slope changes by a factor of "
        f"{slopes[steepest] / slopes[flattest]:.1f}, from "
        f"{slopes[flattest] * 1e3:.2f} mV/dB ({flattest[0]}, "
        f"{flattest[1]} dBm) to {slopes[steepest] * 1e3:.2f} mV/dB "
        f"({steepest[0]}, {steepest[1]} dBm), and the loop's gain changes "
        f"with it.",
        "The output's bandwidth is estimated as "
        f"{RISE_BANDWIDTH:g} over the 10-90 % rise of the step runs, which "
        "assumes a single dominant pole. The table below gives it at each "
        "corner.",
        simple_table(["Corner", "Bandwidth (MHz)"],
                     [[corner, f"{bandwidths[corner]:.0f}"]
                      for corner in corners]),
        f"The lowest bandwidth, {bandwidths[slowest]:.0f} MHz at "
        f"{slowest}, sets the loop. With the crossover at no more than "
        f"{CROSSOVER_SHARE:g} of it, {crossover:.0f} MHz, the detector's "
        f"pole costs at most {lag:.0f} degrees of phase margin. The "
        f"crossover is to be set at the steepest slope, where the loop's "
        f"gain is highest. At the flattest slope the same loop crosses "
        f"over near {crossover * slopes[flattest] / slopes[steepest]:.1f} "
        f"MHz, which sets its slowest settling."])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def colour(index):
    return COLOURS[index % len(COLOURS)]


def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path, note):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI,
                   metadata={"Description": note, "Software": "matplotlib"})
    plt.close(figure)


def plot_transfer(levels, corners, path, note):
    figure, axes = new_figure()
    for index, corner in enumerate(corners):
        powers = sorted(levels[corner])
        axes.plot(powers, [levels[corner][power] * 1e3 for power in powers],
                  "o-", color=colour(index), markersize=3, linewidth=1.2,
                  label=corner)
    axes.set_xlabel("77 GHz input power (dBm)")
    axes.set_ylabel("OUT (mV)")
    axes.legend(loc="upper left", fontsize=8)
    save(figure, path, note)


def plot_step(traces, corners, path, note):
    figure, axes = new_figure()
    for index, corner in enumerate(corners):
        time, output = traces[corner]
        after = time >= -2e-9
        axes.plot(time[after] * 1e9, output[after] * 1e3,
                  color=colour(index), linewidth=1.2, label=corner)
    axes.set_xlabel("Time from the input step (ns)")
    axes.set_ylabel("OUT (mV)")
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path, note)


def plot_s11(curves, corners, limit, path, note):
    figure, axes = new_figure()
    for index, corner in enumerate(corners):
        frequency, level = curves[corner]
        axes.plot(frequency / 1e9, level, color=colour(index),
                  linewidth=1.2, label=corner)
    axes.axhline(limit, color="tab:orange", linestyle="--", linewidth=1,
                 label="limit")
    axes.set_ylim(top=limit + 6)
    axes.set_xlim(76, 81)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(loc="upper center", fontsize=8, ncol=4)
    save(figure, path, note)


def plot_test_ratio(runs, corners, temperatures, path, note):
    figure, axes = new_figure()
    for index, corner in enumerate(corners):
        axes.plot(temperatures,
                  [runs[corner, temperature]["ratio_db"]
                   for temperature in temperatures],
                  "o-", color=colour(index), markersize=4, linewidth=1.2,
                  label=corner)
    axes.set_xticks(temperatures)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Test ratio (dB)")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, path, note)


def plot_drift(drift, temperatures, limit, model, path, note):
    figure, axes = new_figure()
    offsets = np.linspace(-4, 4, len(drift))
    for index, (corner, samples) in enumerate(drift.items()):
        for order, temperature in enumerate(temperatures):
            errors = [sample["errors"][temperature] for sample in samples]
            axes.plot([temperature + offsets[index]] * len(errors), errors,
                      "o", color=colour(index), markersize=3.5,
                      alpha=0.75, label=corner if order == 0 else None)
    if model:
        styles = ("-", "--", ":", "-.")
        for index, (level, points) in enumerate(sorted(model.items())):
            axes.plot([point[0] for point in points],
                      [point[1] for point in points],
                      styles[index % len(styles)], color="0.45",
                      linewidth=1.0, label=f"model, {level:g} dBm")
    for bound in (-limit, limit):
        axes.axhline(bound, color="tab:orange", linestyle="--", linewidth=1,
                     label="limit" if bound > 0 else None)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.plot([27], [0], "s", markerfacecolor="white", color="black",
              markersize=5, label="calibration")
    axes.set_ylim(-limit - 0.3, limit + 1.0)
    axes.set_xticks(sorted(set(temperatures) | {27}))
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Error after 27 C calibration (dB)")
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    save(figure, path, note)


def plot_blocks(path, note):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=FIGURE_DPI)
    axes.set_xlim(0, 12.8)
    axes.set_ylim(0, 7.2)
    axes.axis("off")

    def box(x, y, width, height, text, style="-"):
        axes.add_patch(FancyBboxPatch(
            (x, y), width, height, boxstyle="round,pad=0,rounding_size=0.1",
            facecolor="white", edgecolor="black", linestyle=style,
            linewidth=1.0, zorder=2))
        axes.text(x + width / 2, y + height / 2, text, ha="center",
                  va="center", fontsize=7.5, zorder=3)

    def outline(x, y, width, height, text, style, weight="normal"):
        axes.add_patch(FancyBboxPatch(
            (x, y), width, height, boxstyle="square,pad=0", fill=False,
            linestyle=style, linewidth=1.3 if style == "-" else 0.9))
        axes.text(x + 0.12, y + height - 0.12, text, ha="left", va="top",
                  fontsize=7.5, weight=weight)

    def wire(points, text=None, at=None, arrow=True, align="center"):
        xs, ys = zip(*points)
        axes.plot(xs[:-1] if arrow else xs, ys[:-1] if arrow else ys,
                  color="black", linewidth=0.9, zorder=1)
        if arrow:
            axes.annotate("", xy=points[-1], xytext=points[-2],
                          arrowprops={"arrowstyle": "-|>", "linewidth": 0.9,
                                      "color": "black",
                                      "shrinkA": 0, "shrinkB": 0})
        if text:
            axes.text(*at, text, ha=align, va="bottom", fontsize=6.5)

    def dot(x, y):
        axes.plot([x], [y], "o", color="black", markersize=3, zorder=3)

    # Outlines
    outline(2.8, 0.3, 8.0, 6.6, "Brim", "-", "bold")
    outline(3.2, 2.1, 3.8, 4.2, "brim_core (drawn)", ":")

    # Blocks
    box(0.2, 4.3, 1.7, 1.3, "input_network\n(outside the IP)", "--")
    box(3.5, 4.9, 1.8, 0.9, "det_cell\ndetector")
    box(3.5, 3.6, 1.8, 0.9, "det_cell\nreference")
    box(5.5, 2.3, 1.3, 1.0, "ptat2_bias")
    box(7.9, 3.9, 1.8, 1.7, "brim_sub\npair, servo,\nfollower")
    box(7.1, 0.6, 2.5, 1.0, "brim_test\ngain stage, arm RT")

    # RF input
    wire([(0.0, 4.95), (0.2, 4.95)])
    axes.text(0.05, 5.75, "PORT, 50 Ohm", fontsize=6.5)
    wire([(1.9, 5.35), (3.5, 5.35)], "RF_E", (2.0, 5.4), align="left")
    wire([(1.9, 4.6), (3.2, 4.6)], "RF_RET", (2.0, 4.65), align="left")
    axes.text(3.3, 4.62, "CRET, RDC", fontsize=6, va="bottom")

    # Detector to subtractor
    wire([(5.3, 5.35), (7.9, 5.35)], "DET", (6.35, 5.4))
    wire([(5.3, 4.05), (7.9, 4.05)], "REF", (6.35, 4.1))

    # Bias
    wire([(5.5, 2.8), (4.4, 2.8), (4.4, 3.6)], "VB to both cells",
         (3.45, 2.3), align="left")
    wire([(6.8, 3.0), (8.5, 3.0), (8.5, 3.9)], "ITAIL, IEF, ISERVO",
         (8.6, 3.05), align="left")
    wire([(6.1, 2.3), (6.1, 1.1), (7.1, 1.1)], "ITEST", (6.2, 1.6),
         align="left")

    # Test path
    wire([(7.1, 0.8), (3.0, 0.8), (3.0, 4.6)], "RT into RF_RET",
         (4.6, 0.85))
    dot(3.0, 4.6)
    wire([(7.4, 1.6), (7.4, 5.35)], arrow=False)
    dot(7.4, 4.05)
    dot(7.4, 5.35)
    axes.text(7.5, 1.75, "switched filters on DET, REF", fontsize=6.5)

    # Pins on the right
    wire([(9.7, 4.75), (12.6, 4.75)], "OUT", (11.7, 4.8))
    wire([(12.6, 2.5), (6.8, 2.5)], "IREF", (11.7, 2.55))
    wire([(12.6, 1.3), (9.6, 1.3)], "TEST_IN", (11.7, 1.35))
    wire([(12.6, 0.85), (9.6, 0.85)], "TEST_EN", (11.7, 0.9))
    axes.text(10.6, 6.55, "VCC and GND reach every block", fontsize=6.5,
              ha="right")
    save(figure, path, note)


# ----------------------------------------------------------------------------
# Run naming
# ----------------------------------------------------------------------------

def git(folder, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(folder), *arguments],
                                capture_output=True, text=True, timeout=30)
    except OSError as error:
        fail(f"git: {error}")
    if result.returncode != 0:
        fail(f"{folder} is in no git checkout, so its run has no commit; "
             f"name the run with --run")
    return result.stdout.strip()


def run_name(spec, out, given):
    """The run's name: given, or the commit of the checkout holding it.

    The datasheet's own folder is left out of the check for changes, so
    that the script can run again on the checkout that it writes into.
    """
    if given:
        return given
    top = Path(git(spec, "rev-parse", "--show-toplevel")).resolve()
    paths = ["--", "."]
    if out.resolve().is_relative_to(top):
        paths.append(f":(exclude){out.resolve().relative_to(top)}")
    if git(top, "status", "--porcelain", "--untracked-files=no", *paths):
        fail(f"{top} has changes that no commit holds, so its run is no "
             f"commit's; name the run with --run")
    return "commit " + git(top, "rev-parse", "--short", "HEAD")


def shown(path):
    """A path as the command line should show it."""
    path = Path(path).resolve()
    try:
        top = Path(git(path if path.is_dir() else path.parent,
                       "rev-parse", "--show-toplevel"))
        return str(path.relative_to(top))
    except (DatasheetError, ValueError):
        return str(path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def build(arguments):
    spec = Path(arguments.spec).resolve()
    if not spec.is_dir():
        fail(f"{arguments.spec}: run folder not found")
    out = Path(arguments.out)
    for name in (SHEET, LAYOUT_PLOT):
        if not (out / name).is_file():
            fail(f"{out / name}: file not found")
    sheet = out / SHEET
    run = run_name(spec, out, arguments.run)

    command = f"python3 tools/datasheet.py {shown(spec)}"
    if arguments.model_records:
        command += f" --model-records {arguments.model_records}"
    command += f" --out {arguments.out}"
    note = (f"Generated by `{command}` from the sign-off run of {run}; "
            f"edit tools/datasheet.py, not this output.")

    # Inputs
    setup = Setup(arguments.config)
    values = results_table.read_values(run_file(spec, "values.csv"),
                                       setup.names)
    corners = setup.names
    levels = {corner: transfer_levels(spec, setup, corner)
              for corner in corners}
    traces = {corner: step_trace(spec, setup, corner) for corner in corners}
    reflections = {corner: s11_curve(spec, setup, corner)
                   for corner in corners}
    rises = {corner: read_log(spec, ["rise_ns"], "step", corner,
                              "post.log")["rise_ns"] for corner in corners}
    tests = testmode_runs(spec, setup)
    drift, drift_temperatures = drift_runs(spec, setup)
    worst = {corner: soa_worst(spec, setup, corner) for corner in corners}
    model = (model_records(arguments.model_records)
             if arguments.model_records else None)

    # Text, before anything is written
    comment = f".. {note}"
    blocks = {
        "stress":          stress_block(setup, worst, run),
        "conditions":      conditions_block(setup),
        "characteristics": characteristics_block(setup, values, run),
        "curves":          curves_block(setup, run, model is not None),
        "calibration":     calibration_block(setup, drift,
                                             drift_temperatures),
        "tester":          tester_block(setup, tests, drift,
                                        drift_temperatures),
        "loop":            loop_block(setup, levels, rises),
    }
    text = sheet.read_text()
    for name, body in blocks.items():
        text = replace_block(text, name, comment + "\n\n" + body)

    # Figures
    plot_blocks(out / "datasheet_blocks.png", note)
    plot_transfer(levels, corners, out / "datasheet_transfer.png", note)
    plot_step(traces, corners, out / "datasheet_step.png", note)
    plot_s11(reflections, corners,
             setup.row_by_figure("s11.s11_max_db")["max"],
             out / "datasheet_s11.png", note)
    plot_test_ratio(tests, corners, testmode_temperatures(setup),
                    out / "datasheet_test_ratio.png", note)
    plot_drift(drift, drift_temperatures,
               setup.row_by_figure("drift.err_db")["max"], model,
               out / "datasheet_drift.png", note)
    sheet.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a sign-off run")
    parser.add_argument("--model-records",
                        help="folder of the model's records")
    parser.add_argument("--out", default="doc",
                        help="folder of the datasheet and its curves")
    parser.add_argument("--run", help="name of the run, in place of its "
                        "checkout's commit")
    parser.add_argument("--config", nargs="+",
                        default=[str(ROOT / path) for path in CONFIGS],
                        help="limits and configuration files")
    arguments = parser.parse_args(argv)
    try:
        build(arguments)
    except (DatasheetError, measure.MeasureError,
            results_table.TableError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
