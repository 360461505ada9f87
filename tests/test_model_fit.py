# ============================================================================
# test_model_fit.py  model parameters from block-bench readings
# ============================================================================

import math

import numpy as np
import pytest

import brim_measure as measure
import model_fit as fit

DETECTOR = {"det_resp": 1700.0, "det_resp_x": -0.34, "det_knee": 5e-5,
            "det_knee_x": 2.0, "det_sharp": 1.0, "det_law": 0.56}

SUBTRACTOR = {"sub_zero": 0.1, "sub_gain": 2.0, "sub_rise": 0.1,
              "sub_rise_v": 0.025, "sub_top": 0.62, "sub_sharp": 8.0}


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def test_fundamental_reads_a_known_amplitude():
    time = np.linspace(0, 20e-9, 4001)
    value = 0.7 + 0.3 * np.sin(2 * math.pi * 1e9 * time + 0.4)
    value += 0.05 * np.sin(2 * math.pi * 3e9 * time)
    assert fit.fundamental(time, value, 15e-9, 20e-9, 1e9) == \
        pytest.approx(0.3, rel=1e-3)


def test_fundamental_refuses_a_short_window():
    time = np.linspace(0, 20e-9, 4001)
    value = np.sin(2 * math.pi * 1e9 * time)
    with pytest.raises(measure.MeasureError):
        fit.fundamental(time, value, 18.5e-9, 20e-9, 1e9)
    with pytest.raises(measure.MeasureError):
        fit.fundamental(time, value, 15e-9, 25e-9, 1e9)


def test_single_pole_finds_the_corner():
    frequency = np.logspace(6, 11, 101)
    response = 2.0 / (1 + 1j * frequency / 1e9)
    tau = fit.single_pole(frequency, response)
    assert tau == pytest.approx(1 / (2 * math.pi * 1e9), rel=0.02)


def test_single_pole_fails_on_a_flat_response():
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(measure.MeasureError):
        fit.single_pole(frequency, np.ones(31))


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------

def detector_points():
    power, kelvin = [], []
    for celsius, levels in ((27, np.arange(-40, 0.1, 2.5)),
                            (-40, np.arange(-35, 0.1, 5)),
                            (125, np.arange(-35, 0.1, 5))):
        power += list(1e-3 * 10 ** (levels / 10))
        kelvin += [celsius + fit.KELVIN] * len(levels)
    return np.array(power), np.array(kelvin)


def test_detector_fit_recovers_its_parameters():
    power, kelvin = detector_points()
    rectified = fit.detector_law(DETECTOR, power, kelvin)
    found, residual = fit.fit_detector(power, kelvin, rectified)
    for name, value in DETECTOR.items():
        assert found[name] == pytest.approx(value, rel=0.01, abs=0.01)
    assert np.max(np.abs(residual)) < 1e-6


def test_detector_law_is_square_then_flatter():
    low = fit.detector_law(DETECTOR, [1e-7, 1e-6], fit.T_FIT)
    high = fit.detector_law(DETECTOR, [1e-2, 1e-1], fit.T_FIT)
    assert low[1] / low[0] == pytest.approx(10, rel=0.01)
    assert high[1] / high[0] == pytest.approx(10 ** 0.56, rel=0.05)


def test_detector_fit_refuses_a_negative_step():
    power, kelvin = detector_points()
    rectified = fit.detector_law(DETECTOR, power, kelvin)
    rectified[3] = -rectified[3]
    with pytest.raises(measure.MeasureError):
        fit.fit_detector(power, kelvin, rectified)


# ----------------------------------------------------------------------------
# Subtractor
# ----------------------------------------------------------------------------

def subtractor_curve(**changes):
    parameters = dict(SUBTRACTOR, **changes)
    step = np.concatenate([np.arange(0, 0.2, 0.001),
                           np.arange(0.2, 0.6001, 0.005)])
    return step, fit.subtractor_transfer(parameters, step)


def test_subtractor_curve_fit_recovers_its_parameters():
    found, miss = fit.fit_subtractor_curve(*subtractor_curve())
    for name, value in SUBTRACTOR.items():
        assert found[name] == pytest.approx(value, rel=0.02)
    assert miss < 1e-4


