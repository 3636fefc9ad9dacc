import math
import re
from pathlib import Path

from kaivo import waveform
from kaivo.waveform import WaveformError
from model import ModelError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


# wrdata tables

def read_wrdata(path, names, min_samples=waveform.MIN_SAMPLES, increasing=True):
    """Scale and the named vectors of a wrdata file (wr_singlescale and wr_vecnames set)."""
    path = Path(path)
    try:
        scale, columns = waveform.read_wrdata(path, min_samples, increasing)
    except WaveformError as error:
        raise ModelError(str(error)) from None

    vectors = []
    for name in names:
        if name not in columns:
            raise ModelError(f"{path}: no column {name} (the header has "
                             f"{', '.join(columns)})")
        vectors.append(columns[name])
    return scale, vectors


# deck parameters

def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def deck_parameters(path):
    """Numeric .param values of a deck, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None

    values = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].lower() != ".param":
            continue
        for assignment in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(fields[0]):]):
            name, text = assignment
            try:
                values[name.lower()] = spice_number(text)
            except ValueError as error:
                raise ModelError(f"{path}, line {number}: parameter {name}: {error}") from None
    if not values:
        raise ModelError(f"{path}: no .param line")
    return values
