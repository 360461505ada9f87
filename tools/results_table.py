# ============================================================================
# results_table.py   README results table from a sign-off run
# ============================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")

# rows whose figure the model bench prints are the model's
MODEL_BENCH = "model."


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(paths):
    """Spec rows of the limits and configuration files, in file order."""
    rows = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        rows.extend(data.get("spec", []))
    if not rows:
        raise TableError("no [[spec]] rows found")
    return rows


def read_values(path, corners=CORNERS):
    """Every value of each row at each corner, from the run's values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit", "netlist"}
    if not reader.fieldnames or not needed <= set(reader.fieldnames):
        raise TableError(f"{path}: header lacks {sorted(needed)}")
    values = {}
    for line in reader:
        corner = line["where"].split()[0]
        if corner not in corners:
            raise TableError(f"{path}: unknown corner in '{line['where']}'")
        try:
            value = float(line["value"])
        except ValueError:
            raise TableError(f"{path}: '{line['value']}' is not a number") from None
        key = (line["row"], corner)
        values.setdefault(key, []).append((value, line["netlist"]))
    return values


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def worst(row, entries):
    """The entry with the least margin to the row's bound, negative outside."""
    if "max" in row and "min" not in row:
        return max(entries)
    if "min" in row and "max" not in row:
        return min(entries)
    low, high = min(entries), max(entries)
    if row["max"] - high[0] < low[0] - row["min"]:
        return high
    return low


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def table(rows, values, corners=CORNERS, label=None, only_run=False):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | From |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        if only_run:
            named = row.get("corners")
            if named and not set(named) & set(corners):
                continue
            if not any((row["name"], corner) in values for corner in corners):
                continue
        cells = []
        sources = set()
        for corner in corners:
            entries = values.get((row["name"], corner))
            if not entries:
                cells.append("not run")
                continue
            value, source = worst(row, entries)
            cells.append(f"{value:.4g}")
            sources.add(source)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        origin = ", ".join(sorted(sources)) or "none"
        if label and sources:
            origin = label
        if sources and row.get("figure", "").startswith(MODEL_BENCH):
            origin = "model"
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {origin} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("configs", nargs="+", help="limits and configuration files")
    parser.add_argument("--corners", help="comma-separated corners, in table order")
    parser.add_argument("--source", help="what every run simulated, in place of the runs' own labels")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corners.split(",")) if arguments.corners else CORNERS
    try:
        values = read_values(arguments.values, corners)
        print(table(read_rows(arguments.configs), values, corners,
                    arguments.source, only_run=bool(arguments.corners)))
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
