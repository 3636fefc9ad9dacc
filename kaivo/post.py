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
SWITCH_EDGES = (100e-9, 200e-9)
STEP_EDGE = 80e-9
BAND_EDGE = 40e-9
BANDS = range(8)
TUNE_POINTS = (0.2, 0.9, 1.6)
COVERAGE_WINDOW = 15e-9
STAIR_HOLD = 120e-9
STAIR_DWELL = 50e-9
STAIR_WINDOW = 25e-9
STAIR_LEVELS = tuple(round(0.2 + 0.1 * step, 1) for step in range(15))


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


def final_frequency(t, v):
    """Frequency over the last window of the run."""
    return waveform.frequency(t, v, t[-1] - FINAL_WINDOW, t[-1])


def frequency_at_wake(t, v):
    """Frequency over the window that ends at the end of the start-up time."""
    return waveform.frequency(t, v, EN_EDGE + WAKE_TIME - WAKE_WINDOW, EN_EDGE + WAKE_TIME)


def osc(folder):
    t, columns = load(folder, "osc.dat")
    vout = column(columns, "vout", "osc.dat")
    end = t[-1]
    report("f_mhz", final_frequency(t, vout) / 1e6)
    report("swing_mv", waveform.swing(t, vout, np.zeros_like(vout), end - FINAL_WINDOW, end) * 1e3)
    report("idd_ma", mean_over(t, column(columns, "idd", "osc.dat"), end - FINAL_WINDOW, end) * 1e3)

    # en is low until the edge, so this is the standby current of the ip
    report("idd_off_ua", mean_over(t, column(columns, "idd", "osc.dat"), 0.2 * EN_EDGE, 0.9 * EN_EDGE) * 1e6)
    tail = column(columns, "vtail1", "osc.dat")
    report("vds_divider_tail_v", waveform.worst(tail[t >= end - FINAL_WINDOW], "min"))

    # room left for the transceiver's pmos source on the iref pin
    headroom = column(columns, "iref_headroom", "osc.dat")
    report("iref_headroom_v", waveform.worst(headroom[t >= end - FINAL_WINDOW], "min"))


def core_top(folder):
    t, columns = load(folder, "core_top.dat")
    end = t[-1]
    vtank = column(columns, "vtank", "core_top.dat")
    vout = column(columns, "vout", "core_top.dat")
    report("f_mhz", final_frequency(t, vtank) / 1e6)
    report("swing_mv", waveform.swing(t, vout, np.zeros_like(vout), end - FINAL_WINDOW, end) * 1e3)


def pushing(folder):
    t, columns = load(folder, "pushing.dat")
    end = t[-1]
    report("f_mhz", final_frequency(t, column(columns, "vtank", "pushing.dat")) / 1e6)
    report("itail_ma", mean_over(t, column(columns, "itail", "pushing.dat"), end - FINAL_WINDOW, end) * 1e3)


def startup(folder):
    t, columns = load(folder, "startup.dat")
    vout = column(columns, "vout", "startup.dat")
    end = t[-1]
    report("t_start_ns", waveform.settling_time(t, vout, EN_EDGE) * 1e9)
    report("swing_mv", waveform.swing(t, vout, np.zeros_like(vout), end - FINAL_WINDOW, end) * 1e3)

    # frequency at the end of the start-up time against the bench's end
    wake = frequency_at_wake(t, vout)
    late = final_frequency(t, vout)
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

    # step run: hp until the edge, lp to the end
    t, columns = load(folder, "modeswitch_step.dat")
    vout = column(columns, "vout", "modeswitch_step.dat")
    if t[-1] < STEP_EDGE + 2 * FINAL_WINDOW:
        raise WaveformError(f"modeswitch_step.dat ends at {t[-1]:.4g} s, too soon after the "
                            f"hp edge at {STEP_EDGE:.4g} s")
    high = waveform.frequency(t, vout, STEP_EDGE - FINAL_WINDOW, STEP_EDGE)
    low = final_frequency(t, vout)
    report("f_step_hp_mhz", high / 1e6)
    report("f_step_lp_mhz", low / 1e6)
    report("f_step_mhz", abs(high - low) / 1e6)


