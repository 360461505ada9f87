#!/usr/bin/env python3
# ============================================================================
# post_settle.py     time to 1 % of the level 1 us after an edge
# ============================================================================

import argparse

import brim_measure as measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rf_file")
    parser.add_argument("test_file")
    parser.add_argument("--end", type=float, required=True)
    arguments = parser.parse_args()

    figures = []
    for name, path, period in (("rf", arguments.rf_file,
                                measure.CARRIER_PERIOD),
                               ("test", arguments.test_file,
                                measure.TONE_PERIOD)):
        time, output = measure.read_trace(path)
        figures += measure.settling_figures(name, time, output, arguments.end,
                                            period)
    return figures


if __name__ == "__main__":
    measure.run(main)
