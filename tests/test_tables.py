# ============================================================================
# test_tables.py     sizing table readers, fT and inversion level
# ============================================================================

import math
import os

import numpy as np
import pytest

import make_tables
import sweep
from sweep import TableError


# ----------------------------------------------------------------------------
# Synthetic ngspice output
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(6, 11, 51)


def single_pole_h21(beta, transit):
    return beta / (1 + 1j * FREQUENCY * beta / transit)


def append_block(path, names, rows):
    with open(path, "a") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row)
                         + "\n")


def write_npn_run(folder, points):
    """points: (vbe, ic, beta, fT); ngspice source currents are negative."""
    for vbe, collector, beta, transit in points:
        append_block(folder / "npn_op.txt", ["c", "v(b)", "i(vc)", "i(vb)"],
                     [[0.8, vbe, -collector, -collector / beta]])
        gm = collector / 0.025
        ic = gm * np.ones_like(FREQUENCY, dtype=complex)
        ib = ic / single_pole_h21(beta, transit)
        append_block(folder / "npn_ac.txt",
                     ["frequency", "i(vc)", "i(vc)", "i(vb)", "i(vb)"],
                     np.column_stack([FREQUENCY, -ic.real, -ic.imag,
                                      -ib.real, -ib.imag]))


# ----------------------------------------------------------------------------
# fT extraction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transit", [100e9, 5e9, 300e9])
def test_single_pole_transit_frequency(transit):
    found = sweep.transit_frequency(FREQUENCY,
                                    single_pole_h21(500, transit))
    assert found == pytest.approx(transit, rel=0.02)


def test_no_roll_off_is_reported():
    flat = np.full(FREQUENCY.shape, 6.0 + 0j)
    with pytest.raises(sweep.NoRollOff):
        sweep.transit_frequency(FREQUENCY, flat)


def test_zero_h21_fails():
    h21 = single_pole_h21(500, 100e9)
    h21[10] = 0
    with pytest.raises(TableError):
        sweep.transit_frequency(FREQUENCY, h21)


# ----------------------------------------------------------------------------
# wrdata blocks
# ----------------------------------------------------------------------------

def test_blocks_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    append_block(path, ["frequency", "i(vc)", "i(vc)"], [[1e6, 1.0, -2.0]])
    append_block(path, ["frequency", "i(vc)", "i(vc)"], [[1e6, 3.0, 4.0],
                                                         [1e7, 5.0, 6.0]])
    blocks = sweep.read_blocks(path)
    assert len(blocks) == 2
    assert sweep.column(blocks[0], "i(vc)")[0] == 1 - 2j
    assert list(sweep.column(blocks[1], "frequency")) == [1e6, 1e7]
    with pytest.raises(TableError):
        sweep.column(blocks[1], "i(vb)")


@pytest.mark.parametrize("text", [
    " frequency i(vc)\n 1e6 2e-3 5\n",
    " frequency i(vc)\n 1e6 2e-3x\n",
    " frequency i(vc)\n 1e6 nan\n",
    " frequency i(vc)\n",
    "",
    " 1e6 2e-3\n",
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        sweep.read_blocks(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(TableError):
        sweep.read_blocks(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# npn points and tables
# ----------------------------------------------------------------------------

def test_npn_points_known_answer(tmp_path):
    write_npn_run(tmp_path, [(0.70, 4e-6, 800, 2e9),
                             (0.80, 2e-4, 700, 120e9)])
    collector, base_voltage, transit = make_tables.npn_points(tmp_path)
    assert list(collector) == pytest.approx([4e-6, 2e-4])
    assert list(base_voltage) == [0.70, 0.80]
    assert transit[0] == pytest.approx(2e9, rel=0.02)
    assert transit[1] == pytest.approx(120e9, rel=0.02)


def test_npn_points_count_mismatch_fails(tmp_path):
    write_npn_run(tmp_path, [(0.70, 4e-6, 800, 2e9)])
    append_block(tmp_path / "npn_op.txt", ["c", "v(b)", "i(vc)", "i(vb)"],
                 [[0.8, 0.75, -1e-5, -1e-8]])
    with pytest.raises(TableError):
        make_tables.npn_points(tmp_path)


def test_npn_table_exponential_vbe():
    thermal = 0.025
    saturation = 1e-17
    vbe = np.arange(0.55, 1.0, 0.005)
    collector = saturation * np.exp(vbe / thermal)
    transit = np.where(collector < 5e-3, 1e14 * collector, 2.5e11)
    transit[-3:] = 1e11
    table_vbe, table_ft = make_tables.npn_table(collector, vbe, transit,
                                                grid=[4e-4, 1e-6])
    assert table_vbe[0] == pytest.approx(thermal * math.log(4e-4 / saturation),
                                         abs=1e-9)
    assert table_ft[0] == pytest.approx(4e10, rel=1e-6)


def test_npn_table_needs_peak():
    collector = np.logspace(-7, -1.5, 60)
    transit = 1e14 * collector
    with pytest.raises(TableError):
        make_tables.npn_table(collector, np.linspace(0.6, 1.0, 60), transit)


# ----------------------------------------------------------------------------
# MOS points and inversion level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_hv_pmos"])
def test_mos_points_signs(tmp_path, device):
    polarity = make_tables.MOS_DEVICES[device][0]
    drain, gm, cgg = 2e-5, 3e-4, 2e-15
    omega = 2 * math.pi * make_tables.MOS_AC_HZ
    append_block(tmp_path / "mos_op.txt", ["d", "v(g)", "i(vd)"],
                 [[polarity * 0.6, polarity * 0.5, -polarity * drain]])
    append_block(tmp_path / "mos_ac.txt",
                 ["frequency", "i(vd)", "i(vd)", "i(vg)", "i(vg)"],
                 [[make_tables.MOS_AC_HZ, -gm, 1e-12, 0.0, -omega * cgg]])
    rows = make_tables.mos_points(tmp_path, device, 1e-6)
    assert rows[0] == pytest.approx([0.5, drain, gm, cgg])


def test_inversion_coefficient_recovers_ekv():
    slope, specific, temp_c = 1.3, 500e-9, 27
    thermal = sweep.thermal_voltage(temp_c)
    level = np.logspace(-3, 2, 200)
    gm_id = 2 / (slope * thermal * (1 + np.sqrt(1 + 4 * level)))
    found, n, ispec = sweep.inversion_coefficient(level * specific, gm_id,
                                                  temp_c)
    assert n == pytest.approx(slope, rel=0.005)
    assert ispec == pytest.approx(specific, rel=0.02)
    assert found[100] == pytest.approx(level[100], rel=0.02)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_ngspice_error_fails(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = sweep.make_run_folder(tmp_path, pdk_root)
    deck = ("wrong kit\n"
            "vc c 0 dc 0.8\n"
            "xq1 c c 0 0 nokit_npn\n"
            ".control\nop\nwrdata out.txt i(vc)\nquit\n.endc\n.end\n")
    with pytest.raises(TableError):
        sweep.run_ngspice(deck, folder, "nokit", pdk_root)


def test_missing_kit_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert make_tables.main([str(tmp_path / "tables")]) == 1
    assert ".spiceinit" in capsys.readouterr().err