def test_subtractor_curve_must_start_at_zero_input():
    step, output = subtractor_curve()
    with pytest.raises(measure.MeasureError):
        fit.fit_subtractor_curve(step[5:], output[5:])


def temperature_curves(**laws):
    curves = {}
    for celsius, zero, top in ((-40, 0.098, 0.55), (27, 0.1, 0.62),
                               (125, 0.103, 0.73)):
        kelvin = celsius + fit.KELVIN
        log = math.log(kelvin / fit.T_FIT)
        gain = 2.0 * math.exp(0.27 * log + 0.6 * log ** 2)
        curves[kelvin] = subtractor_curve(sub_gain=gain, sub_zero=zero,
                                          sub_top=top, **laws)
    return curves


def test_subtractor_fit_gives_the_gain_exponent_and_the_laws():
    parameters, miss = fit.fit_subtractor(temperature_curves())
    assert parameters["sub_gain"] == pytest.approx(2.0, rel=0.01)
    assert parameters["sub_gain_x"] == pytest.approx(0.27, abs=0.01)
    assert parameters["sub_gain_xx"] == pytest.approx(0.6, abs=0.05)
    delta = 125 + fit.KELVIN - fit.T_FIT
    zero_125 = (parameters["sub_zero"] + parameters["sub_zero_1"] * delta
                + parameters["sub_zero_2"] * delta ** 2)
    top_m40 = (parameters["sub_top"] + parameters["sub_top_1"] * -67
               + parameters["sub_top_2"] * 67 ** 2)
    assert zero_125 == pytest.approx(0.103, abs=1e-6)
    assert top_m40 == pytest.approx(0.55, rel=0.02)
    assert miss < 1e-3


def test_subtractor_fit_refuses_a_curve_it_cannot_follow():
    curves = temperature_curves()
    step, output = curves[fit.T_FIT]
    kinked = output + np.where(step > 0.1, 0.05, 0.0)
    curves[fit.T_FIT] = (step, kinked)
    with pytest.raises(measure.MeasureError):
        fit.fit_subtractor(curves)


