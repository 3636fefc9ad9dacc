import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model.amplitude import (describing_conductance, fundamental_amplitude, steady_amplitude,
                             tanh_amplitude)
from model.corners import worst
from model.isf import check_antisymmetric, even_share, fourier, isf
from model.noise import (BOLTZMANN, ROOM, Line, Source, dbc, estimate, flicker_corner,
                         flicker_term, fm_spectrum, fm_term, leeson, thermal_current, white_term)
from model.readers import deck_parameters, read_wrdata

CASES = Path(__file__).parent / "cases" / "model"

AMPLITUDE_TOLERANCE = 0.01
GAMMA_TOLERANCE = 0.05
RMS_TOLERANCE = 0.03
LEESON_TOLERANCE_DB = 1.0
INJECTIONS = 8
WINDOW = 8e-9
SETTLE = 12e-9
OFFSET = 1e6


def close(value, target, tolerance):
    return bool(abs(value / target - 1.0) <= tolerance)


def simulate(folder, deck, replace=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir()
    text = (CASES / deck).read_text()
    for old, new in (replace or {}).items():
        assert text.count(old) == 1, f"{deck}: '{old}' is not on exactly one line"
        text = text.replace(old, new)
    (folder / deck).write_text(text)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True,
                   timeout=60)
    return folder / deck.replace(".sp", ".txt")


# tank runs

@pytest.fixture(scope="module")
def tank():
    values = deck_parameters(CASES / "tank_isf.sp")
    free = deck_parameters(CASES / "tank.sp")
    assert all(values[name] == value for name, value in free.items()), \
        "tank.sp and tank_isf.sp differ in the tank"
    return values


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    return {
        "free": simulate(folder / "free", "tank.sp"),
        "forward": simulate(folder / "forward", "tank_isf.sp"),
        "reversed": simulate(folder / "reversed", "tank_isf.sp", {"polarity=1": "polarity=-1"}),
        "noise": simulate(folder / "noise", "tank_noise.sp"),
    }


def injection_times(tank):
    centre = tank["first"] + 0.5 * (tank["width"] + tank["edge"])
    return [centre + number * tank["spacing"] for number in range(INJECTIONS)]


@pytest.fixture(scope="module")
def waveforms(runs):
    return {name: read_wrdata(runs[name], ["v(tank)"])
            for name in ("free", "forward", "reversed")}


def measured_isf(tank, waveform, charge):
    t, (v,) = waveform
    amplitude = fundamental_amplitude(t, v, tank["first"] - WINDOW, tank["first"])
    q_max = tank["cap"] * amplitude
    phases, gamma, _ = isf(t, v, injection_times(tank), charge, q_max, WINDOW, SETTLE)
    return phases, gamma, q_max, amplitude


def matches_minus_sine(phases, gamma):
    return bool(np.max(np.abs(gamma + np.sin(phases))) <= GAMMA_TOLERANCE)


# amplitude

def test_tanh_amplitude_from_transient_and_describing_function(tank, waveforms):
    expected = tanh_amplitude(tank["ibias"], tank["res"])
    t, (v,) = waveforms["free"]
    measured = fundamental_amplitude(t, v, t_from=15e-9)

    def pair(voltage):
        return tank["ibias"] * np.tanh(tank["gm"] * voltage / tank["ibias"])

    solved = steady_amplitude(pair, 1 / tank["res"])
    assert close(measured, expected, AMPLITUDE_TOLERANCE)
    assert close(solved, expected, AMPLITUDE_TOLERANCE)
    assert close(measured, solved, AMPLITUDE_TOLERANCE)
    assert not close(2 * measured, expected, AMPLITUDE_TOLERANCE)
    assert not close(0.5 * solved, expected, AMPLITUDE_TOLERANCE)


def test_describing_function_of_known_shapes():
    assert describing_conductance(lambda v: 3e-3 * v, 0.2) == pytest.approx(3e-3, rel=1e-12)

    def pair(voltage):
        return 1e-3 * np.tanh(40e-3 * voltage / 1e-3)

    # the tap divides the gate swing, not the current limit
    assert steady_amplitude(pair, 1 / 500, tap=1.4) == pytest.approx(
        tanh_amplitude(1e-3, 500), rel=AMPLITUDE_TOLERANCE)
    with pytest.raises(ModelError, match="cannot start"):
        steady_amplitude(pair, 1 / 500, tap=25.0)


# isf of the tank node

