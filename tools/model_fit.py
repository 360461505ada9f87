# ============================================================================
# model_fit.py       model parameters from block-bench readings
# ============================================================================

import math

import numpy as np
from scipy.optimize import least_squares

import brim_measure as measure

T_FIT = 300.15
KELVIN = 273.15


# ----------------------------------------------------------------------------
# Waveform readings
# ----------------------------------------------------------------------------

def fundamental(time, value, start, stop, frequency):
    """Amplitude of the component at frequency over [start, stop], fitted
    by least squares with a constant, on the simulator's own time points."""
    inside = (time >= start) & (time <= stop)
    if not stop > start or time[0] > start or time[-1] < stop:
        measure.fail(f"window {start:g} to {stop:g} s is outside the data")
    periods = (stop - start) * frequency
    if periods < 2:
        measure.fail(f"window holds {periods:.3g} periods, fewer than two")
    points = time[inside]
    if len(points) < 8 * periods:
        measure.fail(f"{len(points)} points for {periods:.3g} periods")
    phase = 2 * math.pi * frequency * points
    basis = np.column_stack([np.sin(phase), np.cos(phase),
                             np.ones_like(points)])
    coefficients, *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def staircase_means(time, value, start, dwell, count, window):
    """Mean of the window before a staircase's first level, and the mean
    of the last window of each of its count levels of dwell seconds."""
    if count < 1 or not 0 < window <= dwell:
        measure.fail(f"bad staircase: {count} levels, window {window:g} s")
    zero = measure.window_mean(time, value, start - window, start)
    return zero, [measure.window_mean(time, value,
                                      start + dwell * (number + 1) - window,
                                      start + dwell * (number + 1))
                  for number in range(count)]


def single_pole(frequency, response):
    """Time constant of the pole where the magnitude falls 3 dB below its
    lowest-frequency value."""
    magnitude = np.abs(response)
    if len(magnitude) < 3 or magnitude[0] <= 0:
        measure.fail("no response to fit a pole to")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        measure.fail("the response never falls 3 dB")
    after = below[0]
    if after == 0:
        measure.fail("the response starts below its own 3 dB level")
    # interpolate in log frequency between the straddling points
    fraction = ((magnitude[after - 1] - level)
                / (magnitude[after - 1] - magnitude[after]))
    corner = math.exp(math.log(frequency[after - 1]) + fraction
                      * (math.log(frequency[after])
                         - math.log(frequency[after - 1])))
    return 1 / (2 * math.pi * corner)


def thevenin(level, load_current, impedance):
    """Open-circuit level and output resistance of a collector that sits at
    level while a resistive load draws load_current from it, where the
    impedance seen into the node, load included, is impedance."""
    if not (level > 0 and load_current > 0 and impedance > 0):
        measure.fail("a collector level, load current or impedance is not "
                     "positive")
    load = level / load_current
    if impedance >= load:
        measure.fail(f"node impedance {impedance:.4g} Ohm is not below its "
                     f"load's {load:.4g} Ohm")
    source = 1 / (1 / impedance - 1 / load)
    return level + load_current * source, source


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------
# rectified = resp P (1 + (P/knee)^sharp)^(-(1 - law)/sharp), with resp and
# knee each scaled by (T/T_FIT) to its own exponent.

DETECTOR = ("det_resp", "det_resp_x", "det_knee", "det_knee_x",
            "det_sharp", "det_law")

# worst miss of the law's fit, in dB of the rectified step
DETECTOR_FIT_LIMIT_DB = 0.2


def detector_law(parameters, power, kelvin):
    power = np.asarray(power, dtype=float)
    ratio = np.asarray(kelvin, dtype=float) / T_FIT
    resp = parameters["det_resp"] * ratio ** parameters["det_resp_x"]
    knee = parameters["det_knee"] * ratio ** parameters["det_knee_x"]
    sharp = parameters["det_sharp"]
    return resp * power * (1 + (power / knee) ** sharp) ** (
        -(1 - parameters["det_law"]) / sharp)


