#!/usr/bin/env python3
# ============================================================================
# soa_bench.py       device stress and overdrive recovery at 1.58 V
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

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
# whose forward VBC the vbc_forward_top row holds
VBC_COLLECTORS = ("x_dut.det", "x_dut.ref", "x_dut.xsub.pc", "x_dut.xsub.pc_r")

# Windows of the runs, each printed on its own, and the modes they make up
WINDOWS              = ("mission", "overdrive", "switch_on", "test")
MISSION              = ("mission", "overdrive", "switch_on")
MISSION_NO_OVERDRIVE = ("mission", "switch_on")
TEST                 = ("test",)

# Outside its window a difference is moved this far, so that it never sets
# an extreme
MASK_V = 1e6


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


def block_cells(cells):
    """Cell of each instance of the IP's top level, by its instance path."""
    instance, cell, _ = DUT
    if cell not in cells:
        measure.fail(f"no subcircuit {cell} in the netlist")
    blocks = {}
    for fields in cells[cell][1]:
        blocks[f"{instance}.{fields[0]}"] = instance_parts(fields)[1]
    return blocks


def block_of(path, blocks):
    """Cell of the top-level block that holds the device at path."""
    parts = path.split(".")
    block = ".".join(parts[:2])
    if len(parts) < 3 or block not in blocks:
        measure.fail(f"{path} lies in no block of the IP")
    return blocks[block]


def watched(netlist_text):
    """Every npn13G2 and thin-oxide MOS of the IP, and the IP's blocks."""
    cells = subcircuits(TOP.read_text() + "\n" + netlist_text)
    instance, cell, nets = DUT
    devices = flatten(cells, cell, nets, instance)
    if not any(kind == NPN for _, kind, _ in devices):
        measure.fail("no npn13G2 found under the IP")
    return devices, block_cells(cells)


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


def merged(by_window, windows):
    """Extremes of each pair over the named windows together."""
    if not windows:
        measure.fail("no window to merge")
    first = by_window[windows[0]]
    return {pair: (max(by_window[window][pair][0] for window in windows),
                   min(by_window[window][pair][1] for window in windows))
            for pair in first}


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def device_value(quantity, kind, nets, extremes):
    """A device's largest value of one quantity, or None where the quantity
    is not of its kind."""
    if kind == NPN:
        collector, base, emitter, _ = nets
        terminals = {"vce": (collector, emitter),
                     "vbe_reverse": (emitter, base),
                     "vbc": (base, collector)}.get(quantity)
        return None if terminals is None else largest(extremes, *terminals)
    if quantity != "thin_oxide":
        return None
    # a device with every terminal on one net sees nothing
    return max((largest(extremes, first, second)
                for first in nets for second in nets if first != second),
               default=0.0)


def worst(devices, extremes, quantity, chosen=None):
    """Largest value of quantity over the chosen devices, and the device
    that sets it as (path, cell, nets)."""
    found = None
    for device in devices:
        _, kind, nets = device
        if chosen is not None and not chosen(device):
            continue
        value = device_value(quantity, kind, nets, extremes)
        if value is not None and (found is None or value > found[0]):
            found = (value, device)
    if found is None:
        measure.fail(f"no device gave a {quantity} figure")
    return found


def above_bvceo(devices, extremes):
    """Every npn13G2 whose VCE exceeds BVCEO_MIN, largest first."""
    found = []
    for path, kind, nets in devices:
        if kind == NPN:
            value = largest(extremes, nets[0], nets[2])
            if value > BVCEO_MIN:
                found.append((value, f"{path} ({' '.join(nets)})"))
    return sorted(found, reverse=True)


def on_cell_or_pair(device):
    return device[2][0] in VBC_COLLECTORS


def stress_figures(devices, blocks, by_window):
    """Every stress figure as (name, value, device), the device setting
    it. Volts, or mV for the VBC figures."""
    every = merged(by_window, WINDOWS)
    mission = merged(by_window, MISSION)
    no_overdrive = merged(by_window, MISSION_NO_OVERDRIVE)
    test = merged(by_window, TEST)
    overdrive = merged(by_window, ("overdrive",))
    cases = [
        ("vce_max_v",            every,        "vce",         None),
        ("vce_mission_max_v",    mission,      "vce",         None),
        ("vce_test_max_v",       test,         "vce",         None),
        ("vbe_reverse_max_v",    every,        "vbe_reverse", None),
        ("thin_oxide_max_v",     every,        "thin_oxide",  None),
        ("vbc_mission_mv",       no_overdrive, "vbc",         on_cell_or_pair),
        ("vbc_overdrive_mv",     overdrive,    "vbc",         on_cell_or_pair),
        ("vbc_every_mission_mv", no_overdrive, "vbc",         None),
        ("vbc_every_test_mv",    test,         "vbc",         None),
    ]
    for cell in dict.fromkeys(blocks.values()):
        def inside(device, cell=cell):
            return block_of(device[0], blocks) == cell
        if any(inside(device) and device[1] == NPN for device in devices):
            cases.append((f"vce_mission_{cell}_v", mission, "vce", inside))
    figures = []
    for name, extremes, quantity, chosen in cases:
        value, device = worst(devices, extremes, quantity, chosen)
        scale = 1e3 if name.endswith("_mv") else 1.0
        figures.append((name, value * scale, device))
    return figures


