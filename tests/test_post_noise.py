# ============================================================================
# test_post_noise.py minimum detectable input and failures
# ============================================================================

import pytest

from conftest import assert_failed


def write_log(folder, noise, zero, m35):
    (folder / "run.log").write_text(
        "Circuit: noise bench\n"
        f"noise_rms_v = {noise}\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        f"zero_v = {zero}\nm35_v = {m35}\n")


def test_square_law_known_answer(tmp_path, run_post):
    write_log(tmp_path, 100e-6, 0.15, 0.153)
    run = run_post("post_noise.py")
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["mds_dbm"] == pytest.approx(-45.0, abs=1e-4)
    assert figures["noise_rms_uv"] == pytest.approx(100.0, rel=1e-5)
    assert figures["resp_m35_mv"] == pytest.approx(3.0, rel=1e-5)


def test_more_noise_raises_mds(tmp_path, run_post):
    write_log(tmp_path, 1e-3, 0.15, 0.153)
    run = run_post("post_noise.py")
    assert run.returncode == 0, run.stderr
    assert run.figures()["mds_dbm"] == pytest.approx(-35.0, abs=1e-4)


def test_negative_response_fails(tmp_path, run_post):
    write_log(tmp_path, 100e-6, 0.153, 0.15)
    assert_failed(run_post("post_noise.py"))


def test_zero_noise_fails(tmp_path, run_post):
    write_log(tmp_path, 0.0, 0.15, 0.153)
    assert_failed(run_post("post_noise.py"))


def test_missing_value_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text("zero_v = 0.15\nm35_v = 0.153\n")
    assert_failed(run_post("post_noise.py"))


def test_garbled_line_fails(tmp_path, run_post):
    write_log(tmp_path, "1e-4 volts", 0.15, 0.153)
    assert_failed(run_post("post_noise.py"))
