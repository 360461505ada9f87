#!/usr/bin/env python3
# ============================================================================
# post_supply.py     output ripple per 20 mV of VCC
# ============================================================================

import argparse

import brim_measure as measure

AC_TONES = (("1meg", "1mhz"), ("10meg", "10mhz"), ("100meg", "100mhz"),
            ("500meg", "500mhz"))
CARRIER_TONES = ((100e6, "100mhz"), (500e6, "500mhz"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args()

    figures = []

    # zero input, from the AC runs of 20 mV
    names = [f"ac_out_{tone}" for tone, _ in AC_TONES]
    for value, (_, label) in zip(measure.read_values("run.log", names),
                                 AC_TONES):
        figures.append((f"ripple_zero_{label}_mv", value * 1e3))

    # -15 dBm, from the transient with both upper tones of 20 mV
    time, output = measure.read_trace(arguments.file)
    amplitudes = measure.tone_amplitudes(
        time, output, arguments.start, arguments.stop,
        [frequency for frequency, _ in CARRIER_TONES])
    for value, (_, label) in zip(amplitudes, CARRIER_TONES):
        figures.append((f"ripple_m15_{label}_mv", value * 1e3))

    figures.append(("ripple_max_mv", max(value for _, value in figures)))
    return figures


if __name__ == "__main__":
    measure.run(main)
