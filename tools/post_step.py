#!/usr/bin/env python3
# ============================================================================
# post_step.py       10-90 % rise of the envelope step
# ============================================================================

import argparse

import brim_measure as measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--edge", type=float, required=True)
    parser.add_argument("--final-delay", type=float, required=True)
    arguments = parser.parse_args()

    if arguments.final_delay <= measure.FINAL_WINDOW / 2:
        measure.fail(f"final delay {arguments.final_delay:g} s is too short")
    time, output = measure.read_trace(arguments.file)
    return measure.step_figures(time, output, arguments.edge,
                                arguments.final_delay)


if __name__ == "__main__":
    measure.run(main)
