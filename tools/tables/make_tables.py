#!/usr/bin/env python3
# ============================================================================
# make_tables.py     npn13G2 and MOS sizing tables from ngspice
# ============================================================================

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep
from sweep import TableError


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

MODELS = "{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"

NPN_COUNTS       = (1, 4)
NPN_TEMPS        = (-40, 27, 125)
NPN_VCE          = 0.8
NPN_VBE_START    = 0.40
NPN_VBE_STEP     = 0.005
NPN_STEPS_MAX    = 300

# The VBE sweep stops past this current or where beta falls below this.
NPN_IC_STOP      = 15e-3
NPN_BETA_STOP    = 5

NPN_IC_GRID      = np.logspace(-6, -2, 41)
NPN_IC_ROWS      = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6,
                    400e-6, 1e-3, 2e-3, 5e-3, 10e-3)

# Emitter length and width of the kit's npn13G2 model card, per unit of Nx.
NPN_EMITTER_UM2  = 0.96 * 0.12

MOS_TEMP         = 27
MOS_VDS          = 0.6
MOS_WIDTH        = 1e-6
MOS_VGS_STEP     = 0.01
MOS_AC_HZ        = 1e6
MOS_IC_ROWS      = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0)

# Source and drain extension z1 of the kit's MOS subcircuits.
MOS_EXTENSION    = 0.34e-6

MOS_DEVICES = {
    # device         polarity  library            L min    VGS max
    "sg13_lv_nmos": (+1,       "cornerMOSlv.lib", 0.13e-6, 1.2),
    "sg13_lv_pmos": (-1,       "cornerMOSlv.lib", 0.13e-6, 1.2),
    "sg13_hv_nmos": (+1,       "cornerMOShv.lib", 0.45e-6, 2.0),
    "sg13_hv_pmos": (-1,       "cornerMOShv.lib", 0.45e-6, 2.0),
}
MOS_LENGTH_LONG  = 1e-6

MAX_PARALLEL     = 2


# ----------------------------------------------------------------------------
# npn13G2 deck
# ----------------------------------------------------------------------------

def npn_deck(pdk_root, count, temp_c):
    models = MODELS.format(pdk_root=pdk_root)
    return f"""npn13G2 Nx={count} fT and VBE at {temp_c} C
.lib {models}/cornerHBT.lib hbt_typ
vc c 0 dc {NPN_VCE}
vb b 0 dc {NPN_VBE_START} ac 1
xq1 c b 0 0 npn13G2 Nx={count}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option temp={temp_c}
let k = 0
let stop = 0
while k lt {NPN_STEPS_MAX}
  let vbe = {NPN_VBE_START} + k * {NPN_VBE_STEP}
  alter vb dc = $&vbe
  op
  wrdata npn_op.txt v(b) i(vc) i(vb)
  if i(vc) lt -{NPN_IC_STOP}
    let stop = 1
  end
  if i(vb) lt i(vc) / {NPN_BETA_STOP}
    let stop = 1
  end
  ac dec 10 1e6 1e11
  wrdata npn_ac.txt i(vc) i(vb)
  if stop gt 0
    break
  end
  let k = k + 1
end
quit
.endc
.end
"""


def npn_points(folder):
    """IC, VBE and fT of each bias point of one npn run, with fT NaN
    outside the table range and where h21 has no 20 dB/decade region."""
    operating = sweep.read_blocks(Path(folder) / "npn_op.txt")
    small_signal = sweep.read_blocks(Path(folder) / "npn_ac.txt")
    if len(operating) != len(small_signal):
        raise TableError(f"{folder}: {len(operating)} operating points "
                         f"but {len(small_signal)} AC runs")

    collector = []
    base_voltage = []
    transit = []
    low, high = NPN_IC_GRID[0] / 1.5, NPN_IC_GRID[-1] * 1.5
    for point, response in zip(operating, small_signal):
        current = -float(sweep.column(point, "i(vc)")[0])
        voltage = float(sweep.column(point, "v(b)")[0])
        collector.append(current)
        base_voltage.append(voltage)
        transit.append(math.nan)
        if low <= current <= high:
            frequency = sweep.column(response, "frequency")
            h21 = (sweep.column(response, "i(vc)")
                   / sweep.column(response, "i(vb)"))

            # Deep in high injection beta falls below a few and h21 has no
            # 20 dB/decade region, so fT is left blank there.
            try:
                transit[-1] = sweep.transit_frequency(frequency, h21)
            except sweep.NoRollOff:
                pass
    return np.array(collector), np.array(base_voltage), np.array(transit)


