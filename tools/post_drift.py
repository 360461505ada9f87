#!/usr/bin/env python3
# ============================================================================
# post_drift.py      drift at -15 dBm against the 27 C calibration
# ============================================================================

import sys

import brim_measure as measure


def main():
    labels = sys.argv[1:]
    calibration = ["cal_zero_v", "cal_m16_v", "cal_m15_v", "cal_m14_v"]
    values = measure.read_values("run.log",
                                 calibration + measure.drift_names(labels))
    return measure.drift_figures(*values[:4], values[4:], labels)


if __name__ == "__main__":
    measure.run(main)
