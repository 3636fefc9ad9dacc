"""Swing and frequency over five time constants of the slowest bias line after an EN or HP edge."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kaivo import waveform  # noqa: E402
from kaivo.post import EN_EDGE, mean_over  # noqa: E402

CONFIG = "tools/settling.toml"
WINDOW = 40e-9
FINAL = 400e-9
SWING_BAND = 0.1
FREQUENCY_BAND = 1e6
MODE_EDGE = 300e-9

# name, parameters, edge, what happens there
CASES = {
    "wake_hp": ({"hp": 1}, EN_EDGE, "EN rises, HP"),
    "hp_to_lp": ({"hp": 1, "en0": 1, "tsw1": MODE_EDGE, "tsw2": 1}, MODE_EDGE, "HP falls, EN high"),
    "lp_to_hp": ({"hp": 0, "en0": 1, "tsw1": MODE_EDGE, "tsw2": 1}, MODE_EDGE, "HP rises, EN high"),
}


BIAS_NODES = {"vb": "VB", "vcas": "VCAS", "vref": "VREF", "vrefs": "VREFS", "vbn": "mirror gate line",
              "vmlp": "LP base mirror drain", "vmhp": "HP base mirror drain"}


def run(name, parameters, span, out):
    command = ["signoff", "sim", CONFIG, "settling", "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(out / name)]
    for key, value in {**parameters, "tstop": span}.items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} failed\n{result.stdout}{result.stderr}")
    return read(name, out)


def read(name, out):
    found = sorted((out / name).rglob("settling.dat"))
    if len(found) != 1:
        raise SystemExit(f"{out / name}: {len(found)} waveforms where one is read")
    return waveform.read_wrdata(found[0])


def track(t, vout, edge):
    """Swing and frequency in consecutive windows from the edge to the end of the run."""
    starts = np.arange(edge, t[-1] - WINDOW + 1e-15, WINDOW)
    swing = np.array([waveform.swing(t, vout, np.zeros_like(vout), start, start + WINDOW) for start in starts])
    frequency = np.array([waveform.frequency(t, vout, start, start + WINDOW) for start in starts])
    return starts + WINDOW / 2 - edge, swing, frequency


def last_outside(times, values, band):
    """Time after which every window stays within the band, or 0 where none leaves it."""
    outside = np.flatnonzero(np.abs(values) > band)
    return 0.0 if outside.size == 0 else float(times[min(outside[-1] + 1, times.size - 1)])


def settle(times, swing, frequency):
    final = times >= times[-1] - FINAL
    swing_final = float(swing[final].mean())
    frequency_final = float(frequency[final].mean())
    return {
        "swing_final": swing_final,
        "frequency_final": frequency_final,
        "swing_time": last_outside(times, swing / swing_final - 1, SWING_BAND),
        "frequency_time": last_outside(times, frequency - frequency_final, FREQUENCY_BAND),
        "frequency_150ns": float(np.interp(150e-9, times, frequency) - frequency_final),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", type=float, default=43e-6,
                        help="run length in s, five time constants of the 8.6 us gate line")
    parser.add_argument("--out", default="build/settling")
    parser.add_argument("--record", default="doc/settling.rst")
    parser.add_argument("--plot", default="doc/plots/settling_tt.png")
    parser.add_argument("--reuse", action="store_true",
                        help="read the waveforms that an earlier run left in --out, run nothing")
    args = parser.parse_args()

    out = Path(args.out)
    if args.reuse:
        waves = {name: read(name, out) for name in CASES}
    else:
        with ThreadPoolExecutor(len(CASES)) as pool:
            futures = {name: pool.submit(run, name, parameters, args.span + edge, out)
                       for name, (parameters, edge, _) in CASES.items()}
            waves = {name: future.result() for name, future in futures.items()}
    for name, (t, _) in waves.items():
        wanted = args.span + CASES[name][1]
        if t[-1] < wanted - 1e-9:
            raise SystemExit(f"{name}: the waveform ends at {t[-1] * 1e6:.2f} us, before {wanted * 1e6:.2f} us")

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    rows = []
    for name, (t, columns) in waves.items():
        _, edge, what = CASES[name]
        times, swing, frequency = track(t, columns["vout"], edge)
        figures = settle(times, swing, frequency)
        rows.append((what, figures))
        axes[0].plot(times * 1e6, swing * 1e3, label=what)
        axes[1].plot(times * 1e6, (frequency - figures["frequency_final"]) / 1e6, label=what)
    axes[0].set_ylabel("swing at divider (mV)")
    axes[1].set_ylabel("f - f(final) (MHz)")
    axes[1].set_ylim(-5, 5)
    axes[1].set_xlabel("time after the edge (us)")
    axes[0].set_title("settling at tt, band 7, VTUNE 0.2 V")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot, dpi=90)
    plt.close(figure)

    lines = [
        "Settling after EN and HP edges",
        "==============================",
        "",
        "This page and its plot are generated by tools/settling.py (``make settling``). Each",
        f"case is one run of benches/settling.sp at tt, band 7 at VTUNE 0.2 V, lasting",
        f"{args.span * 1e6:.1f} us after its edge, on the extracted core, with a 7 ps time step and RELTOL",
        "1e-4, which keep the varactor branch's charge (doc/charge_check.rst). The",
        f"swing and frequency are taken over windows of {WINDOW * 1e9:.0f} ns, and the settled values",
        f"over the last {FINAL * 1e9:.0f} ns. A settling time is the end of the last window that lies",
        f"outside {SWING_BAND:.0%} of the settled swing or {FREQUENCY_BAND / 1e6:.0f} MHz of the settled frequency.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Edge",
        "     - Settled swing (mV)",
        "     - Settled frequency (MHz)",
        "     - Swing within 10% after (ns)",
        "     - Frequency within 1 MHz after (ns)",
        "     - Frequency error at 150 ns (MHz)",
    ]
    for what, figures in rows:
        lines += [
            f"   * - {what}",
            f"     - {figures['swing_final'] * 1e3:.1f}",
            f"     - {figures['frequency_final'] / 1e6:.3f}",
            f"     - {figures['swing_time'] * 1e9:.0f}",
            f"     - {figures['frequency_time'] * 1e9:.0f}",
            f"     - {figures['frequency_150ns'] / 1e6:+.3f}",
        ]
    lines += ["", "Bias nodes 150 ns after the edge and over the last 400 ns (time average over each window).", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Edge", "     - Node", "     - At 150 ns (V)", "     - Settled (V)", "     - Change (mV)"]
    for name, (t, columns) in waves.items():
        _, edge, what = CASES[name]
        for node, title in BIAS_NODES.items():
            if node not in columns:
                raise SystemExit(f"{name}: settling.dat has no column {node}")
            early = mean_over(t, columns[node], edge + 150e-9 - WINDOW, edge + 150e-9)
            late = mean_over(t, columns[node], t[-1] - FINAL, t[-1])
            lines += [f"   * - {what}", f"     - {title}", f"     - {early:.4f}", f"     - {late:.4f}",
                      f"     - {(late - early) * 1e3:+.1f}"]
    lines += ["", f".. image:: {Path(args.plot).relative_to(Path(args.record).parent)}", ""]
    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
