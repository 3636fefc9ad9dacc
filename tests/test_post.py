from pathlib import Path

import numpy as np
import pytest

from kaivo.post import (BAND_EDGE, COVERAGE_WINDOW, EN_EDGE, STAIR_DWELL, STAIR_HOLD, STAIR_LEVELS, STEP_EDGE,
                        SWITCH_EDGES, bandswitch, coverage_point, mode, modeswitch, monotonic, osc, overlap, slope,
                        startup, triode_margin)
from kaivo.waveform import WaveformError

CASES = Path(__file__).parent / "cases"

# code 0 is the highest band; each row is f at vtune 0.2, 0.9 and 1.6 v
BANDS = {band: [2300e6 - 80e6 * band, 2350e6 - 80e6 * band, 2400e6 - 80e6 * band] for band in range(8)}


def test_overlap_of_evenly_spaced_bands():
    assert overlap(BANDS) == pytest.approx(20e6)


@pytest.mark.parametrize("narrow", [0, 6])
def test_overlap_takes_the_smallest_pair_wherever_it_is(narrow):
    bands = {band: list(row) for band, row in BANDS.items()}
    bands[narrow][0] += 15e6
    assert overlap(bands) == pytest.approx(5e6)


def test_a_gap_between_bands_is_negative():
    bands = {band: list(row) for band, row in BANDS.items()}
    bands[3][-1] -= 50e6
    assert overlap(bands) == pytest.approx(-30e6)


def test_rising_tuning_passes():
    monotonic(BANDS)


@pytest.mark.parametrize("point", [1, 2])
def test_falling_or_flat_tuning_fails(point):
    bands = {band: list(row) for band, row in BANDS.items()}
    bands[5][point] = bands[5][point - 1]
    with pytest.raises(WaveformError, match="band 5"):
        monotonic(bands)


