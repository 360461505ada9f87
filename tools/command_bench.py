# ============================================================================
# command_bench.py   decks and ngspice runs for command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import brim_measure as measure

ROOT = Path(__file__).resolve().parent.parent

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        measure.fail(f"{name} is not set")
    return value


def kit():
    root = Path(environment("PDK_ROOT"))
    if not (root / STDCELLS).is_file():
        measure.fail(f"{root / STDCELLS}: file not found")
    return root


def write_spiceinit(folder, extra_osdi=()):
    """Start-up file with the kit's compiled models, one thread, and the
    project's root on the source path for relative includes."""
    root = kit()
    init = [f"osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
            for name in OSDI]
    init += [f"osdi {path}" for path in extra_osdi]
    init += ["set num_threads=1", "set ng_nomodcheck",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def assemble(deck, includes):
    """The deck's title line, then the includes, then the rest of it."""
    if "\n" not in deck:
        measure.fail("a deck needs a title line and a body")
    title, body = deck.split("\n", 1)
    lines = [f".include {path}" if isinstance(path, Path) else path
             for path in includes]
    return title + "\n" + "\n".join(lines) + "\n" + body


def cell_includes(folder, netlist_path=None):
    """The corner's models and the listed cells, as signoff gives them."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(netlist_path or environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            measure.fail(f"{path}: file not found")
    return [header, netlist, kit() / STDCELLS]


def ngspice(folder, name, text, timeout=1800):
    """Run one deck in folder; its log is NAME.log. Any error fails."""
    (folder / f"{name}.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                             capture_output=True, text=True,
                             timeout=timeout)
    except FileNotFoundError:
        measure.fail("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        measure.fail(f"{name}: ngspice ran past {timeout} s")
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"error\s*:", log, re.I):
        measure.fail(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return run.stdout
