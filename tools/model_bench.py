#!/usr/bin/env python3
# ============================================================================
# model_bench.py     block benches, model fit and transfer comparison
# ============================================================================

import math
import re
import subprocess

import numpy as np

import brim_measure as measure
import command_bench as bench
import model_fit as fit

DECKS = bench.ROOT / "benches" / "model"
MODEL = bench.ROOT / "models" / "brim.va"

TEMPERATURES = {"m40": -40.0, "27": 27.0, "125": 125.0}

# open-circuit amplitude of a 50 Ohm source for a level in dBm
AMPLITUDE_0DBM = 0.632456

CARRIER = 77e9
TONE = 1e9

# the monitor ADC buffer's load in the subtractor bench
LOAD_R = 20e3
LOAD_C = 1e-12


def amplitude(dbm):
    return AMPLITUDE_0DBM * 10 ** (dbm / 20)


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


# ----------------------------------------------------------------------------
# Staircases of the block decks
# ----------------------------------------------------------------------------
# Each is (first level in dBm, step in dB, count, start, dwell, window), as
# the decks' envelopes are written.

CORE_TYPICAL = (-40.0, 2.5, 17, 1e-9, 2e-9, 0.75e-9)
CORE_ENDS = (-35.0, 5.0, 8, 1e-9, 2e-9, 0.75e-9)
SUB_STEPS = (-40.0, 2.5, 17, 2e-9, 4e-9, 1.5e-9)
COMPARE = (-30.0, 2.5, 11, 2e-9, 4e-9, 1.5e-9)

# the carrier's junction swing is read over the last ns of -15 dBm
SWING_LEVEL = -15.0
SWING_WINDOW = 1e-9

# the tone's junction swing is read over five periods
TONE_WINDOW = (15e-9, 20e-9)


def levels(staircase):
    first, step, count = staircase[:3]
    return [first + step * number for number in range(count)]


def level_end(staircase, dbm):
    first, step, count, start, dwell, _ = staircase
    number = round((dbm - first) / step)
    if not 0 <= number < count or abs(first + step * number - dbm) > 1e-9:
        measure.fail(f"{dbm:g} dBm is not a level of the staircase")
    return start + dwell * (number + 1)


def staircase_means(time, value, staircase):
    _, _, count, start, dwell, window = staircase
    return fit.staircase_means(time, value, start, dwell, count, window)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def column(names, data, name):
    if name not in names:
        measure.fail(f"no column {name} among {' '.join(names)}")
    return data[:, names.index(name)]


def waveform(folder, name):
    names, data = measure.read_waveform(folder / name, "time")
    return names, data


def compile_model(folder):
    osdi = folder / "brim.osdi"
    try:
        run = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)],
                             capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        measure.fail("openvaf is not on PATH")
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not osdi.is_file():
        measure.fail(f"openvaf failed, see {folder / 'openvaf.log'}")
    return osdi


def run_deck(folder, name, includes):
    text = (DECKS / f"{name}.sp").read_text()
    return bench.ngspice(folder, name, bench.assemble(text, includes))


def printed(output, name, count):
    """The count numbers printed on the line `name = ...`."""
    lines = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.M)
    if len(lines) != 1:
        measure.fail(f"{name} is printed {len(lines)} times, not once")
    fields = lines[0].split()
    if len(fields) != count:
        measure.fail(f"{name}: {len(fields)} numbers, not {count}")
    return [measure.parse_number(field, name) for field in fields]


# ----------------------------------------------------------------------------
# Core alone
# ----------------------------------------------------------------------------

