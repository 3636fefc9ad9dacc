"""Datasheet plots from the last signoff run's coverage, startup, modeswitch and model folders,
and from the slope record."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kaivo import waveform  # noqa: E402

POINT = re.compile(r"^band (\d) vtune ([0-9.]+): ([0-9.]+) MHz")
MODES = {"1": "HP", "0": "LP"}
SLOW = ("tail current", "vb", "varactor bias")
SHOWN = 5


def tuning(post_log):
    curves = {}
    for line in Path(post_log).read_text().splitlines():
        match = POINT.match(line)
        if match:
            band, tune, freq = int(match.group(1)), float(match.group(2)), float(match.group(3))
            curves.setdefault(band, []).append((tune, freq))
    if len(curves) != 8:
        raise SystemExit(f"{post_log}: {len(curves)} bands found, 8 expected")
    return curves


def plot_tuning(spec, corner, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axis, (hp, mode) in zip(axes, MODES.items()):
        curves = tuning(spec / "coverage" / f"{corner}_hp_{hp}" / "post.log")
        for band, points in sorted(curves.items()):
            tunes, freqs = zip(*sorted(points))
            axis.plot(tunes, freqs, marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(1700, 2200, color="0.92", zorder=0)
        axis.set_title(f"{mode}, {corner}")
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / f"tuning_{corner}.png", dpi=90)
    plt.close(figure)


def plot_startup(spec, corner, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for hp, mode in MODES.items():
        t, columns = waveform.read_wrdata(spec / "startup" / f"{corner}_hp_{hp}" / "startup.dat")
        times, amplitudes = waveform.envelope(t, columns["vout"])
        axis.plot(times * 1e9, amplitudes * 1e3, label=mode)
    axis.set_xlabel("time from start of run (ns), EN edge at 2 ns")
    axis.set_ylabel("OUTP - OUTN envelope (mV)")
    axis.set_title(f"start-up, band 7, VTUNE 0.2 V, {corner}")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / f"startup_{corner}.png", dpi=90)
    plt.close(figure)


def plot_modeswitch(spec, corner, out):
    t, columns = waveform.read_wrdata(spec / "modeswitch" / corner / "modeswitch.dat")
    times, amplitudes = waveform.envelope(t, columns["vout"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(times * 1e9, amplitudes * 1e3)
    for edge, label in ((100, "HP to LP"), (200, "LP to HP")):
        axis.axvline(edge, color="0.6", linestyle="--")
        axis.text(edge + 3, axis.get_ylim()[1] * 0.92, label, fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUTP - OUTN envelope (mV)")
    axis.set_title(f"mode switch, band 7, VTUNE 0.2 V, {corner}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / f"modeswitch_{corner}.png", dpi=90)
    plt.close(figure)


def slope_tables(record):
    """Slope (MHz/V) against VTUNE of every band, by corner and mode, from the slope record."""
    tables, current, columns, row = {}, None, [], None
    for line in Path(record).read_text().splitlines():
        title = re.match(r"\.\. list-table:: Tuning slope \(MHz/V\), (\w+), (HP|LP)", line)
        if title:
            current, columns, row = (title.group(1), title.group(2)), [], None
            tables[current] = {}
            continue
        if current is None:
            continue
        cell = re.match(r"\s+(\*)? ?- (.*)$", line)
        if not cell:
            continue
        value = cell.group(2).strip()
        if cell.group(1):
            row = value
            if row != "Band":
                tables[current][int(row)] = []
        elif row == "Band":
            columns.append(value)
        elif row is not None:
            tables[current][int(row)].append(float(value))
    if not tables:
        raise SystemExit(f"{record}: no slope tables")
    steps = [float(column.split()[0]) for column in columns if column.endswith(" V")]
    return tables, steps


def plot_slope(record, out):
    tables, steps = slope_tables(record)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, mode in zip(axes, ("HP", "LP")):
        for band, values in sorted(tables[("tt", mode)].items()):
            axis.plot(steps, values[2:], marker="o", markersize=2, label=f"band {band}")
        axis.set_title(f"{mode}, tt")
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("tuning slope (MHz/V)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "slope_tt.png", dpi=90)
    plt.close(figure)


def model_record(spec, corner):
    path = spec / "model" / corner / "model.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")


def worst_setting(record, mode):
    """The setting of a mode whose estimate at 1 MHz is highest, as the model bench reports."""
    keys = [key for key in record if key.startswith(mode + "_")]
    return max(keys, key=lambda key: record[key]["curves"]["1e+06"]["total"])


def slow_meets_white(curve):
    """Offset (Hz) where the slow lines' terms equal the rest, or None within the grid."""
    offsets = sorted(float(key) for key in curve)
    ratio = []
    for offset in offsets:
        terms = curve[f"{offset:g}"]["terms"]
        slow = sum(terms.get(name, 0.0) for name in SLOW)
        ratio.append(math.log10(slow / (curve[f"{offset:g}"]["total"] - slow)))
    for (low, first), (high, second) in zip(zip(offsets, ratio), zip(offsets[1:], ratio[1:])):
        if first >= 0 > second:
            share = first / (first - second)
            return 10 ** (math.log10(low) + share * (math.log10(high) - math.log10(low)))
    return None


