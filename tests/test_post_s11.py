# ============================================================================
# test_post_s11.py   port match against 50 Ohm, band and failures
# ============================================================================

import math

import numpy as np
import pytest

from conftest import assert_failed, write_columns

BAND   = np.linspace(76e9, 81e9, 26)
SOURCE = 50.0


def measured(port):
    """v(PORT) for 1 A into the port in parallel with the 50 Ohm source."""
    return port * SOURCE / (port + SOURCE)


def write_port(path, frequency, port):
    value = measured(port)
    write_columns(path, ["frequency", "real(z_port)", "imag(z_port)"],
                  [frequency, value.real, value.imag])


def figures_for(tmp_path, run_post, port, frequency=BAND):
    write_port(tmp_path / "s11.dat", frequency,
               np.broadcast_to(np.asarray(port, dtype=complex),
                               frequency.shape))
    run = run_post("post_s11.py", "s11.dat")
    assert run.returncode == 0, run.stderr
    return run.figures()


def reflection_db(port):
    return 20 * math.log10(abs((port - 50) / (port + 50)))


# ----------------------------------------------------------------------------
# Known impedances
# ----------------------------------------------------------------------------

def test_matched_port_is_very_low(tmp_path, run_post):
    figures = figures_for(tmp_path, run_post, 50.0)
    assert figures["s11_max_db"] < -100


def test_near_match_known_answer(tmp_path, run_post):
    figures = figures_for(tmp_path, run_post, 51.0)
    assert figures["s11_max_db"] == pytest.approx(-40.086, abs=1e-3)


def test_100_ohm_port(tmp_path, run_post):
    # Left in parallel with the source, 100 Ohm would read -13.98 dB
    figures = figures_for(tmp_path, run_post, 100.0)
    assert figures["s11_max_db"] == pytest.approx(-9.542, abs=1e-3)
    assert figures["s11_min_db"] == pytest.approx(-9.542, abs=1e-3)


def test_25_ohm_port(tmp_path, run_post):
    figures = figures_for(tmp_path, run_post, 25.0)
    assert figures["s11_max_db"] == pytest.approx(-9.542, abs=1e-3)


def test_reactive_port(tmp_path, run_post):
    figures = figures_for(tmp_path, run_post, 50 + 50j)
    assert figures["s11_max_db"] == pytest.approx(-6.990, abs=1e-3)

    figures = figures_for(tmp_path, run_post, 50 - 50j)
    assert figures["s11_max_db"] == pytest.approx(-6.990, abs=1e-3)


def test_open_port_is_full_reflection(tmp_path, run_post):
    write_columns(tmp_path / "s11.dat",
                  ["frequency", "real(z_port)", "imag(z_port)"],
                  [BAND, np.full(BAND.shape, SOURCE), np.zeros(BAND.shape)])
    run = run_post("post_s11.py", "s11.dat")
    assert run.returncode == 0, run.stderr
    assert run.figures()["s11_max_db"] == pytest.approx(0.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Worst over the band
# ----------------------------------------------------------------------------

def series_rc(frequency, resistance, capacitance):
    return resistance + 1 / (2j * np.pi * frequency * capacitance)


def series_rl(frequency, resistance, inductance):
    return resistance + 2j * np.pi * frequency * inductance


@pytest.mark.parametrize("network, worst_ghz", [
    (lambda f: series_rc(f, 50, 0.2e-12), 76.0),
    (lambda f: series_rl(f, 50, 50e-12), 81.0),
])
def test_worst_in_either_order(tmp_path, run_post, network, worst_ghz):
    port = network(BAND)
    figures = figures_for(tmp_path, run_post, port)
    expected = [reflection_db(value) for value in port]
    assert figures["s11_max_db"] == pytest.approx(max(expected), abs=1e-3)
    assert figures["s11_min_db"] == pytest.approx(min(expected), abs=1e-3)
    assert figures["s11_worst_ghz"] == pytest.approx(worst_ghz, abs=1e-6)
    assert max(expected) - min(expected) > 0.5


def test_points_outside_band_are_ignored(tmp_path, run_post):
    frequency = np.linspace(70e9, 90e9, 101)
    port = np.where((frequency < 76e9) | (frequency > 81e9), 0.0 + 500j,
                    100.0 + 0j)
    figures = figures_for(tmp_path, run_post, port, frequency)
    assert figures["s11_max_db"] == pytest.approx(-9.542, abs=1e-3)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(77e9, 81e9), (76e9, 80e9),
                                         (60e9, 70e9)])
def test_band_not_covered_fails(tmp_path, run_post, start, stop):
    write_port(tmp_path / "s11.dat", np.linspace(start, stop, 41),
               np.full(41, 100.0 + 0j))
    assert_failed(run_post("post_s11.py", "s11.dat"))


def test_too_few_points_fails(tmp_path, run_post):
    write_port(tmp_path / "s11.dat", np.linspace(76e9, 81e9, 11),
               np.full(11, 100.0 + 0j))
    assert_failed(run_post("post_s11.py", "s11.dat"))


def test_missing_imaginary_column_fails(tmp_path, run_post):
    write_columns(tmp_path / "s11.dat", ["frequency", "real(z_port)"],
                  [BAND, np.full(BAND.shape, 33.3)])
    assert_failed(run_post("post_s11.py", "s11.dat"))


def test_garbled_value_fails(tmp_path, run_post):
    write_port(tmp_path / "s11.dat", BAND, np.full(BAND.shape, 100.0 + 0j))
    path = tmp_path / "s11.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+01", "e+O1", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post("post_s11.py", "s11.dat"))


def test_transient_file_fails(tmp_path, run_post):
    write_columns(tmp_path / "s11.dat", ["time", "v(out)"],
                  [np.linspace(0, 1e-9, 26), np.zeros(26)])
    assert_failed(run_post("post_s11.py", "s11.dat"))


def test_empty_file_fails(tmp_path, run_post):
    (tmp_path / "s11.dat").write_text("")
    assert_failed(run_post("post_s11.py", "s11.dat"))


def test_missing_file_fails(run_post):
    assert_failed(run_post("post_s11.py", "s11.dat"))
