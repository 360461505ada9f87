# ============================================================================
# test_post_power.py mission power, worst case and failures
# ============================================================================

import pytest

from conftest import assert_failed


def write_log(folder, supply, zero, m5):
    (folder / "run.log").write_text(
        "Circuit: power bench\n"
        f"vdd_v = {supply}\nisupply_zero_a = {zero}\n"
        "No. of Data Rows : 1022\n"
        f"isupply_m5_a = {m5}\n")


@pytest.mark.parametrize("zero, m5", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_larger_current_sets_mission_power(tmp_path, run_post, zero, m5):
    write_log(tmp_path, 1.5, zero, m5)
    run = run_post("post_power.py")
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["mission_mw"] == pytest.approx(4.5, rel=1e-6)
    assert figures["zero_mw"] == pytest.approx(1.5 * zero * 1e3, rel=1e-6)
    assert figures["m5_mw"] == pytest.approx(1.5 * m5 * 1e3, rel=1e-6)


def test_negative_current_fails(tmp_path, run_post):
    write_log(tmp_path, 1.5, -2e-3, 3e-3)
    assert_failed(run_post("post_power.py"))


def test_missing_value_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text("vdd_v = 1.5\nisupply_m5_a = 3e-3\n")
    assert_failed(run_post("post_power.py"))


def test_garbled_value_fails(tmp_path, run_post):
    write_log(tmp_path, "1.5V", 2e-3, 3e-3)
    assert_failed(run_post("post_power.py"))
