# ============================================================================
# test_model_bench.py  model bench readers and model records arithmetic
# ============================================================================

import numpy as np
import pytest

import brim_measure as measure
import model_bench as bench
import model_records as records

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
bias_27 = 3.9E-05 4.03E-05 1.01E-05 1.99E-05 1.40269 1.4028 7.1E-05 7.1E-05
supply_27 = 0.000853
"""


# ----------------------------------------------------------------------------
# Printed lines
# ----------------------------------------------------------------------------

def test_printed_reads_every_number_of_its_line():
    assert bench.printed(LOG, "supply_27", 1) == [0.000853]
    values = bench.printed(LOG, "bias_27", 8)
    assert values[0] == pytest.approx(3.9e-5)
    assert values[5] == pytest.approx(1.4028)


@pytest.mark.parametrize("log, name, count", [
    (LOG, "bias_m40", 8),                          # missing
    (LOG + "supply_27 = 0.0009\n", "supply_27", 1),  # printed twice
    (LOG, "bias_27", 6),                           # wrong count
    ("supply_27 = 8.5e-4mA\n", "supply_27", 1),    # garbled
])
def test_printed_fails_on_a_missing_or_garbled_line(log, name, count):
    with pytest.raises(measure.MeasureError):
        bench.printed(log, name, count)


# ----------------------------------------------------------------------------
# Staircase geometry
# ----------------------------------------------------------------------------

def test_level_end_is_the_end_of_its_level():
    assert bench.level_end(bench.CORE_ENDS, -15.0) == pytest.approx(11e-9)
    assert bench.level_end(bench.CORE_TYPICAL, -15.0) == pytest.approx(23e-9)
    with pytest.raises(measure.MeasureError):
        bench.level_end(bench.CORE_ENDS, -12.5)
    with pytest.raises(measure.MeasureError):
        bench.level_end(bench.CORE_ENDS, 5.0)


def test_compare_spans_the_specified_transfer():
    assert bench.levels(bench.COMPARE)[0] == -30.0
    assert bench.levels(bench.COMPARE)[-1] == -5.0


# ----------------------------------------------------------------------------
# Records arithmetic
# ----------------------------------------------------------------------------

SWEEP_DBM = np.arange(-45, 5.01, 0.05)
SWEEP_OUT = 0.1 + 0.01 * (SWEEP_DBM + 45)


def test_calibrated_errors_read_through_the_27_c_curve():
    # outputs that the 27 C curve gives at -14.5 and -15.3 dBm
    outputs = [0.1 + 0.01 * 30.5, 0.1 + 0.01 * 29.7]
    errors, bounds = records.calibrated_errors(SWEEP_DBM, SWEEP_OUT, -15.0,
                                               outputs)
    assert errors == pytest.approx([0.5, -0.3], abs=1e-6)
    assert bounds == ["", ""]


def test_calibrated_errors_bound_an_output_beyond_the_curve():
    outputs = [0.7, 0.05]
    errors, bounds = records.calibrated_errors(SWEEP_DBM, SWEEP_OUT, -5.0,
                                               outputs)
    assert errors == pytest.approx([10.0, -40.0], abs=1e-6)
    assert bounds == ["at least", "at most"]


def test_test_ratios_put_the_tone_over_the_carrier():
    ratios = records.test_ratios([0.1, 0.1], [0.19, 0.2], [0.1, 0.1],
                                 [0.2, 0.19])
    assert ratios[0] == pytest.approx(20 * np.log10(0.1 / 0.09))
    assert ratios[1] == pytest.approx(20 * np.log10(0.09 / 0.1))
    with pytest.raises(measure.MeasureError):
        records.test_ratios([0.1], [0.09], [0.1], [0.2])


def test_transfer_points_need_every_level():
    points = records.transfer_points(SWEEP_DBM, SWEEP_OUT, -40.0, 0.0, 0.5)
    assert len(points) == 81
    assert points[0] == pytest.approx((-40.0, 0.15))
    with pytest.raises(measure.MeasureError):
        records.transfer_points(SWEEP_DBM[::2], SWEEP_OUT[::2], -40.0, 0.0,
                                0.05)


def test_bench_figures_need_the_model_error(tmp_path):
    (tmp_path / "command.log").write_text("pair_gain = 1.9\n")
    with pytest.raises(measure.MeasureError):
        records.bench_figures(tmp_path)
    (tmp_path / "command.log").write_text("err_db = 0.1\npair_gain = 1.9\n")
    assert records.bench_figures(tmp_path) == [("err_db", 0.1),
                                               ("pair_gain", 1.9)]
    with pytest.raises(measure.MeasureError):
        records.bench_figures(tmp_path / "missing")
