# ============================================================================
# test_post_testmode.py   test-mode ratio, levels, ripple and settling
# ============================================================================

import math

import numpy as np
import pytest

from conftest import assert_failed, write_columns

ENABLE   = 5e-9
TONE_OFF = 155e-9
TONE_ON  = 255e-9
END      = 355e-9
WINDOW   = 10e-9
TIMING   = ["--enable", ENABLE, "--tone-off", TONE_OFF, "--tone-on", TONE_ON,
            "--end", END, "--window", WINDOW]


def write_log(folder, rf_zero=0.15, rf_on=0.19, extra=""):
    (folder / "run.log").write_text(
        "Circuit: testmode bench\n"
        f"rf_zero_v = {rf_zero}\nrf_on_v = {rf_on}\n"
        "Note: Starting dynamic gmin stepping\n" + extra)


def trace(zero=0.15, step=0.03, ripple=1e-3, tau_enable=8e-9,
          tau_zero=6e-9, tau_tone=12e-9, end=END):
    """Zero before TEST_EN, exponential moves to each level, and a 1 GHz
    ripple of the given amplitude while the tone runs and the path is on."""
    time = np.arange(0.0, end + 5e-12, 10e-12)
    level = np.full_like(time, zero)

    on = (time >= ENABLE) & (time < TONE_OFF)
    level[on] = zero + step * (1 - np.exp(-(time[on] - ENABLE) / tau_enable))

    off = (time >= TONE_OFF) & (time < TONE_ON)
    start = zero + step * (1 - math.exp(-(TONE_OFF - ENABLE) / tau_enable))
    level[off] = zero + (start - zero) * np.exp(-(time[off] - TONE_OFF)
                                                / tau_zero)

    again = time >= TONE_ON
    start = zero + (start - zero) * math.exp(-(TONE_ON - TONE_OFF) / tau_zero)
    level[again] = (zero + step + (start - zero - step)
                    * np.exp(-(time[again] - TONE_ON) / tau_tone))

    tone = on | again
    level[tone] += ripple * np.sin(2 * np.pi * 1e9 * time[tone])
    return time, level


def expected_settle(tau, size, step):
    # The one-period mean of size*exp(-t/tau) ending at t is
    # size*exp(-t/tau)*(tau/T)*(exp(T/tau) - 1), with T one period.
    period = 1e-9
    factor = tau / period * (math.exp(period / tau) - 1)
    return tau * math.log(size * factor / (0.01 * step)) * 1e9


def write_trace(folder, time, value, name="testmode.dat"):
    write_columns(folder / name, ["time", "v(out)"], [time, value])


@pytest.mark.parametrize("tau_enable, tau_tone", [(6e-9, 10e-9),
                                                  (10e-9, 6e-9)])
def test_known_answer(tmp_path, run_post, tau_enable, tau_tone):
    write_log(tmp_path, 0.15, 0.19)
    write_trace(tmp_path, *trace(step=0.02, ripple=1.5e-3,
                                 tau_enable=tau_enable, tau_tone=tau_tone))
    run = run_post("post_testmode.py", "testmode.dat", *TIMING)
    assert run.returncode == 0, run.stderr
    figures = run.figures()

    assert figures["ratio_db"] == pytest.approx(20 * math.log10(0.5),
                                                abs=0.03)
    assert figures["rf_step_mv"] == pytest.approx(40.0, rel=1e-5)
    assert figures["test_step_mv"] == pytest.approx(20.0, rel=3e-3)
    assert figures["test_zero_v"] == pytest.approx(0.15, abs=2e-5)
    assert figures["test_ripple_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["settle_enable_ns"] == pytest.approx(
        expected_settle(tau_enable, 0.02, 0.02), abs=0.15)
    assert figures["settle_tone_ns"] == pytest.approx(
        expected_settle(tau_tone, 0.02, 0.02), abs=0.15)
    assert abs(figures["test_enable_gap_pct"]) < 0.5


def test_inverted_trace_fails(tmp_path, run_post):
    write_log(tmp_path)
    time, value = trace()
    write_trace(tmp_path, time, 0.3 - value)
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_unsettled_level_fails(tmp_path, run_post):
    write_log(tmp_path)
    write_trace(tmp_path, *trace(tau_tone=40e-9))
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_dead_rf_path_fails(tmp_path, run_post):
    write_log(tmp_path, 0.15, 0.15)
    write_trace(tmp_path, *trace())
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_short_trace_fails(tmp_path, run_post):
    write_log(tmp_path)
    write_trace(tmp_path, *trace(end=300e-9))
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_missing_value_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text("rf_zero_v = 0.15\n")
    write_trace(tmp_path, *trace())
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_garbled_trace_fails(tmp_path, run_post):
    write_log(tmp_path)
    time, value = trace()
    value[len(value) // 2] = np.nan
    write_trace(tmp_path, time, value)
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_missing_trace_fails(tmp_path, run_post):
    write_log(tmp_path)
    assert_failed(run_post("post_testmode.py", "testmode.dat", *TIMING))


def test_overlapping_windows_fail(tmp_path, run_post):
    write_log(tmp_path)
    write_trace(tmp_path, *trace())
    timing = list(TIMING)
    timing[timing.index("--tone-on") + 1] = TONE_OFF + 5e-9
    assert_failed(run_post("post_testmode.py", "testmode.dat", *timing))
