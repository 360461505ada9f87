#!/usr/bin/env python3
# ============================================================================
# model_records.py   fitted model over the full range and temperature
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import brim_measure as measure
import command_bench as bench
import model_bench
import model_fit as fit

LEVELS = {"m30": -30.0, "m15": -15.0, "m5": -5.0}
ENDS = {"m40": -40.0, "125": 125.0}
TRANSFER = (-40.0, 0.0, 0.5)
TONE_DBM = -15.0


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def calibrated_errors(calibration_dbm, calibration_out, level, outputs):
    """Equivalent-input error of each output at level, read through the
    27 C transfer curve, which stands for the one calibration, with a
    bound: an output beyond the curve's ends reads as that end, and its
    error is then a least ("at least") or a greatest ("at most") value."""
    low, high = calibration_out[0], calibration_out[-1]
    errors, bounds = [], []
    for output in outputs:
        inside = min(max(output, low), high)
        errors += fit.equivalent_error([level], [inside], calibration_dbm,
                                       calibration_out)
        bounds.append("at least" if output > high else
                      "at most" if output < low else "")
    return errors, bounds


def test_ratios(zero, rf_on, test_zero, test_on):
    """20 log10 of the test step over the 77 GHz step, point by point."""
    rf_step = np.asarray(rf_on) - np.asarray(zero)
    test_step = np.asarray(test_on) - np.asarray(test_zero)
    if np.any(rf_step <= 0) or np.any(test_step <= 0):
        measure.fail("a 77 GHz or test step is not positive")
    return list(20 * np.log10(test_step / rf_step))


def transfer_points(sweep_dbm, sweep_out, first, last, step):
    """The sweep's outputs at first, first + step, ... last dBm."""
    points = []
    for level in np.arange(first, last + step / 2, step):
        near = int(np.argmin(np.abs(sweep_dbm - level)))
        if abs(sweep_dbm[near] - level) > 1e-6:
            measure.fail(f"the sweep has no point at {level:g} dBm")
        points.append((float(level), float(sweep_out[near])))
    return points


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def sweep(folder, name, scale):
    names, data = measure.read_waveform(folder / name, scale)
    if names[1:] != ["v(OUT)"]:
        measure.fail(f"{name}: expected {scale} and v(OUT)")
    return data[:, 0], data[:, 1]


def run_records(run):
    """Runs benches/model/records.sp on the card of the model bench's run
    folder, in a folder of its own beside it."""
    for name in ("model_card.sp", "brim.osdi", "header.spice"):
        if not (run / name).is_file():
            measure.fail(f"{run / name}: file not found")
    folder = run / "records"
    folder.mkdir(exist_ok=True)
    bench.write_spiceinit(folder, [run / "brim.osdi"])
    deck = (bench.ROOT / "benches" / "model" / "records.sp").read_text()
    bench.ngspice(folder, "records", bench.assemble(
        deck, [run / "header.spice", run / "model_card.sp"]))
    return folder


# the files that a model bench run reads, as the Makefile's MODEL_SOURCES
SOURCES = ("cells", "benches", "layout", "models", "tools", "signoff")


def compare_ends(run, folder):
    """The whole circuit's staircase at each temperature end, run as the
    model bench runs it at 27 C, against the model's sweep there."""
    header = (run / "header.spice").read_text()
    if len(re.findall(r"^\.temp\s+\S+$", header, re.M)) != 1:
        measure.fail(f"{run / 'header.spice'}: no single .temp line")
    deck = (bench.ROOT / "benches" / "model" / "compare.sp").read_text()
    rows, worst = [], {}
    for label, celsius in ENDS.items():
        end = folder / f"compare_{label}"
        end.mkdir(exist_ok=True)
        (end / "header.spice").write_text(re.sub(
            r"^\.temp\s+\S+$", f".temp {celsius:g}", header, flags=re.M))
        bench.write_spiceinit(end)
        bench.ngspice(end, "compare", bench.assemble(
            deck, [end / "header.spice", run / "cells.spice",
                   bench.kit() / bench.STDCELLS]))
        names, data = measure.read_waveform(end / "compare.dat", "time")
        _, outputs = model_bench.staircase_means(
            data[:, 0], model_bench.column(names, data, "v(OUT)"),
            model_bench.COMPARE)
        model_dbm, model_out = sweep(folder, f"records_transfer_{label}.dat",
                                     "v-sweep")
        levels = model_bench.levels(model_bench.COMPARE)
        errors = fit.equivalent_error(levels, outputs, model_dbm, model_out)
        worst[celsius] = (levels[fit.worst(errors)], errors[fit.worst(errors)])
        rows += [(celsius, level, output, error) for level, output, error
                 in zip(levels, outputs, errors)]
    return rows, worst


def commit():
    def git(*arguments):
        return subprocess.run(["git", "-C", str(bench.ROOT), *arguments],
                              capture_output=True, text=True).stdout.strip()
    name = git("rev-parse", "--short", "HEAD") or "no commit"
    if git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES):
        name += " with changes to its sources that no commit holds"
    return name


