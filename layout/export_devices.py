# ============================================================================
# export_devices.py  kit PCells of brim_core, one sized device a file
# ============================================================================
# Runs under $PYTHON_EXE, whose klayout module loads the kit's PCell library.
# Each device is generated alone in a fresh layout, because the library
# misbehaves when several PCells are built in one session.

import os
import sys

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from brim_core import DEVICES  # noqa: E402


def export(key, pcell, params, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"error: PCell {pcell} did not build for {key}")

    # flat copy under the table's name, written without PCell context
    top = layout.create_cell(key)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(os.path.join(folder, f"{key}.gds"), options)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices"
    os.makedirs(folder, exist_ok=True)
    for key, (pcell, params) in DEVICES.items():
        export(key, pcell, params, folder)


if __name__ == "__main__":
    main()
