# ============================================================================
# brim_measure.py    shared readers and arithmetic for bench post scripts
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    raise MeasureError(message)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        fail(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def resolve(name):
    path = Path(name)
    if not path.is_absolute():
        path = run_folder() / path
    if not path.is_file():
        fail(f"{path}: file not found")
    return path


# ----------------------------------------------------------------------------
# name = number lines
# ----------------------------------------------------------------------------

NUMBER_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_][\w.]*)\s*=\s*"
                         r"(?P<value>\S+)(?P<rest>.*)$")

# ngspice meas results carry trailing pairs such as "at= 1e-9" or "from= 0".
TRAILING_PAIRS = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


def read_values(path, names):
    """Values of the named `name = number` lines of a log.

    Other lines are ngspice chatter and are ignored. A name that is missing,
    unparsable, or printed twice with different values fails.
    """
    path = resolve(path)
    wanted = set(names)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace")
                                  .splitlines(), start=1):
        match = NUMBER_LINE.match(line)
        if not match or match.group("name") not in wanted:
            continue

        name = match.group("name")
        where = f"{path.name}:{number}"
        if not TRAILING_PAIRS.match(match.group("rest")):
            fail(f"{where}: garbled line for {name}: {line.strip()}")
        value = parse_number(match.group("value"), where)
        if name in found and found[name] != value:
            fail(f"{where}: {name} printed twice with different values")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{path.name}: missing {', '.join(missing)}")
    return [found[name] for name in names]


# ----------------------------------------------------------------------------
# wrdata waveforms
# ----------------------------------------------------------------------------

def read_waveform(path, scale):
    """Header names and columns of a wrdata file whose first column is
    scale, with every row complete and finite."""
    path = resolve(path)
    lines = [line.split() for line in path.read_text(errors="replace")
             .splitlines() if line.strip()]
    if not lines:
        fail(f"{path.name}: empty file")

    names = lines[0]
    if names[0] != scale:
        fail(f"{path.name}: first column is '{names[0]}', not '{scale}'")
    if len(names) < 2:
        fail(f"{path.name}: no data columns")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path.name}:{number}"
        if len(fields) != len(names):
            fail(f"{where}: {len(fields)} columns under a header "
                 f"of {len(names)}")
        rows.append([parse_number(field, where) for field in fields])
    if len(rows) < 2:
        fail(f"{path.name}: fewer than two data rows")

    # Printed to nine digits, two close timesteps can show the same time,
    # so only a falling scale is refused.
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path.name}: {scale} falls")
    if data[-1, 0] <= data[0, 0]:
        fail(f"{path.name}: {scale} does not advance")
    return names, data


def read_trace(path):
    """Time and the one signal of a `time v(out)` file."""
    names, data = read_waveform(path, "time")
    if len(names) != 2:
        fail(f"{Path(path).name}: expected time and one signal, "
             f"got {' '.join(names)}")
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------

def sample(time, value, instant):
    return float(np.interp(instant, time, value))


def window_mean(time, value, start, stop):
    """Time-weighted (trapezoidal) mean over [start, stop]."""
    if not stop > start:
        fail(f"empty averaging window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        fail(f"window {start:g} to {stop:g} s is outside the data, "
             f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([sample(time, value, start)], value[inside],
                             [sample(time, value, stop)]))
    area = np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2)
    return float(area / (stop - start))


def rising_crossing(time, value, level, after):
    """First upward crossing of level at or after the instant after."""
    below = value[:-1] < level
    above = value[1:] >= level
    candidates = np.flatnonzero(below & above & (time[1:] >= after))
    for index in candidates:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        instant = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if instant >= after:
            return float(instant)
    fail(f"no upward crossing of {level:g} after {after:g} s")


# ----------------------------------------------------------------------------
# Transfer staircase
# ----------------------------------------------------------------------------

MONOTONIC_RANGE = (-30, -5)


def staircase_levels(time, value, start, dwell, first, last, window):
    """Settled level of each 1 dB step, keyed by input power in dBm."""
    if dwell <= 0 or not 0 < window <= dwell:
        fail(f"window {window:g} s must be positive and within the dwell "
             f"{dwell:g} s")
    if last <= first:
        fail(f"last power {last} dBm is not above first {first} dBm")

    end = start + (last - first + 1) * dwell
    if time[-1] < end - 1e-6 * dwell:
        fail(f"waveform ends at {time[-1]:g} s, before the last dwell "
             f"ends at {end:g} s")

    levels = {}
    for power in range(first, last + 1):
        stop = min(start + (power - first + 1) * dwell, time[-1])
        levels[power] = window_mean(time, value, stop - window, stop)
    return levels


