# ============================================================================
# test_post_stability.py  Tian loop gain, phase margin and failures
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest

import brim_measure
from conftest import CASES, assert_failed, write_columns

FREQUENCY = np.logspace(1, 8, 141)


def two_pole(gain, first_pole, second_pole, sign=-1):
    def forward(frequency):
        s = 2j * np.pi * frequency
        return sign * gain / ((1 + s / (2 * np.pi * first_pole))
                              * (1 + s / (2 * np.pi * second_pole)))
    return forward


def probe_runs(forward, output_impedance, input_admittance):
    """Probe data of a loop whose driver is forward(f) v(b) behind
    output_impedance, loaded by input_admittance at b, solved for both
    runs with vprobe from b to x and iprobe into x."""
    columns = []
    for vprobe, iprobe in ((1, 0), (0, 1)):
        voltages, currents = [], []
        for frequency in FREQUENCY:
            gain = forward(frequency)
            matrix = np.array([[-1, 1],
                               [1 / output_impedance,
                                -gain / output_impedance
                                + input_admittance]], dtype=complex)
            vx, vb = np.linalg.solve(matrix, [vprobe, iprobe])
            voltages.append(vx)
            currents.append(-input_admittance * vb)
        columns += [np.array(voltages), np.array(currents)]
    return columns


def true_loop_gain(forward, output_impedance, input_admittance, frequency):
    return (-forward(frequency)
            / (1 + input_admittance * output_impedance))


def expected_margin(forward, output_impedance, input_admittance):
    grid = np.logspace(1, 8, 200001)
    gain = true_loop_gain(forward, output_impedance, input_admittance, grid)
    index = int(np.argmax(np.abs(gain) < 1))
    return 180 + np.degrees(np.angle(gain[index])), grid[index]


def write_tian(path, columns):
    names = ["frequency"]
    data = [FREQUENCY]
    for label, column in zip(("v1", "i1", "v2", "i2"), columns):
        names += [f"real({label})", f"imag({label})"]
        data += [column.real, column.imag]
    write_columns(path, names, data)


LOOPS = {
    "fast": (two_pole(1000, 1e3, 1e6), 10e3, 1 / 10e3),
    "slow": (two_pole(2000, 1e3, 2e5), 2e3, 1 / 20e3 + 1e-12j),
}


def test_algebra_matches_true_loop_gain():
    forward, impedance, admittance = LOOPS["slow"]
    gain = brim_measure.tian_loop_gain(*probe_runs(forward, impedance,
                                                   admittance))
    expected = true_loop_gain(forward, impedance, admittance, FREQUENCY)
    np.testing.assert_allclose(gain, expected, rtol=1e-9)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_least_margin_in_either_order(tmp_path, run_post, order):
    expected = {}
    for name in order:
        forward, impedance, admittance = LOOPS[name]
        write_tian(tmp_path / f"{name}.tian",
                   probe_runs(forward, impedance, admittance))
        expected[name] = expected_margin(forward, impedance, admittance)

    run = run_post("post_stability.py", *(f"{name}.tian" for name in order))
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    for name, (margin, crossover) in expected.items():
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"fc_{name}_hz"] == pytest.approx(crossover, rel=0.01)
    assert expected["slow"][0] < expected["fast"][0] - 10
    assert figures["pm_deg"] == pytest.approx(expected["slow"][0], abs=0.3)


def test_real_ngspice_two_pole_loop(tmp_path, run_post):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    result = subprocess.run(["ngspice", "-b", str(CASES / "tian_two_pole.sp")],
                            cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    # The deck's loop is LOOPS["fast"] built from ideal elements.
    margin, crossover = expected_margin(*LOOPS["fast"])
    run = run_post("post_stability.py", "two_pole.tian")
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["pm_two_pole_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["fc_two_pole_hz"] == pytest.approx(crossover, rel=0.01)
    assert 60 < margin < 70


def test_reversed_probe_fails(tmp_path, run_post):
    forward, impedance, admittance = LOOPS["fast"]
    v1, i1, v2, i2 = probe_runs(forward, impedance, admittance)
    write_tian(tmp_path / "loop.tian", [v1, -i1, v2, -i2])
    assert_failed(run_post("post_stability.py", "loop.tian"))


def test_loop_that_never_reaches_unity_fails(tmp_path, run_post):
    forward = two_pole(1e6, 1e5, 1e7)
    write_tian(tmp_path / "loop.tian", probe_runs(forward, 10e3, 1 / 10e3))
    assert_failed(run_post("post_stability.py", "loop.tian"))


def test_loop_below_unity_at_low_frequency_fails(tmp_path, run_post):
    forward = two_pole(1.5, 1e3, 1e6)
    write_tian(tmp_path / "loop.tian", probe_runs(forward, 10e3, 1 / 10e3))
    assert_failed(run_post("post_stability.py", "loop.tian"))


def test_one_bad_loop_fails_the_set(tmp_path, run_post):
    forward, impedance, admittance = LOOPS["fast"]
    write_tian(tmp_path / "good.tian",
               probe_runs(forward, impedance, admittance))
    write_tian(tmp_path / "bad.tian",
               probe_runs(two_pole(1.5, 1e3, 1e6), 10e3, 1 / 10e3))
    assert_failed(run_post("post_stability.py", "good.tian", "bad.tian"))


def test_wrong_column_count_fails(tmp_path, run_post):
    forward, impedance, admittance = LOOPS["fast"]
    columns = probe_runs(forward, impedance, admittance)
    names = ["frequency", "real(v1)", "imag(v1)", "real(i1)", "imag(i1)",
             "real(v2)", "imag(v2)"]
    data = [FREQUENCY] + [part for column in columns[:3]
                          for part in (column.real, column.imag)]
    write_columns(tmp_path / "loop.tian", names, data)
    assert_failed(run_post("post_stability.py", "loop.tian"))


def test_missing_file_fails(run_post):
    assert_failed(run_post("post_stability.py", "absent.tian"))
