# ============================================================================
# test_post_drift.py drift against the 27 C calibration
# ============================================================================

import pytest

from conftest import assert_failed

ZERO = 0.15
LAW  = 0.8
R15  = 10e-3
ALL  = ("m40", "0", "85", "125")
ENDS = ("m40", "125")

CHATTER = """
Circuit: drift bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
No. of Data Rows : 4211
"""


def response(power):
    return R15 * 10 ** (LAW * (power + 15) / 10)


def drift_log(errors, labels=ALL, **changes):
    """run.log whose temperature outputs read errors (dB) at -15 dBm."""
    values = {
        "cal_zero_v": ZERO,
        "cal_m16_v":  ZERO + response(-16),
        "cal_m15_v":  ZERO + response(-15),
        "cal_m14_v":  ZERO + response(-14),
    }
    for label, error in zip(labels, errors):
        values[f"drift_t_{label}_v"] = ZERO + response(-15 + error)
    values.update(changes)
    lines = [f"{name} = {value!s}" if isinstance(value, str)
             else f"{name} = {value:.9e}" for name, value in values.items()]
    return CHATTER + "\n".join(lines) + "\nngspice-45 done\n"


@pytest.mark.parametrize("errors, worst", [
    ((0.6, -0.2, -0.9, 1.2), 1.2),
    ((-1.4, 0.3, 0.5, 1.0), 1.4),
])
def test_power_law_known_answer(tmp_path, run_post, errors, worst):
    (tmp_path / "run.log").write_text(drift_log(errors))
    run = run_post("post_drift.py", *ALL)
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["law_n"] == pytest.approx(LAW, rel=1e-5)
    assert figures["err_db"] == pytest.approx(worst, abs=1e-4)
    for label, error in zip(ALL, errors):
        assert figures[f"err_{label}_db"] == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("errors, worst", [
    ((0.7, -1.1), 1.1),
    ((-1.3, 0.4), 1.3),
])
def test_two_ends_known_answer(tmp_path, run_post, errors, worst):
    (tmp_path / "run.log").write_text(drift_log(errors, ENDS))
    run = run_post("post_drift.py", *ENDS)
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["err_db"] == pytest.approx(worst, abs=1e-4)
    assert figures["err_m40_db"] == pytest.approx(errors[0], abs=1e-4)
    assert figures["err_125_db"] == pytest.approx(errors[1], abs=1e-4)
    assert "err_0_db" not in figures


def test_unknown_temperature_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text(drift_log((0, 0), ENDS))
    assert_failed(run_post("post_drift.py", "m40", "150"))


def test_no_temperature_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text(drift_log((0, 0), ENDS))
    assert_failed(run_post("post_drift.py"))


def test_end_missing_from_log_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text(drift_log((0, 0), ENDS))
    assert_failed(run_post("post_drift.py", *ALL))


def test_all_temperatures_on_calibration_give_zero(tmp_path, run_post):
    (tmp_path / "run.log").write_text(drift_log((0, 0, 0, 0)))
    run = run_post("post_drift.py", *ALL)
    assert run.returncode == 0, run.stderr
    assert run.figures()["err_db"] == pytest.approx(0, abs=1e-6)


def test_negative_response_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text(
        drift_log((0, 0, 0, 0), drift_t_125_v=ZERO - 1e-3))
    assert_failed(run_post("post_drift.py", *ALL))


def test_falling_law_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text(drift_log(
        (0, 0, 0, 0), cal_m14_v=ZERO + response(-16),
        cal_m16_v=ZERO + response(-14)))
    assert_failed(run_post("post_drift.py", *ALL))


def test_missing_value_fails(tmp_path, run_post):
    text = drift_log((0, 0, 0, 0))
    text = "\n".join(line for line in text.splitlines()
                     if not line.startswith("drift_t_85_v"))
    (tmp_path / "run.log").write_text(text)
    assert_failed(run_post("post_drift.py", *ALL))


def test_garbled_value_fails(tmp_path, run_post):
    (tmp_path / "run.log").write_text(
        drift_log((0, 0, 0, 0), cal_m15_v="1.6e-01.2"))
    assert_failed(run_post("post_drift.py", *ALL))


def test_conflicting_repeat_fails(tmp_path, run_post):
    text = drift_log((0, 0, 0, 0)) + "cal_zero_v = 0.2\n"
    (tmp_path / "run.log").write_text(text)
    assert_failed(run_post("post_drift.py", *ALL))


def test_missing_log_fails(run_post):
    assert_failed(run_post("post_drift.py", *ENDS))
