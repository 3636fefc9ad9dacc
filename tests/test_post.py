from pathlib import Path

import numpy as np
import pytest

from kaivo.post import monotonic, osc, overlap, startup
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


# startup figures from a synthetic run: 400 mhz that steps by df at 200 ns, vref that
# dips by 10 mv at the en edge

def write_startup(folder, df, columns=("vout", "vref")):
    t = np.arange(0, 260e-9, 0.125e-9)
    frequency = np.where(t < 200e-9, 400e6, 400e6 + df)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(t))))
    vout = 0.4 * np.sin(phase) * (t > 2e-9)
    vref = np.where(t < 2e-9, 1.40, 1.39 + 0.002 * (t > 100e-9))
    data = {"vout": vout, "vref": vref}
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time " + " ".join(columns)]
    lines += [f" {row[0]:.9e} " + " ".join(f"{value:.9e}" for value in row[1:])
              for row in zip(t, *(data[name] for name in columns))]
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")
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


# osc figures from a synthetic run: 1.9 ghz from the en edge, the iref pin's headroom
# dipping to 0.70 v before the final window and to 0.78 v inside it

def write_osc(folder, columns=("vout", "vtank", "idd", "vtail1", "iref_headroom")):
    t = np.arange(0, 150e-9, 0.025e-9)
    carrier = np.sin(2 * np.pi * 1.9e9 * t) * (t > 2e-9)
    headroom = 0.83 - 0.13 * np.exp(-((t - 50e-9) / 1e-9) ** 2) - 0.05 * np.exp(-((t - 140e-9) / 1e-9) ** 2)
    data = {"vout": 0.6 * carrier, "vtank": 1.0 * carrier, "idd": np.where(t > 2e-9, 6e-3, 50e-6),
            "vtail1": np.full_like(t, 0.25), "iref_headroom": headroom}
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time " + " ".join(columns)]
    lines += [f" {row[0]:.9e} " + " ".join(f"{value:.9e}" for value in row[1:])
              for row in zip(t, *(data[name] for name in columns))]
    (folder / "osc.dat").write_text("\n".join(lines) + "\n")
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
