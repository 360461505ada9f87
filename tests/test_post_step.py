# ============================================================================
# test_post_step.py  envelope rise, edges and failures
# ============================================================================

import math

import numpy as np
import pytest

from conftest import assert_failed, write_columns

EDGE    = 20e-9
TAU     = 0.5e-9
INITIAL = 0.15
FINAL   = 0.19


def exponential_step(initial=INITIAL, final=FINAL, tail=50e-9):
    """Samples 5 ps apart near the edge and 200 ps apart elsewhere."""
    time = np.concatenate((np.arange(0, EDGE - 1e-9, 200e-12),
                           np.arange(EDGE - 1e-9, EDGE + 6e-9, 5e-12),
                           np.arange(EDGE + 6e-9, tail, 200e-12)))
    settled = 1 - np.exp(-np.clip(time - EDGE, 0, None) / TAU)
    return time, initial + (final - initial) * settled


def write_step(path, time, value):
    write_columns(path, ["time", "v(out)"], [time, value])


def arguments():
    return ["step.txt", "--edge", EDGE, "--final-delay", 25e-9]


def test_exponential_rise_known_answer(tmp_path, run_post):
    write_step(tmp_path / "step.txt", *exponential_step())
    run = run_post("post_step.py", *arguments())
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["rise_ns"] == pytest.approx(TAU * math.log(9) * 1e9,
                                               rel=2e-3)
    assert figures["initial_mv"] == pytest.approx(INITIAL * 1e3, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(FINAL * 1e3, abs=1e-3)


def test_pulse_before_edge_is_ignored(tmp_path, run_post):
    time, value = exponential_step()
    early = (time > EDGE - 6e-9) & (time < EDGE - 4e-9)
    value[early] = FINAL + 0.01
    write_step(tmp_path / "step.txt", time, value)
    run = run_post("post_step.py", *arguments())
    assert run.returncode == 0, run.stderr
    assert run.figures()["rise_ns"] == pytest.approx(TAU * math.log(9) * 1e9,
                                                     rel=2e-3)


def test_falling_step_fails(tmp_path, run_post):
    write_step(tmp_path / "step.txt",
               *exponential_step(initial=FINAL, final=INITIAL))
    assert_failed(run_post("post_step.py", *arguments()))


def test_missing_crossing_fails(tmp_path, run_post):
    time, value = exponential_step()
    value[time >= EDGE - 50e-12] = FINAL
    write_step(tmp_path / "step.txt", time, value)
    assert_failed(run_post("post_step.py", *arguments()))


def test_file_too_short_for_final_value_fails(tmp_path, run_post):
    write_step(tmp_path / "step.txt", *exponential_step(tail=40e-9))
    assert_failed(run_post("post_step.py", *arguments()))


def test_garbled_header_fails(tmp_path, run_post):
    time, value = exponential_step()
    write_columns(tmp_path / "step.txt", ["time", "v(out)", "v(in)"],
                  [time, value, value])
    assert_failed(run_post("post_step.py", *arguments()))


def test_missing_file_fails(run_post):
    assert_failed(run_post("post_step.py", *arguments()))