def bandswitch(folder):
    t, columns = load(folder, "bandswitch.dat")
    vout = column(columns, "vout", "bandswitch.dat")
    times, amplitudes = waveform.envelope(t, vout, t_from=BAND_EDGE)
    final = float(np.mean(amplitudes[times >= t[-1] - FINAL_WINDOW]))

    # a stop is where the envelope is under a tenth of its final value
    stopped = times[amplitudes < 0.1 * final]
    report("swing_before_mv", waveform.swing(t, vout, np.zeros_like(vout), BAND_EDGE - FINAL_WINDOW, BAND_EDGE) * 1e3)
    report("swing_min_mv", waveform.worst(amplitudes, "min") * 1e3)
    report("stop_ns", (stopped[-1] - stopped[0]) * 1e9 if stopped.size else 0.0)
    report("t_band_ns", waveform.settling_time(t, vout, BAND_EDGE) * 1e9)
    report("vplate_max_v", waveform.worst(column(columns, "vplate", "bandswitch.dat")[t >= BAND_EDGE], "max"))


def largest_peak(t, v, t_from, t_to):
    _, positive, negative = waveform.peaks(t, v, t_from, t_to)
    return waveform.worst([positive.max(), negative.max()], "max")


def threshold_table(folder):
    """Threshold of a pair finger against the voltage of its source end over the body."""
    body_bias, columns = waveform.read_wrdata(Path(folder) / "coverage_vth.dat", min_samples=8)
    return body_bias, column(columns, "vth", "coverage_vth.dat")


def triode_margin(threshold, vgate, vdrain):
    """Least of Vth - Vgd at the drain end over the run, Vth taken at the drain's body bias."""
    body_bias, vth = threshold
    if np.any(vdrain < body_bias[0]):
        raise WaveformError(f"drain voltage falls below the threshold table's {body_bias[0]:.2f} V")

    # above the table the gate sits far below the drain, so its last value serves
    return float(np.min(np.interp(vdrain, body_bias, vth) - (vgate - vdrain)))


def coverage_window(t, columns, name, t_from, t_to, threshold, hp):
    """Figures of one coverage point over one window of its run."""
    window = (t >= t_from) & (t <= t_to)
    vout = column(columns, "vout", name)
    vtank = column(columns, "vtank", name)
    sides = [("vgp", "vtp"), ("vgn", "vtn")]
    margin = min(triode_margin(threshold, column(columns, gate, name)[window],
                               column(columns, drain, name)[window])
                 for gate, drain in sides)

    # the hp leg's mirror carries no current in lp, so its drain sits at vss there
    drains = ["vmlp", "vmhp"] if hp else ["vmlp"]
    return {
        "f": waveform.frequency(t, vtank, t_from, t_to),
        "swing": waveform.swing(t, vout, np.zeros_like(vout), t_from, t_to),
        "tank": largest_peak(t, vtank, t_from, t_to),
        "idd": mean_over(t, column(columns, "idd", name), t_from, t_to),
        "margin": margin,
        "mirror": min(float(np.min(column(columns, drain, name)[window])) for drain in drains),
        "stress": float(np.max(column(columns, "stress", name)[window])),
        "drivers": float(np.max(column(columns, "drivers", name)[window])),
    }


def coverage_point(folder, band, tune, threshold, hp):
    """One band and vtune: the last window of the run, and the window before it, whose
    difference says how far the point had still to settle."""
    name = f"coverage_b{band}_v{tune:.1f}.dat"
    t, columns = load(folder, name)
    end = t[-1]
    if end - t[0] < 2 * COVERAGE_WINDOW - 0.1e-9:
        raise WaveformError(f"{name}: {(end - t[0]) * 1e9:.1f} ns of samples, less than two "
                            f"{COVERAGE_WINDOW * 1e9:.0f} ns windows")
    last = coverage_window(t, columns, name, end - COVERAGE_WINDOW, end, threshold, hp)
    before = coverage_window(t, columns, name, end - 2 * COVERAGE_WINDOW, end - COVERAGE_WINDOW,
                             threshold, hp)
    last["df"] = last["f"] - before["f"]
    last["dswing"] = last["swing"] - before["swing"]
    return last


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


def mode():
    """The bench's hp parameter, which signoff passes to post scripts."""
    value = os.environ.get("SIGNOFF_HP")
    if value is None:
        raise WaveformError("SIGNOFF_HP is not set, so the mode of the run is unknown")
    try:
        return bool(round(float(value)))
    except ValueError:
        raise WaveformError(f"SIGNOFF_HP is '{value}', not a number") from None


