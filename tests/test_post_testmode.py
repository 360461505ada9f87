# ============================================================================
# test_post_testmode.py   test-mode ratio and failures
# ============================================================================

import math

import pytest

from conftest import assert_failed


def write_log(folder, rf_zero, rf_on, test_zero, test_on, extra=""):
    (folder / "run.log").write_text(
        "Circuit: testmode bench\n"
        f"rf_zero_v = {rf_zero}\nrf_on_v = {rf_on}\n"
        "Note: Starting dynamic gmin stepping\n"
        f"test_zero_v = {test_zero}\ntest_on_v = {test_on}\n" + extra)


@pytest.mark.parametrize("rf_step, test_step", [(15e-3, 7.5e-3),
                                                (7.5e-3, 15e-3)])
def test_ratio_known_answer(tmp_path, run_post, rf_step, test_step):
    write_log(tmp_path, 0.15, 0.15 + rf_step, 0.152, 0.152 + test_step)
    run = run_post("post_testmode.py")
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["ratio_db"] == pytest.approx(
        20 * math.log10(test_step / rf_step), abs=1e-4)
    assert figures["rf_step_mv"] == pytest.approx(rf_step * 1e3, rel=1e-5)
    assert figures["test_step_mv"] == pytest.approx(test_step * 1e3,
                                                    rel=1e-5)


def test_dead_test_path_fails(tmp_path, run_post):
    write_log(tmp_path, 0.15, 0.165, 0.152, 0.152)
    assert_failed(run_post("post_testmode.py"))


def test_inverted_rf_step_fails(tmp_path, run_post):
    write_log(tmp_path, 0.165, 0.15, 0.152, 0.16)
    assert_failed(run_post("post_testmode.py"))


def test_missing_value_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text("rf_zero_v = 0.15\nrf_on_v = 0.16\n"
                                      "test_zero_v = 0.15\n")
    assert_failed(run_post("post_testmode.py"))


def test_garbled_value_fails(tmp_path, run_post):
    write_log(tmp_path, 0.15, "nan", 0.152, 0.16)
    assert_failed(run_post("post_testmode.py"))
