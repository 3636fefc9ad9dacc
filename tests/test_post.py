from pathlib import Path

import numpy as np
import pytest

from kaivo.post import mode, monotonic, overlap, startup, triode_margin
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
