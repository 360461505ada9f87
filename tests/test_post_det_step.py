# ============================================================================
# test_post_det_step.py  shares and 1 % time of the DET current step
# ============================================================================

import numpy as np
import pytest

from conftest import assert_failed, write_columns

EDGE    = 10e-9
SPAN    = 10e-6
INITIAL = 0.10
STEP    = 0.09
READINGS = {"3ns": 3e-9, "10ns": 10e-9, "30ns": 30e-9, "100ns": 100e-9,
            "1us": 1e-6}


def grid(end=EDGE + SPAN):
    """10 ps apart for 50 ns from the edge and 1 ns apart elsewhere."""
    return np.unique(np.concatenate((
        np.arange(0.0, EDGE, 1e-9),
        np.arange(EDGE, EDGE + 50e-9, 10e-12),
        np.arange(EDGE + 50e-9, end, 1e-9), [end])))


def two_poles(time, fast_share, fast_tau, slow_tau, edge=EDGE,
              initial=INITIAL, step=STEP):
    """A step whose fast_share comes with fast_tau and the rest with
    slow_tau, from initial towards initial + step. A fast_share above 1
    overshoots and falls back with slow_tau."""
    after = np.clip(time - edge, 0.0, None)
    shape = (1 - fast_share * np.exp(-after / fast_tau)
             - (1 - fast_share) * np.exp(-after / slow_tau))
    return initial + step * shape


def write_trace(path, time, value):
    write_columns(path, ["time", "v(out)"], [time, value])


def run_trace(run_post, tmp_path, time, value, edge=EDGE, span=SPAN):
    write_trace(tmp_path / "det_step.dat", time, value)
    return run_post("post_det_step.py", "det_step.dat", "--edge", edge,
                    "--span", span)


def test_slow_tail_known_answer(run_post, tmp_path):
    # 4 % of the step comes with 300 ns, so it is within 1 % once
    # 0.04 exp(-t / 300 ns) < 0.01, at 300 ns ln 4
    time = grid()
    run = run_trace(run_post, tmp_path, time, two_poles(time, 0.96, 2e-9,
                                                        300e-9))
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["out_step_mv"] == pytest.approx(STEP * 1e3, rel=1e-4)
    for label, delay in READINGS.items():
        expected = 100 * (1 - 0.96 * np.exp(-delay / 2e-9)
                          - 0.04 * np.exp(-delay / 300e-9))
        assert figures[f"share_{label}_pct"] == pytest.approx(expected,
                                                              abs=0.01)
    assert figures["settle_ns"] == pytest.approx(300 * np.log(4), abs=0.5)


def test_overshoot_counts_the_way_down(run_post, tmp_path):
    # 3 % above the level at once, back with 50 ns: 50 ns ln 3
    time = grid()
    run = run_trace(run_post, tmp_path, time, two_poles(time, 1.03, 0.2e-9,
                                                        50e-9))
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["share_3ns_pct"] == pytest.approx(
        100 + 3 * np.exp(-3 / 50), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(50 * np.log(3), abs=0.5)


def test_falling_step_fails(run_post, tmp_path):
    time = grid()
    value = two_poles(time, 0.96, 2e-9, 300e-9, initial=INITIAL + STEP,
                      step=-STEP)
    assert_failed(run_trace(run_post, tmp_path, time, value))


def test_edge_named_late_fails(run_post, tmp_path):
    time = grid(EDGE + 20e-9 + SPAN)
    value = two_poles(time, 0.96, 2e-9, 300e-9)
    assert_failed(run_trace(run_post, tmp_path, time, value,
                            edge=EDGE + 20e-9))


def test_trace_shorter_than_the_span_fails(run_post, tmp_path):
    time = grid(EDGE + SPAN / 2)
    assert_failed(run_trace(run_post, tmp_path, time,
                            two_poles(time, 0.96, 2e-9, 300e-9)))


def test_output_still_rising_at_the_end_fails(run_post, tmp_path):
    # 2 % of the step a microsecond after the fast part
    time = grid()
    value = two_poles(time, 1.0, 2e-9, 1e-9)
    value += STEP * 0.02 * np.clip(time - EDGE, 0.0, None) / 1e-6
    assert_failed(run_trace(run_post, tmp_path, time, value))


def test_garbled_and_missing_inputs_fail(run_post, tmp_path):
    assert_failed(run_post("post_det_step.py", "det_step.dat", "--edge",
                           EDGE, "--span", SPAN))
    time = grid()
    write_trace(tmp_path / "det_step.dat", time,
                two_poles(time, 0.96, 2e-9, 300e-9))
    text = (tmp_path / "det_step.dat").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "det_step.dat").write_text("\n".join(text) + "\n")
    assert_failed(run_post("post_det_step.py", "det_step.dat", "--edge",
                           EDGE, "--span", SPAN))
    write_columns(tmp_path / "two.dat", ["time", "v(out)", "v(det)"],
                  [time, time, time])
    assert_failed(run_post("post_det_step.py", "two.dat", "--edge", EDGE,
                           "--span", SPAN))
    assert_failed(run_post("post_det_step.py", "det_step.dat", "--edge",
                           EDGE))
