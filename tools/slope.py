"""Tuning slope of every band over VTUNE 0.2 to 1.6 V, both modes, recorded for the datasheet."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kaivo import records  # noqa: E402
from kaivo.post import STAIR_LEVELS, level_name  # noqa: E402

CONFIG = "tools/slope.toml"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
MIDPOINTS = [round((low + high) / 2, 2) for low, high in zip(STAIR_LEVELS[:-1], STAIR_LEVELS[1:])]


def last_param(deck, name):
    found = records.deck_param(deck, name)
    return int(float(found)) if found is not None else None


def collect(out, corners):
    """Figures of every run folder, keyed by corner, mode and band, and the failures."""
    results, failures = {}, []
    for deck_path in sorted(Path(out).rglob("run.sp")):
        folder = deck_path.parent
        deck = deck_path.read_text()
        key = (records.corner_of(folder, corners) or folder.name, last_param(deck, "hp"), last_param(deck, "band"))
        text = "".join((folder / name).read_text(errors="replace")
                       for name in ("post.log", "run.log") if (folder / name).exists())
        figures = {name: float(value) for name, value in FIGURE.findall(text)}
        if "slope_max_mhz_v" in figures:
            results[key] = figures
        else:
            errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
            failures.append((key, folder, errors[-1] if errors else "no figures in run.log"))
    return results, failures


def mode_name(hp):
    return {1: "HP", 0: "LP"}.get(hp, f"hp={hp}")


def table(results, corner, hp, bands):
    lines = [
        f".. list-table:: Tuning slope (MHz/V), {corner}, {mode_name(hp)}",
        "   :header-rows: 1",
        "   :stub-columns: 1",
        "",
        "   * - Band",
        "     - f(0.2 V) (MHz)",
        "     - f(1.6 V) (MHz)",
    ]
    lines += [f"     - {midpoint:.2f} V" for midpoint in MIDPOINTS]
    for band in bands:
        figures = results.get((corner, hp, band))
        lines.append(f"   * - {band}")
        if figures is None:
            lines += ["     - failed"] + ["     -"] * (len(MIDPOINTS) + 1)
            continue
        lines.append(f"     - {figures['f_0p2_mhz']:.1f}")
        lines.append(f"     - {figures['f_1p6_mhz']:.1f}")
        lines += [f"     - {figures[f'slope_{level_name(midpoint)}_mhz_v']:.0f}" for midpoint in MIDPOINTS]
    return lines


def summary(results, corners, modes, bands):
    lines = [
        ".. list-table:: Largest slope and varactor-node shift",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Mode",
        "     - Largest slope (MHz/V)",
        "     - Band",
        "     - Largest shift of the varactor nodes (mV)",
    ]
    for corner in corners:
        for hp in modes:
            found = [(results[corner, hp, band], band) for band in bands if (corner, hp, band) in results]
            if not found:
                continue
            peak, band = max(found, key=lambda item: item[0]["slope_max_mhz_v"])
            shift = max(figures["vc_shift_max_mv"] for figures, _ in found)
            lines += [f"   * - {corner}", f"     - {mode_name(hp)}", f"     - {peak['slope_max_mhz_v']:.0f}",
                      f"     - {band}", f"     - {shift:.1f}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/slope")
    parser.add_argument("--record", default="doc/slope.rst")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--bands", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--modes", default="1,0")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--no-run", action="store_true", help="record the runs already in --out")
    parser.add_argument("--commit", help="commit of the runs already in --out (with --no-run)")
    args = parser.parse_args()
    corners = args.corners.split(",")
    bands = [int(band) for band in args.bands.split(",")]
    modes = [int(hp) for hp in args.modes.split(",")]

    command = ["signoff", "sim", CONFIG, "slope", "--corner", args.corners, "--at", f"hp={args.modes}",
               "--at", f"band={args.bands}", "--samples", "0", "-j", str(args.jobs), "--out", args.out]
    if args.no_run:
        result = subprocess.CompletedProcess(command, 0, "", "")
    else:
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout, end="")
    results, failures = collect(args.out, corners)
    for corner in corners:
        for hp in modes:
            for band in bands:
                if (corner, hp, band) not in results and not any(key == (corner, hp, band) for key, _, _ in failures):
                    failures.append(((corner, hp, band), Path(args.out), "no run folder"))
    commit = args.commit or subprocess.run(["git", "describe", "--always", "--dirty"],
                                           capture_output=True, text=True).stdout.strip()

    lines = [
        "Tuning slope",
        "============",
        "",
        "This page is generated by tools/slope.py (``make slope``) and must not be edited by hand.",
        f"It comes from benches/slope.sp run by signoff into {args.out} at commit {commit or 'unknown'},",
        f"corners {', '.join(corners)}, bands {', '.join(map(str, bands))}, on the extracted core.",
        "",
        "Each run holds one band and mode and drives VTUNE directly in 0.1 V steps from 0.2 to",
        "1.6 V, 120 ns on the first step and 50 ns on each later one. The frequency of the tank",
        "is read over the last 25 ns of each step. Each step pushes charge through the varactors",
        "onto their nodes and VREF, which its filter returns only over microseconds, so the",
        "slope is taken against the step of VTUNE less the step of the varactor nodes' mean.",
        "The columns name the nominal VTUNE step. The varactors' own bias lies below it by the",
        "shift of their nodes, which grows along the staircase to the value in the summary, so a",
        "column stands for a bias up to that much lower than its heading.",
        "",
    ]
    lines += summary(results, corners, modes, bands) + [""]
    for corner in corners:
        for hp in modes:
            lines += table(results, corner, hp, bands) + [""]
    lines += ["Failed runs", "-----------", ""]
    if failures:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Mode", "     - Band",
                  "     - Cause"]
        for (corner, hp, band), folder, cause in sorted(failures, key=lambda item: str(item[0])):
            lines += [f"   * - {corner}", f"     - {mode_name(hp)}", f"     - {band}", f"     - {cause}"]
    else:
        lines.append("Every run gave its figures.")
    lines.append("")

    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
