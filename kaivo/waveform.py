import math
from pathlib import Path

import numpy as np

MIN_SAMPLES = 32
MIN_CROSSINGS = 4
FINAL_FRACTION = 0.1
FINAL_CYCLES = 8


class WaveformError(Exception):
    pass


# reading

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _contents(path, binary=False):
    try:
        return path.read_bytes() if binary else path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None


def read_wrdata(path, min_samples=MIN_SAMPLES, increasing=True):
    """Scale and named vectors of a wrdata file; a nested dc sweep sets increasing False."""
    path = Path(path)

    def fail(reason):
        return WaveformError(f"{path}: {reason}")

    text = _contents(path)

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise fail("empty file")

    names = lines[0][1]
    if _is_number(names[0]):
        raise fail("no header line of vector names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise fail("header names no vector beside the scale")
    if len(set(names)) != len(names):
        raise fail("a vector name appears twice in the header")

    rows = []
    for number, fields in lines[1:]:
        if fields == names:
            raise fail(f"line {number} repeats the header, so the file holds more than one run")
        if len(fields) != len(names):
            raise fail(f"line {number} has {len(fields)} columns where the header has "
                       f"{len(names)} (truncated row)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            column = next(i for i, field in enumerate(fields) if not _is_number(field))
            raise fail(f"line {number}, column {names[column]}: "
                       f"'{fields[column]}' is not a number") from None
    if not rows:
        raise fail("header line but no data rows")

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise fail(f"line {lines[row + 1][0]}, column {names[column]}: "
                   f"value is {data[row, column]}")

    steps = np.diff(data[:, 0])
    if increasing and (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise fail(f"line {lines[row + 1][0]}: {names[0]} is not strictly increasing "
                   f"({data[row - 1, 0]:.9g} then {data[row, 0]:.9g})")

    if len(rows) < min_samples:
        raise fail(f"{len(rows)} samples, at least {min_samples} needed")

    columns = data.T.copy()
    return columns[0], dict(zip(names[1:], columns[1:]))


def read_raw(path, min_samples=MIN_SAMPLES, scale="time"):
    """Vectors of an ngspice binary raw file of real data, by name, with the scale first."""
    path = Path(path)

    def fail(reason):
        return WaveformError(f"{path}: {reason}")

    data = _contents(path, binary=True)

    start = data.find(b"Binary:\n")
    if start < 0:
        raise fail("no binary section")
    header = data[:start].decode("ascii", errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise fail(f"flags {fields.get('Flags')!r}, where real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise fail("garbled header") from None
    if names[0] != scale:
        raise fail(f"first vector is {names[0]!r}, not {scale}")

    values = np.frombuffer(data, dtype="<f8", offset=start + len(b"Binary:\n"))
    if values.size != count * points:
        raise fail(f"{values.size} values where the header gives {count} x {points}")
    if points < min_samples:
        raise fail(f"{points} points, fewer than {min_samples}")
    table = values.reshape(points, count)
    if not np.isfinite(table).all():
        raise fail("a value is not finite")
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise fail(f"{scale} does not increase")
    return t, {name: table[:, index] for index, name in enumerate(names) if index}


# cycles

def differential(vp, vn):
    return np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)


def _span(t_from, t_to):
    if t_from is None and t_to is None:
        return "over the whole run"
    start = "the start" if t_from is None else f"{t_from:.4g} s"
    end = "the end" if t_to is None else f"{t_to:.4g} s"
    return f"from {start} to {end}"


def _crossings(t, v, t_from, t_to, min_crossings):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and signal differ in shape ({t.shape} and {v.shape})")

    keep = np.ones(t.size, dtype=bool)
    if t_from is not None:
        keep &= t >= t_from
    if t_to is not None:
        keep &= t <= t_to
    t, v = t[keep], v[keep]

    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if index.size < min_crossings:
        raise WaveformError(f"{index.size} rising zero crossings {_span(t_from, t_to)}, "
                            f"at least {min_crossings} needed")
    fraction = -v[index] / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return index, times, v


def _cycles(t, v, t_from, t_to, min_crossings):
    index, times, v = _crossings(t, v, t_from, t_to, min_crossings)
    starts = index + 1
    high = np.maximum.reduceat(v, starts)[:-1]
    low = np.minimum.reduceat(v, starts)[:-1]
    return times, high, low


# measures

def crossings(t, v, t_from=None, t_to=None, min_crossings=MIN_CROSSINGS):
    _, times, _ = _crossings(t, v, t_from, t_to, min_crossings)
    return times


def frequency(t, v, t_from=None, t_to=None, min_crossings=MIN_CROSSINGS):
    times = crossings(t, v, t_from, t_to, min_crossings)
    return float((times.size - 1) / (times[-1] - times[0]))


def peaks(t, v, t_from=None, t_to=None, min_crossings=MIN_CROSSINGS):
    times, high, low = _cycles(t, v, t_from, t_to, min_crossings)
    return 0.5 * (times[:-1] + times[1:]), high, -low


def swing(t, vp, vn, t_from=None, t_to=None, min_crossings=MIN_CROSSINGS):
    # smaller peak of the worst cycle in the window
    _, positive, negative = peaks(t, differential(vp, vn), t_from, t_to, min_crossings)
    return float(np.min(np.minimum(positive, negative)))


def envelope(t, v, t_from=None, t_to=None, min_crossings=2):
    times, high, low = _cycles(t, v, t_from, t_to, min_crossings)
    return 0.5 * (times[:-1] + times[1:]), 0.5 * (high - low)


def phase(t, v, reference, t_from=None, t_to=None, min_crossings=MIN_CROSSINGS):
    _, marks, _ = _crossings(t, reference, t_from, t_to, min_crossings)
    _, times, _ = _crossings(t, v, t_from, t_to, min_crossings)

    cycle = np.searchsorted(marks, times, side="right") - 1
    inside = (cycle >= 0) & (cycle < marks.size - 1)
    cycle = cycle[inside]
    delay = (times[inside] - marks[cycle]) / (marks[cycle + 1] - marks[cycle])
    return math.degrees(float(np.angle(np.mean(np.exp(-2j * np.pi * delay)))))


def check_differential(t, vp, vn, reference, expected_phase=0.0,
                       t_from=None, t_to=None, tolerance=45.0):
    measured = phase(t, differential(vp, vn), reference, t_from, t_to)
    error = (measured - expected_phase + 180.0) % 360.0 - 180.0
    if abs(error) > tolerance:
        raise WaveformError(f"differential pair at {measured:.0f} deg to the reference where "
                            f"{expected_phase:.0f} deg is expected (pair swapped?)")
    return measured


def settling_time(t, v, t_edge, final=None, tolerance=0.1):
    times, amplitudes = envelope(t, v, t_from=t_edge)
    count = times.size
    stretch = max(FINAL_CYCLES, math.ceil(FINAL_FRACTION * count))
    if count < 2 * stretch:
        raise WaveformError(f"{count} cycles after the edge, too few to judge settling")

    # a last stretch that still moves by half the band means the run ended too early
    if final is None:
        tail = amplitudes[-stretch:]
        final = float(np.mean(tail))
        spread = (tail.max() - tail.min()) / final
        if spread > 0.5 * tolerance:
            raise WaveformError(f"envelope still moves by {spread:.1%} over the last {stretch} "
                                f"cycles, so the run is too short to judge settling")
    if final <= 0:
        raise WaveformError(f"final amplitude {final:.4g} is not positive")

    band = tolerance * final
    outside = np.flatnonzero(np.abs(amplitudes - final) > band)
    if outside.size == 0:
        return float(times[0] - t_edge)
    last = outside[-1]
    if last == count - 1:
        raise WaveformError(f"envelope never settles within {tolerance:.0%} of {final:.4g}")

    boundary = final + band if amplitudes[last] > final else final - band
    fraction = (amplitudes[last] - boundary) / (amplitudes[last] - amplitudes[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_edge)


def worst(values, kind):
    pick = {"min": np.min, "max": np.max}
    if kind not in pick:
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick the worst from")
    if not np.isfinite(values).all():
        raise WaveformError(f"a value among {values.size} is not finite")
    return float(pick[kind](values))