def transfer_figures(levels):
    low, high = MONOTONIC_RANGE
    needed = sorted({low - 1, low + 1, -15, -11, -9, -6, -4} |
                    set(range(low, high + 1)))
    missing = [power for power in needed if power not in levels]
    if missing:
        fail(f"staircase has no level at {missing} dBm")

    def slope(power):
        return (levels[power + 1] - levels[power - 1]) / 2

    rising = all(levels[power + 1] > levels[power]
                 for power in range(low, high))
    if slope(-10) <= 0:
        fail(f"slope at -10 dBm is {slope(-10) * 1e3:.4g} mV/dB, so the "
             f"top slope ratio has no meaning")
    return [
        ("monotonic",       1.0 if rising else 0.0),
        ("slope_m30_mv_db", slope(-30) * 1e3),
        ("top_slope_ratio", slope(-5) / slope(-10)),
        ("level_m30_mv",    levels[-30] * 1e3),
        ("level_m15_mv",    levels[-15] * 1e3),
        ("level_m5_mv",     levels[-5] * 1e3),
    ]


# ----------------------------------------------------------------------------
# Envelope step
# ----------------------------------------------------------------------------

BEFORE_EDGE  = 2e-9
FINAL_WINDOW = 1e-9


def step_figures(time, value, edge, final_delay):
    initial = window_mean(time, value, edge - BEFORE_EDGE, edge)
    centre = edge + final_delay
    final = window_mean(time, value, centre - FINAL_WINDOW / 2,
                        centre + FINAL_WINDOW / 2)
    if final <= initial:
        fail(f"final value {final * 1e3:.4g} mV is not above initial "
             f"{initial * 1e3:.4g} mV")

    swing = final - initial
    low = rising_crossing(time, value, initial + 0.1 * swing, edge)
    high = rising_crossing(time, value, initial + 0.9 * swing, edge)
    if high <= low:
        fail("90 % crossing comes before the 10 % crossing")
    return [
        ("rise_ns",    (high - low) * 1e9),
        ("initial_mv", initial * 1e3),
        ("final_mv",   final * 1e3),
    ]


# ----------------------------------------------------------------------------
# Drift against the 27 C calibration
# ----------------------------------------------------------------------------

DRIFT_TEMPS = ("m40", "0", "85", "125")


def drift_names(labels):
    """Log names of the temperature outputs that labels name."""
    if not labels:
        fail("no drift temperature named")
    for label in labels:
        if label not in DRIFT_TEMPS:
            fail(f"drift temperature '{label}' is not one of "
                 f"{', '.join(DRIFT_TEMPS)}")
    if len(set(labels)) != len(labels):
        fail("a drift temperature is named twice")
    return [f"drift_t_{label}_v" for label in labels]


def drift_figures(zero, m16, m15, m14, outputs, labels=DRIFT_TEMPS):
    """Equivalent-input error at -15 dBm for each temperature output.

    The response R = V - zero follows R = G P^n near -15 dBm, with n from
    the -16 and -14 dBm points, so an output reads as
    P = -15 + 10 log10(R / R(-15)) / n dBm.
    """
    responses = {"-16 dBm": m16 - zero, "-15 dBm": m15 - zero,
                 "-14 dBm": m14 - zero}
    if len(outputs) != len(labels):
        fail(f"{len(outputs)} temperature outputs for {len(labels)} labels")
    responses.update({f"{label} C": output - zero
                      for label, output in zip(labels, outputs)})
    for label, response in responses.items():
        if response <= 0:
            fail(f"response at {label} is {response * 1e3:.4g} mV, "
                 f"not positive")

    law = math.log10(responses["-14 dBm"] / responses["-16 dBm"]) / 0.2
    if law <= 0:
        fail(f"power law exponent {law:.4g} is not positive")

    errors = [10 * math.log10(responses[f"{label} C"] / responses["-15 dBm"])
              / law for label in labels]
    worst = max([0.0] + [abs(error) for error in errors])
    figures = [("err_db", worst)]
    figures += [(f"err_{label}_db", error)
                for label, error in zip(labels, errors)]
    figures.append(("law_n", law))
    return figures