def npn_table(collector, base_voltage, transit, grid=NPN_IC_GRID):
    """VBE and fT at the grid currents, fT NaN above the last extracted."""
    keep = np.isfinite(transit)
    if np.count_nonzero(keep) < 4:
        raise TableError("npn sweep has too few fT points in the table range")
    extracted = collector[keep]
    peak = int(np.argmax(transit[keep]))
    if peak == np.count_nonzero(keep) - 1:
        raise TableError("fT still rises at the last extracted point")

    # Collector current can fall again past its peak in deep high injection
    # (Nx=1 at -40 C tops out near 9 mA), so only the rising part is used.
    top = int(np.argmax(collector)) + 1
    grid = np.asarray(grid, dtype=float)
    vbe = np.full(grid.shape, math.nan)
    inside = grid <= collector[top - 1]
    vbe[inside] = sweep.log_interpolate(grid[inside], collector[:top],
                                        base_voltage[:top])

    ft = np.full(grid.shape, math.nan)
    inside = grid <= extracted.max()
    ft[inside] = sweep.log_interpolate(grid[inside], extracted,
                                       transit[keep], log_y=True)
    return vbe, ft


# ----------------------------------------------------------------------------
# MOS deck
# ----------------------------------------------------------------------------

def mos_geometry(length):
    area = MOS_WIDTH * MOS_EXTENSION
    perimeter = 2 * (MOS_WIDTH + MOS_EXTENSION)
    return (f"w={MOS_WIDTH:.3g} l={length:.3g} ng=1 as={area:.4g} "
            f"ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}")


def mos_deck(pdk_root, device, length):
    polarity, library, _, vgs_max = MOS_DEVICES[device]
    models = MODELS.format(pdk_root=pdk_root)
    steps = int(round(vgs_max / MOS_VGS_STEP))
    return f"""{device} W={MOS_WIDTH:.3g} L={length:.3g} gm/ID and fT
.lib {models}/{library} mos_tt
vd d 0 dc {polarity * MOS_VDS}
vg g 0 dc 0 ac 1
xm1 d g 0 0 {device} {mos_geometry(length)}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option temp={MOS_TEMP}
let k = 0
while k le {steps}
  let vgs = {polarity} * k * {MOS_VGS_STEP}
  alter vg dc = $&vgs
  op
  wrdata mos_op.txt v(g) i(vd)
  ac lin 1 {MOS_AC_HZ} {MOS_AC_HZ}
  wrdata mos_ac.txt i(vd) i(vg)
  let k = k + 1
end
quit
.endc
.end
"""


def mos_points(folder, device, length):
    """Per bias point |VGS|, ID, gm, Cgg of one MOS run."""
    polarity = MOS_DEVICES[device][0]
    operating = sweep.read_blocks(Path(folder) / "mos_op.txt")
    small_signal = sweep.read_blocks(Path(folder) / "mos_ac.txt")
    if len(operating) != len(small_signal):
        raise TableError(f"{folder}: {len(operating)} operating points "
                         f"but {len(small_signal)} AC runs")

    # With the gate source at AC 1, gm = -Re i(vd) and Cgg = -Im i(vg) / w
    # for either polarity, because i(vd) is the current into the source.
    omega = 2 * math.pi * MOS_AC_HZ
    rows = []
    for point, response in zip(operating, small_signal):
        vgs = polarity * float(sweep.column(point, "v(g)")[0])
        drain = -polarity * float(sweep.column(point, "i(vd)")[0])
        gm = -float(sweep.column(response, "i(vd)")[0].real)
        cgg = -float(sweep.column(response, "i(vg)")[0].imag) / omega
        rows.append((vgs, drain, gm, cgg))
    return np.array(rows)