def coverage(folder):
    threshold = threshold_table(folder)
    hp = mode()
    points = {(band, tune): coverage_point(folder, band, tune, threshold, hp)
              for band in BANDS for tune in TUNE_POINTS}
    frequencies = {band: [points[band, tune]["f"] for tune in TUNE_POINTS] for band in BANDS}
    for (band, tune), point in sorted(points.items()):
        print(f"band {band} vtune {tune:.1f}: {point['f'] / 1e6:.1f} MHz, "
              f"{point['swing'] * 1e3:.0f} mV out, {point['tank'] * 1e3:.0f} mV tank, "
              f"{point['idd'] * 1e3:.2f} mA, triode margin {point['margin'] * 1e3:.0f} mV, "
              f"mirror drain {point['mirror'] * 1e3:.0f} mV, stress {point['stress']:.3f} V; "
              f"over the window before: {point['df'] / 1e6:+.2f} MHz, "
              f"{point['dswing'] * 1e3:+.1f} mV")

    every = list(points.values())
    report("f_low_mhz", waveform.worst([p["f"] for p in every], "min") / 1e6)
    report("f_high_mhz", waveform.worst([p["f"] for p in every], "max") / 1e6)
    report("overlap_mhz", overlap(frequencies) / 1e6)
    report("swing_mv", waveform.worst([p["swing"] for p in every], "min") * 1e3)
    report("swing_max_mv", waveform.worst([p["tank"] for p in every], "max") * 1e3)
    report("idd_ma", waveform.worst([p["idd"] for p in every], "max") * 1e3)
    report("triode_margin_v", waveform.worst([p["margin"] for p in every], "min"))
    report("mirror_drain_v", waveform.worst([p["mirror"] for p in every], "min"))
    report("vstress_max_v", waveform.worst([p["stress"] for p in every], "max"))
    report("vstress_drivers_v", waveform.worst([p["drivers"] for p in every], "max"))
    report("settle_f_mhz", waveform.worst([abs(p["df"]) for p in every], "max") / 1e6)
    report("settle_swing_pct", waveform.worst([abs(p["dswing"] / p["swing"]) for p in every],
                                              "max") * 100)
    monotonic(frequencies)


def level_name(volts):
    return f"{round(volts, 2):g}".replace(".", "p")


def slope(folder):
    """Tuning slope between the steps of the staircase, against the varactor's own bias.

    The varactor nodes and VREF share the charge that each step pushes through the
    varactors, and VREF's filter returns it over microseconds. Each step is therefore
    taken as the change of VTUNE less the change of the varactor nodes' mean.
    """
    t, columns = load(folder, "slope.dat")
    vtank = column(columns, "vtank", "slope.dat")
    tune = column(columns, "vt", "slope.dat")
    node = column(columns, "vc", "slope.dat")
    ends = STAIR_HOLD + STAIR_DWELL * np.arange(len(STAIR_LEVELS))
    if t[-1] < ends[-1] - 1e-12:
        raise WaveformError(f"slope.dat ends at {t[-1]:.4g} s, before the last step ends at {ends[-1]:.4g} s")
    rest = mean_over(t, node, 0.2 * EN_EDGE, 0.9 * EN_EDGE)

    frequencies, shifts = [], []
    for level, end in zip(STAIR_LEVELS, ends):
        applied = mean_over(t, tune, end - STAIR_WINDOW, end)
        if abs(applied - level) > 5e-3:
            raise WaveformError(f"vtune reads {applied:.3f} V where the step is {level} V")
        frequencies.append(waveform.frequency(t, vtank, end - STAIR_WINDOW, end))
        shifts.append(mean_over(t, node, end - STAIR_WINDOW, end) - rest)
    frequencies, shifts = np.array(frequencies), np.array(shifts)
    effective = np.array(STAIR_LEVELS) - shifts
    slopes = np.diff(frequencies) / np.diff(effective)

    for level, frequency in zip(STAIR_LEVELS, frequencies):
        report(f"f_{level_name(level)}_mhz", frequency / 1e6)
    for low, high, value in zip(STAIR_LEVELS[:-1], STAIR_LEVELS[1:], slopes):
        report(f"slope_{level_name((low + high) / 2)}_mhz_v", value / 1e6)
    report("slope_max_mhz_v", waveform.worst(slopes, "max") / 1e6)
    report("vc_shift_max_mv", waveform.worst(np.abs(shifts), "max") * 1e3)


BENCHES = {"osc": osc, "startup": startup, "modeswitch": modeswitch, "coverage": coverage,
           "core_top": core_top, "pushing": pushing, "slope": slope, "bandswitch": bandswitch}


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