def plot_phase_noise(spec, corners, out):
    figure, axes = plt.subplots(len(corners), 2, figsize=(9, 3.3 * len(corners)), squeeze=False)
    notes = []
    for row, corner in zip(axes, corners):
        record = model_record(spec, corner)
        for axis, mode in zip(row, ("hp", "lp")):
            key = worst_setting(record, mode)
            curve = record[key]["curves"]
            offsets = sorted(float(offset) for offset in curve)
            total = [10 * math.log10(curve[f"{offset:g}"]["total"]) for offset in offsets]
            at_1mhz = curve["1e+06"]["terms"]
            largest = sorted(at_1mhz, key=lambda name: -at_1mhz[name])[:SHOWN]
            axis.semilogx(offsets, total, color="black", linewidth=2, label="total")
            for name in largest:
                axis.semilogx(offsets, [10 * math.log10(curve[f"{offset:g}"]["terms"][name])
                                        for offset in offsets], linewidth=1, label=name)
            axis.set_title(f"{mode.upper()}, {corner}, band {record[key]['band']}, "
                           f"VTUNE {record[key]['vtune']} V", fontsize=9)
            axis.set_xlabel("offset (Hz)")
            axis.set_ylabel("estimate (dBc/Hz)")
            axis.set_ylim(min(total) - 30, max(total) + 5)
            axis.grid(alpha=0.3, which="both")
            axis.legend(fontsize=6)
            meeting = slow_meets_white(curve)
            power = float(record["corner"]["vdd"]) * record[key]["tail_current_a"] * 1e3
            level = 10 * math.log10(curve["1e+06"]["total"])
            merit = -level + 20 * math.log10(record[key]["f_hz"] / 1e6) - 10 * math.log10(power)
            notes.append(f"{corner} {mode.upper()} ({key}): {level:.1f} dBc/Hz at 1 MHz, "
                         f"{record[key]['f_hz'] / 1e6:.1f} MHz, core {power:.2f} mW, FOM1 "
                         f"{merit:.1f}, FOM2 {merit - 20 * math.log10(2200 / 500):.1f} "
                         f"(500 MHz range at 2.2 GHz); slow lines meet the rest at "
                         + (f"{meeting / 1e3:.0f} kHz" if meeting else "no offset in the grid"))
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png", dpi=80)
    plt.close(figure)
    return notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/kaivo/spec")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--worst", default="ff_cold", help="the model's worst corner")
    parser.add_argument("--slope", default="doc/slope.rst")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(spec, args.corner, out)
    plot_startup(spec, args.corner, out)
    plot_modeswitch(spec, args.corner, out)
    plot_slope(args.slope, out)
    for note in plot_phase_noise(spec, [args.corner, args.worst], out):
        print(note)
    print(f"wrote the tuning, start-up, mode-switch, slope and phase-noise plots to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
