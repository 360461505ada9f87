# ============================================================================
# test_post_supply.py  supply ripple figures from the AC runs and transient
# ============================================================================

import numpy as np
import pytest

from conftest import assert_failed, write_columns

WINDOW = ["--start", 10e-9, "--stop", 30e-9]


def write_log(folder, values=(2.9e-3, 5.8e-3, 6.3e-3, 6.4e-3)):
    lines = [f"ac_out_{tone} = {value}" for tone, value in
             zip(("1meg", "10meg", "100meg", "500meg"), values)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_trace(folder, low=3e-3, high=1e-3):
    time = np.linspace(0.0, 30e-9, 30001)
    value = (0.2 + low * np.sin(2 * np.pi * 100e6 * time)
             + high * np.sin(2 * np.pi * 500e6 * time))
    write_columns(folder / "supply.dat", ["time", "v(out)"], [time, value])


def test_known_ripple_and_the_worst_of_all(run_post, tmp_path):
    write_log(tmp_path)
    write_trace(tmp_path, low=7e-3, high=1e-3)
    run = run_post("post_supply.py", "supply.dat", *WINDOW)
    assert run.returncode == 0, run.stderr
    figures = run.figures()
    assert figures["ripple_zero_1mhz_mv"] == pytest.approx(2.9)
    assert figures["ripple_m15_100mhz_mv"] == pytest.approx(7.0, rel=0.01)
    assert figures["ripple_m15_500mhz_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["ripple_max_mv"] == pytest.approx(7.0, rel=0.01)


@pytest.mark.parametrize("values, worst", [
    ((9e-3, 1e-3, 1e-3, 1e-3), 9.0),
    ((1e-3, 1e-3, 1e-3, 9e-3), 9.0),
])
def test_worst_is_found_in_either_place(run_post, tmp_path, values, worst):
    write_log(tmp_path, values)
    write_trace(tmp_path, low=2e-3, high=1e-3)
    figures = run_post("post_supply.py", "supply.dat", *WINDOW).figures()
    assert figures["ripple_max_mv"] == pytest.approx(worst)


def test_missing_ac_value_fails(run_post, tmp_path):
    (tmp_path / "run.log").write_text("ac_out_1meg = 0.003\n")
    write_trace(tmp_path)
    assert_failed(run_post("post_supply.py", "supply.dat", *WINDOW))


def test_missing_trace_fails(run_post, tmp_path):
    write_log(tmp_path)
    assert_failed(run_post("post_supply.py", "supply.dat", *WINDOW))