def bench_figures(run):
    """The model bench's printed figures, from its command log."""
    path = run / "command.log"
    if not path.is_file():
        measure.fail(f"{path}: file not found")
    figures = re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)
    if not any(name == "err_db" for name, _ in figures):
        measure.fail(f"{path}: the model bench printed no err_db")
    return [(name, measure.parse_number(value, name))
            for name, value in figures]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_csv(path, header, rows):
    lines = [",".join(header)]
    lines += [",".join(value if isinstance(value, str) else f"{value:.6g}"
                       for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def records(run, out):
    folder = run_records(run)
    calibration_dbm, calibration_out = sweep(folder, "records_transfer.dat",
                                             "v-sweep")
    temperature, zero = sweep(folder, "records_zero.dat", "temp-sweep")

    rows, worst = [], {}
    outputs = {}
    for label, level in LEVELS.items():
        temps, values = sweep(folder, f"records_{label}.dat", "temp-sweep")
        if not np.allclose(temps, temperature):
            measure.fail(f"records_{label}.dat: other temperatures")
        outputs[label] = values
        errors, bounds = calibrated_errors(calibration_dbm, calibration_out,
                                           level, values)
        number = fit.worst(errors)
        worst[level] = (errors[number], bounds[number])
        rows += [(celsius, level, value, error, bound) for
                 celsius, value, error, bound
                 in zip(temperature, values, errors, bounds)]

    _, test_zero = sweep(folder, "records_test_zero.dat", "temp-sweep")
    _, test_on = sweep(folder, "records_test_on.dat", "temp-sweep")
    ratios = test_ratios(zero, outputs["m15"], test_zero, test_on)
    transfer = transfer_points(calibration_dbm, calibration_out, *TRANSFER)
    ends, ends_worst = compare_ends(run, folder)

    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "ends.csv",
              ("temp_c", "level_dbm", "transistor_v", "error_db"), ends)
    write_csv(out / "transfer.csv", ("level_dbm", "out_v"), transfer)
    write_csv(out / "temperature.csv",
              ("temp_c", "level_dbm", "out_v", "error_db", "bound"), rows)
    write_csv(out / "test_ratio.csv", ("temp_c", "ratio_db"),
              list(zip(temperature, ratios)))
    return transfer, worst, list(zip(temperature, ratios)), ends_worst


def summary(run, transfer, worst, ratios, figures, ends_worst, bench_commit):
    lines = [
        "# Model records",
        "",
        "Generated by `make model-records`: `signoff sim signoff/brim.toml "
        "model --corner tt` (typical corner, extracted core, other blocks "
        "schematic) fits the Verilog-A model, then "
        "`tools/model_records.py` runs the fitted model. Every figure below "
        f"comes from the model, fitted in a run at commit {bench_commit} "
        f"and run by the records at commit {commit()}, except the whole "
        "circuit's transfer at the temperature ends, which the records ran "
        "on transistors. The CSV files beside this one hold every point.",
        "",
        "## Model bench figures",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    lines += [f"| model.{name} | {value:.4g} |" for name, value in figures]
    lines += ["", "## Transfer at 27 C", "", "| Input (dBm) | OUT (V) |",
              "|---|---|"]
    lines += [f"| {level:g} | {value:.4f} |" for level, value in transfer
              if level % 5 == 0]
    lines += ["", "## Error after the 27 C calibration, -40 to 125 C", "",
              "Each level's output at each temperature is read through the "
              "27 C transfer curve, which stands for the one offset and gain "
              "calibration. An output above the curve's top at +5 dBm "
              "gives only a least error. The worst error over the sweep "
              "at each level:",
              "", "| Input (dBm) | Worst error (dB) |", "|---|---|"]
    lines += [f"| {level:g} | {bound + ' ' if bound else ''}{error:+.3f} |"
              for level, (error, bound) in sorted(worst.items())]
    lines += ["", "## Model against the transistors at the temperature ends",
              "", "The whole circuit's staircase from -30 to -5 dBm, run as "
              "the model bench runs it at 27 C, against the model's "
              "transfer at the same temperature. The worst difference in "
              "equivalent input:", "",
              "| Temperature (C) | Worst error (dB) | At (dBm) |",
              "|---|---|---|"]
    lines += [f"| {celsius:g} | {error:+.3f} | {level:g} |"
              for celsius, (level, error) in sorted(ends_worst.items())]
    lines += ["", "## Test ratio over temperature", "",
              f"Tone and carrier both at {TONE_DBM:g} dBm.", "",
              "| Temperature (C) | Ratio (dB) |", "|---|---|"]
    lines += [f"| {celsius:g} | {ratio:+.3f} |" for celsius, ratio in ratios
              if celsius % 15 == 5 or celsius in (-40, 27, 125)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the model bench's run folder")
    parser.add_argument("out", help="folder for the CSV records")
    parser.add_argument("--summary", required=True,
                        help="Markdown summary to write")
    parser.add_argument("--commit", required=True,
                        help="commit of the model bench's run")
    arguments = parser.parse_args()
    run = Path(arguments.run).resolve()
    try:
        figures = bench_figures(run)
        transfer, worst, ratios, ends = records(run, Path(arguments.out))
        Path(arguments.summary).write_text(
            summary(run, transfer, worst, ratios, figures, ends,
                    arguments.commit))
    except measure.MeasureError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