def fit_detector(power, kelvin, rectified):
    """Detector parameters from rectified steps at powers in W and
    temperatures in K, fitted in ratio so that every level counts alike."""
    power, kelvin, rectified = (np.asarray(values, dtype=float)
                                for values in (power, kelvin, rectified))
    if not len(power) == len(kelvin) == len(rectified) >= len(DETECTOR):
        measure.fail("detector fit needs equal lists of at least six points")
    if np.any(rectified <= 0) or np.any(power <= 0):
        measure.fail("a rectified step or a power is not positive")

    typical = np.abs(kelvin - T_FIT) < 1
    if typical.sum() < 3:
        measure.fail("the detector fit needs three levels at 27 C")
    lowest = np.argmin(np.where(typical, power, np.inf))

    def unpack(vector):
        return dict(zip(DETECTOR, (math.exp(vector[0]), vector[1],
                                   math.exp(vector[2]), vector[3],
                                   math.exp(vector[4]), vector[5])))

    def residual(vector):
        return np.log(detector_law(unpack(vector), power, kelvin) / rectified)

    start = [math.log(rectified[lowest] / power[lowest]), -0.3,
             math.log(3e-5), 1.0, 0.0, 0.6]
    fit = least_squares(residual, start)
    if not fit.success:
        measure.fail(f"detector fit failed: {fit.message}")
    miss = float(np.max(np.abs(residual(fit.x)))) * 10 / math.log(10)
    if miss > DETECTOR_FIT_LIMIT_DB:
        measure.fail(f"detector fit misses a step by {miss:.3g} dB, more "
                     f"than {DETECTOR_FIT_LIMIT_DB} dB")
    return unpack(fit.x), miss


# ----------------------------------------------------------------------------
# Subtracting pair and follower
# ----------------------------------------------------------------------------
# out = zero + u (1 + (|u|/top)^sharp)^(-1/sharp), with the drive
# u = gain (x + rise rise_v ln cosh(x/rise_v)) for an input step x.

SHAPE = ("sub_zero", "sub_top", "sub_rise", "sub_rise_v", "sub_sharp")

# worst miss of a curve's fit, as a share of its swing plus 2 mV
SUB_FIT_LIMIT = 0.02


def log_cosh(value):
    value = np.abs(value)
    return value + np.log1p(np.exp(-2 * value)) - math.log(2)


def subtractor_transfer(parameters, step):
    step = np.asarray(step, dtype=float)
    width = parameters["sub_rise_v"]
    drive = parameters["sub_gain"] * (
        step + parameters["sub_rise"] * width * log_cosh(step / width))
    sharp = parameters["sub_sharp"]
    return parameters["sub_zero"] + drive * (
        1 + (np.abs(drive) / parameters["sub_top"]) ** sharp) ** (-1 / sharp)


def fit_subtractor_curve(step, output):
    """Every parameter of one temperature's curve, and the fit's worst
    miss as a share of the swing plus 2 mV."""
    step, output = np.asarray(step, float), np.asarray(output, float)
    if len(step) < 10 or step[0] != 0:
        measure.fail("the subtractor curve must start at zero input")
    zero = output[0]
    swing = output - zero
    if swing[-1] <= 0:
        measure.fail("the subtractor's output does not rise with input")
    weight = 1 / (np.abs(swing) + 2e-3)
    small = step <= 0.02
    if small.sum() < 2:
        measure.fail("the subtractor curve has no two points below 20 mV")
    gain_guess = float(np.polyfit(step[small], swing[small], 1)[0])

    def unpack(vector):
        return {"sub_zero": zero, "sub_gain": vector[0],
                "sub_top": math.exp(vector[1]), "sub_rise": vector[2],
                "sub_rise_v": math.exp(vector[3]),
                "sub_sharp": math.exp(vector[4])}

    def residual(vector):
        return (subtractor_transfer(unpack(vector), step) - output) * weight

    start = [gain_guess, math.log(max(swing[-1], 1e-3)), 0.1,
             math.log(0.02), math.log(4)]
    fit = least_squares(residual, start)
    if not fit.success:
        measure.fail(f"subtractor fit failed: {fit.message}")
    return unpack(fit.x), float(np.max(np.abs(residual(fit.x))))


def temperature_law(kelvins, values):
    """Value at T_FIT, slope and curvature of the parabola in T - T_FIT
    through three points."""
    if len(kelvins) != 3 or len(set(np.round(kelvins, 6))) != 3:
        measure.fail("a temperature law needs three distinct temperatures")
    curvature, slope, value = np.polyfit(np.asarray(kelvins) - T_FIT,
                                         values, 2)
    return float(value), float(slope), float(curvature)