def core_bench(folder, includes):
    output = run_deck(folder, "core", includes)
    bias, node = {}, {}
    for label in TEMPERATURES:
        values = printed(output, f"bias_{label}", 8)
        bias[label] = dict(zip(("tail", "ef", "servo", "test", "det", "ref",
                                "det_load", "ref_load"), values))
        for name in ("tail", "ef", "servo", "test"):
            if not 1e-6 < bias[label][name] < 1e-3:
                measure.fail(f"core bench: {name} output "
                             f"{bias[label][name]:.3g} A at {label}")

        # collector impedance with the dividers, and its Thevenin source
        names, data = measure.read_waveform(folder / f"core_pole_{label}.dat",
                                            "frequency")
        impedance = (column(names, data, "real(v(DET))")
                     + 1j * column(names, data, "imag(v(DET))"))
        node[label] = (float(abs(impedance[0])),
                       fit.single_pole(data[:, 0], impedance))
        bias[label]["load"] = bias[label]["det"] / bias[label]["det_load"]
        bias[label]["det"], bias[label]["source"] = fit.thevenin(
            bias[label]["det"], bias[label]["det_load"], node[label][0])
        bias[label]["ref"], _ = fit.thevenin(
            bias[label]["ref"], bias[label]["ref_load"], node[label][0])

    power, kelvin, rectified, swing = [], [], [], {}
    for label, staircase in (("27", CORE_TYPICAL), ("m40", CORE_ENDS),
                             ("125", CORE_ENDS)):
        names, data = waveform(folder, f"core_{label}.dat")
        time = data[:, 0]
        step = (column(names, data, "v(REF)")
                - column(names, data, "v(DET)"))
        zero, reads = staircase_means(time, step, staircase)
        for dbm, value in zip(levels(staircase), reads):
            power.append(watts(dbm))
            kelvin.append(TEMPERATURES[label] + fit.KELVIN)
            rectified.append(value - zero)
        junction = (column(names, data, "v(RF_E)")
                    - column(names, data, "v(x_core.xdet_base)"))
        end = level_end(staircase, SWING_LEVEL)
        swing[label] = fit.fundamental(time, junction, end - SWING_WINDOW,
                                       end, CARRIER) / amplitude(SWING_LEVEL)

    supply = printed(output, "supply_27", 1)[0]
    return dict(bias=bias, power=power, kelvin=kelvin, rectified=rectified,
                swing=swing, load=node["27"][0], pole=node["27"][1],
                supply=supply)


# ----------------------------------------------------------------------------
# Subtractor alone
# ----------------------------------------------------------------------------

def sub_bench(folder, includes, bias, detector):
    """The subtractor driven from the core's collector sources, with the
    steps that the fitted detector law gives at the staircase's levels."""
    lines = []
    for label, values in bias.items():
        lines += [f".csparam {name}_{label} = {values[name]:.9g}"
                  for name in ("tail", "ef", "servo", "det", "ref", "source")]
        # the source's step, so that the node steps by the law's value
        kelvin = TEMPERATURES[label] + fit.KELVIN
        steps = fit.detector_law(detector, [watts(dbm) for dbm in
                                            levels(SUB_STEPS)], kelvin)
        steps = steps * (1 + values["source"] / values["load"])
        lines += [f".csparam step_{label}_{number} = {step:.9g}"
                  for number, step in enumerate(steps, start=1)]
    (folder / "sub_bias.sp").write_text("\n".join(lines) + "\n")
    output = run_deck(folder, "sub", includes + [folder / "sub_bias.sp"])

    # The bench reads OUT into its 20 kOhm, and the model's source sits
    # behind the follower's resistance, so levels are raised to open circuit.
    names, data = measure.read_waveform(folder / "sub_out.dat", "frequency")
    impedance = (column(names, data, "real(v(OUT))")
                 + 1j * column(names, data, "imag(v(OUT))"))
    follower = fit.follower_resistance(impedance[0], 2 * math.pi * data[0, 0],
                                       LOAD_R, LOAD_C)
    open_circuit = 1 + follower / LOAD_R

    curves = {}
    for label, celsius in TEMPERATURES.items():
        names, data = waveform(folder, f"sub_steps_{label}.dat")
        step_zero, steps = staircase_means(
            data[:, 0], column(names, data, "v(REF)")
            - column(names, data, "v(DET)"), SUB_STEPS)
        out_zero, outs = staircase_means(
            data[:, 0], column(names, data, "v(OUT)"), SUB_STEPS)
        step = np.array([0.0] + [value - step_zero for value in steps])
        out = np.array([out_zero] + outs) * open_circuit
        curves[celsius + fit.KELVIN] = (step, out)

    names, data = measure.read_waveform(folder / "sub_ac.dat", "frequency")
    gain = (column(names, data, "real(v(OUT))")
            + 1j * column(names, data, "imag(v(OUT))"))
    supply = printed(output, "supply_27", 1)[0]
    return dict(curves=curves, pole=fit.single_pole(data[:, 0], gain),
                output=follower, supply=supply)


