#!/usr/bin/env python3
# ============================================================================
# post_testmode.py   1 GHz test response over 77 GHz response
# ============================================================================

import brim_measure as measure


def main():
    values = measure.read_values("run.log", ["rf_zero_v", "rf_on_v",
                                             "test_zero_v", "test_on_v"])
    return measure.testmode_figures(*values)


if __name__ == "__main__":
    measure.run(main)
