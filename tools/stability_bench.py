#!/usr/bin/env python3
# ============================================================================
# stability_bench.py loop breaks in the extracted core, then Tian probes
# ============================================================================

import re
from pathlib import Path

import brim_measure as measure
import command_bench as bench
from post_stability import margin_figures

# ----------------------------------------------------------------------------
# Loops inside the drawn core
# ----------------------------------------------------------------------------
# Each loop is broken where the schematic's probe broke it, between its
# driving node and the MOS gates that it drives. In the extracted core both
# are one net, so the gates move to a new net NET_gate and the probe source
# joins them again. The zero-TC loop's Miller capacitor sat on the gates'
# side of its probe, so the capacitor that joins the net to its nulling
# resistor moves with the gates.

LOOPS = (
    # loop          net of the extracted core   capacitors moved, by far end
    ("squarer",     "xbias_psq",                ()),
    ("ztat",        "xbias_pzt",                ("xbias_nztc",)),
    ("vb_replica",  "xbias_vcol",               ()),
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
            nets.update(line.split()[1:5])

    moved = {net: 0 for _, net, _ in loops}
    capacitors = {net: set(ends) for _, net, ends in loops}
    for number in range(start + 1, end):
        fields = lines[number].split()
        if (len(fields) >= 6 and fields[0][:1].upper() == "X"
                and fields[5] in MOS_MODELS and fields[2] in moved):
            moved[fields[2]] += 1
            fields[2] += "_gate"
            lines[number] = " ".join(fields)
        elif (len(fields) >= 4 and fields[0][:1].upper() == "X"
                and fields[3] == "cap_cmim"):
            for near, far in ((1, 2), (2, 1)):
                if (fields[near] in capacitors
                        and fields[far] in capacitors[fields[near]]):
                    capacitors[fields[near]].discard(fields[far])
                    fields[near] += "_gate"
                    lines[number] = " ".join(fields)
                    break

    probes = []
    for loop, net, _ in loops:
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

def loop_block(loop, net):
    probe = f"v.x_dut.xcore.v_{loop}_probe"
    inject = f"i.x_dut.xcore.i_{loop}_inject"
    node = f"x_dut.xcore.{net}"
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


def main():
    folder = measure.run_folder()
    netlist = Path(bench.environment("SIGNOFF_NETLIST")).read_text()

    # Bias loops broken in the extracted core
    (folder / "core_split.spice").write_text(
        split_gates(netlist, "brim_core", LOOPS))

    # The servo loop's probe lives in the subtractor's schematic
    deck = (bench.ROOT / "benches" / "stability.sp").read_text()
    endings = [match.start() for match in re.finditer(r"^\.endc\s*$", deck,
                                                     re.M)]
    if len(endings) != 1:
        measure.fail("benches/stability.sp needs exactly one .endc line")
    control = endings[0]
    blocks = "".join(loop_block(loop, net) for loop, net, _ in LOOPS)
    deck = deck[:control] + blocks + deck[control:]
    header, _, stdcells = bench.cell_includes(folder)
    includes = [header, folder / "core_split.spice",
                bench.ROOT / "cells" / "brim_sub.sp",
                bench.ROOT / "cells" / "brim_test.sp", stdcells]
    bench.write_spiceinit(folder)
    output = bench.ngspice(folder, "run", bench.assemble(deck, includes),
                           timeout=600)

    core = re.findall(r"^core_ua = (\S+)$", output, re.M)
    if len(core) != 1:
        measure.fail("the core current is not printed once")
    files = [f"{loop}.tian" for loop, _, _ in LOOPS] + ["servo.tian"]
    return ([("core_ua", measure.parse_number(core[0], "core_ua"))]
            + margin_figures(files))


if __name__ == "__main__":
    measure.run(main)
