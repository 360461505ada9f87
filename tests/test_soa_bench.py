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
    value, device = soa.worst(DEVICES, extremes_from(values), "vce")
    assert value == pytest.approx(1.5)
    assert device[0] == ("q_low" if first > second else "q_high")


def test_reverse_vbe_and_thin_oxide_take_the_right_sign():
    # emitter 0.7 V above the base, drain 1.48 V below the source
    values = {"c1": 1.0, "b1": 0.1, "e1": 0.8, "c2": 1.0, "b2": 0.8,
              "d": 0.1, "g": 0.5, "vcc": 1.58}
    extremes = extremes_from(values)
    assert soa.worst(DEVICES, extremes, "vbe_reverse")[0] == \
        pytest.approx(0.7)
    value, device = soa.worst(DEVICES, extremes, "thin_oxide")
    assert value == pytest.approx(1.48)
    assert device[0] == "m_thin"


@pytest.mark.parametrize("first, second", [(0.25, 0.09), (0.09, 0.25)])
def test_forward_vbc_takes_base_over_collector_in_either_order(first,
                                                                second):
    values = {"c1": 0.6, "b1": 0.6 + first, "e1": 0.0, "c2": 0.7,
              "b2": 0.7 + second, "d": 0.1, "g": 0.5, "vcc": 1.58}
    value, device = soa.worst(DEVICES, extremes_from(values), "vbc")
    assert value == pytest.approx(0.25)
    assert device[0] == ("q_low" if first > second else "q_high")


def test_reverse_vbc_is_no_forward_vbc():
    # q_low's collector 0.4 V over its base; q_high forward by 0.09 V
    values = {"c1": 1.0, "b1": 0.6, "e1": 0.0, "c2": 0.7, "b2": 0.79,
              "d": 0.1, "g": 0.5, "vcc": 1.58}
    value, device = soa.worst(DEVICES, extremes_from(values), "vbc")
    assert (value, device[0]) == (pytest.approx(0.09), "q_high")


def test_a_device_tied_on_one_net_sees_nothing():
    tied = [("m_dummy", "sg13_lv_nmos", ["0", "0", "0", "0"])]
    assert soa.worst(tied, {}, "thin_oxide") == (0.0, tied[0])


def test_worst_keeps_to_the_chosen_devices_and_fails_on_none():
    values = {"c1": 1.2, "b1": 0.8, "e1": 0.0, "c2": 1.5, "b2": 0.8,
              "d": 0.1, "g": 0.5, "vcc": 1.58}
    extremes = extremes_from(values)
    value, device = soa.worst(DEVICES, extremes, "vce",
                              lambda device: device[0] == "q_low")
    assert (value, device[0]) == (pytest.approx(1.2), "q_low")
    with pytest.raises(measure.MeasureError):
        soa.worst(DEVICES, extremes, "vce", lambda device: False)
    with pytest.raises(measure.MeasureError):
        soa.worst(DEVICES[2:], extremes, "vbc")


def test_blocks_are_the_top_level_instances():
    blocks = soa.block_cells(soa.subcircuits(NETLIST))
    assert blocks == {"x_dut.xcore": "brim_core", "x_dut.xleaf": "leaf"}
    assert soa.block_of("x_dut.xleaf.xq", blocks) == "leaf"
    for path in ("x_dut.xother.xq", "x_dut.xcore", "xq"):
        with pytest.raises(measure.MeasureError):
            soa.block_of(path, blocks)
    with pytest.raises(measure.MeasureError):
        soa.block_cells(soa.subcircuits(NETLIST.replace("brim ", "top ")))


# ----------------------------------------------------------------------------
# Figures over the windows
# ----------------------------------------------------------------------------

BLOCKS = {"x_dut.xcore": "brim_core", "x_dut.xtest": "brim_test"}

# The detector and a test-stage device; the pair nets share no net
WINDOW_DEVICES = [
    ("x_dut.xcore.xq_det", "npn13g2", ["x_dut.det", "b_det", "rf_e", "0"]),
    ("x_dut.xtest.xq_gain", "npn13g2", ["col", "b_test", "0", "0"]),
    ("x_dut.xtest.xm_arm", "sg13_lv_nmos", ["arm", "gate", "rf_ret", "0"]),
]


# Node voltages held through every window unless a window changes them:
# detector VCE 1.1 V and VBC -0.3 V, test stage VCE 0.6 V and VBC +0.1 V
HELD = {"x_dut.det": 1.3, "b_det": 1.0, "rf_e": 0.2, "col": 0.6,
        "b_test": 0.7, "arm": 0.0, "gate": 1.0, "rf_ret": 0.2}


