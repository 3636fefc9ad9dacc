"""Swing and frequency after an EN or HP edge, and a bound on the frequency still to come.

The full record runs five time constants of the slowest bias line. A shorter record
(--span) is closed by a bound: each slow line's remaining deviation from its settled
level at the end of the record times its static sensitivity, taken from the model
bench's slow-line runs at the same setting.
"""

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
from kaivo import records, waveform  # noqa: E402
from kaivo.post import EN_EDGE, mean_over  # noqa: E402

CONFIG = "tools/settling.toml"
WINDOW = 40e-9
FINAL = 400e-9
SWING_BAND = 0.1
FREQUENCY_BAND = 1e6
MODE_EDGE = 300e-9

# name, parameters, edge, what happens there, mode after the edge
CASES = {
    "wake_hp": ({"hp": 1}, EN_EDGE, "EN rises, HP"),
    "wake_lp": ({"hp": 0}, EN_EDGE, "EN rises, LP"),
    "hp_to_lp": ({"hp": 1, "en0": 1, "tsw1": MODE_EDGE, "tsw2": 1}, MODE_EDGE, "HP falls, EN high"),
    "lp_to_hp": ({"hp": 0, "en0": 1, "tsw1": MODE_EDGE, "tsw2": 1}, MODE_EDGE, "HP rises, EN high"),
}


BIAS_NODES = {"vb": "VB", "vcas": "VCAS", "vref": "VREF", "vrefs": "VREFS", "vbn": "mirror gate line",
              "vmlp": "LP base mirror drain", "vmhp": "HP base mirror drain"}
MODE_AFTER = {"wake_hp": "hp", "wake_lp": "lp", "hp_to_lp": "lp", "lp_to_hp": "hp"}

# slow lines of the bound: the node, the level that it settles to (no dc current flows
# through VREF's filter or the gate line's resistor), and the model's sensitivity. VCAS has
# no filter, so its change over the last window stands for what is left of it
BOUND_LINES = {"VREF": ("vref", "vrefs", "vref"), "mirror gate line": ("vbn", "viref", "vbn"),
               "VCAS": ("vcas", None, "vcas")}
MODEL_CONFIG = "signoff/kaivo.toml"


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


def sensitivities(band, tune, out):
    """Each slow line's sensitivity (Hz/V) in both modes at tt from the model's slow-line runs."""
    command = ["signoff", "sim", MODEL_CONFIG, "model", "--corner", "tt", "-j", "1", "--out",
               str(out / "model"), "--at", f"band={band}", "--at", f"vtune={tune}", "--at", "slow=1"]
    result = subprocess.run(command, capture_output=True, text=True)
    found = records.runs(result.stdout, "model")
    names = [f"k_{line}_{mode}_mhz_v" for _, _, line in BOUND_LINES.values() for mode in ("hp", "lp")]
    figures = records.numbers(found[0][2], names) if len(found) == 1 else None
    if figures is None:
        raise SystemExit(f"{' '.join(command)} gave no sensitivities\n{result.stdout}{result.stderr}")
    return {name: value * 1e6 for name, value in figures.items()}


def bound(t, columns, mode, slopes):
    """Frequency still to come after the record, line by line (Hz), as a bound."""
    terms = {}
    for title, (node, settled_at, line) in BOUND_LINES.items():
        late = mean_over(t, columns[node], t[-1] - WINDOW, t[-1])
        if settled_at is None:
            deviation = late - mean_over(t, columns[node], t[-1] - FINAL, t[-1] - FINAL + WINDOW)
        else:
            deviation = late - mean_over(t, columns[settled_at], t[-1] - WINDOW, t[-1])
        terms[title] = (deviation, abs(deviation * slopes[f"k_{line}_{mode}_mhz_v"]))
    return terms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", type=float, default=43e-6,
                        help="run length in s, five time constants of the 8.6 us gate line")
    parser.add_argument("--out", default="build/settling")
    parser.add_argument("--record", default="doc/settling.rst")
    parser.add_argument("--plot", default="doc/plots/settling_tt.png")
    parser.add_argument("--reuse", action="store_true",
                        help="read the waveforms that an earlier run left in --out, run nothing")
    parser.add_argument("--commit", default=records.head_commit())
    parser.add_argument("--bound", action="store_true",
                        help="close a short record with the slow lines' remaining deviation")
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
        "This page and its plot are generated by tools/settling.py (``make settling`` for five",
        "time constants of the gate line, ``make settling-short`` for 4 us and a bound) and must",
        f"not be edited by hand. It comes from runs at commit {args.commit}. Each",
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
    if args.bound:
        slopes = sensitivities(7, 0.2, out)
        lines += ["", "The frequency still to come after the record is bounded line by line: the slow",
                  "line's deviation from the level that it settles to, over the last 40 ns, times its",
                  "static sensitivity from the model bench's slow-line runs at tt, band 7, VTUNE 0.2 V",
                  "(--at slow=1). VREF settles to VREFS and the gate line to the reference's gate, since",
                  "no dc current flows through their filters. VCAS has no filter, and its change over",
                  "the last 400 ns stands for its deviation. This is a bound, not a simulated figure.",
                  "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Edge", "     - Line", "     - Deviation (mV)", "     - Sensitivity (MHz/V)",
                  "     - Frequency to come, at most (MHz)"]
        for name, (t, columns) in waves.items():
            mode = MODE_AFTER[name]
            terms = bound(t, columns, mode, slopes)
            for title, (deviation, shift) in terms.items():
                line = BOUND_LINES[title][2]
                lines += [f"   * - {CASES[name][2]}", f"     - {title}", f"     - {deviation * 1e3:+.2f}",
                          f"     - {slopes[f'k_{line}_{mode}_mhz_v'] / 1e6:+.1f}", f"     - {shift / 1e6:.3f}"]
            lines += [f"   * - {CASES[name][2]}", "     - all", "     -", "     -",
                      f"     - {sum(shift for _, shift in terms.values()) / 1e6:.3f}"]
    lines += ["", f".. image:: {Path(args.plot).relative_to(Path(args.record).parent)}", ""]
    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
