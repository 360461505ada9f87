# ============================================================================
# test_soa_bench.py  device stress, recovery and supply ripple arithmetic
# ============================================================================

import numpy as np
import pytest

import brim_measure as measure
import soa_bench as soa

NETLIST = """
.subckt brim_core VCC GND RF_E DET
X1 DET xbase RF_E GND npn13g2 nx=1
X2 xmid xgate VCC VCC sg13_lv_pmos w=8u l=2u
+ as=1p ad=1p
xr1 xbase GND GND rppd w=1u l=1u
.ends brim_core
.subckt leaf A B
xq A B GND_LOCAL GND_LOCAL npn13G2 Nx=1
.ends leaf
.subckt brim VCC GND RF_E RF_RET IREF TEST_IN TEST_EN OUT
xcore VCC GND RF_E DET brim_core
xleaf OUT DET leaf
.ends brim
"""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_flatten_names_nets_from_the_top_level():
    cells = soa.subcircuits(NETLIST)
    devices = soa.flatten(cells, *soa.DUT[1:], soa.DUT[0])
    by_path = {path: (kind, nets) for path, kind, nets in devices}
    assert by_path["x_dut.xcore.x1"] == (
        "npn13g2", ["x_dut.det", "x_dut.xcore.xbase", "rf_e", "0"])
    assert by_path["x_dut.xcore.x2"] == (
        "sg13_lv_pmos", ["x_dut.xcore.xmid", "x_dut.xcore.xgate", "vcc",
                         "vcc"])
    # a nested cell's inner net keeps its whole path
    assert by_path["x_dut.xleaf.xq"] == (
        "npn13g2", ["out", "x_dut.det", "x_dut.xleaf.gnd_local",
                    "x_dut.xleaf.gnd_local"])
    assert len(devices) == 3


def test_flatten_fails_on_a_missing_cell_or_a_port_count():
    cells = soa.subcircuits(NETLIST)
    with pytest.raises(measure.MeasureError):
        soa.flatten(cells, "nocell", [], "x")
    with pytest.raises(measure.MeasureError):
        soa.flatten(cells, "leaf", ["a"], "x")


def test_continuation_before_any_line_fails():
    with pytest.raises(measure.MeasureError):
        soa.logical_lines("+ w=1u\n")


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

DEVICES = [
    ("q_low", "npn13g2", ["c1", "b1", "e1", "0"]),
    ("q_high", "npn13g2", ["c2", "b2", "0", "0"]),
    ("m_thin", "sg13_lv_pmos", ["d", "g", "vcc", "vcc"]),
]


def extremes_from(values):
    """Pair extremes from fixed node voltages, as the deck would print."""
    pairs = soa.device_pairs(DEVICES)
    voltage = lambda net: 0.0 if net == "0" else values[net]
    return {pair: (voltage(pair[0]) - voltage(pair[1]),) * 2
            for pair in pairs}


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_worst_vce_is_found_in_either_order(first, second):
    values = {"c1": first, "b1": 0.8, "e1": 0.0, "c2": second, "b2": 0.8,
              "d": 0.1, "g": 0.5, "vcc": 1.58}
    worst = soa.stress(DEVICES, extremes_from(values))
    value, where = worst["vce"]
    assert value == pytest.approx(1.5)
    assert where.startswith("q_low" if first > second else "q_high")


def test_reverse_vbe_and_thin_oxide_take_the_right_sign():
    # emitter 0.7 V above the base, drain 1.48 V below the source
    values = {"c1": 1.0, "b1": 0.1, "e1": 0.8, "c2": 1.0, "b2": 0.8,
              "d": 0.1, "g": 0.5, "vcc": 1.58}
    worst = soa.stress(DEVICES, extremes_from(values))
    assert worst["vbe_reverse"][0] == pytest.approx(0.7)
    assert worst["thin_oxide"][0] == pytest.approx(1.48)
    assert worst["thin_oxide"][1].startswith("m_thin")


def test_largest_uses_high_or_low_by_pair_order():
    extremes = {("a", "b"): (0.3, -0.9)}
    assert soa.largest(extremes, "a", "b") == pytest.approx(0.3)
    assert soa.largest(extremes, "b", "a") == pytest.approx(0.9)


def test_read_extremes_takes_both_runs_and_fails_on_a_gap():
    output = ("soa mission 0 1.2 -0.1\nsoa test 0 1.4 0.2\n"
              "soa mission 1 0.5 0.1\nsoa test 1 0.3 -0.4\n")
    extremes = soa.read_extremes(output, 2)
    assert extremes[0] == (1.4, -0.1)
    assert extremes[1] == (0.5, -0.4)
    with pytest.raises(measure.MeasureError):
        soa.read_extremes(output, 3)
    with pytest.raises(measure.MeasureError):
        soa.read_extremes("soa mission 0 1.2 -0.1\n", 1)
    with pytest.raises(measure.MeasureError):
        soa.read_extremes("soa mission 0 1.2 x\nsoa test 0 1 0\n", 1)


