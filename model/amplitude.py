"""Steady amplitude of an LC tank held by a transconductor.

The transconductor is a memoryless i(v) that drives current into the tank.
Its describing function is the fundamental of i(A cos theta) over a cycle,
and the tank settles where that fundamental, per volt of tank amplitude,
equals the tank conductance. For i = I tanh(gm v / I) and gm R well above
one the current is a square wave of height I, so the amplitude is
(4 / pi) I R.
"""

import math

import numpy as np

from kaivo import waveform
from kaivo.waveform import WaveformError
from model import ModelError

POINTS = 4096
GRID = 400


def fundamental_current(current, amplitude, points=POINTS):
    """Fundamental I1 (A) of current(amplitude cos theta), amplitude in volts."""
    theta = 2 * math.pi * np.arange(points) / points
    samples = np.asarray(current(amplitude * np.cos(theta)), dtype=float)
    if samples.shape != theta.shape or not np.isfinite(samples).all():
        raise ModelError(f"transconductor current at {amplitude:.4g} V is not a finite "
                         f"array over the cycle")
    return float(2 * np.mean(samples * np.cos(theta)))


def describing_conductance(current, amplitude, tap=1.0):
    """I1 / A (S) seen by the tank at tank amplitude A, with the gate at A / tap."""
    return fundamental_current(current, amplitude / tap) / amplitude


def steady_amplitude(current, conductance, tap=1.0, lowest=1e-6, highest=100.0):
    """Tank amplitude (V) where the describing conductance equals conductance (S).

    The tap is the ratio of tank to gate amplitude (n of a capacitive tap).
    The largest crossing from gain to loss is taken, since that is the
    amplitude the oscillator keeps once it has started.
    """
    if conductance <= 0 or tap <= 0:
        raise ModelError(f"tank conductance {conductance:.4g} S and tap {tap:.4g} must be "
                         f"positive")
    amplitudes = np.geomspace(lowest, highest, GRID)
    excess = np.array([describing_conductance(current, a, tap) for a in amplitudes]) \
        - conductance
    falls = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if falls.size == 0:
        if excess[0] <= 0:
            raise ModelError(f"small-signal conductance {excess[0] + conductance:.4g} S is "
                             f"below the tank's {conductance:.4g} S, so the tank cannot start")
        raise ModelError(f"no steady amplitude below {highest:.4g} V")

    low, high = amplitudes[falls[-1]], amplitudes[falls[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if describing_conductance(current, middle, tap) > conductance:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def tanh_amplitude(current, resistance):
    """Current-limited amplitude (4 / pi) I R of a tanh pair (A and ohms in, volts out)."""
    return 4 / math.pi * current * resistance


# from a transient

def fundamental_amplitude(t, v, t_from=None, t_to=None):
    """Amplitude (V) of the fundamental of v over the whole cycles in the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    try:
        marks = waveform.crossings(t, v, t_from, t_to)
    except WaveformError as error:
        raise ModelError(f"amplitude window: {error}") from None

    inside = (t >= marks[0]) & (t <= marks[-1])
    if np.count_nonzero(inside) < 8 * (marks.size - 1):
        raise ModelError(f"{np.count_nonzero(inside)} samples over {marks.size - 1} cycles, "
                         f"too few for the fundamental")
    times, values = t[inside], v[inside]
    omega = 2 * math.pi * (marks.size - 1) / (marks[-1] - marks[0])
    span = times[-1] - times[0]
    cosine = np.trapezoid(values * np.cos(omega * times), times) * 2 / span
    sine = np.trapezoid(values * np.sin(omega * times), times) * 2 / span
    return float(math.hypot(cosine, sine))
