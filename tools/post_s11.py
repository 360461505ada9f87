#!/usr/bin/env python3
# ============================================================================
# post_s11.py        worst input match over 76 to 81 GHz
# ============================================================================

import argparse

import brim_measure as measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    arguments = parser.parse_args()

    frequency, measured = measure.read_port(arguments.file)
    return measure.s11_figures(frequency, measured)


if __name__ == "__main__":
    measure.run(main)
