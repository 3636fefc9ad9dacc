"""Phase-noise terms of the VCO, summed over their sources.

Every offset is in Hz from the carrier, every spectrum is single-sideband
in 1/Hz (dBc/Hz after dbc), and q_max is in coulombs. The figures are
estimates, since ngspice has no periodic noise analysis and the ISF and
the densities come from separate runs.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import ModelError
from model.isf import Fourier

BOLTZMANN = 1.380649e-23
ROOM = 300.15


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} is {value!r}, where a positive finite value is needed")
    return value


def thermal_current(resistance, temperature=ROOM):
    """Current noise density 4kT/R (A^2/Hz) of a resistor in ohms at kelvin."""
    return 4 * BOLTZMANN * _positive("temperature", temperature) \
        / _positive("resistance", resistance)


# hajimiri and lee

def white_term(gamma_rms, density, q_max, offset):
    """Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2), density in A^2/Hz.

    Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
    Oscillators", section on white noise (the 1/f^2 region).
    """
    dw = 2 * math.pi * _positive("offset", offset)
    return gamma_rms ** 2 * density / (2 * _positive("q_max", q_max) ** 2 * dw ** 2)


def flicker_term(c0, density, corner, q_max, offset):
    """c0^2 (i_n^2/df) (w_1/f / dw) / (8 q_max^2 dw^2), corner of the source's 1/f noise in Hz.

    Hajimiri and Lee, section on 1/f noise (the 1/f^3 region). Only the mean
    of Gamma, c0 / 2, carries the source's 1/f noise up to the carrier.
    """
    dw = 2 * math.pi * _positive("offset", offset)
    return c0 ** 2 * density * (corner / offset) / (8 * _positive("q_max", q_max) ** 2 * dw ** 2)


def flicker_corner(series, corner):
    """Offset (Hz) where the 1/f^3 region meets the 1/f^2 region, (c0 / 2 Gamma_rms)^2 f_1/f."""
    return corner * (series.c0 / (2 * series.rms)) ** 2


# slow lines

def fm_spectrum(sensitivity, density):
    """S_f = (K S)^2 in Hz^2/Hz, K in Hz per V (or A) and S in V (or A) per sqrt(Hz)."""
    return (sensitivity * density) ** 2


def fm_term(sensitivity, density, offset):
    """S_f / (2 f_m^2), the narrow-band FM sidebands of a slow line."""
    return fm_spectrum(sensitivity, density) / (2 * _positive("offset", offset) ** 2)


# leeson

def leeson(offset, carrier, quality, power, noise_figure=1.0, temperature=ROOM,
           flicker=0.0):
    """(2 F k T / P) (1 + (f0 / (2 Q f_m))^2) (1 + f_c / f_m), power in W.

    Leeson, "A Simple Model of Feedback Oscillator Noise Spectrum" (Proc.
    IEEE, 1966).
    """
    offset = _positive("offset", offset)
    floor = 2 * noise_figure * BOLTZMANN * temperature / _positive("power", power)
    resonator = 1 + (carrier / (2 * _positive("quality", quality) * offset)) ** 2
    return floor * resonator * (1 + flicker / offset)


# sources and their sum

@dataclass(frozen=True)
class Source:
    """A noise current into the node whose ISF is given (A^2/Hz white, Hz corner)."""
    name: str
    series: Fourier
    density: float
    corner: float = 0.0

    def term(self, q_max, offset):
        white = white_term(self.series.rms, self.density, q_max, offset)
        return white + flicker_term(self.series.c0, self.density, self.corner, q_max, offset)


@dataclass(frozen=True)
class Effective:
    """A white noise current whose effective ISF, the ISF times the modulation of the noise
    over the cycle, has the rms given (Hajimiri and Lee, section on cyclostationary noise)."""
    name: str
    rms: float
    density: float

    def term(self, q_max, offset):
        return white_term(self.rms, self.density, q_max, offset)


@dataclass(frozen=True)
class Line:
    """A slow bias or control line (Hz per V or A, V or A per sqrt(Hz), Hz corner)."""
    name: str
    sensitivity: float
    density: float
    corner: float = 0.0

    def term(self, q_max, offset):
        flicker = 1 + self.corner / _positive("offset", offset)
        return fm_term(self.sensitivity, self.density, offset) * flicker


def dbc(value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"phase-noise estimate of {value!r} cannot be put in dBc/Hz")
    return 10 * math.log10(value)


@dataclass(frozen=True)
class Estimate:
    offset: float
    terms: dict

    @property
    def total(self):
        return sum(self.terms.values())

    @property
    def total_dbc(self):
        return dbc(self.total)

    def breakdown(self):
        """(name, dBc/Hz, share of the total) of every term, largest first."""
        total = self.total
        rows = [(name, dbc(value), value / total) for name, value in self.terms.items()]
        return sorted(rows, key=lambda row: -row[2])

    def lines(self):
        text = [f"phase-noise estimate at {self.offset / 1e6:g} MHz: "
                f"{self.total_dbc:.1f} dBc/Hz"]
        text += [f"  {name}: estimate {level:.1f} dBc/Hz ({share:.1%} of the total)"
                 for name, level, share in self.breakdown()]
        return text


def estimate(sources, q_max, offset):
    """Sum of the terms of every source and line at one offset (Hz)."""
    terms = {}
    for source in sources:
        if source.name in terms:
            raise ModelError(f"source {source.name} is given twice")
        value = source.term(q_max, offset)
        if not (np.isfinite(value) and value >= 0):
            raise ModelError(f"source {source.name}: term {value!r} is not finite and positive")
        terms[source.name] = float(value)
    if not terms:
        raise ModelError("no noise source")
    return Estimate(float(offset), terms)