def test_temperature_law_passes_through_three_points():
    kelvins = [233.15, fit.T_FIT, 398.15]
    value, slope, curvature = fit.temperature_law(kelvins, [1.0, 2.0, 5.0])
    for kelvin, expected in zip(kelvins, (1.0, 2.0, 5.0)):
        delta = kelvin - fit.T_FIT
        assert value + slope * delta + curvature * delta ** 2 == \
            pytest.approx(expected, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        fit.temperature_law([fit.T_FIT, fit.T_FIT, 398.15], [1, 2, 3])


# ----------------------------------------------------------------------------
# Output and test path
# ----------------------------------------------------------------------------

def test_follower_resistance_leaves_the_bench_load_out():
    omega = 2 * math.pi * 1e6
    seen = 1 / (1 / 150 + 1 / 20e3 + 1j * omega * 1e-12)
    assert fit.follower_resistance(seen, omega, 20e3, 1e-12) == \
        pytest.approx(150, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        fit.follower_resistance(25e3, omega, 20e3, 0)


def test_test_path_law_is_the_tone_over_the_carrier():
    kelvins = (233.15, fit.T_FIT, 398.15)
    test = {kelvin: 0.8 * (kelvin / fit.T_FIT) ** 0.2 for kelvin in kelvins}
    carrier = {kelvin: 0.75 for kelvin in kelvins}
    gain, exponent = fit.test_path_law(test, carrier)
    assert gain == pytest.approx(0.8 / 0.75, rel=1e-9)
    assert exponent == pytest.approx(0.2, abs=1e-6)
    gain, exponent = fit.test_path_law(carrier, test)
    assert gain == pytest.approx(0.75 / 0.8, rel=1e-9)
    assert exponent == pytest.approx(-0.2, abs=1e-6)


def test_test_path_law_needs_both_swings_at_27_c():
    kelvins = (233.15, 290.0, 398.15)
    swing = {kelvin: 0.8 for kelvin in kelvins}
    with pytest.raises(measure.MeasureError):
        fit.test_path_law(swing, swing)


# ----------------------------------------------------------------------------
# Equivalent-input error
# ----------------------------------------------------------------------------

MODEL_DBM = np.arange(-45, 5.01, 0.05)
MODEL_OUT = 0.1 + 0.01 * (MODEL_DBM + 45)


def test_equivalent_error_has_the_sign_of_the_input_offset():
    # transistors read 0.5 dB high at -30 dBm and 0.2 dB low at -10 dBm
    outputs = [0.1 + 0.01 * (-30 + 0.5 + 45), 0.1 + 0.01 * (-10 - 0.2 + 45)]
    errors = fit.equivalent_error([-30, -10], outputs, MODEL_DBM, MODEL_OUT)
    assert errors == pytest.approx([0.5, -0.2], abs=1e-6)
    errors = fit.equivalent_error([-10, -30], outputs[::-1], MODEL_DBM,
                                  MODEL_OUT)
    assert errors == pytest.approx([-0.2, 0.5], abs=1e-6)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert fit.worst([0.1, -0.4, 0.3]) == 1
    assert fit.worst([0.3, -0.4, 0.1]) == 1
    assert fit.worst([-0.2, 0.5]) == 1
    assert fit.worst([0.5, -0.2]) == 0
    with pytest.raises(measure.MeasureError):
        fit.worst([])


def test_equivalent_error_fails_outside_the_sweep():
    with pytest.raises(measure.MeasureError):
        fit.equivalent_error([-30], [0.05], MODEL_DBM, MODEL_OUT)


def test_equivalent_error_fails_on_a_falling_model():
    with pytest.raises(measure.MeasureError):
        fit.equivalent_error([-30], [0.2], MODEL_DBM, MODEL_OUT[::-1])


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

def staircase(levels, start=1e-9, dwell=2e-9, zero=0.1, tau=0.1e-9):
    """Levels that each settle from the one before with time constant
    tau, so that a window read early lies well off the level."""
    end = start + dwell * len(levels)
    time = np.linspace(0, end, round(end / 1e-12) + 1)
    value = np.full_like(time, zero)
    before = zero
    for number, level in enumerate(levels):
        edge = start + dwell * number
        after = time > edge
        value[after] = (zero + level + (before - zero - level)
                        * np.exp(-(time[after] - edge) / tau))
        before = zero + level
    return time, value


def test_staircase_means_reads_each_level_at_its_end():
    time, value = staircase([1e-3, 4e-3, 2e-3])
    zero, means = fit.staircase_means(time, value, 1e-9, 2e-9, 3, 0.75e-9)
    assert zero == pytest.approx(0.1, abs=1e-9)
    assert means == pytest.approx([0.101, 0.104, 0.102], abs=1e-8)


def test_staircase_means_are_not_the_settling_edge():
    # read early, the second level would show the first one's value
    time, value = staircase([1e-3, 4e-3, 2e-3], tau=0.25e-9)
    _, means = fit.staircase_means(time, value, 1e-9, 2e-9, 3, 0.5e-9)
    assert means[1] == pytest.approx(0.104, abs=2e-5)
    early = measure.window_mean(time, value, 3e-9, 3.5e-9)
    assert abs(early - 0.104) > 5e-4


def test_staircase_means_fails_past_the_data():
    time, value = staircase([1e-3, 4e-3])
    with pytest.raises(measure.MeasureError):
        fit.staircase_means(time, value, 1e-9, 2e-9, 3, 0.75e-9)
    with pytest.raises(measure.MeasureError):
        fit.staircase_means(time, value, 1e-9, 2e-9, 2, 3e-9)


# ----------------------------------------------------------------------------
# Collector source
# ----------------------------------------------------------------------------

def test_thevenin_gives_the_open_circuit_source():
    # 1.5 V behind 360 Ohm into 15 kOhm: the node sits at 1.4648 V
    level = 1.5 * 15e3 / 15360
    impedance = 360 * 15e3 / 15360
    open_level, source = fit.thevenin(level, level / 15e3, impedance)
    assert open_level == pytest.approx(1.5, rel=1e-9)
    assert source == pytest.approx(360, rel=1e-9)


def test_thevenin_refuses_an_impedance_above_the_load():
    with pytest.raises(measure.MeasureError):
        fit.thevenin(1.4, 1.4 / 15e3, 16e3)
    with pytest.raises(measure.MeasureError):
        fit.thevenin(1.4, -1e-5, 350)
