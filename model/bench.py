"""Phase noise and amplitude of the VCO at one corner, in both modes: the model bench.

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
Each mode is taken at the top of the range and at the setting where the slow lines'
sensitivities are largest, and the worse of the two is reported. Every phase-noise
figure is an estimate, since ngspice has no periodic noise analysis.
"""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kaivo import waveform
from kaivo.netlist import logical_lines
from kaivo.waveform import WaveformError
from model import ModelError, corners
from model.amplitude import fundamental_amplitude, phasor, steady_amplitude
from model.isf import fourier, isf
from model.noise import Effective, Line, dbc, estimate
from model.pair import (conduction, cycle_mean, cycle_phase, load_finger, pair_current,
                        tail_split)
from model.probe import core_roles, grouped, probed
from model.readers import read_wrdata
from model.runs import ROOT, Design, run

MODES = {"hp": 1, "lp": 0}
# band and vtune; steep is where make model-map found the slow lines' terms largest at
# ff_cold, the worst corner (at tt they peak at 0.6 v)
SETTINGS = {"top": (0, 1.6), "steep": (0, 0.4)}
OFFSET = 1e6
# the .ac runs from half to one and a half times the carrier in 101 points
CARRIER = 50

# static steps: near 10 ua on the tail and 10 mv on each voltage line
STEPS = {"tail": {"itail": 10e-6}, "vb": {"ivb": 10e-6}, "vref": {"ivref": 25e-9},
         "vtune": {}}
VTUNE_STEP = 0.01
# the mirror's gate line and the cascode line carry no noise term of their own (their noise
# is in the tail current's), so their steps, about 10 mv each, run with the slow lines alone
GATE_LINE_STEPS = {"vbn": {"ivbn": 0.1e-6}, "vcas": {"ivcas": 0.5e-6}}

# transients: 35 ns from the operating point, read over the last 10 ns
SETTLED = 35e-9
WINDOW = 10e-9

# charge injections: eight into the tank, then eight into the gates, each a sixteenth of a
# cycle later in phase than the one before, 7 ns apart
INJECTIONS = 8
SPACING = 7e-9
PULSE = 16e-12
SHARE = 0.02
FIT_WINDOW = 3e-9
FIT_SETTLE = 3e-9
HARMONICS = 5

# the tank's loss at the swing: driven runs at these shares of the transient's amplitude,
# 8 ns each and read over the last 3 ns, and the search for the steady swing
DRIVES = (0.85, 1.15)
SEARCH_POINTS = 48
SEARCH_STEPS = 30
DRIVE_STOP = 8e-9
DRIVE_WINDOW = 3e-9


def corner_design(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "cells" / "kaivo_vco.sp").read_text()
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    cells, top, fixture = probed(cells, top, fixture)
    return Design(header, cells, top, fixture), core_roles(cells)


def pair_fingers(cells):
    """Fingers a side of the pair, read from its drawn device, and a check of its size."""
    for line in logical_lines(cells):
        words = line.split()
        nets = [word for word in words if "=" not in word]
        if (len(nets) == 6 and "nfet_01v8" in nets[-1] and nets[2] == "gp"
                and {nets[1], nets[3]} == {"tankp", "tail"}):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if float(values.get("w", 0)) != 10 or float(values.get("l", 0)) != 0.25:
                raise ModelError(f"the pair finger is w={values.get('w')} l={values.get('l')}, "
                                 f"where the pair table is drawn for w=10 l=0.25")
            return int(float(values.get("m", 1)))
    raise ModelError("no pair device from tankp with its gate on gp in the core's netlist")


# one transient

def injections_text(injections):
    if not injections:
        return "itankinj tankn tankp 0\nigateinj pgn pgp 0\n"
    text = ""
    for name, nodes in (("itankinj", "tankn tankp"), ("igateinj", "pgn pgp")):
        points = ["0 0"]
        for node, moment, charge in injections:
            if node == name:
                peak = 2 * charge / PULSE
                points += [f"{moment - PULSE / 2:.6e} 0", f"{moment:.6e} {peak:.6e}",
                           f"{moment + PULSE / 2:.6e} 0"]
        text += f"{name} {nodes} pwl({' '.join(points)})\n"
    return text