def worst_table(figures, blocks, devices, extremes):
    """Lines of soa_worst.txt: each figure with the block and device that
    set it, then every npn13G2 above BVCEO_MIN."""
    lines = []
    for name, value, (path, _, nets) in figures:
        lines.append(f"{name:24s} {value:10.4f}  {block_of(path, blocks):10s} "
                     f"{path} ({' '.join(nets)})")
    for value, where in above_bvceo(devices, extremes):
        lines.append(f"{'above_bvceo_v':24s} {value:10.4f}  "
                     f"{block_of(where.split()[0], blocks):10s} {where}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------------

def vector(net):
    return "0" if net == "0" else f"v({net})"


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stress_lines(window, pairs, span=None):
    """Print the extremes of every pair as `soa WINDOW INDEX HIGH LOW`,
    over the whole run or over span, a (start, stop) in seconds."""
    lines = []
    high, low = "vecmax(soa_d)", "vecmin(soa_d)"
    if span:
        lines.append(f"let soa_w = (time ge {span[0]:.6g}) * "
                     f"(time le {span[1]:.6g})")
        high = f"vecmax(soa_d - {MASK_V:g} * (1 - soa_w))"
        low = f"vecmin(soa_d + {MASK_V:g} * (1 - soa_w))"
    for index, (first, second) in enumerate(pairs):
        lines += [f"let soa_d = {vector(first)} - {vector(second)}",
                  f"let soa_high = {high}",
                  f"let soa_low = {low}",
                  f'echo "soa {window} {index} $&soa_high $&soa_low"']
    return lines


# Opening of each run's control block, with the operating point
CONTROL_HEAD = (".control", "set num_threads=1", "set wr_singlescale",
                "set wr_vecnames", "op")


def stress_control(devices, pairs, times):
    """Mission mode through the overdrive, the switch-on, then test mode."""
    nets = sorted({net for _, _, nets in devices for net in nets} - {"0"})
    saves = " ".join(vector(net) for net in nets)
    mission, mission_end = envelope(times["mission"])
    switch_on, switch_on_end = envelope(times["switch_on"])
    test_end = times["test_end"]
    lines = [
        *CONTROL_HEAD,
        "let logic_level = v(VDIG)",
        'set logic_level = "$&logic_level"',
        "",
        "* mission mode, -15 dBm, -5 dBm, overdrive, back to -15 dBm",
        f"alter @v_env[pwl] = [ {pwl(mission)} ]",
        f"save v(OUT) {saves}",
        f"tran 1p {mission_end:.6g} 0 1p",
        "wrdata soa_mission.dat v(OUT)",
        *stress_lines("mission", pairs, (0.0, times["overdrive_start"])),
        *stress_lines("overdrive", pairs,
                      (times["overdrive_start"], mission_end)),
        "destroy all",
        "",
        "* mission mode, zero input straight to -5 dBm",
        f"alter @v_env[pwl] = [ {pwl(switch_on)} ]",
        f"save {saves}",
        f"tran 1p {switch_on_end:.6g} 0 1p",
        *stress_lines("switch_on", pairs),
        "destroy all",
        "",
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


def recovery_control(times):
    """Mission mode at -30 dBm, the overdrive, and back to -30 dBm."""
    low, low_end = envelope(times["low"])
    lines = [
        *CONTROL_HEAD,
        "",
        "* mission mode, -30 dBm, overdrive, back to -30 dBm",
        f"alter @v_env[pwl] = [ {pwl(low)} ]",
        "save v(OUT)",
        f"tran 1p {low_end:.6g} 0 1p",
        "wrdata soa_low.dat v(OUT)",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

SOA_LINE = re.compile(r"^soa (\S+) (\d+) (\S+) (\S+)$", re.M)


def read_extremes(output, count, windows=WINDOWS):
    """Extremes of each pair in each window, from the `soa` lines, keyed
    by window and then pair index. Each pair is printed once a window."""
    found = {window: {} for window in windows}
    for window, index, high, low in SOA_LINE.findall(output):
        where = f"soa {window} {index}"
        if window not in found:
            measure.fail(f"{where}: unknown window")
        values = (measure.parse_number(high, where),
                  measure.parse_number(low, where))
        if values[0] < values[1]:
            measure.fail(f"{where}: highest below lowest")
        if int(index) in found[window]:
            measure.fail(f"{where} printed twice")
        found[window][int(index)] = values
    for window, pairs in found.items():
        if set(pairs) != set(range(count)):
            measure.fail(f"window {window}: {len(pairs)} pairs printed, "
                         f"not {count}")
    return found


def shown(time, value, event, stop, low, high):
    """Whether the one-period means lie inside [low, high] over the last
    tenth of the span, which recovery_time needs to show a recovery."""
    instants, means = measure.cycle_means(time, value, event, stop,
                                          measure.CARRIER_PERIOD, points=1)
    step = instants[1] - instants[0]
    tail = instants > stop - (stop - event) / 10 - step
    inside = (means[tail] >= low) & (means[tail] <= high)
    return bool(np.all(inside))


def recovery_figures(zero, level_15, level_30, mission, low, overdrive_end,
                     stop):
    """Recovery to 1 % of the -15 dBm response and to 1 dB of equivalent
    input of the -30 dBm response, each where the span shows it, and a
    note for each that it does not show."""
    response_15 = level_15 - zero
    response_30 = level_30 - zero
    if response_15 <= 0 or response_30 <= 0:
        measure.fail(f"responses of {response_15 * 1e3:.4g} and "
                     f"{response_30 * 1e3:.4g} mV, not both positive")
    if response_30 >= response_15:
        measure.fail("the -30 dBm response is not below the -15 dBm "
                     "response")
    share = measure.SETTLE_SHARE * response_15
    factor = 10 ** (measure.RECOVERY_DB / 10)
    bands = [("recovery_m15_ns", mission, level_15 - share, level_15 + share),
             ("recovery_m30_ns", low, zero + response_30 / factor,
              zero + response_30 * factor)]
    figures, missed = [], []
    for name, trace, bottom, top in bands:
        if shown(*trace, overdrive_end, stop, bottom, top):
            figures.append((name, 1e9 * measure.recovery_time(
                *trace, overdrive_end, stop, bottom, top)))
        else:
            missed.append(f"{name}: OUT leaves {bottom:.6g} to {top:.6g} V "
                          f"within the last tenth of the span, so the span "
                          f"shows no recovery")
    return figures, missed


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
        "switch_on": [(stress_span, -5)],
        "low": [(settle, -30), (stress_span, -30), (overdrive, 5),
                (recovery, -30)],
        "overdrive_start": settle + stress_span,
        "overdrive_end": settle + stress_span + overdrive,
        "test_end": arguments.test,
    }

    folder = measure.run_folder()
    includes = bench.cell_includes(folder)
    bench.write_spiceinit(folder)
    devices, blocks = watched(Path(includes[1]).read_text())
    pairs = device_pairs(devices)

    # stress
    text = bench.assemble(DECK.read_text()
                          + stress_control(devices, pairs, times), includes)
    output = bench.ngspice(folder, "soa", text, timeout=arguments.timeout)
    by_window = read_extremes(output, len(pairs))
    by_window = {window: {pair: extremes[index]
                          for index, pair in enumerate(pairs)}
                 for window, extremes in by_window.items()}
    figures = stress_figures(devices, blocks, by_window)
    (folder / "soa_worst.txt").write_text(
        worst_table(figures, blocks, devices, merged(by_window, WINDOWS)))

    # The stress figures are printed before the recovery runs, so that a
    # recovery that fails or is not shown leaves them standing.
    measure.report([(name, value) for name, value, _ in figures])
    sys.stdout.flush()
    if not recovery:
        return []

    # recovery
    text = bench.assemble(DECK.read_text() + recovery_control(times),
                          includes)
    bench.ngspice(folder, "soa_recovery", text, timeout=arguments.timeout)
    mission = measure.read_trace(folder / "soa_mission.dat")
    low = measure.read_trace(folder / "soa_low.dat")
    zero = measure.sample(*mission, 0.0)
    level_15 = measure.window_mean(*mission, settle - 1e-9, settle)
    level_30 = measure.window_mean(*low, settle + stress_span - 1e-9,
                                   settle + stress_span)
    recoveries, missed = recovery_figures(
        zero, level_15, level_30, mission, low, times["overdrive_end"],
        times["overdrive_end"] + recovery)
    # A recovery that the span does not show gives no figure, so its row
    # fails for want of one, and the reason goes to stderr.
    for note in missed:
        print(f"{Path(sys.argv[0]).name}: {note}", file=sys.stderr)
    return [("zero_v", zero), ("level_m15_v", level_15),
            ("level_m30_v", level_30), *recoveries]


if __name__ == "__main__":
    measure.run(main)
