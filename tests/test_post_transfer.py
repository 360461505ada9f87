# ============================================================================
# test_post_transfer.py   staircase levels, slopes and failures
# ============================================================================

import math

import pytest

from conftest import assert_failed, write_columns

START  = 10e-9
DWELL  = 5e-9
WINDOW = 2e-9
RIPPLE = 3e-3
ZERO   = 0.15
SCALE  = 0.5


def amplitude_law(power):
    return ZERO + SCALE * 10 ** (power / 20)


def staircase(levels, first, last):
    """Piecewise-linear staircase with an overshoot at each step and a
    triangular ripple in each window, sampled densely on its upper lobes
    only, so that an unweighted mean reads high."""
    time = [0.0, START]
    value = [ZERO, ZERO]
    for power in range(first, last + 1):
        begin = START + (power - first) * DWELL
        level = levels[power]
        time += [begin + 10e-12, begin + 1e-9, begin + 2e-9]
        value += [level + 0.02, level, level]

        window = begin + DWELL - WINDOW
        eighth = WINDOW / 8
        for vertex in range(8):
            lobe = 1 if vertex % 4 < 2 else -1
            peak_at = vertex % 2
            for share in ([0.1 * k for k in range(10)] if lobe > 0
                          else [0.0]):
                instant = window + (vertex + share) * eighth
                rise = share if peak_at == 0 else 1 - share
                time.append(instant)
                value.append(level + lobe * RIPPLE * rise)
        time.append(begin + DWELL)
        value.append(level)
    return time, value


def write_staircase(path, levels, first=-31, last=-4, cut=None):
    time, value = staircase(levels, first, last)
    if cut is not None:
        kept = [index for index, instant in enumerate(time) if instant < cut]
        time = [time[index] for index in kept]
        value = [value[index] for index in kept]
    write_columns(path, ["time", "v(out)"], [time, value])


def arguments(first=-31, last=-4):
    return ["transfer.txt", "--start", START, "--dwell", DWELL,
            "--first", first, "--last", last, "--window", WINDOW]


def test_amplitude_law_known_answer(tmp_path, run_post):
    levels = {power: amplitude_law(power) for power in range(-31, -3)}
    write_staircase(tmp_path / "transfer.txt", levels)
    run = run_post("post_transfer.py", *arguments())
    assert run.returncode == 0, run.stderr
    figures = run.figures()

    slope = SCALE * (10 ** (-29 / 20) - 10 ** (-31 / 20)) / 2 * 1e3
    assert figures["monotonic"] == 1
    assert figures["slope_m30_mv_db"] == pytest.approx(slope, rel=1e-4)
    assert figures["top_slope_ratio"] == pytest.approx(10 ** 0.25, rel=1e-4)
    assert figures["level_m30_mv"] == pytest.approx(
        amplitude_law(-30) * 1e3, abs=1e-3)
    assert figures["level_m15_mv"] == pytest.approx(
        amplitude_law(-15) * 1e3, abs=1e-3)
    assert figures["level_m5_mv"] == pytest.approx(
        amplitude_law(-5) * 1e3, abs=1e-3)


def test_one_falling_step_clears_monotonic(tmp_path, run_post):
    levels = {power: amplitude_law(power) for power in range(-31, -3)}
    levels[-20] = levels[-19] + 1e-4
    write_staircase(tmp_path / "transfer.txt", levels)
    run = run_post("post_transfer.py", *arguments())
    assert run.returncode == 0, run.stderr
    assert run.figures()["monotonic"] == 0


def test_fall_outside_the_range_keeps_monotonic(tmp_path, run_post):
    levels = {power: amplitude_law(power) for power in range(-31, -3)}
    levels[-31] = levels[-30] + 1e-3
    write_staircase(tmp_path / "transfer.txt", levels)
    run = run_post("post_transfer.py", *arguments())
    assert run.returncode == 0, run.stderr
    assert run.figures()["monotonic"] == 1


def test_short_file_fails(tmp_path, run_post):
    levels = {power: amplitude_law(power) for power in range(-31, -3)}
    end = START + 28 * DWELL
    write_staircase(tmp_path / "transfer.txt", levels, cut=end - 1e-9)
    assert_failed(run_post("post_transfer.py", *arguments()))


def test_missing_levels_fail(tmp_path, run_post):
    levels = {power: amplitude_law(power) for power in range(-28, -3)}
    write_staircase(tmp_path / "transfer.txt", levels, first=-28)
    assert_failed(run_post("post_transfer.py", *arguments(first=-28)))


def test_garbled_row_fails(tmp_path, run_post):
    levels = {power: amplitude_law(power) for power in range(-31, -3)}
    path = tmp_path / "transfer.txt"
    write_staircase(path, levels)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " 1.5e-0x1"
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post("post_transfer.py", *arguments()))


def test_missing_file_fails(run_post):
    assert_failed(run_post("post_transfer.py", *arguments()))


def test_wrong_scale_fails(tmp_path, run_post):
    write_columns(tmp_path / "transfer.txt", ["frequency", "v(out)"],
                  [[1.0, 2.0], [0.1, 0.2]])
    assert_failed(run_post("post_transfer.py", *arguments()))