def transient(folder, design, parameters, stop=SETTLED, injections=()):
    run(folder, "model_tran.sp", {**parameters, "tstop": f"{stop:.6e}"}, design,
        {"injections.sp": injections_text(injections)}, ["tran.raw"])
    t, columns = raw(Path(folder) / "tran.raw")
    if t[-1] < stop * 0.999:
        raise ModelError(f"{folder}: the transient ends at {t[-1]:.4g} s, before {stop:.4g} s")
    return t, columns


def driven(folder, design, parameters, amplitude, carrier):
    """Conductance (S) of the opened tank driven with a sine of the amplitude given."""
    run(folder, "model_drive.sp", {**parameters, "amplitude": f"{amplitude:.6e}",
                                   "fosc": f"{carrier:.9e}", "tstop": f"{DRIVE_STOP:.6e}"},
        design, expect=["drive.raw"])
    t, columns = raw(Path(folder) / "drive.raw")
    start = DRIVE_STOP - DRIVE_WINDOW
    voltage = phasor(t, columns["vtank"], carrier, start, DRIVE_STOP)
    current = phasor(t, columns["idrive"], carrier, start, DRIVE_STOP)
    if abs(abs(voltage) / amplitude - 1) > 0.02:
        raise ModelError(f"{folder}: the tank swings {abs(voltage):.4g} V where the drive "
                         f"gives {amplitude:.4g} V")
    return (current / voltage).real


def settled(t, columns, end=SETTLED):
    """Frequency, tank and gate amplitude and mean slow-line levels over the last window."""
    start = end - WINDOW
    vtank = columns["vtank"]
    window = (t >= start) & (t <= end)
    return {
        "f": waveform.frequency(t, vtank, start, end),
        "amplitude": fundamental_amplitude(t, vtank, start, end),
        "gate": fundamental_amplitude(t, columns["vgn"] - columns["vgp"], start, end),
        **{line: float(np.mean(columns[line][window])) for line in ("vb", "vcm", "vbn", "vcas")},
    }


# noise and admittance

def admittance(folder, name):
    frequency, (real, imaginary) = read_wrdata(Path(folder) / name, ["zr", "zi"], min_samples=101)
    return frequency, 1 / (real + 1j * imaginary)


def tank_capacitance(frequency, admittance_values, carrier):
    """Differential C of the tank at the carrier, from the resonance of the .ac with the
    loop open: C there is half the slope of the susceptance, L follows, and C at the
    carrier is 1 / (w^2 L)."""
    susceptance = admittance_values.imag
    rises = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rises.size != 1:
        raise ModelError(f"the open-loop tank has {rises.size} resonances between "
                         f"{frequency[0] / 1e9:.2f} and {frequency[-1] / 1e9:.2f} GHz, not one")
    index = rises[0]
    omega = 2 * math.pi * frequency
    slope = (susceptance[index + 1] - susceptance[index]) / (omega[index + 1] - omega[index])
    resonance = omega[index] - susceptance[index] / slope
    inductance = 1 / (resonance ** 2 * slope / 2)
    return 1 / ((2 * math.pi * carrier) ** 2 * inductance)


def raw(path, scale="time", min_samples=waveform.MIN_SAMPLES):
    """Vectors of a binary raw file, by the names that the deck's let gave them. The raw
    file is used because the time points at a pulse's corners come closer than a wrdata
    table prints, and ngspice writes a copied voltage or current x as v(x) or i(x)."""
    try:
        scale_values, columns = waveform.read_raw(path, min_samples, scale)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    return scale_values, {re.sub(r"^[vi]\((\w+)\)$", r"\1", name): values
                          for name, values in columns.items()}


def noise_table(folder, name, roles):
    """Frequencies, noise power (V^2/Hz) of each group at each frequency, and the total."""
    frequency, columns = raw(Path(folder) / name, "frequency", min_samples=1)
    groups = grouped(columns, roles)
    return frequency, groups, columns["onoise_spectrum"] ** 2


def operating_point(folder):
    _, (tail, gate, tankp, tankn, current) = read_wrdata(
        Path(folder) / "op.dat", ["vtail", "vb", "vtp", "vtn", "itail"], min_samples=1)
    return {"tail": float(tail[0]), "gate": float(gate[0]), "tank": float(tankp[0]),
            "tankn": float(tankn[0]), "current": float(current[0])}


# one mode at one setting