def test_tank_isf_is_minus_sine(tank, waveforms):
    phases, gamma, _, _ = measured_isf(tank, waveforms["forward"], tank["charge"])
    series = fourier(phases, gamma)

    assert np.ptp(np.sin(phases)) > 1.5 and np.ptp(np.cos(phases)) > 1.5
    assert matches_minus_sine(phases, gamma)
    assert close(series.rms, 1 / math.sqrt(2), RMS_TOLERANCE)
    assert not close(2 * series.rms, 1 / math.sqrt(2), RMS_TOLERANCE)
    assert abs(series.c0) < GAMMA_TOLERANCE
    assert check_antisymmetric(series) < 0.05


def test_reversed_injection_flips_gamma(tank, waveforms):
    forward = measured_isf(tank, waveforms["forward"], tank["charge"])
    reversed_phases, reversed_gamma, _, _ = measured_isf(tank, waveforms["reversed"], tank["charge"])

    assert matches_minus_sine(*forward[:2])
    assert not matches_minus_sine(reversed_phases, reversed_gamma)
    assert matches_minus_sine(reversed_phases, -reversed_gamma)

    _, gamma, _, _ = measured_isf(tank, waveforms["reversed"], -tank["charge"])
    assert matches_minus_sine(reversed_phases, gamma)


def test_fourier_of_known_isf():
    phases = 2 * np.pi * np.arange(16) / 16 + 0.1
    series = fourier(phases, 0.3 - np.sin(phases) + 0.2 * np.cos(3 * phases))
    assert series.c0 == pytest.approx(0.6, abs=1e-12)
    assert series.amplitudes[0] == pytest.approx(1.0, abs=1e-12)
    assert series.amplitudes[2] == pytest.approx(0.2, abs=1e-12)
    assert series.rms == pytest.approx(math.sqrt(0.09 + 0.5 + 0.02), rel=1e-12)
    assert series.at(phases) == pytest.approx(0.3 - np.sin(phases)
                                              + 0.2 * np.cos(3 * phases))
    with pytest.raises(ModelError, match="differs from -Gamma"):
        check_antisymmetric(series)
    assert even_share(fourier(phases, -np.sin(phases))) < 1e-12

    with pytest.raises(ModelError, match="do not spread"):
        fourier(np.linspace(0.0, 0.2, 8), np.ones(8))


# phase noise of the tank

def test_resistor_noise_from_ngspice(tank, runs):
    frequency, (density,) = read_wrdata(runs["noise"], ["inoise_spectrum"], min_samples=8)
    assert frequency.size == 31
    assert np.allclose(density ** 2, thermal_current(tank["res"]), rtol=1e-4)

    stored, (stored_density,) = read_wrdata(CASES / "tank_noise.txt", ["inoise_spectrum"],
                                            min_samples=8)
    assert np.allclose(frequency, stored) and np.allclose(density, stored_density)


def test_tank_phase_noise_matches_leeson(tank, runs, waveforms):
    phases, gamma, q_max, amplitude = measured_isf(tank, waveforms["forward"], tank["charge"])
    _, (density,) = read_wrdata(runs["noise"], ["inoise_spectrum"], min_samples=8)
    resistor = Source("r1", fourier(phases, gamma), float(np.mean(density ** 2)))
    model = estimate([resistor], q_max, OFFSET).total_dbc

    omega = 2 * math.pi * OFFSET
    closed = dbc(BOLTZMANN * ROOM / (tank["res"] * (tank["cap"] * amplitude * omega) ** 2))
    carrier = 1 / (2 * math.pi * math.sqrt(tank["ind"] * tank["cap"]))
    quality = 2 * math.pi * carrier * tank["res"] * tank["cap"]
    power = amplitude ** 2 / (2 * tank["res"])
    general = dbc(leeson(OFFSET, carrier, quality, power))

    assert abs(model - closed) <= LEESON_TOLERANCE_DB
    assert abs(general - closed) <= 0.01
    assert abs(dbc(2 * 10 ** (model / 10)) - closed) > LEESON_TOLERANCE_DB


def test_white_and_flicker_terms():
    phases = 2 * np.pi * np.arange(8) / 8
    series = fourier(phases, 0.2 - np.sin(phases))
    density, corner, q_max = 1e-22, 1e6, 2e-12

    assert white_term(1.0, 2.0, 1.0, 1 / (2 * math.pi)) == pytest.approx(1.0, rel=1e-12)
    meeting = flicker_corner(series, corner)
    assert meeting == pytest.approx(corner * 0.04 / series.rms ** 2, rel=1e-12)
    assert flicker_term(series.c0, density, corner, q_max, meeting) == pytest.approx(
        white_term(series.rms, density, q_max, meeting), rel=1e-12)
    assert flicker_term(0.0, density, corner, q_max, 1e5) == 0.0


# slow lines

