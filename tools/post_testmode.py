#!/usr/bin/env python3
# ============================================================================
# post_testmode.py   1 GHz test response over 77 GHz response
# ============================================================================

import argparse

import brim_measure as measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--enable", type=float, required=True)
    parser.add_argument("--tone-off", type=float, required=True)
    parser.add_argument("--tone-on", type=float, required=True)
    parser.add_argument("--end", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    arguments = parser.parse_args()

    rf_zero, rf_on = measure.read_values("run.log", ["rf_zero_v", "rf_on_v"])
    time, output = measure.read_trace(arguments.file)
    test = measure.testmode_trace_figures(
        time, output, arguments.enable, arguments.tone_off,
        arguments.tone_on, arguments.end, arguments.window)

    figures = measure.testmode_figures(rf_zero, rf_on, test["test_zero_v"],
                                       test["test_on_v"])
    return figures + list(test.items())


if __name__ == "__main__":
    measure.run(main)
