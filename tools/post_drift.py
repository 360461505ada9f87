#!/usr/bin/env python3
# ============================================================================
# post_drift.py      drift at -15 dBm against the 27 C calibration
# ============================================================================

import brim_measure as measure


def main():
    calibration = ["cal_zero_v", "cal_m16_v", "cal_m15_v", "cal_m14_v"]
    drift = [name for _, name in measure.DRIFT_TEMPS]
    values = measure.read_values("run.log", calibration + drift)
    return measure.drift_figures(*values[:4], values[4:])


if __name__ == "__main__":
    measure.run(main)