def test_envelope_levels_and_end():
    points, end = soa.envelope([(10e-9, -15), (5e-9, 5)])
    assert end == pytest.approx(15e-9)
    assert points[1][1] == pytest.approx(0.112468, rel=1e-4)
    assert points[-1] == pytest.approx((15e-9, 1.12468), rel=1e-4)


# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

END_OVERDRIVE = 20e-9
STOP = 120e-9


def recovering(level, start, tau):
    """Output from start at the overdrive's end towards level."""
    time = np.arange(0.0, STOP + 1e-12, 2e-12)
    value = np.full_like(time, start)
    after = time >= END_OVERDRIVE
    value[after] = level + (start - level) * np.exp(
        -(time[after] - END_OVERDRIVE) / tau)
    return time, value


def test_recovery_to_the_minus_15_dbm_band():
    zero, level = 0.1, 0.2
    # 1 % of the 0.1 V response is 1 mV, from 50 mV above: tau ln(50)
    trace = recovering(level, level + 0.05, 5e-9)
    figure = measure.recovery_time(*trace, END_OVERDRIVE, STOP,
                                   level - 1e-3, level + 1e-3)
    assert figure == pytest.approx(5e-9 * np.log(50), abs=0.2e-9)


def test_recovery_from_below_the_zero_level():
    zero, response = 0.1, 3e-3
    trace = recovering(zero + response, zero - 1e-3, 10e-9)
    low = zero + response / 10 ** 0.1
    figure = measure.recovery_time(*trace, END_OVERDRIVE, STOP, low,
                                   zero + response * 10 ** 0.1)
    expected = 10e-9 * np.log(4e-3 / (zero + response - low))
    assert figure == pytest.approx(expected, abs=0.2e-9)


def test_recovery_that_never_ends_fails():
    trace = recovering(0.2, 0.3, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(*trace, END_OVERDRIVE, STOP, 0.199, 0.201)


@pytest.mark.parametrize("level_15, level_30", [(0.2, 0.25), (0.1, 0.103)])
def test_recovery_figures_refuse_disordered_levels(level_15, level_30):
    trace = recovering(0.2, 0.2, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.recovery_figures(0.1, level_15, level_30, trace, trace,
                                 END_OVERDRIVE, STOP)


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def test_tone_amplitudes_separate_two_tones_on_a_drift():
    time = np.linspace(0.0, 52e-9, 52001)
    value = (0.1 + 1e4 * time + 3e-3 * np.sin(2 * np.pi * 100e6 * time + 0.3)
             + 0.5e-3 * np.cos(2 * np.pi * 500e6 * time))
    low, high = measure.tone_amplitudes(time, value, 12e-9, 52e-9,
                                        [100e6, 500e6])
    assert low == pytest.approx(3e-3, rel=0.01)
    assert high == pytest.approx(0.5e-3, rel=0.01)


def test_tone_amplitudes_need_two_periods_and_the_data():
    time = np.linspace(0.0, 52e-9, 52001)
    value = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, value, 12e-9, 52e-9, [10e6])
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, value, 12e-9, 60e-9, [100e6])


# ----------------------------------------------------------------------------
# Settling over a microsecond
# ----------------------------------------------------------------------------

def settling_trace(tau, overshoot=0.0, end=1e-6):
    time = np.linspace(0.0, end, 200001)
    value = 0.1 + 0.1 * (1 - (1 - overshoot) * np.exp(-time / tau))
    value[0] = 0.1
    return time, value


@pytest.mark.parametrize("tau", [5e-9, 20e-9])
def test_settling_time_of_an_exponential(tau):
    figures = dict(measure.settling_figures("rf", *settling_trace(tau), 1e-6,
                                            1e-9))
    assert figures["rf_step_mv"] == pytest.approx(100.0, rel=1e-3)
    # within 1 % once exp(-t/tau) < 0.01, to the nearest period
    assert figures["rf_settle_ns"] == pytest.approx(tau * 1e9 * np.log(100),
                                                    abs=1.5)


def test_settling_of_an_overshoot_counts_the_way_down():
    # starts 3 % above its level and falls back with a 20 ns constant
    figures = dict(measure.settling_figures(
        "rf", *settling_trace(20e-9, overshoot=1.03), 1e-6, 1e-9))
    assert figures["rf_settle_ns"] == pytest.approx(20 * np.log(3), abs=1.5)


def test_settling_that_never_ends_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_figures("rf", *settling_trace(400e-9), 1e-6, 1e-9)


def test_above_bvceo_lists_only_devices_over_the_limit_largest_first():
    values = {"c1": 1.45, "b1": 0.8, "e1": 0.0, "c2": 1.55, "b2": 0.8,
              "d": 0.1, "g": 0.5, "vcc": 1.58}
    found = soa.above_bvceo(DEVICES, extremes_from(values))
    assert [where.split()[0] for _, where in found] == ["q_high", "q_low"]
    values["c1"] = 1.3
    found = soa.above_bvceo(DEVICES, extremes_from(values))
    assert [where.split()[0] for _, where in found] == ["q_high"]
