# ============================================================================
# test_brim_measure.py    shared readers and waveform arithmetic
# ============================================================================

import numpy as np
import pytest

import brim_measure as measure
from brim_measure import MeasureError
from conftest import write_columns


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_window_mean_weights_by_time():
    # A short high level sampled densely, a long low level sampled once.
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 1.0])
    value = np.array([1.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    expected = (0.3 * 1.0 + 0.1 * 0.5) / 1.0
    assert measure.window_mean(time, value, 0.0, 1.0) == pytest.approx(
        expected)
    assert measure.window_mean(time, value, 0.35, 0.45) == pytest.approx(
        (0.05 * 0.25 + 0.05 * 0.0) / 0.1)


def test_window_outside_data_fails():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.window_mean(time, value, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.window_mean(time, value, 0.5, 0.5)


def test_rising_crossing_interpolates_and_skips_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert measure.rising_crossing(time, value, 0.25, 0.0) == pytest.approx(
        0.25)
    assert measure.rising_crossing(time, value, 0.25, 0.5) == pytest.approx(
        2.5)
    with pytest.raises(MeasureError):
        measure.rising_crossing(time, value, 1.5, 0.0)


def test_read_values_takes_echo_and_meas_lines(folder):
    (folder / "run.log").write_text(
        "Circuit: bench\n"
        "first_v = 1.25e-01\n"
        "second_v            =  2.50000e-01 from=  1.00000e-09 to=  2.0e-09\n"
        "firstly_v = 9\n")
    assert measure.read_values("run.log", ["first_v", "second_v"]) == [
        0.125, 0.25]


def test_read_values_rejects_trailing_words(folder):
    (folder / "run.log").write_text("first_v = 1.25e-01 volts\n")
    with pytest.raises(MeasureError):
        measure.read_values("run.log", ["first_v"])


def test_read_values_needs_signoff_dir(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("first_v = 1\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        measure.read_values("run.log", ["first_v"])


def test_read_waveform_rejects_falling_time(folder):
    write_columns(folder / "wave.txt", ["time", "v(out)"],
                  [[0.0, 2.0, 1.0], [0.0, 0.1, 0.2]])
    with pytest.raises(MeasureError):
        measure.read_trace("wave.txt")


def test_read_waveform_absolute_path(tmp_path, folder):
    other = tmp_path / "elsewhere"
    other.mkdir()
    write_columns(other / "wave.txt", ["time", "v(out)"],
                  [[0.0, 1.0], [0.1, 0.2]])
    time, value = measure.read_trace(other / "wave.txt")
    assert list(value) == [0.1, 0.2]


def test_report_refuses_non_finite(capsys):
    with pytest.raises(MeasureError):
        measure.report([("good", 1.0), ("bad", float("nan"))])
    assert capsys.readouterr().out == ""