def injection_plan(t, vtank, charge):
    """Times of the charge injections, placed from the settled waveform's rising crossings.

    The period still drifts while VREF and the varactor nodes settle, so the crossings
    are extrapolated with a period that changes at a steady rate.
    """
    marks = waveform.crossings(t, vtank, SETTLED - WINDOW, SETTLED)
    cycles = np.arange(marks.size)
    fit = np.polyfit(cycles, marks, 2)
    period = (marks[-1] - marks[0]) / (marks.size - 1)
    injections = []
    for number in range(2 * INJECTIONS):
        target = SETTLED + number * SPACING
        cycle = cycles[-1] + round((target - marks[-1]) / period)
        fraction = (number % INJECTIONS + 0.5) / (2 * INJECTIONS)
        moment = float(np.polyval(fit, cycle + fraction))
        injections.append(("itankinj" if number < INJECTIONS else "igateinj", moment, charge))
    return marks, injections


def series_of(phases, gamma):
    """Fourier series of Gamma over the cycle, completed by Gamma(phi + pi) = -Gamma(phi),
    with as many harmonics up to HARMONICS as the phases' spread allows."""
    phases = np.concatenate([phases, phases + math.pi])
    gamma = np.concatenate([gamma, -gamma])
    for harmonics in range(HARMONICS, 0, -1):
        try:
            return fourier(phases, gamma, harmonics)
        except ModelError:
            if harmonics == 1:
                raise


def slow_lines(folder, roles, base, steps):
    """Each slow line's sensitivity and the .noise of the line, by name."""
    sensitivity = {
        "tail": (steps["tail"]["f"] - base["f"]) / STEPS["tail"]["itail"],
        "vb": (steps["vb"]["f"] - base["f"]) / (steps["vb"]["vb"] - base["vb"]),
        "vref": (steps["vref"]["f"] - base["f"]) / (steps["vref"]["vcm"] - base["vcm"]),
        "vtune": (steps["vtune"]["f"] - base["f"]) / VTUNE_STEP,
    }
    for line in GATE_LINE_STEPS:
        if line in steps:
            sensitivity[line] = (steps[line]["f"] - base["f"]) / (steps[line][line] - base[line])
    lines = {}
    for name, table, key in (("tail current", "noise_tail.raw", "tail"),
                             ("vb", "noise_vb.raw", "vb"),
                             ("varactor bias", "noise_vcm.raw", "vref"),
                             ("vtune filter", "noise_vtune.raw", "vtune")):
        frequencies, groups, total = noise_table(folder / "noise", table, roles)
        if not frequencies[0] <= OFFSET <= frequencies[-1]:
            raise ModelError(f"{folder}: the noise of {name} misses {OFFSET:g} Hz")
        lines[name] = (sensitivity[key], frequencies, total, groups)
    return sensitivity, lines


def line_term(name, line, offset):
    sensitivity, frequencies, total, _ = line
    return Line(name, sensitivity, math.sqrt(float(np.interp(offset, frequencies, total))))


def white_sources(folder, roles, tank_isf, gate_isf, tank_y, gate_y, pair_rms, tail_rms,
                  tail_density):
    """Noise currents near the carrier (A^2/Hz), each with the rms of its effective ISF."""
    _, tank_groups, _ = noise_table(folder / "noise", "noise_tank.raw", roles)
    _, gate_groups, _ = noise_table(folder / "noise", "noise_gate.raw", roles)
    white = []
    for group, power in sorted(tank_groups.items()):
        density = float(power[0]) * abs(tank_y[CARRIER]) ** 2
        if group == "pair":
            white += [Effective(f"pair {side}", rms, density / 2)
                      for side, rms in zip(("m1", "m2"), pair_rms)]
        else:
            white.append(Effective(f"tank: {group}", tank_isf.rms, density))
    for group, power in sorted(gate_groups.items()):
        density = float(power[0]) * abs(gate_y[CARRIER]) ** 2
        white.append(Effective(f"gates: {group}", gate_isf.rms, density))

    # the tail's white noise, read at the top of the .noise sweep, stands for its density
    # near 2 f0, which the tail's switching splits between the sides
    white.append(Effective("tail near 2 f0", tail_rms, tail_density))
    return white


