"""Peak gate-oxide and drain-source voltage of every MOS device at 1.98 V, at -40 C and 85 C."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kaivo import netlist, records, waveform  # noqa: E402

CONFIG = "tools/stress.toml"
CORNERS = {"ff_cold": "-40 C", "ff_hot": "85 C"}
BOUND = 1.98
PORTS = "vdd vss en hp band0 band1 band2 vtune iref tankp tankn outp outn".split()
NETS = ["vdd", "0", "en", "hp", "band0", "band1", "band2", "vtune", "iref", "tankp", "tankn", "outp", "outn"]
# hp at every band and both vtune ends, lp at the band ends
SETS = [("1", "0,1,2,3,4,5,6,7", "0.2,1.6"), ("0", "0,7", "0.2,1.6")]


def last_param(deck, name):
    return records.deck_param(deck, name) or "?"


def run(out, jobs, schematic):
    for hp, bands, tunes in SETS:
        command = ["signoff", "sim", CONFIG, "stress", *(["--schematic"] if schematic else []), "--corner", ",".join(CORNERS),
                   "--samples", "0", "-j", str(jobs), "--at", f"hp={hp}", "--at", f"band={bands}",
                   "--at", f"vtune={tunes}", "--out", str(out / f"hp{hp}")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"{' '.join(command)} failed\n{result.stdout}{result.stderr}")


def peaks(folder, found):
    """Largest |Vgs|, |Vgd|, |Vgb| and |Vds| of each device over one run."""
    t, vectors = waveform.read_raw(folder / "stress.raw")

    def voltage(net):
        return np.zeros_like(t) if net == "0" else vectors[f"v({net})"]

    figures = {}
    for name, _, (drain, gate, source, body) in found:
        d, g, s, b = (voltage(net) for net in (drain, gate, source, body))
        figures[name] = {"vgs": np.max(np.abs(g - s)), "vgd": np.max(np.abs(g - d)),
                         "vgb": np.max(np.abs(g - b)), "vds": np.max(np.abs(d - s))}
    return figures


def device_label(name, terminals):
    """Instance path, with its drain, gate and source nets where the extraction gave no name."""
    path = name.removeprefix("xdut.")
    if ".xfinger" not in path:
        return path
    local = [net.rsplit(".", 1)[-1] for net in terminals[:3]]
    return f"{path.rsplit('.', 1)[0]} ({' '.join(local)})"


def oxide(figures, channel):
    """Gate-source and gate-drain peak, and gate-body where the device has no channel."""
    value = max(figures["vgs"], figures["vgd"])
    return value if channel else max(value, figures["vgb"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/stress")
    parser.add_argument("--record", default="doc/stress.rst")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--no-run", action="store_true", help="record the runs already in --out")
    parser.add_argument("--commit", help="commit of the runs already in --out (with --no-run)")
    parser.add_argument("--schematic", action="store_true", help="the core's schematic, not its extracted netlist")
    args = parser.parse_args()
    out = Path(args.out)
    if not args.no_run:
        run(out, args.jobs, args.schematic)

    folders = sorted(path.parent for path in out.rglob("stress.raw"))
    expected = sum(len(bands.split(",")) * len(tunes.split(",")) for _, bands, tunes in SETS) * len(CORNERS)
    if len(folders) != expected:
        raise SystemExit(f"{len(folders)} runs in {out}, where {expected} are needed")
    text = (folders[0] / "cells.spice").read_text() + Path("cells/kaivo_vco.sp").read_text()
    found = netlist.devices(text, "kaivo_vco", dict(zip(PORTS, NETS)), "xdut.")
    kinds = {name: kind for name, kind, _ in found}
    nets = {name: terminals for name, _, terminals in found}
    channel = {name: nets[0] != nets[2] for name, _, nets in found}

    worst = {corner: {} for corner in CORNERS}
    for folder in folders:
        corner = records.corner_of(folder, CORNERS)
        if corner is None:
            raise SystemExit(f"{folder}: not a run of {', '.join(CORNERS)}")
        deck = (folder / "run.sp").read_text()
        setting = f"{'HP' if last_param(deck, 'hp').startswith('1') else 'LP'} band {last_param(deck, 'band')[:1]} " \
                  f"VTUNE {float(last_param(deck, 'vtune')):.1f}"
        for name, figures in peaks(folder, found).items():
            held = worst[corner].setdefault(name, {"oxide": (0.0, ""), "vds": (0.0, "")})
            for key, value in (("oxide", oxide(figures, channel[name])), ("vds", figures["vds"])):
                if value > held[key][0]:
                    held[key] = (float(value), setting)

    commit = args.commit or subprocess.run(["git", "describe", "--always", "--dirty"],
                                           capture_output=True, text=True).stdout.strip()
    over = [(corner, name) for corner in CORNERS for name in worst[corner]
            if worst[corner][name]["oxide"][0] > BOUND]
    lines = [
        "Voltage stress",
        "==============",
        "",
        "This page is generated by tools/stress.py (``make stress``) from benches/stress.sp, run on",
        f"{'the schematic' if args.schematic else 'the drawn core as extracted (VB generator and buffer on their schematics)'}"
        f" at commit {commit or 'unknown'}. Each run starts from the operating point with",
        "EN high and reads every node from 10 to 40 ns, in HP at every band and in LP at bands 0 and 7,",
        "each at VTUNE 0.2 and 1.6 V, with the ff models at 1.98 V. The gate-oxide figure is the",
        "larger of the peak gate-source and gate-drain voltage, and for a device whose source and",
        "drain are one net (varactors, MOS capacitors) the gate-body voltage too. Each figure is the",
        f"largest over the runs, with the run that gave it. The bound is {BOUND:.2f} V, the supply",
        "itself, so a logic gate sits at it by construction and any ripple on its nets takes it over.",
        "Start-up from EN low, mode changes and band changes are not in these runs. The extracted",
        "core's devices are named by their drain, gate and source nets.",
        "",
    ]
    for corner, label in CORNERS.items():
        top = max(worst[corner].items(), key=lambda item: item[1]["oxide"][0])
        drain = max(worst[corner].items(), key=lambda item: item[1]["vds"][0])
        lines.append(f"At {label} the largest gate-oxide voltage is {top[1]['oxide'][0]:.3f} V "
                     f"({device_label(top[0], nets[top[0]])}, {top[1]['oxide'][1]}) and the largest drain-source "
                     f"voltage {drain[1]['vds'][0]:.3f} V ({device_label(drain[0], nets[drain[0]])}, "
                     f"{drain[1]['vds'][1]}).")
        lines.append("")
    lines.append("No device exceeds the bound." if not over else
                 "Devices over the bound: " + ", ".join(f"{device_label(name, nets[name])} at {CORNERS[corner]}"
                                                        for corner, name in over) + ".")
    lines += [
        "",
        ".. list-table:: Peak voltages (V)",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Type",
        "     - Gate oxide, -40 C",
        "     - Gate oxide, 85 C",
        "     - Drain-source, -40 C",
        "     - Drain-source, 85 C",
        "     - Run of the largest gate-oxide figure",
    ]
    cold, hot = (worst[corner] for corner in CORNERS)
    for name in sorted(cold, key=lambda key: key.split(".")):
        larger = max((cold[name]["oxide"], hot[name]["oxide"]), key=lambda item: item[0])
        where = "-40 C" if larger is cold[name]["oxide"] else "85 C"
        lines += [f"   * - {device_label(name, nets[name])}", f"     - {kinds[name]}fet{'' if channel[name] else ' (no channel)'}",
                  f"     - {cold[name]['oxide'][0]:.3f}", f"     - {hot[name]['oxide'][0]:.3f}",
                  f"     - {cold[name]['vds'][0]:.3f}", f"     - {hot[name]['vds'][0]:.3f}",
                  f"     - {larger[1]}, {where}"]
    Path(args.record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:16]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