def window_extremes(changes):
    """Extremes of every pair in every window from node voltages held
    there, HELD with changes[window] in place."""
    pairs = soa.device_pairs(WINDOW_DEVICES)
    extremes = {}
    for window in soa.WINDOWS:
        values = dict(HELD, **changes.get(window, {}))
        voltage = lambda net: 0.0 if net == "0" else values[net]
        extremes[window] = {pair: (voltage(pair[0]) - voltage(pair[1]),) * 2
                            for pair in pairs}
    return extremes


def figures_of(changes):
    return {name: (value, device[0]) for name, value, device in
            soa.stress_figures(WINDOW_DEVICES, BLOCKS,
                               window_extremes(changes))}


def test_switch_on_counts_in_mission_and_overdrive_only_in_its_own():
    # detector's base 0.28 V over its collector at switch-on, 0.35 V in
    # the overdrive
    figures = figures_of({"switch_on": {"x_dut.det": 0.72},
                          "overdrive": {"x_dut.det": 0.65}})
    assert figures["vbc_mission_mv"] == (pytest.approx(280),
                                         "x_dut.xcore.xq_det")
    assert figures["vbc_every_mission_mv"][0] == pytest.approx(280)
    assert figures["vbc_overdrive_mv"][0] == pytest.approx(350)
    assert figures["vbc_every_test_mv"] == (pytest.approx(100),
                                            "x_dut.xtest.xq_gain")


def test_test_stage_vbc_counts_in_every_row_but_not_the_cells_row():
    figures = figures_of({"test": {"col": 0.393}})
    assert figures["vbc_every_test_mv"] == (pytest.approx(307),
                                            "x_dut.xtest.xq_gain")
    assert figures["vbc_every_mission_mv"][0] == pytest.approx(100)
    assert figures["vbc_mission_mv"] == (pytest.approx(-300),
                                         "x_dut.xcore.xq_det")


@pytest.mark.parametrize("mission, test", [(1.59, 1.598), (1.598, 1.59)])
def test_vce_by_mode_and_by_block(mission, test):
    figures = figures_of({"mission": {"col": mission},
                          "test": {"col": test}})
    assert figures["vce_max_v"][0] == pytest.approx(max(mission, test))
    assert figures["vce_mission_max_v"] == (pytest.approx(mission),
                                            "x_dut.xtest.xq_gain")
    assert figures["vce_test_max_v"][0] == pytest.approx(test)
    assert figures["vce_mission_brim_test_v"][0] == pytest.approx(mission)
    assert figures["vce_mission_brim_core_v"] == (pytest.approx(1.1),
                                                  "x_dut.xcore.xq_det")
    assert figures["thin_oxide_max_v"] == (pytest.approx(1.0),
                                           "x_dut.xtest.xm_arm")


def test_worst_table_names_block_and_device():
    extremes = window_extremes({})
    figures = soa.stress_figures(WINDOW_DEVICES, BLOCKS, extremes)
    table = soa.worst_table(figures, BLOCKS, WINDOW_DEVICES,
                            soa.merged(extremes, soa.WINDOWS))
    first = table.splitlines()[0].split()
    assert first[:4] == ["vce_max_v", "1.1000", "brim_core",
                         "x_dut.xcore.xq_det"]
    assert len(table.splitlines()) == len(figures)


def test_largest_uses_high_or_low_by_pair_order():
    extremes = {("a", "b"): (0.3, -0.9)}
    assert soa.largest(extremes, "a", "b") == pytest.approx(0.3)
    assert soa.largest(extremes, "b", "a") == pytest.approx(0.9)


def soa_lines(values, windows=soa.WINDOWS):
    """`soa` lines of every window for pairs of (high, low)."""
    return "".join(f"soa {window} {index} {high} {low}\n"
                   for window in windows
                   for index, (high, low) in enumerate(values))


def test_read_extremes_keeps_each_window_apart():
    output = soa_lines([(1.2, -0.1), (0.5, 0.1)])
    output = output.replace("soa test 0 1.2 -0.1", "soa test 0 1.4 0.2")
    extremes = soa.read_extremes("ngspice chatter\n" + output, 2)
    assert extremes["mission"][0] == (1.2, -0.1)
    assert extremes["test"][0] == (1.4, 0.2)
    assert extremes["switch_on"][1] == (0.5, 0.1)


@pytest.mark.parametrize("output", [
    soa_lines([(1.2, -0.1)], soa.WINDOWS[:-1]),           # a window missing
    soa_lines([(1.2, -0.1)]) + "soa test 0 1.2 -0.1\n",   # printed twice
    soa_lines([(1.2, -0.1)]) + "soa later 0 1.2 -0.1\n",  # unknown window
    soa_lines([(1.2, -0.1)]).replace("soa test 0 1.2", "soa test 0 x"),
    soa_lines([(1.2, -0.1)]).replace("soa test 0 1.2", "soa test 0 nan"),
    soa_lines([(-0.2, 0.1)]),                              # high below low
    "",
])
def test_read_extremes_fails_on_a_gap_or_a_garbled_line(output):
    with pytest.raises(measure.MeasureError):
        soa.read_extremes(output, 1)