def fit_subtractor(curves):
    """Subtractor parameters from curves {kelvin: (step, output)} at 27 C
    and two more temperatures. Each curve is fitted whole, and each
    parameter's law passes through its three values: the gain's as
    ln(gain) in ln(T/T_FIT), so that sub_gain_x is the exponent at 27 C."""
    if len(curves) != 3 or not any(abs(kelvin - T_FIT) < 1e-6
                                   for kelvin in curves):
        measure.fail("the subtractor fit needs 27 C and two more temperatures")
    fits, misses = {}, {}
    for kelvin, curve in curves.items():
        fits[kelvin], misses[kelvin] = fit_subtractor_curve(*curve)
        if misses[kelvin] > SUB_FIT_LIMIT:
            measure.fail(f"subtractor fit at {kelvin - KELVIN:g} C misses by "
                         f"{misses[kelvin]:.1%} of its swing, more than "
                         f"{SUB_FIT_LIMIT:.0%}")

    kelvins = sorted(fits)
    parameters = {}
    for name in SHAPE:
        value, slope, curvature = temperature_law(
            kelvins, [fits[kelvin][name] for kelvin in kelvins])
        parameters.update({name: value, f"{name}_1": slope,
                           f"{name}_2": curvature})

    logs = np.log(np.array(kelvins) / T_FIT)
    curvature, slope, value = np.polyfit(
        logs, np.log([fits[kelvin]["sub_gain"] for kelvin in kelvins]), 2)
    parameters.update(sub_gain=float(math.exp(value)),
                      sub_gain_x=float(slope), sub_gain_xx=float(curvature))
    return parameters, max(misses.values())


# ----------------------------------------------------------------------------
# Output and test path
# ----------------------------------------------------------------------------

def follower_resistance(impedance, omega, load_r, load_c):
    """The follower's own output resistance, from the impedance at OUT
    with the bench's load of load_r and load_c in parallel."""
    own = 1 / impedance - 1 / load_r - 1j * omega * load_c
    if abs(own) == 0 or (1 / own).real <= 0:
        measure.fail("the output impedance leaves no positive resistance "
                     "beside the bench's load")
    return float((1 / own).real)


def test_path_law(test_swing, carrier_swing):
    """Test gain at 27 C, the tone's junction swing over the carrier's,
    and its temperature exponent, from {kelvin: swing} of each."""
    if set(test_swing) != set(carrier_swing) or len(test_swing) != 3:
        measure.fail("the test path law needs both swings at the same "
                     "three temperatures")
    typical = [kelvin for kelvin in test_swing if abs(kelvin - T_FIT) < 1e-6]
    if len(typical) != 1:
        measure.fail("the test path law needs 27 C")
    ratios = {kelvin: test_swing[kelvin] / carrier_swing[kelvin]
              for kelvin in test_swing}
    if min(ratios.values()) <= 0:
        measure.fail("a junction swing is not positive")
    logs = np.log(np.array(sorted(ratios)) / T_FIT)
    values = np.log([ratios[kelvin] / ratios[typical[0]]
                     for kelvin in sorted(ratios)])
    return ratios[typical[0]], float(np.sum(logs * values)
                                     / np.sum(logs ** 2))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def worst(values):
    """Index of the value farthest from zero, the first of equals."""
    if len(values) == 0:
        measure.fail("no values to pick the worst of")
    return max(range(len(values)), key=lambda number: abs(values[number]))


def equivalent_error(levels_dbm, outputs, model_dbm, model_outputs):
    """For each level, the model's input power that gives the transistors'
    output, less the level, in dB. The model's curve must rise."""
    model_dbm = np.asarray(model_dbm, float)
    model_outputs = np.asarray(model_outputs, float)
    if len(model_dbm) < 2 or np.any(np.diff(model_outputs) <= 0):
        measure.fail("the model's transfer does not rise at every point")
    errors = []
    for level, output in zip(levels_dbm, outputs):
        if not model_outputs[0] <= output <= model_outputs[-1]:
            measure.fail(f"output {output:.4g} V at {level:g} dBm lies "
                         f"outside the model's sweep")
        errors.append(float(np.interp(output, model_outputs, model_dbm))
                      - level)
    return errors