def mos_table(rows, length):
    """Columns for points with positive ID, gm and Cgg, plus n and Ispec."""
    keep = (rows[:, 1] > 0) & (rows[:, 2] > 0) & (rows[:, 3] > 0)
    if np.count_nonzero(keep) < 10:
        raise TableError("MOS sweep has too few points with positive "
                         "ID, gm and Cgg")
    vgs, drain, gm, cgg = rows[keep].T
    gm_id = gm / drain
    id_per_square = drain / (MOS_WIDTH / length)
    transit = gm / (2 * math.pi * cgg)
    inversion, slope, specific = sweep.inversion_coefficient(
        id_per_square, gm_id, MOS_TEMP)
    columns = {
        "inversion": inversion, "vgs": vgs, "drain": drain,
        "id_per_square": id_per_square, "gm_id": gm_id, "ft": transit,
        "cgg": cgg,
    }
    return columns, slope, specific


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def csv_field(value):
    return "" if math.isnan(value) else f"{value:.6g}"


def text_field(value):
    if isinstance(value, float):
        return "-" if math.isnan(value) else f"{value:.4g}"
    return str(value)


def write_csv(path, header, rows):
    lines = [",".join(header)]
    for row in rows:
        lines.append(",".join(csv_field(value) for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def aligned(header, rows):
    cells = [header] + [[text_field(value) for value in row] for row in rows]
    widths = [max(len(row[index]) for row in cells)
              for index in range(len(header))]
    lines = []
    for number, row in enumerate(cells):
        lines.append("| " + " | ".join(cell.rjust(width) for cell, width
                                        in zip(row, widths)) + " |")
        if number == 0:
            lines.append("|" + "|".join("-" * (width + 1) + ":"
                                        for width in widths) + "|")
    return "\n".join(lines)


def generated_line():
    return "Generated by tools/tables/make_tables.py, do not edit."


def write_npn(output_dir, count, results):
    name = f"npn13G2_nx{count}"
    area = count * NPN_EMITTER_UM2

    header = ["temp_c", "ic_a", "jc_ma_per_um2", "vbe_v", "ft_ghz"]
    rows = []
    for temp_c in NPN_TEMPS:
        vbe, ft = results[temp_c]["table"]
        for current, voltage, transit in zip(NPN_IC_GRID, vbe, ft):
            rows.append((temp_c, current, current * 1e3 / area, voltage,
                         transit / 1e9))
    write_csv(Path(output_dir) / f"{name}.csv", header, rows)

    short_header = ["IC (mA)", "JC (mA/um2)"]
    short_header += [f"VBE {temp_c} C (V)" for temp_c in NPN_TEMPS]
    short_header += [f"fT {temp_c} C (GHz)" for temp_c in NPN_TEMPS]
    short = {temp_c: npn_table(*results[temp_c]["raw"], grid=NPN_IC_ROWS)
             for temp_c in NPN_TEMPS}
    short_rows = []
    for index, current in enumerate(NPN_IC_ROWS):
        row = [current * 1e3, current * 1e3 / area]
        row += [float(short[temp_c][0][index]) for temp_c in NPN_TEMPS]
        row += [float(short[temp_c][1][index]) / 1e9 for temp_c in NPN_TEMPS]
        short_rows.append(row)

    peaks = []
    for temp_c in NPN_TEMPS:
        collector, _, transit = results[temp_c]["raw"]
        keep = np.isfinite(transit)
        index = int(np.argmax(np.where(keep, transit, -1.0)))
        peaks.append(f"{transit[index] / 1e9:.0f} GHz at "
                     f"{collector[index] * 1e3:.2f} mA ({temp_c} C)")

    text = [
        generated_line(), "",
        f"# npn13G2 Nx={count}, typical models", "",
        f"VCE = {NPN_VCE} V, DC operating point with the model's "
        f"self-heating on. fT is f |h21(f)| at the 20 dB/decade point "
        f"nearest {sweep.FT_REFERENCE_HZ / 1e9:.0f} GHz, from an AC run "
        f"with the collector held at AC ground, and is left blank (-) "
        f"where h21 has no such region (deep high injection). JC uses the "
        f"model card's emitter of {NPN_EMITTER_UM2:.4f} um2 per unit of "
        f"Nx.", "",
        aligned(short_header, short_rows), "",
        "Peak fT: " + ", ".join(peaks) + ".", "",
    ]
    (Path(output_dir) / f"{name}.md").write_text("\n".join(text))


def write_mos(output_dir, device, length, columns, slope, specific):
    name = f"{device}_l{length * 1e9:.0f}n"
    order = np.argsort(columns["inversion"])
    keys = ["inversion", "vgs", "drain", "id_per_square", "gm_id", "ft",
            "cgg"]
    header = ["inversion_coefficient", "vgs_v", "id_a", "id_per_wl_a",
              "gm_id_per_v", "ft_ghz", "cgg_f"]
    scale = {"ft": 1e-9}
    rows = [[columns[key][index] * scale.get(key, 1.0) for key in keys]
            for index in order]
    write_csv(Path(output_dir) / f"{name}.csv", header, rows)

    inversion = columns["inversion"][order]
    short_rows = []
    for level in MOS_IC_ROWS:
        if level < inversion[0] or level > inversion[-1]:
            continue
        row = [float(level)]
        for key, log_y in (("vgs", False), ("id_per_square", True),
                           ("gm_id", False), ("ft", True)):
            value = sweep.log_interpolate([level], inversion,
                                          columns[key][order], log_y)[0]
            row.append(float(value) * scale.get(key, 1.0))
        row[2] *= 1e6
        short_rows.append(row)

    short_header = ["IC", "VGS (V)", "ID/(W/L) (uA)", "gm/ID (1/V)",
                    "fT (GHz)"]
    text = [
        generated_line(), "",
        f"# {device}, W = {MOS_WIDTH * 1e6:g} um, L = {length * 1e6:g} um, "
        f"typical models, {MOS_TEMP} C", "",
        f"|VDS| = {MOS_VDS} V. gm and Cgg come from an AC run at "
        f"{MOS_AC_HZ / 1e6:g} MHz, fT = gm / (2 pi Cgg). The inversion "
        f"coefficient IC is (ID/(W/L)) / Ispec with n = {slope:.3f} from the "
        f"weak-inversion peak of gm/ID and Ispec = {specific * 1e9:.1f} nA "
        f"fitted to gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) in moderate "
        f"inversion.", "",
        aligned(short_header, short_rows), "",
    ]
    (Path(output_dir) / f"{name}.md").write_text("\n".join(text))


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def npn_job(run_root, pdk_root, count, temp_c):
    name = f"npn_nx{count}_t{temp_c}".replace("-", "m")
    folder = Path(run_root) / name
    folder.mkdir()
    shutil.copy(Path(run_root) / ".spiceinit", folder / ".spiceinit")
    sweep.run_ngspice(npn_deck(pdk_root, count, temp_c), folder, name,
                      pdk_root)
    try:
        raw = npn_points(folder)
        return {"raw": raw, "table": npn_table(*raw)}
    except TableError as error:
        raise TableError(f"{name}: {error}") from None


def mos_job(run_root, pdk_root, device, length):
    name = f"{device}_l{length * 1e9:.0f}n"
    folder = Path(run_root) / name
    folder.mkdir()
    shutil.copy(Path(run_root) / ".spiceinit", folder / ".spiceinit")
    sweep.run_ngspice(mos_deck(pdk_root, device, length), folder, name,
                      pdk_root)
    try:
        return mos_table(mos_points(folder, device, length), length)
    except TableError as error:
        raise TableError(f"{name}: {error}") from None


def make_tables(output_dir, pdk_root):
    output_dir = Path(output_dir)
    output_dir.mkdir(parents=True, exist_ok=True)
    run_root = sweep.make_run_folder(output_dir, pdk_root)

    jobs = {}
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        for count in NPN_COUNTS:
            for temp_c in NPN_TEMPS:
                jobs[("npn", count, temp_c)] = pool.submit(
                    npn_job, run_root, pdk_root, count, temp_c)
        for device, (_, _, length_min, _) in MOS_DEVICES.items():
            for length in (length_min, MOS_LENGTH_LONG):
                jobs[("mos", device, length)] = pool.submit(
                    mos_job, run_root, pdk_root, device, length)

        results = {}
        try:
            for key, job in jobs.items():
                results[key] = job.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for count in NPN_COUNTS:
        write_npn(output_dir, count,
                  {temp_c: results[("npn", count, temp_c)]
                   for temp_c in NPN_TEMPS})
    for (kind, device, length), result in results.items():
        if kind == "mos":
            write_mos(output_dir, device, length, *result)

    # Run folders are kept only when something failed.
    shutil.rmtree(run_root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the sizing tables.")
    parser.add_argument("output_dir")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        make_tables(arguments.output_dir, pdk_root)
    except (TableError, OSError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
