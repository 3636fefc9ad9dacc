"""Datasheet plots from the last signoff run's coverage and startup folders."""

import argparse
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/kaivo/spec")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(spec, args.corner, out)
    plot_startup(spec, args.corner, out)
    print(f"wrote {out}/tuning_{args.corner}.png and {out}/startup_{args.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
