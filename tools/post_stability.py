#!/usr/bin/env python3
# ============================================================================
# post_stability.py  phase margin of each loop from Tian probes
# ============================================================================

import argparse
import re
from pathlib import Path

import brim_measure as measure


def margin_figures(files):
    """Least phase margin and each loop's margin and crossover."""
    loops = {}
    for name in files:
        loop = Path(name).name
        if not loop.endswith(".tian"):
            measure.fail(f"{name}: probe files are named NAME.tian")
        loop = loop[:-len(".tian")]
        if not re.fullmatch(r"\w+", loop) or loop in loops:
            measure.fail(f"{name}: loop name '{loop}' is not a unique word")
        loops[loop] = name

    figures = []
    margins = []
    for loop, name in loops.items():
        frequency, *probe = measure.read_tian(name)
        try:
            margin, crossover = measure.phase_margin(
                frequency, measure.tian_loop_gain(*probe))
        except measure.MeasureError as error:
            measure.fail(f"{loop}: {error}")
        margins.append(margin)
        figures += [(f"pm_{loop}_deg", margin), (f"fc_{loop}_hz", crossover)]
    return [("pm_deg", min(margins))] + figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("files", nargs="+")
    arguments = parser.parse_args()
    return margin_figures(arguments.files)


if __name__ == "__main__":
    measure.run(main)
