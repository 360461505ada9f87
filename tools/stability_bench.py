#!/usr/bin/env python3
# ============================================================================
# stability_bench.py loop breaks in the netlists, then Tian probes
# ============================================================================

import re
from pathlib import Path

import brim_measure as measure
import command_bench as bench
from post_stability import margin_figures

# ----------------------------------------------------------------------------
# Loops and where they lie
# ----------------------------------------------------------------------------
# Each loop is broken between its driving node and the MOS gates that it
# drives. In a netlist both are one net, so the gates move to a new net
# NET_gate and the probe source joins them again. The zero-TC loop's Miller
# capacitor sat on the gates' side of its probe, so the capacitor that joins
# the net to its nulling resistor moves with the gates.

CORE_LOOPS = (
    # loop          net                         capacitors moved, by far end
    ("squarer",     "xbias_psq",                ()),
    ("ztat",        "xbias_pzt",                ("xbias_nztc",)),
    ("vb_replica",  "xbias_vcol",               ()),
)

# The subtractor's loops are broken the same way in whatever netlist it
# comes as: the configured netlist when it is drawn, its schematic if not.
SUB_LOOPS = (
    ("servo",       "amp_o",                    ()),
)

CELLS = (
    # cell          instance in the bench       loops
    ("brim_core",   "x_dut.xcore",              CORE_LOOPS),
    ("brim_sub",    "x_dut.xsub",               SUB_LOOPS),
)

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def split_gates(netlist, cell, loops):
    """The cell's subcircuit with each loop's MOS gates on a net of their
    own and a Tian probe between that net and the driving net."""
    lines = netlist.splitlines()
    start = next((number for number, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]),
                 None)
    if start is None:
        measure.fail(f"no subcircuit {cell} in the netlist")
    end = next((number for number in range(start, len(lines))
                if lines[number].lower().startswith(".ends")), None)
    if end is None:
        measure.fail(f"subcircuit {cell} has no .ends")

    nets = set()
    for line in lines[start + 1:end]:
        if line[:1].upper() in "XRCQMV" and not line.startswith("+"):
            nets.update(net.lower() for net in line.split()[1:5])

    # SPICE nets are case-insensitive, so every match is made in lower case
    moved = {net.lower(): 0 for _, net, _ in loops}
    capacitors = {net.lower(): {end.lower() for end in ends}
                  for _, net, ends in loops}
    for number in range(start + 1, end):
        fields = lines[number].split()
        if (len(fields) >= 6 and fields[0][:1].upper() == "X"
                and fields[5].lower() in MOS_MODELS
                and fields[2].lower() in moved):
            moved[fields[2].lower()] += 1
            fields[2] = fields[2].lower() + "_gate"
            lines[number] = " ".join(fields)
        elif (len(fields) >= 4 and fields[0][:1].upper() == "X"
                and fields[3].lower() == "cap_cmim"):
            for near, far in ((1, 2), (2, 1)):
                if (fields[near].lower() in capacitors
                        and fields[far].lower()
                        in capacitors[fields[near].lower()]):
                    capacitors[fields[near].lower()].discard(
                        fields[far].lower())
                    fields[near] = fields[near].lower() + "_gate"
                    lines[number] = " ".join(fields)
                    break

    probes = []
    for loop, net, _ in loops:
        net = net.lower()
        if net not in nets:
            measure.fail(f"loop {loop}: net {net} is not in {cell}")
        if moved[net] == 0:
            measure.fail(f"loop {loop}: no MOS gate on {net}")
        if capacitors[net]:
            measure.fail(f"loop {loop}: no capacitor from {net} to "
                         f"{', '.join(sorted(capacitors[net]))}")
        probes += [f"v_{loop}_probe {net}_gate {net} 0",
                   f"i_{loop}_inject GND {net} 0"]
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def loop_block(loop, net, instance):
    probe = f"v.{instance}.v_{loop}_probe"
    inject = f"i.{instance}.i_{loop}_inject"
    node = f"{instance}.{net.lower()}"
    return f"""
alter @{probe}[acmag] = 1
ac dec 20 1k 100G
set run1 = $curplot
let v1 = v({node})
let i1 = i({probe})
alter @{probe}[acmag] = 0
alter @{inject}[acmag] = 1
ac dec 20 1k 100G
let v2 = v({node})
let i2 = i({probe})
let v1 = {{$run1}}.v1
let i1 = {{$run1}}.i1
wrdata {loop}.tian real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
alter @{inject}[acmag] = 0
"""


def defines(netlist, cell):
    """Whether the netlist holds the cell's subcircuit."""
    return re.search(rf"^\.subckt\s+{cell}\s", netlist, re.I | re.M) is not None


def split_cells(netlist, schematics, cells=CELLS):
    """The configured netlist with every loop broken, and the schematics
    of the cells that it does not hold, each broken the same way."""
    extra = []
    for cell, _, loops in cells:
        if defines(netlist, cell):
            netlist = split_gates(netlist, cell, loops)
        elif cell in schematics:
            extra.append(split_gates(schematics[cell], cell, loops))
        else:
            measure.fail(f"no netlist holds {cell}")
    return netlist, extra


def main():
    folder = measure.run_folder()
    netlist = Path(bench.environment("SIGNOFF_NETLIST")).read_text()

    # Every loop broken in a copy of its cell's netlist
    schematics = {"brim_sub": (bench.ROOT / "cells" / "brim_sub.sp")
                  .read_text()}
    netlist, extra = split_cells(netlist, schematics)
    (folder / "cells_split.spice").write_text(netlist)
    extra_files = []
    for number, text in enumerate(extra):
        path = folder / f"schematic_split_{number}.spice"
        path.write_text(text)
        extra_files.append(path)

    deck = (bench.ROOT / "benches" / "stability.sp").read_text()
    endings = [match.start() for match in re.finditer(r"^\.endc\s*$", deck,
                                                     re.M)]
    if len(endings) != 1:
        measure.fail("benches/stability.sp needs exactly one .endc line")
    control = endings[0]
    blocks = "".join(loop_block(loop, net, instance)
                     for _, instance, loops in CELLS
                     for loop, net, _ in loops)
    deck = deck[:control] + blocks + deck[control:]
    header, _, stdcells = bench.cell_includes(folder)
    # The test block joins no loop; its schematic stands in until drawn
    test = ([] if defines(netlist, "brim_test")
            else [bench.ROOT / "cells" / "brim_test.sp"])
    includes = ([header, folder / "cells_split.spice"] + extra_files
                + test + [stdcells])
    bench.write_spiceinit(folder)
    output = bench.ngspice(folder, "run", bench.assemble(deck, includes),
                           timeout=600)

    core = re.findall(r"^core_ua = (\S+)$", output, re.M)
    if len(core) != 1:
        measure.fail("the core current is not printed once")
    files = [f"{loop}.tian" for _, _, loops in CELLS for loop, _, _ in loops]
    return ([("core_ua", measure.parse_number(core[0], "core_ua"))]
            + margin_figures(files))


if __name__ == "__main__":
    measure.run(main)