# ----------------------------------------------------------------------------
# Test mode, noise, power
# ----------------------------------------------------------------------------

def testmode_figures(rf_zero, rf_on, test_zero, test_on):
    rf_step = rf_on - rf_zero
    test_step = test_on - test_zero
    if rf_step <= 0:
        fail(f"77 GHz step is {rf_step * 1e3:.4g} mV, not positive")
    if test_step <= 0:
        fail(f"test-mode step is {test_step * 1e3:.4g} mV, not positive")
    return [
        ("ratio_db",     20 * math.log10(test_step / rf_step)),
        ("rf_step_mv",   rf_step * 1e3),
        ("test_step_mv", test_step * 1e3),
    ]


# The tone is exactly 1 GHz, so a mean over one period strips its ripple and
# leaves the level that the tester reads.
TONE_PERIOD    = 1e-9
SETTLE_SHARE   = 0.01
SETTLE_POINTS  = 100


def cycle_means(time, value, start, stop, period=TONE_PERIOD,
                points=SETTLE_POINTS):
    """Instants t on a grid of period/points from start + period to stop,
    and the mean of value over [t - period, t] at each."""
    if start < time[0] or stop > time[-1]:
        fail(f"span {start:g} to {stop:g} s is outside the data, "
             f"{time[0]:g} to {time[-1]:g} s")
    if stop - start < 2 * period:
        fail(f"span {start:g} to {stop:g} s is shorter than two periods")

    # The trace is piecewise linear, so its running integral is exact.
    area = np.concatenate(([0.0], np.cumsum(np.diff(time)
                                            * (value[1:] + value[:-1]) / 2)))
    step = period / points
    count = int(np.floor((stop - start - period) / step + 1e-9)) + 1
    instants = start + period + step * np.arange(count)
    means = (np.interp(instants, time, area)
             - np.interp(instants - period, time, area)) / period
    return instants, means


def settle_time(time, value, event, stop, level, tolerance, read_from):
    """Time from event until the one-period mean stays within tolerance of
    level. It must do so before read_from, where the level is read."""
    instants, means = cycle_means(time, value, event, stop)
    outside = np.flatnonzero(np.abs(means - level) > tolerance)
    if outside.size == 0:
        return instants[0] - event
    last = instants[outside[-1]] + (instants[1] - instants[0])
    if last > read_from:
        fail(f"still {abs(means[outside[-1]] - level) * 1e3:.4g} mV off its "
             f"level at {last * 1e9:.4g} ns, inside the reading window from "
             f"{read_from * 1e9:.4g} ns")
    return last - event


def testmode_trace_figures(time, value, enable, tone_off, tone_on, end,
                           window):
    """Zero, test level, ripple and settling of a test-mode trace.

    The tone runs from the start, TEST_EN rises at enable, the tone stops
    at tone_off and starts again at tone_on, and the trace ends at end.
    Each level is the mean of the window before the next event. A
    settling time ends when the one-period mean stays within SETTLE_SHARE
    of the test step from its level, which must happen before its reading
    window opens.
    """
    if not 0 < window:
        fail(f"window {window:g} s is not positive")
    events = [("TEST_EN rising", enable), ("tone stop", tone_off),
              ("tone start", tone_on), ("end", end)]
    for (first, early), (second, late) in zip(events, events[1:]):
        if late - early < window + 2 * TONE_PERIOD:
            fail(f"{second} at {late:g} s leaves no settling time after "
                 f"{first} at {early:g} s with a {window:g} s window")
    if time[0] > 0 or time[-1] < end - 1e-6 * window:
        fail(f"trace runs from {time[0]:g} to {time[-1]:g} s, not 0 to "
             f"{end:g} s")
    end = min(end, time[-1])

    level_enable = window_mean(time, value, tone_off - window, tone_off)
    zero = window_mean(time, value, tone_on - window, tone_on)
    level = window_mean(time, value, end - window, end)
    step = level - zero
    if step <= 0:
        fail(f"test step is {step * 1e3:.4g} mV, not positive")

    tolerance = SETTLE_SHARE * step
    settle_enable = settle_time(time, value, enable, tone_off, level_enable,
                                tolerance, tone_off - window)
    settle_zero = settle_time(time, value, tone_off, tone_on, zero,
                              tolerance, tone_on - window)
    settle_tone = settle_time(time, value, tone_on, end, level, tolerance,
                              end - window)

    inside = (time >= end - window) & (time <= end)
    ripple = float(np.ptp(value[inside]))
    return {
        "test_zero_v":         zero,
        "test_on_v":           level,
        "test_enable_gap_pct": (level_enable - level) / step * 100,
        "test_ripple_mv":      ripple * 1e3,
        "settle_enable_ns":    settle_enable * 1e9,
        "settle_zero_ns":      settle_zero * 1e9,
        "settle_tone_ns":      settle_tone * 1e9,
    }


