"""Figures of the kaivo benches, read from the waveforms that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kaivo import waveform
from kaivo.waveform import WaveformError

EN_EDGE = 2e-9
FINAL_WINDOW = 30e-9
WAKE_TIME = 150e-9
WAKE_WINDOW = 20e-9
SWITCH_EDGES = (200e-9, 400e-9)
BANDS = range(8)
TUNE_POINTS = (0.2, 0.9, 1.6)


def report(name, value):
    print(f"{name} = {value:.6g}")


def load(folder, name):
    return waveform.read_wrdata(Path(folder) / name)


def column(columns, name, path):
    if name not in columns:
        raise WaveformError(f"{path}: no column {name}")
    return columns[name]


def mean_over(t, v, t_from, t_to):
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"no samples between {t_from:.3g} s and {t_to:.3g} s")
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def frequency_at_wake(t, v):
    """Frequency over the window that ends at the end of the start-up time."""
    return waveform.frequency(t, v, EN_EDGE + WAKE_TIME - WAKE_WINDOW, EN_EDGE + WAKE_TIME)


def osc(folder):
    t, columns = load(folder, "osc.dat")
    vout = column(columns, "vout", "osc.dat")
    end = t[-1]
    report("f_mhz", waveform.frequency(t, vout, end - FINAL_WINDOW, end) / 1e6)
    report("swing_mv", waveform.swing(t, vout, np.zeros_like(vout), end - FINAL_WINDOW, end) * 1e3)
    report("idd_ma", mean_over(t, column(columns, "idd", "osc.dat"), end - FINAL_WINDOW, end) * 1e3)

    # en is low until the edge, so this is the standby current of the ip
    report("idd_off_ua", mean_over(t, column(columns, "idd", "osc.dat"), 0.2 * EN_EDGE, 0.9 * EN_EDGE) * 1e6)
    tail = column(columns, "vtail1", "osc.dat")
    report("vds_divider_tail_v", waveform.worst(tail[t >= end - FINAL_WINDOW], "min"))

    # room left for the transceiver's pmos source on the iref pin
    headroom = column(columns, "iref_headroom", "osc.dat")
    report("iref_headroom_v", waveform.worst(headroom[t >= end - FINAL_WINDOW], "min"))


def startup(folder):
    t, columns = load(folder, "startup.dat")
    vout = column(columns, "vout", "startup.dat")
    end = t[-1]
    report("t_start_ns", waveform.settling_time(t, vout, EN_EDGE) * 1e9)
    report("swing_mv", waveform.swing(t, vout, np.zeros_like(vout), end - FINAL_WINDOW, end) * 1e3)

    # frequency at the end of the start-up time against the bench's end
    wake = frequency_at_wake(t, vout)
    late = waveform.frequency(t, vout, end - FINAL_WINDOW, end)
    report("f_drift_mhz", abs(late - wake) / 1e6)

    vref = column(columns, "vref", "startup.dat")
    before = mean_over(t, vref, 0.2 * EN_EDGE, 0.9 * EN_EDGE)
    report("vref_shift_mv", np.max(np.abs(vref[t >= EN_EDGE] - before)) * 1e3)


def modeswitch(folder):
    t, columns = load(folder, "modeswitch.dat")
    vout = column(columns, "vout", "modeswitch.dat")
    bounds = (*SWITCH_EDGES, t[-1])
    times = []
    for edge, stop in zip(bounds[:-1], bounds[1:]):
        segment = t <= stop
        times.append(waveform.settling_time(t[segment], vout[segment], edge))
    report("t_switch_hp_to_lp_ns", times[0] * 1e9)
    report("t_switch_lp_to_hp_ns", times[1] * 1e9)
    report("t_switch_ns", waveform.worst(times, "max") * 1e9)


def largest_peak(t, v, t_from, t_to):
    _, positive, negative = waveform.peaks(t, v, t_from, t_to)
    return waveform.worst([positive.max(), negative.max()], "max")


def coverage_point(folder, band, tune):
    name = f"coverage_b{band}_v{tune:.1f}.dat"
    t, columns = load(folder, name)
    vout = column(columns, "vout", name)
    vtank = column(columns, "vtank", name)
    start, end = t[0], t[-1]
    return {
        "f": waveform.frequency(t, vtank, start, end),
        "swing": waveform.swing(t, vout, np.zeros_like(vout), start, end),
        "tank": largest_peak(t, vtank, start, end),
        "idd": mean_over(t, column(columns, "idd", name), start, end),
    }


def overlap(frequencies):
    """Smallest overlap of adjacent bands; code 0 is the highest band."""
    gaps = []
    for band in BANDS[:-1]:
        upper_bottom = frequencies[band][0]
        lower_top = frequencies[band + 1][-1]
        gaps.append(lower_top - upper_bottom)
    return waveform.worst(gaps, "min")


def monotonic(frequencies):
    for band, row in frequencies.items():
        steps = np.diff(row)
        if np.any(steps <= 0):
            raise WaveformError(f"band {band}: frequency does not rise with vtune "
                                f"({', '.join(f'{f / 1e6:.1f}' for f in row)} MHz at "
                                f"{', '.join(str(v) for v in TUNE_POINTS)} V)")


def coverage(folder):
    points = {(band, tune): coverage_point(folder, band, tune) for band in BANDS for tune in TUNE_POINTS}
    frequencies = {band: [points[band, tune]["f"] for tune in TUNE_POINTS] for band in BANDS}
    for (band, tune), point in sorted(points.items()):
        print(f"band {band} vtune {tune:.1f}: {point['f'] / 1e6:.1f} MHz, "
              f"{point['swing'] * 1e3:.0f} mV out, {point['tank'] * 1e3:.0f} mV tank, "
              f"{point['idd'] * 1e3:.2f} mA")

    every = list(points.values())
    report("f_low_mhz", waveform.worst([p["f"] for p in every], "min") / 1e6)
    report("f_high_mhz", waveform.worst([p["f"] for p in every], "max") / 1e6)
    report("overlap_mhz", overlap(frequencies) / 1e6)
    report("swing_mv", waveform.worst([p["swing"] for p in every], "min") * 1e3)
    report("swing_max_mv", waveform.worst([p["tank"] for p in every], "max") * 1e3)
    report("idd_ma", waveform.worst([p["idd"] for p in every], "max") * 1e3)
    monotonic(frequencies)


def frequency_track(t, v, t_from, step):
    """Frequency in consecutive windows of one step from t_from to the end."""
    starts = np.arange(t_from, t[-1] - step + 1e-15, step)
    return starts + step / 2, np.array([waveform.frequency(t, v, start, start + step) for start in starts])


def wake(folder):
    t, columns = load(folder, "wake.dat")
    vout = column(columns, "vout", "wake.dat")
    end = t[-1]
    at_wake = frequency_at_wake(t, vout)
    _, track = frequency_track(t, vout, EN_EDGE + WAKE_TIME, WAKE_WINDOW)
    report("f_wake_mhz", at_wake / 1e6)
    report("f_end_mhz", waveform.frequency(t, vout, end - FINAL_WINDOW, end) / 1e6)
    report("f_change_peak_mhz", waveform.worst(np.abs(track - at_wake), "max") / 1e6)


BENCHES = {"osc": osc, "startup": startup, "modeswitch": modeswitch, "coverage": coverage, "wake": wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one kaivo bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        BENCHES[args.bench](args.folder)
    except WaveformError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
