import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kaivo.waveform import (WaveformError, check_differential, differential, envelope,
                            frequency, peaks, phase, read_wrdata, settling_time, swing, worst)

CASES = Path(__file__).parent / "cases"

FREQUENCY = 1.9e9
AMPLITUDE = 0.45
COMMON_MODE = 1.8
POINTS = 80


def close(value, target, tolerance):
    return bool(abs(value / target - 1.0) <= tolerance)


def time_base(duration):
    return np.arange(round(duration * FREQUENCY * POINTS) + 1) / (POINTS * FREQUENCY)


def sine_pair(frequency=FREQUENCY, amplitude=AMPLITUDE, offset=0.0, delay=0.0, periods=40):
    t = time_base(periods / FREQUENCY)
    half = 0.5 * (amplitude * np.sin(2 * np.pi * frequency * (t - delay)) + offset)
    return t, COMMON_MODE + half, COMMON_MODE - half


def modulated(shape, duration):
    t = time_base(duration)
    return t, shape(t) * np.sin(2 * np.pi * FREQUENCY * t)


# frequency and swing of a known sine

@pytest.mark.parametrize("factor, accepted", [(1.0, True), (2.0, False), (0.5, False)])
def test_frequency_catches_factor_of_two(factor, accepted):
    t, vp, vn = sine_pair(frequency=factor * FREQUENCY)
    measured = frequency(t, differential(vp, vn))
    assert close(measured, factor * FREQUENCY, 1e-3)
    assert close(measured, FREQUENCY, 1e-3) is accepted


@pytest.mark.parametrize("factor, accepted", [(1.0, True), (2.0, False), (0.5, False)])
def test_swing_catches_factor_of_two(factor, accepted):
    t, vp, vn = sine_pair(amplitude=factor * AMPLITUDE)
    measured = swing(t, vp, vn)
    assert close(measured, factor * AMPLITUDE, 1e-2)
    assert close(measured, AMPLITUDE, 1e-2) is accepted


def test_too_few_crossings():
    t, vp, vn = sine_pair(periods=3)
    with pytest.raises(WaveformError, match="rising zero crossings"):
        frequency(t, differential(vp, vn))
    with pytest.raises(WaveformError, match="rising zero crossings"):
        frequency(t, differential(vp, vn), t_from=1e-6)


# sign of the pair

def test_inverted_pair_keeps_frequency_and_swing():
    t, vp, vn = sine_pair()
    assert frequency(t, differential(vn, vp)) == pytest.approx(
        frequency(t, differential(vp, vn)), rel=1e-6)
    assert swing(t, vn, vp) == pytest.approx(swing(t, vp, vn), rel=1e-9)


def test_swapped_pair_is_caught():
    delay = 20e-12
    lag = -360.0 * FREQUENCY * delay
    t, tankp, tankn = sine_pair()
    _, outp, outn = sine_pair(amplitude=0.3, delay=delay)
    tank = differential(tankp, tankn)

    assert check_differential(t, outp, outn, tank) == pytest.approx(lag, abs=0.5)
    assert phase(t, differential(outn, outp), tank) == pytest.approx(lag + 180.0, abs=0.5)
    with pytest.raises(WaveformError, match="swapped"):
        check_differential(t, outn, outp, tank)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_offset_peaks_flip_and_swing_takes_smaller(offset):
    t, vp, vn = sine_pair(offset=offset)
    smaller = AMPLITUDE - abs(offset)

    _, positive, negative = peaks(t, differential(vp, vn))
    assert np.median(positive) == pytest.approx(AMPLITUDE + offset, rel=1e-3)
    assert np.median(negative) == pytest.approx(AMPLITUDE - offset, rel=1e-3)

    _, positive, negative = peaks(t, differential(vn, vp))
    assert np.median(positive) == pytest.approx(AMPLITUDE - offset, rel=1e-3)
    assert np.median(negative) == pytest.approx(AMPLITUDE + offset, rel=1e-3)

    assert swing(t, vp, vn) == pytest.approx(smaller, rel=1e-2)
    assert swing(t, vn, vp) == pytest.approx(smaller, rel=1e-2)


# worst of several

@pytest.mark.parametrize("values", [[0.21, 0.19], [0.19, 0.21]])
def test_worst_both_orders(values):
    assert worst(values, "min") == 0.19
    assert worst(values, "max") == 0.21


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst([1.0], "mean")
    with pytest.raises(WaveformError):
        worst([], "min")
    with pytest.raises(WaveformError):
        worst([1.0, math.nan], "max")


# envelope and settling