# ----------------------------------------------------------------------------
# Recovery after an overdrive
# ----------------------------------------------------------------------------

CARRIER_PERIOD = 1 / 77e9

# A -30 dBm input sits on the square law, so 1 dB of equivalent input is a
# factor of 10^0.1 on the response above the zero level.
RECOVERY_DB    = 1.0


def recovery_time(time, value, event, stop, low, high,
                  period=CARRIER_PERIOD):
    """Time from event until the one-period mean of value enters [low, high]
    for good. It must stay inside for the last tenth of the span, or the
    recovery is not shown. One mean a period is fine enough for spans of
    up to a microsecond."""
    if not high > low:
        fail(f"empty band {low:g} to {high:g} V")
    instants, means = cycle_means(time, value, event, stop, period, points=1)
    outside = np.flatnonzero((means < low) | (means > high))
    if outside.size == 0:
        return instants[0] - event
    last = instants[outside[-1]] + (instants[1] - instants[0])
    if last > stop - (stop - event) / 10:
        fail(f"still outside {low:g} to {high:g} V at {last * 1e9:.4g} ns, "
             f"within a tenth of the span's end at {stop * 1e9:.4g} ns")
    return last - event


def settling_figures(name, time, value, end, period):
    """Time from the edge at zero until the one-period mean stays within
    1 % of the step to the level read over the last 10 ns before end, and
    that level's step from the operating point."""
    zero = sample(time, value, 0.0)
    level = window_mean(time, value, end - 10e-9, end)
    step = level - zero
    if step <= 0:
        fail(f"{name}: step of {step * 1e3:.4g} mV, not positive")
    share = SETTLE_SHARE * step
    settled = recovery_time(time, value, 0.0, end - 10e-9, level - share,
                            level + share, period)
    return [(f"{name}_step_mv", step * 1e3),
            (f"{name}_settle_ns", settled * 1e9)]


# ----------------------------------------------------------------------------
# Carrier-free step into DET
# ----------------------------------------------------------------------------

DET_STEP_READINGS = (("3ns", 3e-9), ("10ns", 10e-9), ("30ns", 30e-9),
                     ("100ns", 100e-9), ("1us", 1e-6))
DET_STEP_FINAL    = 10e-9

# With no carrier nothing needs averaging away, so the means of the
# recovery arithmetic run over 0.1 ns, the settling figure's resolution.
DET_STEP_MEAN     = 0.1e-9


