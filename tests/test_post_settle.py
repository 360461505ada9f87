# ============================================================================
# test_post_settle.py  settling record of the 77 GHz and test levels
# ============================================================================

import numpy as np
import pytest

from conftest import assert_failed, write_columns


def write_step(path, tau, points=100001):
    time = np.linspace(0.0, 1e-6, points)
    value = 0.1 + 0.1 * (1 - np.exp(-time / tau))
    value[0] = 0.1
    write_columns(path, ["time", "v(out)"], [time, value])


def test_both_settling_times(run_post, tmp_path):
    write_step(tmp_path / "rf.dat", 10e-9)
    write_step(tmp_path / "test.dat", 40e-9)
    run = run_post("post_settle.py", "rf.dat", "test.dat", "--end", 1e-6)
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["rf_settle_ns"] == pytest.approx(10 * np.log(100), abs=1)
    assert figures["test_settle_ns"] == pytest.approx(40 * np.log(100),
                                                      abs=1.5)
    assert figures["rf_step_mv"] == pytest.approx(100, rel=1e-3)


def test_missing_test_trace_fails(run_post, tmp_path):
    write_step(tmp_path / "rf.dat", 10e-9)
    assert_failed(run_post("post_settle.py", "rf.dat", "test.dat",
                           "--end", 1e-6))
