#!/usr/bin/env python3
# ============================================================================
# post_det_step.py   shares and 1 % time of a DET current step
# ============================================================================

import argparse

import brim_measure as measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--edge", type=float, required=True)
    parser.add_argument("--span", type=float, required=True)
    arguments = parser.parse_args()

    time, output = measure.read_trace(arguments.file)
    return measure.det_step_figures(time, output, arguments.edge,
                                    arguments.span)


if __name__ == "__main__":
    measure.run(main)