def det_step_figures(time, value, edge, span):
    """Share of the step reached at each reading time after edge, against
    the level over the last 10 ns of span, and the time until OUT stays
    within 1 % of the step of that level. OUT must rest within that band
    from the trace's start to the edge."""
    if not span > DET_STEP_READINGS[-1][1] + DET_STEP_FINAL:
        fail(f"span of {span:g} s does not reach past the last reading")
    if not edge - time[0] >= BEFORE_EDGE:
        fail(f"edge at {edge:g} s leaves under {BEFORE_EDGE:g} s of trace "
             f"before it")
    end = edge + span
    if time[-1] < end - 1e-6 * span:
        fail(f"trace ends at {time[-1]:g} s, before the span ends at "
             f"{end:g} s")
    end = min(end, time[-1])

    initial = window_mean(time, value, edge - BEFORE_EDGE, edge)
    final = window_mean(time, value, end - DET_STEP_FINAL, end)
    step = final - initial
    if step <= 0:
        fail(f"step of {step * 1e3:.4g} mV, not positive")
    share = SETTLE_SHARE * step

    before = time <= edge
    drift = float(np.max(np.abs(value[before] - initial)))
    if drift > share:
        fail(f"OUT moves {drift * 1e3:.4g} mV before the edge at "
             f"{edge:g} s, more than 1 % of the step")

    figures = [("out_step_mv", step * 1e3)]
    for label, delay in DET_STEP_READINGS:
        level = sample(time, value, edge + delay)
        figures.append((f"share_{label}_pct",
                        (level - initial) / step * 100))
    settled = recovery_time(time, value, edge, end - DET_STEP_FINAL,
                            final - share, final + share, DET_STEP_MEAN)
    figures.append(("settle_ns", settled * 1e9))
    return figures


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def tone_amplitudes(time, value, start, stop, frequencies):
    """Peak amplitude of each tone in value over [start, stop], by a least
    squares fit of the tones with an offset and a linear drift. The window
    must hold at least two periods of the lowest tone."""
    if not frequencies or min(frequencies) <= 0:
        fail("tone frequencies must be positive")
    slack = 1e-6 * (stop - start)
    if (start < time[0] - slack or stop > time[-1] + slack
            or not stop > start):
        fail(f"window {start:g} to {stop:g} s is outside the data, "
             f"{time[0]:g} to {time[-1]:g} s")
    if (stop - start) * min(frequencies) < 2 * (1 - 1e-6):
        fail(f"window of {(stop - start) * 1e9:.4g} ns holds under two "
             f"periods of {min(frequencies):g} Hz")

    # uniform grid, ten points per period of the highest tone at least
    count = max(2000, int(20 * (stop - start) * max(frequencies)))
    grid = np.linspace(start, stop, count)
    signal = np.interp(grid, time, value)
    columns = [np.ones(count), grid - start]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.sin(phase), np.cos(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal,
                                   rcond=None)
    return [float(np.hypot(solution[2 + 2 * index], solution[3 + 2 * index]))
            for index in range(len(frequencies))]


def noise_figures(noise_rms, zero, m35):
    response = m35 - zero
    if noise_rms <= 0:
        fail(f"integrated noise is {noise_rms:g} V, not positive")
    if response <= 0:
        fail(f"response at -35 dBm is {response * 1e3:.4g} mV, "
             f"not positive")

    # Square law, so output is proportional to input power.
    mds = -35 + 10 * math.log10(3 * noise_rms / response)
    return [
        ("mds_dbm",      mds),
        ("noise_rms_uv", noise_rms * 1e6),
        ("resp_m35_mv",  response * 1e3),
    ]


def power_figures(supply, current_zero, current_m5):
    if supply <= 0:
        fail(f"supply is {supply:g} V, not positive")
    for label, current in (("no input", current_zero),
                           ("-5 dBm", current_m5)):
        if current <= 0:
            fail(f"supply current at {label} is {current:g} A, "
                 f"not positive")
    return [
        ("mission_mw", supply * max(current_zero, current_m5) * 1e3),
        ("zero_mw",    supply * current_zero * 1e3),
        ("m5_mw",      supply * current_m5 * 1e3),
    ]


# ----------------------------------------------------------------------------
# Input match
# ----------------------------------------------------------------------------

S11_BAND       = (76e9, 81e9)
S11_MIN_POINTS = 21
S11_SOURCE     = 50.0
S11_REFERENCE  = 50.0

# Printed frequencies carry nine digits, so the band edges get this slack.
S11_EDGE_SLACK = 1e-6


def read_port(path):
    """Frequency and the complex v(PORT) of a frequency, real, imaginary
    wrdata file."""
    names, data = read_waveform(path, "frequency")
    if len(names) != 3:
        fail(f"{Path(path).name}: expected frequency, real and imaginary "
             f"columns, got {' '.join(names)}")
    frequency = data[:, 0]
    if frequency[0] <= 0:
        fail(f"{Path(path).name}: frequencies must be positive")
    return frequency, data[:, 1] + 1j * data[:, 2]


def port_reflection(measured, source=S11_SOURCE, reference=S11_REFERENCE):
    """Reflection coefficient of the port alone against reference.

    measured is the port impedance in parallel with the bench's source
    resistor. Working in admittance keeps an open port finite.
    """
    if np.any(measured == 0):
        fail("measured impedance is zero, so the port is a short")
    admittance = 1 / measured - 1 / source
    return (1 - reference * admittance) / (1 + reference * admittance)