def evaluate(folder, design, roles, finger, fingers, hp, band, vtune, workers, slow_only=False):
    folder = Path(folder)
    parameters = {"hp": hp, "band": band, "vtune": vtune}

    # steady state, and the carrier that the noise runs take
    t, columns = transient(folder / "base", design, parameters)
    base = settled(t, columns)
    run(folder / "noise", "model_noise.sp", {**parameters, "fosc": f"{base['f']:.9e}"}, design,
        expect=["op.dat", "ac_tank.dat", "ac_gate.dat", "ac_tail.dat"]
        + [f"noise_{name}.raw" for name in ("tank", "gate", "tail", "vb", "vcm", "vtune")])
    bias = operating_point(folder / "noise")
    frequency, tank_y = admittance(folder / "noise", "ac_tank.dat")
    _, gate_y = admittance(folder / "noise", "ac_gate.dat")
    if frequency.size != 101 or abs(frequency[CARRIER] / base["f"] - 1) > 1e-4:
        raise ModelError(f"{folder}: the .ac grid misses the carrier")
    capacitance = tank_capacitance(frequency, tank_y, base["f"])
    _, (real, imaginary) = read_wrdata(folder / "noise" / "ac_tail.dat", ["zr", "zi"],
                                       min_samples=1)
    tail_capacitance = (1 / complex(real[0], imaginary[0])).imag / (4 * math.pi * base["f"])
    if not tail_capacitance > 0:
        raise ModelError(f"{folder}: the tail node reads {tail_capacitance:.3g} F at 2 f0")
    q_max = capacitance * base["amplitude"]
    marks, injections = injection_plan(t, columns["vtank"], SHARE * q_max)

    # static steps, charge injections and driven tanks, each its own run
    steps = {**STEPS, **(GATE_LINE_STEPS if slow_only else {})}
    jobs = {name: (folder / f"step_{name}", {**parameters, **step} if name != "vtune"
                   else {**parameters, "vtune": vtune + VTUNE_STEP}, SETTLED, ())
            for name, step in steps.items()}
    if not slow_only:
        jobs["isf"] = (folder / "isf", parameters, injections[-1][1] + SPACING, injections)
    drives = [] if slow_only else [share * base["amplitude"] for share in DRIVES]
    with ThreadPoolExecutor(workers) as pool:
        done = {name: pool.submit(transient, job[0], design, *job[1:])
                for name, job in jobs.items()}
        losses = [pool.submit(driven, folder / f"drive_{number}", design, parameters, amplitude,
                              base["f"]) for number, amplitude in enumerate(drives)]
        results = {name: future.result() for name, future in done.items()}
        losses = [future.result() for future in losses]

    sensitivity, lines = slow_lines(folder, roles, base,
                                    {name: settled(*results[name]) for name in steps})
    result = {
        "band": band, "vtune": vtune, "f_hz": base["f"], "amplitude_v": base["amplitude"],
        "tail_current_a": bias["current"], "sensitivity": sensitivity,
        "slow": {name: line_term(name, line, OFFSET).term(q_max, OFFSET)
                 for name, line in lines.items()},
        "line_groups": {name: {group: float(np.interp(OFFSET, line[1], power))
                               for group, power in line[3].items()}
                        for name, line in lines.items()},
    }
    if slow_only:
        return result

    # isf of the tank and the gates, completed by Gamma(phi + pi) = -Gamma(phi)
    t_isf, columns_isf = results["isf"]
    series = {}
    for node in ("itankinj", "igateinj"):
        moments = [moment for name, moment, _ in injections if name == node]
        phases, gamma, _ = isf(t_isf, columns_isf["vtank"], moments, SHARE * q_max, q_max,
                               FIT_WINDOW, FIT_SETTLE, chirp=True)
        series[node] = series_of(phases, gamma)
    tank_isf, gate_isf = series["itankinj"], series["igateinj"]

    # the pair's conduction and the tail's differential share over the settled cycles
    inside, phase = cycle_phase(t, marks)
    gates = (columns["vgp"][inside], columns["vgn"][inside])
    drains = (columns["vtp"][inside], columns["vtn"][inside])
    source = columns["vtail"][inside]
    at_bias = (bias["gate"], bias["tank"], bias["tail"])
    gamma = tank_isf.at(phase)
    pair_rms = [math.sqrt(cycle_mean(t, gamma ** 2 * conduction(finger, (gate, drain, source),
                                                                 at_bias), inside))
                for gate, drain in zip(gates, drains)]
    carried = gamma * tail_split(finger, gates, drains, source)
    carried_mean = cycle_mean(t, carried, inside)
    tail_rms = math.sqrt(max(cycle_mean(t, carried ** 2, inside) - carried_mean ** 2, 0.0))
    white = white_sources(folder, roles, tank_isf, gate_isf, tank_y, gate_y, pair_rms, tail_rms,
                          float(lines["tail current"][2][-1]))

    def at(offset):
        sources = white + [line_term(name, lines[name], offset)
                           for name in ("tail current", "vb", "varactor bias")]
        return estimate(sources, q_max, offset)

    offsets = lines["vb"][1]
    curves = {float(offset): at(offset) for offset in offsets}
    curves[OFFSET] = at(OFFSET)

    # amplitude from the describing function against the transient. the tank's own loss at
    # the swing is the driven conductance less the pair's output conductance, which the
    # describing function holds, plus the gate network's
    tap = base["amplitude"] / base["gate"]
    gds = fingers * float(finger.gds(bias["gate"], bias["tank"], bias["tail"]))
    others = gate_y[CARRIER].real / tap ** 2 - gds / 2
    fit = np.polyfit(drives, losses, len(drives) - 1)

    def conductance(amplitude):
        return float(np.polyval(fit, amplitude)) + others

    model_amplitude = steady_amplitude(
        pair_current(finger, fingers, tap, bias["gate"], bias["tank"], bias["current"],
                     tail_capacitance, base["f"]),
        conductance, tap=tap, lowest=1e-3, highest=2 * base["amplitude"], grid=SEARCH_POINTS,
        iterations=SEARCH_STEPS)

    result.update({
        "model_amplitude_v": model_amplitude, "tap": tap,
        "conductance_ac_s": tank_y[CARRIER].real + others,
        "conductance_s": conductance(model_amplitude), "capacitance_f": capacitance,
        "tail_capacitance_f": tail_capacitance, "q_max_c": q_max,
        "tank_isf": {"rms": tank_isf.rms, "c0": tank_isf.c0, "amplitudes": tank_isf.amplitudes},
        "gate_isf": {"rms": gate_isf.rms, "c0": gate_isf.c0, "amplitudes": gate_isf.amplitudes},
        "pair_rms": pair_rms, "tail_rms": tail_rms, "tail_mean": carried_mean,
        "estimate": curves[OFFSET], "curves": curves, "vtune_filter": result["slow"]["vtune filter"],
    })
    return result