def test_known_sensitivity_and_noise():
    sensitivity, density = 100e6, 10e-9
    assert fm_spectrum(sensitivity, density) == pytest.approx(1.0, rel=1e-12)
    assert fm_term(sensitivity, density, OFFSET) == pytest.approx(5e-13, rel=1e-12)
    assert dbc(fm_term(sensitivity, density, OFFSET)) == pytest.approx(-123.0103, abs=1e-4)
    assert dbc(fm_term(2 * sensitivity, density, OFFSET)) == pytest.approx(
        -123.0103 + 20 * math.log10(2), abs=1e-4)

    line = Line("vb", sensitivity, density, corner=OFFSET)
    assert line.term(1.0, OFFSET) == pytest.approx(1e-12, rel=1e-12)


def test_sum_and_breakdown():
    phases = 2 * np.pi * np.arange(8) / 8
    resistor = Source("r1", fourier(phases, -np.sin(phases)), 3.3e-23)
    bias = Line("vb", 100e6, 10e-9)
    result = estimate([resistor, bias], 2.5e-12, OFFSET)

    terms = [resistor.term(2.5e-12, OFFSET), bias.term(2.5e-12, OFFSET)]
    assert result.total == pytest.approx(sum(terms), rel=1e-12)
    rows = result.breakdown()
    assert terms[1] > terms[0]
    assert [row[0] for row in rows] == ["vb", "r1"]
    assert sum(row[2] for row in rows) == pytest.approx(1.0, rel=1e-12)
    assert "estimate" in result.lines()[0]

    with pytest.raises(ModelError, match="twice"):
        estimate([bias, bias], 2.5e-12, OFFSET)
    with pytest.raises(ModelError, match="dBc/Hz"):
        dbc(0.0)


# worst over corners and modes

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_and_modes(order):
    figures = dict(list({("tt", "hp=1"): -118.2, ("ss_hot", "hp=0"): -104.9,
                         ("ff_cold", "hp=1"): -121.5}.items())[::order])
    assert worst(figures) == (("ss_hot", "hp=0"), -104.9)
    assert worst(figures, highest=False) == (("ff_cold", "hp=1"), -121.5)


def test_worst_rejects_bad_figures():
    with pytest.raises(ModelError, match="no figures"):
        worst({})
    with pytest.raises(ModelError, match="not a finite"):
        worst({("tt", "hp=1"): -110.0, ("ss_hot", "hp=1"): math.nan})
    with pytest.raises(ModelError, match="not a number"):
        worst({("tt", "hp=1"): "pending"})


# bad simulation output

def write_bad_cases():
    header, *rows = (CASES / "tank_noise.txt").read_text().splitlines(keepends=True)

    def replaced(line, text):
        return " " + "  ".join([line.split()[0], text]) + "\n"

    cases = {
        "noise_truncated.txt": header + "".join(rows[:-1]) + rows[-1][:16] + "\n",
        "noise_garbled.txt": header + "".join(rows[:12]) + replaced(rows[12], "5.7577B883e-12")
        + "".join(rows[13:]),
        "noise_nan.txt": header + "".join(rows[:12]) + replaced(rows[12], "nan")
        + "".join(rows[13:]),
        "noise_header_only.txt": header,
    }
    for name, text in cases.items():
        path = CASES / name
        if not path.exists() or path.read_text() != text:
            path.write_text(text)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("noise_truncated.txt", "truncated row"),
    ("noise_garbled.txt", "'5.7577B883e-12' is not a number"),
    ("noise_nan.txt", "value is nan"),
    ("noise_header_only.txt", "no data rows"),
    ("tank_noise.txt", "no column onoise_spectrum"),
])
def test_bad_output_is_rejected(name, reason):
    write_bad_cases()
    with pytest.raises(ModelError, match=reason) as caught:
        read_wrdata(CASES / name, ["onoise_spectrum" if name == "tank_noise.txt"
                                   else "inoise_spectrum"], min_samples=8)
    assert name in str(caught.value)


def test_bad_deck_is_rejected(tmp_path):
    with pytest.raises(ModelError, match="missing.sp"):
        deck_parameters(CASES / "missing.sp")
    deck = tmp_path / "expression.sp"
    deck.write_text("title\n.param cap={2*c0}\n.end\n")
    with pytest.raises(ModelError, match="expression.sp, line 2: parameter cap"):
        deck_parameters(deck)


def test_run_without_injections_fails(tank, waveforms):
    t, (v,) = waveforms["free"]
    with pytest.raises(ModelError, match="rising zero crossings"):
        isf(t, v, [25e-9], tank["charge"], 1e-12, WINDOW, SETTLE)