def test_envelope_of_steady_sine():
    t, vp, vn = sine_pair()
    times, amplitudes = envelope(t, differential(vp, vn))
    assert np.allclose(amplitudes, AMPLITUDE, rtol=1e-3)
    assert np.allclose(np.diff(times), 1.0 / FREQUENCY, rtol=1e-3)


def test_startup_settling():
    edge, kick, tau = 10e-9, 1e-3, 5e-9
    growth = AMPLITUDE / kick - 1.0

    def shape(t):
        after = np.clip(t - edge, 0.0, None)
        return np.where(t > edge, AMPLITUDE / (1.0 + growth * np.exp(-after / tau)), 0.0)

    t, v = modulated(shape, edge + 160e-9)
    expected = tau * math.log(9.0 * growth)
    assert settling_time(t, v, edge) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("before, after", [(0.45, 0.15), (0.15, 0.45)])
def test_mode_switch_settling(before, after):
    edge, tau = 50e-9, 10e-9

    def shape(t):
        moved = 1.0 - np.exp(-np.clip(t - edge, 0.0, None) / tau)
        return before + (after - before) * moved

    t, v = modulated(shape, edge + 150e-9)
    expected = tau * math.log(abs(after - before) / (0.1 * after))
    assert settling_time(t, v, edge) == pytest.approx(expected, rel=0.02)


def test_settling_needs_a_settled_run():
    edge, kick, tau = 10e-9, 1e-3, 5e-9
    growth = AMPLITUDE / kick - 1.0

    def shape(t):
        after = np.clip(t - edge, 0.0, None)
        return np.where(t > edge, AMPLITUDE / (1.0 + growth * np.exp(-after / tau)), 0.0)

    t, v = modulated(shape, edge + 35e-9)
    with pytest.raises(WaveformError, match="too short"):
        settling_time(t, v, edge)

    t, vp, vn = sine_pair()
    with pytest.raises(WaveformError, match="never settles"):
        settling_time(t, differential(vp, vn), 1e-9, final=0.3)


# wrdata files

def write_cases():
    header, *rows = (CASES / "sine.txt").read_text().splitlines(keepends=True)
    head = rows[:40]

    def replaced(line, column, text):
        fields = line.split()
        fields[column] = text
        return " " + "  ".join(fields) + "\n"

    cases = {
        "empty.txt": "",
        "header_only.txt": header,
        "truncated.txt": header + "".join(head[:-1]) + head[-1][:24] + "\n",
        "garbled.txt": header + "".join(head[:20]) + replaced(head[20], 2, "1.8O412e+00")
        + "".join(head[21:]),
        "nan.txt": header + "".join(head[:20]) + replaced(head[20], 1, "nan")
        + "".join(head[21:]),
        "inf.txt": header + "".join(head[:20]) + replaced(head[20], 2, "-inf")
        + "".join(head[21:]),
        "time_reversed.txt": header + "".join(head[:20]) + head[21] + head[20]
        + "".join(head[22:]),
        "short.txt": header + "".join(head[:10]),
        "appended.txt": header + "".join(head[:20]) + header + "".join(head[:20]),
    }
    for name, text in cases.items():
        path = CASES / name
        if not path.exists() or path.read_text() != text:
            path.write_text(text)


@pytest.fixture(scope="module")
def cases():
    write_cases()
    return CASES


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data rows"),
    ("truncated.txt", "truncated row"),
    ("garbled.txt", "'1.8O412e\\+00' is not a number"),
    ("nan.txt", "v\\(outp\\): value is nan"),
    ("inf.txt", "v\\(outn\\): value is -inf"),
    ("time_reversed.txt", "not strictly increasing"),
    ("short.txt", "10 samples"),
    ("appended.txt", "repeats the header"),
])
def test_bad_file_is_rejected(cases, name, reason):
    with pytest.raises(WaveformError, match=reason) as caught:
        read_wrdata(cases / name)
    assert name in str(caught.value)


def test_ngspice_file():
    t, columns = read_wrdata(CASES / "sine.txt")
    assert list(columns) == ["v(outp)", "v(outn)"]
    assert t.size == 92 and t[0] == 0.0

    # 20 points a period keep the file small, so a peak can fall over 1% short between samples
    vp, vn = columns["v(outp)"], columns["v(outn)"]
    assert close(frequency(t, differential(vp, vn)), 2e9, 1e-3)
    assert close(swing(t, vp, vn), 0.45, 2e-2)


def test_ngspice_still_writes_the_same_format(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "sine.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "sine.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    t, columns = read_wrdata(tmp_path / "sine.txt")
    stored_t, stored = read_wrdata(CASES / "sine.txt")
    assert np.allclose(t, stored_t)
    assert all(np.allclose(columns[name], stored[name]) for name in stored)
