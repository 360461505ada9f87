#!/usr/bin/env python3
# ============================================================================
# post_noise.py      minimum detectable input from .noise estimate
# ============================================================================

import brim_measure as measure


def main():
    values = measure.read_values("run.log", ["noise_rms_v", "zero_v",
                                             "m35_v"])
    return measure.noise_figures(*values)


if __name__ == "__main__":
    measure.run(main)
