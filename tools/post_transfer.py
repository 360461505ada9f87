#!/usr/bin/env python3
# ============================================================================
# post_transfer.py   transfer staircase figures at 77 GHz
# ============================================================================

import argparse

import brim_measure as measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--dwell", type=float, required=True)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--last", type=int, required=True)
    parser.add_argument("--window", type=float, required=True)
    arguments = parser.parse_args()

    time, output = measure.read_trace(arguments.file)
    levels = measure.staircase_levels(time, output, arguments.start,
                                      arguments.dwell, arguments.first,
                                      arguments.last, arguments.window)
    return measure.transfer_figures(levels)


if __name__ == "__main__":
    measure.run(main)