# the corner

def report(name, value):
    print(f"{name} = {value:.6g}")


def describe(mode, setting, result):
    estimate_at = result["estimate"]
    head = (f"{mode.upper()} at band {result['band']}, VTUNE {result['vtune']} V ({setting}), "
            f"{result['f_hz'] / 1e6:.1f} MHz")
    lines = [f"{head}: " + estimate_at.lines()[0]]
    lines += estimate_at.lines()[1:]
    lines.append(f"  beside it, vtune filter: estimate {dbc(result['vtune_filter']):.1f} dBc/Hz")
    sens = result["sensitivity"]
    lines.append(f"  sensitivities: tail {sens['tail'] * 1e-9:+.2f} MHz/mA, vb "
                 f"{sens['vb'] * 1e-6:+.1f} MHz/V, varactor bias {sens['vref'] * 1e-6:+.1f} MHz/V, "
                 f"vtune {sens['vtune'] * 1e-6:+.1f} MHz/V")
    lines.append(f"  tank ISF rms {result['tank_isf']['rms']:.3f} "
                 f"({len(result['tank_isf']['amplitudes'])} harmonics), gate ISF rms "
                 f"{result['gate_isf']['rms']:.3f} ({len(result['gate_isf']['amplitudes'])} "
                 f"harmonics), q_max {result['q_max_c'] * 1e12:.3f} pC, "
                 f"amplitude {result['amplitude_v'] * 1e3:.0f} mV in the transient and "
                 f"{result['model_amplitude_v'] * 1e3:.0f} mV in the model")
    return lines


def as_json(result):
    text = dict(result)
    text["estimate"] = {name: value for name, value in result["estimate"].terms.items()}
    text["curves"] = {f"{offset:g}": {"total": value.total, "terms": value.terms}
                      for offset, value in result["curves"].items()}
    return text