def s11_figures(frequency, measured):
    low, high = S11_BAND
    slack = S11_EDGE_SLACK * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        fail(f"data run from {frequency[0] / 1e9:.4g} to "
             f"{frequency[-1] / 1e9:.4g} GHz, which does not cover "
             f"{low / 1e9:g} to {high / 1e9:g} GHz")

    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(inside) < S11_MIN_POINTS:
        fail(f"{np.count_nonzero(inside)} points in {low / 1e9:g} to "
             f"{high / 1e9:g} GHz, fewer than {S11_MIN_POINTS}")

    # Floor at -200 dB so that an exact match stays a finite figure.
    magnitude = np.abs(port_reflection(measured[inside]))
    level = 20 * np.log10(np.maximum(magnitude, 1e-10))
    worst = int(np.argmax(level))
    return [
        ("s11_max_db",    float(level[worst])),
        ("s11_min_db",    float(np.min(level))),
        ("s11_worst_ghz", float(frequency[inside][worst] / 1e9)),
    ]


# ----------------------------------------------------------------------------
# Loop gain by Tian's method
# ----------------------------------------------------------------------------

TIAN_COLUMNS = 8


def read_tian(path):
    """Frequency and the complex v1, i1, v2, i2 of one probe file."""
    names, data = read_waveform(path, "frequency")
    if len(names) != 1 + TIAN_COLUMNS:
        fail(f"{Path(path).name}: expected frequency and {TIAN_COLUMNS} "
             f"columns, got {len(names)} in all")
    frequency = data[:, 0]
    if frequency[0] <= 0:
        fail(f"{Path(path).name}: frequencies must be positive")
    v1, i1, v2, i2 = (data[:, column] + 1j * data[:, column + 1]
                      for column in range(1, TIAN_COLUMNS, 2))
    return frequency, v1, i1, v2, i2


def tian_loop_gain(v1, i1, v2, i2):
    # The probe breaks the loop between the driving side, which stays on
    # break node x, and the loop's input b. It is written as
    #   vprobe b x dc 0 ac 1     (run 1, iprobe at ac 0)
    #   iprobe 0 x dc 0 ac 1     (run 2, vprobe at ac 0)
    # and v = v(x), i = i(vprobe), ngspice's current from b through the
    # source into x. With A = v1, B = -i1, C = v2, D = -i2, Tian's result
    #   T = (2 (AD - BC) - A + D) / (2 (BC - AD) + A - D + 1)
    # is the return ratio, positive at low frequency in a negative-feedback
    # loop, so the phase margin is 180 deg plus the phase of T.
    a, b, c, d = v1, -i1, v2, -i2
    return ((2 * (a * d - b * c) - a + d)
            / (2 * (b * c - a * d) + a - d + 1))


def phase_margin(frequency, gain):
    """Least phase margin over the unity crossings of |T| and its frequency."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        fail("loop gain is zero or not finite")
    if magnitude[0] < 1:
        fail(f"loop gain is {magnitude[0]:.3g} at the lowest frequency "
             f"{frequency[0]:g} Hz, below unity")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        fail(f"loop gain phase is {phase[0]:.0f} deg at the lowest "
             f"frequency, so this is not a negative-feedback loop (or the "
             f"probe is reversed)")

    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    crossings = np.flatnonzero(np.sign(log_m[:-1]) != np.sign(log_m[1:]))
    if crossings.size == 0:
        fail(f"loop gain never falls to unity up to {frequency[-1]:g} Hz")

    margins = []
    for index in crossings:
        share = log_m[index] / (log_m[index] - log_m[index + 1])
        log_fc = log_f[index] + share * (log_f[index + 1] - log_f[index])
        phase_fc = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + phase_fc, 10 ** log_fc))
    return min(margins)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def report(figures):
    """Print `name = number` lines once every figure is known and finite."""
    for name, value in figures:
        if not math.isfinite(value):
            fail(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run(main):
    """Report the figures that main() returns; a MeasureError becomes a
    message on stderr and exit status 1, with nothing on stdout."""
    try:
        report(main())
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