def write_columns(path, t, data, columns):
    """A wrdata file of the named columns, with the header that ngspice writes."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" time " + " ".join(columns)]
    lines += [f" {row[0]:.9e} " + " ".join(f"{value:.9e}" for value in row[1:])
              for row in zip(t, *(data[name] for name in columns))]
    path.write_text("\n".join(lines) + "\n")


# startup figures from a synthetic run: 400 mhz that steps by df at 200 ns, vref that
# dips by 10 mv at the en edge

def write_startup(folder, df, columns=("vout", "vref")):
    t = np.arange(0, 260e-9, 0.125e-9)
    frequency = np.where(t < 200e-9, 400e6, 400e6 + df)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(t))))
    vout = 0.4 * np.sin(phase) * (t > 2e-9)
    vref = np.where(t < 2e-9, 1.40, 1.39 + 0.002 * (t > 100e-9))
    data = {"vout": vout, "vref": vref}
    write_columns(folder / "startup.dat", t, data, columns)
    return folder


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("df", [0.5e6, -0.5e6])
def test_startup_drift_either_way(capsys, df):
    startup(write_startup(CASES / "startup" / f"df_{df:+.0f}", df))
    printed = figures(capsys.readouterr().out)
    assert printed["f_drift_mhz"] == pytest.approx(0.5, abs=0.01)
    assert printed["vref_shift_mv"] == pytest.approx(10, abs=0.01)
    assert printed["swing_mv"] == pytest.approx(400, rel=0.02)


def test_startup_without_vref_fails():
    folder = write_startup(CASES / "startup" / "no_vref", 0, columns=("vout",))
    with pytest.raises(WaveformError, match="no column vref"):
        startup(folder)


# triode margin: a threshold that rises 0.1 v per volt of body bias from 0.5 v

THRESHOLD = (np.linspace(0, 1.8, 37), 0.5 + 0.1 * np.linspace(0, 1.8, 37))


def test_triode_margin_at_the_drain_minimum():
    t = np.linspace(0, 10e-9, 2001)
    drain = 1.8 - 0.5 * np.sin(2 * np.pi * 1e9 * t)
    gate = 1.3 + 0.3 * np.sin(2 * np.pi * 1e9 * t)

    # worst where the drain is at 1.3 v and the gate at 1.6 v: 0.63 - 0.3
    assert triode_margin(THRESHOLD, gate, drain) == pytest.approx(0.33, abs=1e-3)


def test_triode_margin_goes_negative_in_triode():
    drain = np.array([1.0, 1.0])
    gate = np.array([1.5, 1.7])
    assert triode_margin(THRESHOLD, gate, drain) == pytest.approx(0.6 - 0.7)


def test_drain_below_the_threshold_table_fails():
    with pytest.raises(WaveformError, match="threshold table"):
        triode_margin(THRESHOLD, np.array([1.0]), np.array([-0.1]))


@pytest.mark.parametrize("value, expected", [("1.0", True), ("0", False), ("1", True)])
def test_mode_from_the_environment(monkeypatch, value, expected):
    monkeypatch.setenv("SIGNOFF_HP", value)
    assert mode() is expected


@pytest.mark.parametrize("value", [None, "high"])
def test_unknown_mode_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_HP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_HP", value)
    with pytest.raises(WaveformError, match="SIGNOFF_HP"):
        mode()

# modeswitch figures from a synthetic run: an envelope that halves at the first edge and
# doubles back at the second with a 10 ns time constant, then a step run at 400 mhz in hp
# and 390 mhz in lp from the step edge

TAU = 10e-9


def write_wave(path, t, vout):
    lines = [" time vout"] + [f" {time:.9e} {value:.9e}" for time, value in zip(t, vout)]
    path.write_text("\n".join(lines) + "\n")


def write_modeswitch(folder, f_high=400e6, f_low=390e6, step=True):
    folder.mkdir(parents=True, exist_ok=True)
    first, second = SWITCH_EDGES
    t = np.arange(0, 2 * second - first, 0.1e-9)
    amplitude = np.where(t < first, 0.4, 0.2 + 0.2 * np.exp(-(t - first) / TAU))
    amplitude = np.where(t < second, amplitude, 0.4 - 0.2 * np.exp(-(t - second) / TAU))
    write_wave(folder / "modeswitch.dat", t, amplitude * np.sin(2 * np.pi * 400e6 * t))
    if step:
        t = np.arange(0, 2 * STEP_EDGE, 0.05e-9)
        frequency = np.where(t < STEP_EDGE, f_high, f_low)
        phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(t))))
        write_wave(folder / "modeswitch_step.dat", t, 0.4 * np.sin(phase))
    return folder


def test_modeswitch_settling_and_step(capsys):
    modeswitch(write_modeswitch(CASES / "modeswitch" / "step"))
    printed = figures(capsys.readouterr().out)
    assert printed["t_switch_hp_to_lp_ns"] == pytest.approx(TAU * np.log(10) * 1e9, abs=1.5)
    assert printed["t_switch_lp_to_hp_ns"] == pytest.approx(TAU * np.log(5) * 1e9, abs=1.5)
    assert printed["f_step_hp_mhz"] == pytest.approx(400, abs=0.05)
    assert printed["f_step_lp_mhz"] == pytest.approx(390, abs=0.05)
    assert printed["f_step_mhz"] == pytest.approx(10, abs=0.05)


def test_modeswitch_step_is_a_magnitude(capsys):
    modeswitch(write_modeswitch(CASES / "modeswitch" / "rising", f_high=390e6, f_low=400e6))
    printed = figures(capsys.readouterr().out)
    assert printed["f_step_hp_mhz"] == pytest.approx(390, abs=0.05)
    assert printed["f_step_mhz"] == pytest.approx(10, abs=0.05)


def test_modeswitch_without_step_run_fails():
    with pytest.raises(WaveformError, match="modeswitch_step.dat"):
        modeswitch(write_modeswitch(CASES / "modeswitch" / "no_step", step=False))


def test_modeswitch_garbled_step_run_fails():
    folder = write_modeswitch(CASES / "modeswitch" / "garbled")
    (folder / "modeswitch_step.dat").write_text(" time vout\n 0 0.1\n 1e-10 abc\n")
    with pytest.raises(WaveformError, match="not a number"):
        modeswitch(folder)


# slope figures from a synthetic staircase: f rises 300 mhz/v with vtune less the varactor
# node's shift, and the node climbs 5 mv a step

SLOPE = 300e6
NODE_STEP = 5e-3


def write_slope(folder, columns=("vtank", "vt", "vc")):
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 820e-9 + 1e-12, 0.025e-9)
    step = np.clip(np.floor((t - STAIR_HOLD) / STAIR_DWELL) + 1, 0, len(STAIR_LEVELS) - 1)
    vt = 0.2 + 0.1 * step
    vc = 1.4 + NODE_STEP * step * (t > EN_EDGE)
    frequency = 1.8e9 + SLOPE * (vt - (vc - 1.4))
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(t))))
    data = {"vtank": 0.5 * np.sin(phase), "vt": vt, "vc": vc}
    lines = [" time " + " ".join(columns)]
    lines += [f" {row[0]:.9e} " + " ".join(f"{value:.9e}" for value in row[1:])
              for row in zip(t, *(data[name] for name in columns))]
    (folder / "slope.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_slope_against_the_varactor_bias(capsys):
    slope(write_slope(CASES / "slope" / "stair"))
    printed = figures(capsys.readouterr().out)
    assert printed["f_0p2_mhz"] == pytest.approx(1860, abs=0.1)
    assert printed["f_1p6_mhz"] == pytest.approx(1860 + 300 * (1.4 - 14 * NODE_STEP), abs=0.1)
    for low in STAIR_LEVELS[:-1]:
        name = f"slope_{round(low + 0.05, 2):g}".replace(".", "p") + "_mhz_v"
        assert printed[name] == pytest.approx(300, rel=2e-3)
    assert printed["slope_max_mhz_v"] == pytest.approx(300, rel=2e-3)
    assert printed["vc_shift_max_mv"] == pytest.approx(14 * NODE_STEP * 1e3, abs=0.05)


def test_slope_without_node_fails():
    with pytest.raises(WaveformError, match="no column vc"):
        slope(write_slope(CASES / "slope" / "no_node", columns=("vtank", "vt")))

# osc figures from a synthetic run: 1.9 ghz from the en edge, the iref pin's headroom
# dipping to 0.70 v before the final window and to 0.78 v inside it

def write_osc(folder, columns=("vout", "vtank", "idd", "vtail1", "iref_headroom")):
    t = np.arange(0, 150e-9, 0.025e-9)
    carrier = np.sin(2 * np.pi * 1.9e9 * t) * (t > 2e-9)
    headroom = 0.83 - 0.13 * np.exp(-((t - 50e-9) / 1e-9) ** 2) - 0.05 * np.exp(-((t - 140e-9) / 1e-9) ** 2)
    data = {"vout": 0.6 * carrier, "vtank": 1.0 * carrier, "idd": np.where(t > 2e-9, 6e-3, 50e-6),
            "vtail1": np.full_like(t, 0.25), "iref_headroom": headroom}
    write_columns(folder / "osc.dat", t, data, columns)
    return folder


def test_osc_headroom_is_the_least_over_the_final_window(capsys, tmp_path):
    osc(write_osc(tmp_path / "osc"))
    printed = figures(capsys.readouterr().out)
    assert printed["iref_headroom_v"] == pytest.approx(0.78, abs=1e-3)
    assert printed["idd_off_ua"] == pytest.approx(50, rel=1e-3)
    assert printed["f_mhz"] == pytest.approx(1900, rel=1e-3)


def test_osc_without_headroom_fails(tmp_path):
    folder = write_osc(tmp_path / "osc", columns=("vout", "vtank", "idd", "vtail1"))
    with pytest.raises(WaveformError, match="no column iref_headroom"):
        osc(folder)


# one coverage point from a synthetic run: 2 ghz, a swing of 0.3 v over the window before
# and 0.32 v over the last, 20 khz faster there, and a stress spike in the window before

COVERAGE_COLUMNS = ("vout", "vtank", "idd", "vtp", "vtn", "vgp", "vgn", "vmlp", "vmhp", "stress",
                    "drivers")


def write_coverage_point(folder, span=2 * COVERAGE_WINDOW, columns=COVERAGE_COLUMNS):
    t = 10e-9 + np.arange(0, span + 1e-15, 2e-12)
    split = t[-1] - COVERAGE_WINDOW
    amplitude = np.where(t < split, 0.3, 0.32)
    frequency = np.where(t < split, 2e9, 2e9 + 20e3)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(t))))
    wave = amplitude * np.sin(phase)
    data = {"vout": wave, "vtank": 2 * wave, "idd": np.full_like(t, 5e-3),
            "vtp": 1.8 + wave, "vtn": 1.8 - wave, "vgp": 1.2 - 0.5 * wave, "vgn": 1.2 + 0.5 * wave,
            "vmlp": np.full_like(t, 0.3), "vmhp": np.where(t < split, 0.18, 0.2),
            "stress": np.where(np.abs(t - (split - 1e-9)) < 1e-11, 2.5, 1.5),
            "drivers": np.where(t < split, 1.99, 1.97)}
    write_columns(folder / "coverage_b3_v0.9.dat", t, data, columns)
    return folder


def test_coverage_point_reads_the_last_window_and_the_step_before(tmp_path):
    point = coverage_point(write_coverage_point(tmp_path / "cov"), 3, 0.9, THRESHOLD, hp=True)
    assert point["swing"] == pytest.approx(0.32, abs=2e-3)
    assert point["dswing"] == pytest.approx(0.02, abs=2e-3)
    assert point["tank"] == pytest.approx(0.64, abs=4e-3)
    assert point["f"] == pytest.approx(2e9 + 20e3, abs=5e3)
    assert point["df"] == pytest.approx(20e3, abs=5e3)

    # the spike lies in the window before, so neither it nor that window's drain counts
    assert point["stress"] == pytest.approx(1.5)
    assert point["drivers"] == pytest.approx(1.97)
    assert point["mirror"] == pytest.approx(0.2)


def test_coverage_point_in_lp_ignores_the_hp_leg(tmp_path):
    point = coverage_point(write_coverage_point(tmp_path / "cov"), 3, 0.9, THRESHOLD, hp=False)
    assert point["mirror"] == pytest.approx(0.3)


def test_coverage_point_too_short_fails(tmp_path):
    folder = write_coverage_point(tmp_path / "cov", span=1.5 * COVERAGE_WINDOW)
    with pytest.raises(WaveformError, match="less than two"):
        coverage_point(folder, 3, 0.9, THRESHOLD, hp=True)


def test_coverage_point_without_stress_fails(tmp_path):
    folder = write_coverage_point(tmp_path / "cov", columns=COVERAGE_COLUMNS[:-2])
    with pytest.raises(WaveformError, match="no column stress"):
        coverage_point(folder, 3, 0.9, THRESHOLD, hp=True)
    folder = write_coverage_point(tmp_path / "drivers", columns=COVERAGE_COLUMNS[:-1])
    with pytest.raises(WaveformError, match="no column drivers"):
        coverage_point(folder, 3, 0.9, THRESHOLD, hp=True)


def test_coverage_point_missing_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        coverage_point(tmp_path, 3, 0.9, THRESHOLD, hp=True)


# band change: 500 mhz at 0.4 v that falls to 0.1 mv for 30 ns after the edge, then regrows
# to 0.3 v with a 10 ns time constant, and a vplate that jumps to 0.5 v

def write_bandswitch(folder, stop=30e-9, columns=("vout", "vplate")):
    t = np.arange(0, 300e-9, 0.05e-9)
    restart = BAND_EDGE + stop
    amplitude = np.where(t < BAND_EDGE, 0.4, 1e-4 + 0.3 * (1 - np.exp(-(t - restart) / 10e-9)))
    amplitude = np.where((t >= BAND_EDGE) & (t < restart), 1e-4, amplitude)
    vout = amplitude * np.sin(2 * np.pi * 500e6 * t)
    vplate = np.where(t < BAND_EDGE, 0.15, 0.15 + 0.35 * np.exp(-(t - BAND_EDGE) / 50e-9))
    write_columns(folder / "bandswitch.dat", t, {"vout": vout, "vplate": vplate}, columns)
    return folder


def test_bandswitch_stop_and_recovery(capsys):
    bandswitch(write_bandswitch(CASES / "bandswitch" / "stop"))
    printed = figures(capsys.readouterr().out)
    assert printed["swing_before_mv"] == pytest.approx(400, rel=0.02)
    assert printed["stop_ns"] == pytest.approx(31, abs=2)
    assert printed["t_band_ns"] == pytest.approx(30 + 10 * np.log(10), abs=2)
    assert printed["swing_min_mv"] < 50
    assert printed["vplate_max_v"] == pytest.approx(0.5, abs=0.01)


def test_bandswitch_without_a_stop(capsys):
    bandswitch(write_bandswitch(CASES / "bandswitch" / "running", stop=0))
    printed = figures(capsys.readouterr().out)
    assert printed["stop_ns"] == pytest.approx(0, abs=1)


def test_bandswitch_without_vplate_fails():
    with pytest.raises(WaveformError, match="no column vplate"):
        bandswitch(write_bandswitch(CASES / "bandswitch" / "no_vplate", columns=("vout",)))