def chosen_settings(text):
    """Named settings, or band:vtune pairs; SIGNOFF_BAND and SIGNOFF_VTUNE (signoff sim --at)
    name one setting in place of them."""
    band, vtune = os.environ.get("SIGNOFF_BAND"), os.environ.get("SIGNOFF_VTUNE")
    if band is not None or vtune is not None:
        text = f"{band}:{vtune}"
    settings = {}
    for item in text.split(","):
        if item in SETTINGS:
            settings[item] = SETTINGS[item]
            continue
        band, _, vtune = item.partition(":")
        try:
            settings[f"band{int(float(band))}_vtune{round(float(vtune) * 1000)}mv"] = (
                int(float(band)), float(vtune))
        except ValueError:
            raise ModelError(f"setting '{item}' is neither a named setting nor band:vtune") from None
    return settings


def print_slow(results):
    """The slow lines' terms at 1 MHz alone, for the map of the settings."""
    for (mode, setting), result in results.items():
        print(f"{mode.upper()} at band {result['band']}, VTUNE {result['vtune']} V, "
              f"{result['f_hz'] / 1e6:.1f} MHz, slow lines at 1 MHz (estimates):")
        for name, value in result["slow"].items():
            print(f"  {name}: {dbc(value):.1f} dBc/Hz")
        slow = sum(value for name, value in result["slow"].items() if name != "vtune filter")
        report(f"slow_{mode}_dbc", dbc(slow))
        report(f"vtune_filter_{mode}_dbc", dbc(result["slow"]["vtune filter"]))
        report(f"k_tail_{mode}_mhz_ma", result["sensitivity"]["tail"] / 1e9)
        for line in ("vtune", "vref", "vb", *GATE_LINE_STEPS):
            report(f"k_{line}_{mode}_mhz_v", result["sensitivity"][line] / 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settings", default=",".join(SETTINGS),
                        help="named settings, or band:vtune pairs")
    parser.add_argument("--modes", default=",".join(MODES))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    started = time.time()
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise ModelError(f"{name} is not set")
        if not args.folder:
            raise ModelError("no run folder: give --folder or set SIGNOFF_DIR")
        settings = chosen_settings(args.settings)
        slow_only = os.environ.get("SIGNOFF_SLOW", "0") not in ("0", "0.0")
        modes = {name: MODES[name] for name in args.modes.split(",") if name in MODES}
        if not modes or len(modes) != len(args.modes.split(",")):
            raise ModelError(f"modes '{args.modes}': each must be one of {', '.join(MODES)}")

        folder = Path(args.folder) / "model"
        design, roles = corner_design(folder)
        fingers = pair_fingers(design.files["cells.spice"])
        run(folder / "pair", "model_pair.sp", {}, design,
            expect=[f"pair_s{source:g}.dat" for source in (0.1, 0.5, 1.0)])
        finger = load_finger(folder / "pair")

        results = {}
        for mode, hp in modes.items():
            for setting, (band, vtune) in settings.items():
                results[mode, setting] = evaluate(folder / f"{mode}_{setting}", design, roles,
                                                  finger, fingers, hp, band, vtune, args.workers,
                                                  slow_only)
    except (ModelError, WaveformError, KeyError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    if slow_only:
        print_slow(results)
        return 0

    levels = {}
    for (mode, setting), result in results.items():
        for line in describe(mode, setting, result):
            print(line)
        levels.setdefault(mode, {})[setting] = result["estimate"].total_dbc
        report(f"pn_{mode}_{setting}_dbc", levels[mode][setting])
        report(f"vtune_filter_{mode}_{setting}_dbc", dbc(result["vtune_filter"]))
    worst = {mode: corners.worst(figures) for mode, figures in levels.items()}
    errors = [abs(result["model_amplitude_v"] / result["amplitude_v"] - 1) * 100
              for result in results.values()]

    if "hp" in worst:
        report("pn_high_dbc", worst["hp"][1])
    if "lp" in worst:
        report("pn_low_dbc", worst["lp"][1])
    if "hp" in worst and "lp" in worst:
        report("pn_range_db", worst["lp"][1] - worst["hp"][1])
    report("amplitude_error_pct", max(errors))
    for mode, (setting, _) in worst.items():
        print(f"worst setting, {mode.upper()}: {setting}")

    record = {f"{mode}_{setting}": as_json(result) for (mode, setting), result in results.items()}
    record["corner"] = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in
                        ("corner", "vdd", "temp")}
    (Path(args.folder) / "model.json").write_text(json.dumps(record, indent=1, default=float))
    print(f"model: {len(results)} settings in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