def test_read_extremes_fails_on_a_pair_too_few():
    with pytest.raises(measure.MeasureError):
        soa.read_extremes(soa_lines([(1.2, -0.1)]), 2)


@pytest.mark.parametrize("order", [("mission", "test"), ("test", "mission")])
def test_merged_takes_the_highest_high_and_the_lowest_low(order):
    by_window = {"mission": {("a", "b"): (1.2, -0.3)},
                 "test": {("a", "b"): (0.9, -0.5)}}
    assert soa.merged(by_window, order) == {("a", "b"): (1.2, -0.5)}
    assert soa.merged(by_window, ("test",)) == {("a", "b"): (0.9, -0.5)}
    with pytest.raises(measure.MeasureError):
        soa.merged(by_window, ())


def test_stress_lines_mask_outside_their_span():
    lines = soa.stress_lines("mission", [("0", "x"), ("a", "b")],
                             (0.0, 13e-9))
    assert lines[0] == "let soa_w = (time ge 0) * (time le 1.3e-08)"
    assert lines[1] == "let soa_d = 0 - v(x)"
    assert lines[2] == "let soa_high = vecmax(soa_d - 1e+06 * (1 - soa_w))"
    assert lines[3] == "let soa_low = vecmin(soa_d + 1e+06 * (1 - soa_w))"
    assert lines[-1] == 'echo "soa mission 1 $&soa_high $&soa_low"'
    whole = soa.stress_lines("test", [("a", "b")])
    assert whole[1:3] == ["let soa_high = vecmax(soa_d)",
                          "let soa_low = vecmin(soa_d)"]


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
        soa.recovery_figures(0.1, level_15, level_30, trace, trace,
                             END_OVERDRIVE, STOP)


def test_shown_needs_the_last_tenth_inside_the_band():
    # 1 mV band, 50 mV away with 5 ns: inside after 19.6 ns of the 100 ns
    trace = recovering(0.2, 0.25, 5e-9)
    assert soa.shown(*trace, END_OVERDRIVE, STOP, 0.199, 0.201)
    # with 20 ns it enters at 78 ns, inside the last tenth from 90 ns
    assert soa.shown(*recovering(0.2, 0.25, 20e-9), END_OVERDRIVE, STOP,
                     0.199, 0.201)
    # with 25 ns it enters at 98 ns, too late
    assert not soa.shown(*recovering(0.2, 0.25, 25e-9), END_OVERDRIVE, STOP,
                         0.199, 0.201)
    # a band that the level lies above
    assert not soa.shown(*trace, END_OVERDRIVE, STOP, 0.19, 0.195)


def recovery_case(tau_15, tau_30):
    """-15 dBm 100 mV over a 0.1 V zero level, back from 50 mV above;
    -30 dBm 3 mV over it, back from 1 mV below the zero level."""
    zero, level_15, level_30 = 0.1, 0.2, 0.103
    mission = recovering(level_15, level_15 + 0.05, tau_15)
    low = recovering(level_30, zero - 1e-3, tau_30)
    return soa.recovery_figures(zero, level_15, level_30, mission, low,
                                END_OVERDRIVE, STOP)


# 1 % of the -15 dBm response is 1 mV, reached after tau ln(50); 1 dB of
# equivalent input at -30 dBm is 0.617 mV below, reached after tau ln(6.48)
LOG_15 = np.log(50)
LOG_30 = np.log(4e-3 / (3e-3 * (1 - 10 ** -0.1)))


def test_recovery_figures_of_two_shown_recoveries():
    figures, missed = recovery_case(5e-9, 10e-9)
    assert dict(figures) == {
        "recovery_m15_ns": pytest.approx(5 * LOG_15, abs=0.2),
        "recovery_m30_ns": pytest.approx(10 * LOG_30, abs=0.2)}
    assert missed == []


@pytest.mark.parametrize("tau_15, tau_30, given, lost", [
    (40e-9, 5e-9, "recovery_m30_ns", "recovery_m15_ns"),
    (5e-9, 60e-9, "recovery_m15_ns", "recovery_m30_ns")])
def test_a_recovery_the_span_does_not_show_gives_no_figure(tau_15, tau_30,
                                                           given, lost):
    # 40 ns ln(50) is 156 ns and 60 ns ln(6.48) is 112 ns, past the last
    # tenth of the 100 ns span
    figures, missed = recovery_case(tau_15, tau_30)
    assert [name for name, _ in figures] == [given]
    assert len(missed) == 1 and missed[0].startswith(lost)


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