# ----------------------------------------------------------------------------
# Test path alone
# ----------------------------------------------------------------------------

def test_bench(folder, includes):
    run_deck(folder, "test_path", includes)
    swing = {}
    for label in TEMPERATURES:
        names, data = waveform(folder, f"test_{label}.dat")
        junction = (column(names, data, "v(RF_E)")
                    - column(names, data, "v(x_core.xdet_base)"))
        swing[label] = fit.fundamental(data[:, 0], junction, *TONE_WINDOW,
                                       TONE) / amplitude(SWING_LEVEL)
    return swing


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(core, detector, sub, test):
    subtractor, sub["miss"] = fit.fit_subtractor(sub["curves"])

    kelvin = {label: celsius + fit.KELVIN
              for label, celsius in TEMPERATURES.items()}
    test_gain, test_gain_x = fit.test_path_law(
        {kelvin[label]: test[label] for label in TEMPERATURES},
        {kelvin[label]: core["swing"][label] for label in TEMPERATURES})

    card = dict(detector)
    card.update({name: value for name, value in subtractor.items()
                 if name.startswith("sub_")})
    card.update(
        t_fit=fit.T_FIT,
        det_load=core["load"],
        tau_det=core["pole"],
        tau_sub=sub["pole"],
        r_out=sub["output"],
        test_gain=test_gain,
        test_gain_x=test_gain_x,
        i_supply=core["supply"] + sub["supply"])
    return card


def write_card(folder, card):
    lines = [".model brim_fit brim_model"]
    lines += [f"+ {name} = {value:.9g}" for name, value in sorted(card.items())]
    (folder / "model_card.sp").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = measure.run_folder()
    header, netlist, stdcells = bench.cell_includes(folder)
    osdi = compile_model(folder)
    bench.write_spiceinit(folder, [osdi])

    # block benches
    core = core_bench(folder, [header, netlist])
    detector, detector_residual = fit.fit_detector(
        core["power"], core["kelvin"], core["rectified"])
    sub = sub_bench(folder, [header, netlist], core["bias"], detector)
    test = test_bench(folder, [header, netlist])
    card = parameters(core, detector, sub, test)
    write_card(folder, card)

    # the model at its pins
    output = run_deck(folder, "model", [header, folder / "model_card.sp"])
    names, data = measure.read_waveform(folder / "model_transfer.dat",
                                        "v-sweep")
    model_dbm, model_out = data[:, 0], column(names, data, "v(OUT)")
    rf_on, test_zero, test_on, zero = (
        printed(output, name, 1)[0] for name in
        ("model_rf_on_v", "model_test_zero_v", "model_test_on_v",
         "model_zero_v"))

    # the transistors' transfer, for the comparison only
    run_deck(folder, "compare", [header, netlist, stdcells])
    names, data = waveform(folder, "compare.dat")
    _, outputs = staircase_means(data[:, 0], column(names, data, "v(OUT)"),
                                 COMPARE)
    errors = fit.equivalent_error(levels(COMPARE), outputs, model_dbm,
                                  model_out)
    worst = fit.worst(errors)

    return [
        ("err_db", abs(errors[worst])),
        ("err_at_dbm", levels(COMPARE)[worst]),
        ("det_resp_v_w", card["det_resp"]),
        ("det_resp_x", card["det_resp_x"]),
        ("det_knee_dbm", 10 * math.log10(card["det_knee"] / 1e-3)),
        ("det_knee_x", card["det_knee_x"]),
        ("det_law", card["det_law"]),
        ("det_fit_db", detector_residual),
        ("sub_fit_pct", sub["miss"] * 100),
        ("pair_gain", card["sub_gain"]),
        ("pair_gain_x", card["sub_gain_x"]),
        ("zero_v", card["sub_zero"]),
        ("top_v", card["sub_top"]),
        ("test_gain_db", 20 * math.log10(card["test_gain"])),
        ("test_gain_x", card["test_gain_x"]),
        ("test_ratio_db", 20 * math.log10((test_on - test_zero)
                                          / (rf_on - zero))),
        ("tau_det_ps", card["tau_det"] * 1e12),
        ("tau_sub_ps", card["tau_sub"] * 1e12),
        ("r_out_ohm", card["r_out"]),
        ("supply_ma", card["i_supply"] * 1e3),
    ]


if __name__ == "__main__":
    measure.run(main)
