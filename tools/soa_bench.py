#!/usr/bin/env python3
# ============================================================================
# soa_bench.py       device stress and overdrive recovery at 1.58 V
# ============================================================================

import argparse
import re
from pathlib import Path

import brim_measure as measure
import command_bench as bench

ROOT = bench.ROOT
DECK = ROOT / "benches" / "soa.sp"
TOP = ROOT / "cells" / "brim.sp"

# The fixture's instance of the IP and the deck's nets on its pins
DUT = ("x_dut", "brim",
       ["vcc", "0", "rf_e", "rf_ret", "iref", "test_in", "test_en", "out"])

NPN = "npn13g2"
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")

# The kit's least BVCEO, with the base open; devices above it are listed
BVCEO_MIN = 1.4

# Collectors of the detector, the reference and both sides of the pair,
# whose forward VBC the vbc rows hold
VBC_COLLECTORS = ("x_dut.det", "x_dut.ref", "x_dut.xsub.pc", "x_dut.xsub.pc_r")


# ----------------------------------------------------------------------------
# Envelope levels
# ----------------------------------------------------------------------------
# Open-circuit amplitude of P dBm available from 50 Ohm

def amplitude(dbm):
    return 0.632456 * 10 ** (dbm / 20)


EDGE = 50e-12


def envelope(segments):
    """PWL points of consecutive (length, dBm) segments from zero input at
    the operating point, with 50 ps edges."""
    points = [(0.0, 0.0)]
    start = 0.0
    for length, dbm in segments:
        points += [(start + EDGE, amplitude(dbm)),
                   (start + length, amplitude(dbm))]
        start += length
    return points, start


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                measure.fail("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and instance lines of every .subckt, by lower-case name."""
    cells = {}
    current = None
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = cells[fields[1]] = (ports, [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] == "x":
            current[1].append(fields)
    return cells


def instance_parts(fields):
    """Nets and cell of an X line: the last field before the parameters
    names the cell."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        measure.fail(f"instance {fields[0]} has no nets")
    return names[:-1], names[-1]


def flatten(cells, name, nets, path):
    """Kit devices under the instance path of cell name, each as (path,
    cell, nets) with nets as ngspice names them from the top level."""
    if name not in cells:
        measure.fail(f"no subcircuit {name} in the netlist")
    ports, instances = cells[name]
    if len(ports) != len(nets):
        measure.fail(f"{path}: {len(nets)} nets on {len(ports)} ports of "
                     f"{name}")
    outside = dict(zip(ports, nets))
    devices = []
    for fields in instances:
        inner, cell = instance_parts(fields)
        mapped = [outside.get(net, f"{path}.{net}") for net in inner]
        if cell in cells:
            devices += flatten(cells, cell, mapped, f"{path}.{fields[0]}")
        elif cell == NPN or cell in THIN_OXIDE:
            if len(mapped) != 4:
                measure.fail(f"{path}.{fields[0]}: {cell} with "
                             f"{len(mapped)} nets")
            devices.append((f"{path}.{fields[0]}", cell, mapped))
    return devices


def watched(netlist_text):
    """Every npn13G2 and thin-oxide MOS of the IP."""
    cells = subcircuits(TOP.read_text() + "\n" + netlist_text)
    instance, cell, nets = DUT
    devices = flatten(cells, cell, nets, instance)
    if not any(kind == NPN for _, kind, _ in devices):
        measure.fail("no npn13G2 found under the IP")
    return devices


# ----------------------------------------------------------------------------
# Terminal pairs
# ----------------------------------------------------------------------------
# Each device asks for the largest voltage from one of its nets to another.
# Pairs are kept in one order, and the extremes of a - b serve both.

def ordered(first, second):
    return (first, second) if first <= second else (second, first)


def largest(extremes, first, second):
    """Largest v(first) - v(second) from the extremes of the ordered pair."""
    if first == second:
        return 0.0
    pair = ordered(first, second)
    high, low = extremes[pair]
    return high if pair == (first, second) else -low


def device_pairs(devices):
    pairs = set()
    for _, kind, nets in devices:
        if kind == NPN:
            collector, base, emitter, _ = nets
            pairs.add(ordered(collector, emitter))
            pairs.add(ordered(base, emitter))
            pairs.add(ordered(base, collector))
        else:
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    if first != second:
                        pairs.add(ordered(first, second))
    return sorted(pairs)


def stress(devices, extremes):
    """Worst VCE, reverse VBE and thin-oxide terminal voltage, each with
    the device that sets it."""
    worst = {"vce": (float("-inf"), ""), "vbe_reverse": (float("-inf"), ""),
             "thin_oxide": (float("-inf"), "")}

    def keep(key, value, where):
        if value > worst[key][0]:
            worst[key] = (value, where)

    for path, kind, nets in devices:
        where = f"{path} ({' '.join(nets)})"
        if kind == NPN:
            collector, base, emitter, _ = nets
            keep("vce", largest(extremes, collector, emitter), where)
            keep("vbe_reverse", largest(extremes, emitter, base), where)
        else:
            value = max(max(largest(extremes, first, second),
                            largest(extremes, second, first))
                        for first in nets for second in nets
                        if first != second)
            keep("thin_oxide", value, where)
    for key, (value, _) in worst.items():
        if value == float("-inf"):
            measure.fail(f"no device gave a {key} figure")
    return worst


def above_bvceo(devices, extremes):
    """Every npn13G2 whose VCE exceeds BVCEO_MIN, largest first."""
    found = []
    for path, kind, nets in devices:
        if kind == NPN:
            value = largest(extremes, nets[0], nets[2])
            if value > BVCEO_MIN:
                found.append((value, f"{path} ({' '.join(nets)})"))
    return sorted(found, reverse=True)


# ----------------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------------

def vector(net):
    return "0" if net == "0" else f"v({net})"


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stress_lines(run, pairs):
    """Print the extremes of every pair as `soa RUN INDEX HIGH LOW`."""
    lines = []
    for index, (first, second) in enumerate(pairs):
        lines += [f"let soa_d = {vector(first)} - {vector(second)}",
                  "let soa_high = vecmax(soa_d)",
                  "let soa_low = vecmin(soa_d)",
                  f'echo "soa {run} {index} $&soa_high $&soa_low"']
    return lines


def vbc_lines(devices, start, stop, name):
    """Largest forward VBC of the devices on VBC_COLLECTORS in a window."""
    lines = [f"let {name} = -1"]
    seen = set()
    for _, kind, nets in devices:
        collector, base = nets[0], nets[1]
        if kind != NPN or collector not in VBC_COLLECTORS:
            continue
        if (base, collector) in seen:
            continue
        seen.add((base, collector))
        lines += [f"let soa_vbc = {vector(base)} - {vector(collector)}",
                  f"meas tran soa_vbc_max max soa_vbc from={start:.6g} "
                  f"to={stop:.6g}",
                  f"if soa_vbc_max > {name}",
                  f"  let {name} = soa_vbc_max",
                  "end"]
    if not seen:
        measure.fail("no detector or pair npn13G2 found for the VBC figure")
    lines.append(f'echo "{name}_v = $&{name}"')
    return lines


def control(devices, pairs, times):
    nets = sorted({net for _, _, nets in devices for net in nets} - {"0"})
    saves = " ".join(vector(net) for net in nets)
    mission, mission_end = envelope(times["mission"])
    test_end = times["test_end"]
    low_lines = []
    if times["low"]:
        low, low_end = envelope(times["low"])
        low_lines = [
            "* mission mode, -30 dBm, overdrive, back to -30 dBm",
            f"alter @v_env[pwl] = [ {pwl(low)} ]",
            "save v(OUT)",
            f"tran 1p {low_end:.6g} 0 1p",
            "wrdata soa_low.dat v(OUT)",
            "destroy all",
            "",
        ]
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let logic_level = v(VDIG)",
        'set logic_level = "$&logic_level"',
        "",
        "* mission mode, -15 dBm, -5 dBm, overdrive, back to -15 dBm",
        f"alter @v_env[pwl] = [ {pwl(mission)} ]",
        f"save v(OUT) {saves}",
        f"tran 1p {mission_end:.6g} 0 1p",
        "wrdata soa_mission.dat v(OUT)",
        *vbc_lines(devices, 0, times["overdrive_start"], "vbc_mission"),
        *vbc_lines(devices, times["overdrive_start"], times["overdrive_end"],
                   "vbc_overdrive"),
        *stress_lines("mission", pairs),
        "destroy all",
        "",
        *low_lines,
        "* test mode, RF port terminated, tone from the start",
        "alter @v_env[pwl] = [ 0 0 1 0 ]",
        "alter @v_tone[sin] = [ 0 0.1125 1g 0 ]",
        "alter @v_en_b[pwl] = [ 0 $logic_level 5n $logic_level 5.1n 0 ]",
        f"save {saves}",
        f"tran 20p {test_end:.6g} 0 20p",
        *stress_lines("test", pairs),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

SOA_LINE = re.compile(r"^soa (mission|test) (\d+) (\S+) (\S+)$", re.M)


def read_extremes(output, count):
    """Extremes of each pair over both runs, from the `soa` lines."""
    found = {}
    for run, index, high, low in SOA_LINE.findall(output):
        where = f"soa {run} {index}"
        values = (measure.parse_number(high, where),
                  measure.parse_number(low, where))
        found.setdefault(int(index), {})
        if run in found[int(index)]:
            measure.fail(f"{where} printed twice")
        found[int(index)][run] = values
    extremes = {}
    for index in range(count):
        runs = found.get(index, {})
        if set(runs) != {"mission", "test"}:
            measure.fail(f"pair {index}: runs {sorted(runs)} printed, not "
                         f"mission and test")
        extremes[index] = (max(high for high, _ in runs.values()),
                           min(low for _, low in runs.values()))
    if len(found) != count:
        measure.fail(f"{len(found)} pairs printed, not {count}")
    return extremes


def printed(output, name):
    lines = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(lines) != 1:
        measure.fail(f"{name} is printed {len(lines)} times, not once")
    return measure.parse_number(lines[0], name)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=float, required=True,
                        help="length of each level read as settled, s")
    parser.add_argument("--overdrive", type=float, required=True,
                        help="length of the +5 dBm overdrive, s")
    parser.add_argument("--recovery", type=float, default=0.0,
                        help="span after the overdrive, s; 0 runs no "
                             "recovery")
    parser.add_argument("--test", type=float, default=150e-9,
                        help="length of the test-mode run, s")
    parser.add_argument("--timeout", type=float, default=1800,
                        help="longest ngspice run, s")
    arguments = parser.parse_args()
    settle, overdrive, recovery = (arguments.settle, arguments.overdrive,
                                   arguments.recovery)
    if min(settle, overdrive, arguments.test) <= 0 or recovery < 0:
        measure.fail("every span must be positive")

    # -5 dBm is held for 5 ns, long enough for the collectors' pole
    stress_span = 5e-9
    times = {
        "mission": [(settle, -15), (stress_span, -5), (overdrive, 5)]
                   + ([(recovery, -15)] if recovery else []),
        "low": [(settle, -30), (stress_span, -30), (overdrive, 5),
                (recovery, -30)] if recovery else [],
        "overdrive_start": settle + stress_span,
        "overdrive_end": settle + stress_span + overdrive,
        "test_end": arguments.test,
    }

    folder = measure.run_folder()
    header, netlist, stdcells = bench.cell_includes(folder)
    bench.write_spiceinit(folder)
    devices = watched(Path(netlist).read_text())
    pairs = device_pairs(devices)

    text = bench.assemble(DECK.read_text() + control(devices, pairs, times),
                          [header, netlist, stdcells])
    output = bench.ngspice(folder, "soa", text,
                            timeout=arguments.timeout)

    by_index = read_extremes(output, len(pairs))
    extremes = {pair: by_index[index] for index, pair in enumerate(pairs)}
    worst = stress(devices, extremes)
    with open(folder / "soa_worst.txt", "w") as table:
        for key, (value, where) in worst.items():
            table.write(f"{key:12s} {value:8.4f} V  {where}\n")
        for value, where in above_bvceo(devices, extremes):
            table.write(f"{'above_bvceo':12s} {value:8.4f} V  {where}\n")

    figures = [
        ("vce_max_v", worst["vce"][0]),
        ("vbe_reverse_max_v", worst["vbe_reverse"][0]),
        ("thin_oxide_max_v", worst["thin_oxide"][0]),
        ("vbc_mission_mv", printed(output, "vbc_mission_v") * 1e3),
        ("vbc_overdrive_mv", printed(output, "vbc_overdrive_v") * 1e3),
    ]
    if not recovery:
        return figures

    # recovery
    mission = measure.read_trace(folder / "soa_mission.dat")
    low = measure.read_trace(folder / "soa_low.dat")
    zero = measure.sample(*mission, 0.0)
    level_15 = measure.window_mean(*mission, settle - 1e-9, settle)
    level_30 = measure.window_mean(*low, settle + stress_span - 1e-9,
                                   settle + stress_span)
    return figures + [
        ("zero_v", zero),
        ("level_m15_v", level_15),
        ("level_m30_v", level_30),
        *measure.recovery_figures(zero, level_15, level_30, mission, low,
                                  times["overdrive_end"],
                                  times["overdrive_end"] + recovery),
    ]


if __name__ == "__main__":
    measure.run(main)
