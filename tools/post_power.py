#!/usr/bin/env python3
# ============================================================================
# post_power.py      mission-mode supply power
# ============================================================================

import brim_measure as measure


def main():
    values = measure.read_values("run.log", ["vdd_v", "isupply_zero_a",
                                             "isupply_m5_a"])
    return measure.power_figures(*values)


if __name__ == "__main__":
    measure.run(main)
