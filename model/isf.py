"""Impulse sensitivity function of a node, measured from charge injections.

The theory is that of Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators" (IEEE JSSC, 1998), in its section on the impulse
sensitivity function. The node voltage is written A cos(phi), so phi = 0 is
the positive peak and a rising zero crossing is at phi = 3 pi / 2. A charge
dq injected at phase phi shifts the excess phase by

    delta_phase = Gamma(phi) * dq / q_max        (radians, q_max = C A)

and a positive delta_phase moves the later crossings earlier. For a lossless
LC node this gives Gamma(phi) = -sin(phi).
"""

import math
from dataclasses import dataclass

import numpy as np

from kaivo import waveform
from kaivo.waveform import WaveformError
from model import ModelError

RISING_PHASE = 1.5 * math.pi
MIN_CROSSINGS = 4


@dataclass(frozen=True)
class Shift:
    time: float
    phase: float
    excess_phase: float
    period: float
    residual: float


@dataclass(frozen=True)
class Fourier:
    c0: float
    amplitudes: tuple
    angles: tuple
    rms: float

    def at(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, 0.5 * self.c0)
        for order, (amplitude, angle) in enumerate(zip(self.amplitudes, self.angles), 1):
            value = value + amplitude * np.cos(order * phase + angle)
        return value


def _crossings(t, v, t_from, t_to):
    try:
        return waveform.crossings(t, v, t_from, t_to, MIN_CROSSINGS)
    except WaveformError as error:
        raise ModelError(f"injection window {t_from:.4g} s to {t_to:.4g} s: {error}") from None


# one injection

def excess_phase(t, v, t_inject, window, settle, chirp=False):
    """Excess phase after a charge injected at t_inject (seconds).

    The rising crossings over `window` seconds before the injection and over
    `window` seconds from `settle` seconds after it are fitted with one period
    and an offset that steps at the injection. The step is the excess phase,
    so no unperturbed run is needed. With chirp, the fit also takes a steady
    change of the period, for an oscillator whose bias is still drifting.
    """
    before = _crossings(t, v, t_inject - window, t_inject)
    after = _crossings(t, v, t_inject + settle, t_inject + settle + window)

    guess = (before[-1] - before[0]) / (before.size - 1)
    times = np.concatenate([before, after])
    cycles = np.round((times - before[0]) / guess)
    if np.unique(cycles).size != cycles.size:
        raise ModelError(f"injection at {t_inject:.4g} s: crossings do not map to whole "
                         f"cycles (the waveform is not periodic around the injection)")

    # t_n = start + n T (+ rate n^2) + step for the crossings after the injection
    stepped = np.concatenate([np.zeros(before.size), np.ones(after.size)])
    columns = [np.ones(times.size), cycles, stepped]
    if chirp:
        columns.append(cycles ** 2)
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, times, rcond=None)
    start, period, step = solution[:3]
    residual = float(np.sqrt(np.mean((basis @ solution - times) ** 2)))

    phase = (2 * math.pi * (t_inject - start) / period + RISING_PHASE) % (2 * math.pi)
    shift = -2 * math.pi * step / period
    return Shift(float(t_inject), float(phase), float(shift), float(period), residual)


# the isf over a cycle

def isf(t, v, injections, charge, q_max, window, settle, chirp=False):
    """Gamma = delta_phase * q_max / dq at each injection (charge dq in coulombs)."""
    if charge == 0 or q_max <= 0:
        raise ModelError(f"charge {charge:.4g} C and q_max {q_max:.4g} C must be nonzero "
                         f"and positive")
    shifts = [excess_phase(t, v, time, window, settle, chirp) for time in injections]
    phases = np.array([shift.phase for shift in shifts])
    gamma = np.array([shift.excess_phase for shift in shifts]) * q_max / charge
    return phases, gamma, shifts


def fourier(phases, gamma, harmonics=None):
    """Least-squares Fourier series Gamma = c0/2 + sum c_n cos(n phi + theta_n).

    Hajimiri and Lee, section on the impulse sensitivity function. The phases need not be evenly spaced, but
    they must be spread over the cycle. Gamma_rms is taken from the series
    (Parseval), so it is the rms over a whole cycle.
    """
    phases = np.asarray(phases, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if phases.shape != gamma.shape or phases.ndim != 1:
        raise ModelError(f"phases and Gamma differ in shape ({phases.shape} and {gamma.shape})")
    if not (np.isfinite(phases).all() and np.isfinite(gamma).all()):
        raise ModelError("a phase or a Gamma sample is not finite")
    if harmonics is None:
        harmonics = (phases.size - 1) // 2
    if harmonics < 1 or phases.size < 2 * harmonics + 1:
        raise ModelError(f"{phases.size} samples cannot give {harmonics} harmonics")

    columns = [np.ones(phases.size)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    basis = np.column_stack(columns)
    if np.linalg.cond(basis) > 1e3:
        raise ModelError(f"the {phases.size} phases do not spread over the cycle "
                         f"enough to give {harmonics} harmonics")
    solution, *_ = np.linalg.lstsq(basis, gamma, rcond=None)

    mean = solution[0]
    cosines, sines = solution[1::2], solution[2::2]
    amplitudes = np.hypot(cosines, sines)
    angles = np.arctan2(-sines, cosines)
    rms = math.sqrt(mean ** 2 + 0.5 * float(np.sum(amplitudes ** 2)))
    return Fourier(float(2 * mean), tuple(amplitudes.tolist()), tuple(angles.tolist()), rms)


# symmetry of a differential node

def even_share(series):
    """Share of Gamma's rms in c0 and the even harmonics, zero where Gamma(phi + pi) = -Gamma(phi)."""
    if series.rms == 0:
        raise ModelError("Gamma is zero over the cycle")
    even = (0.5 * series.c0) ** 2 + 0.5 * sum(amplitude ** 2 for amplitude
                                              in series.amplitudes[1::2])
    return math.sqrt(even) / series.rms


def check_antisymmetric(series, tolerance=0.05):
    share = even_share(series)
    if share > tolerance:
        raise ModelError(f"Gamma(phi + pi) differs from -Gamma(phi) by {share:.1%} of "
                         f"Gamma_rms, more than {tolerance:.1%}")
    return share
