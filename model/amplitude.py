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


def steady_amplitude(current, conductance, tap=1.0, lowest=1e-6, highest=100.0, grid=GRID,
                     iterations=60):
    """Tank amplitude (V) where the describing conductance equals the tank's (S).

    The tank's conductance is a number, or a function of the tank amplitude where
    its loss depends on the swing. The tap is the ratio of tank to gate amplitude
    (n of a capacitive tap). The largest crossing from gain to loss is taken,
    since that is the amplitude the oscillator keeps once it has started.
    """
    loss = conductance if callable(conductance) else (lambda amplitude: conductance)
    if tap <= 0:
        raise ModelError(f"tap {tap:.4g} must be positive")

    def excess(amplitude):
        tank = float(loss(amplitude))
        if not tank > 0:
            raise ModelError(f"tank conductance {tank:.4g} S at {amplitude:.4g} V must be "
                             f"positive")
        return describing_conductance(current, amplitude, tap) - tank

    amplitudes = np.geomspace(lowest, highest, grid)
    values = np.array([excess(a) for a in amplitudes])
    falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if falls.size == 0:
        if values[0] <= 0:
            raise ModelError(f"small-signal conductance {values[0] + loss(lowest):.4g} S is "
                             f"below the tank's {loss(lowest):.4g} S, so the tank cannot start")
        raise ModelError(f"no steady amplitude below {highest:.4g} V")

    low, high = amplitudes[falls[-1]], amplitudes[falls[-1] + 1]
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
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


def phasor(t, v, frequency, t_from, t_to):
    """Complex amplitude of v at a known frequency over the whole cycles in the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    cycles = math.floor((t_to - t_from) * frequency)
    if cycles < 2:
        raise ModelError(f"a window of {t_to - t_from:.3g} s holds fewer than two cycles")
    inside = (t >= t_to - cycles / frequency) & (t <= t_to)
    if np.count_nonzero(inside) < 16 * cycles:
        raise ModelError(f"{np.count_nonzero(inside)} samples over {cycles} cycles, too few")
    times, values = t[inside], v[inside]
    turn = np.exp(-2j * math.pi * frequency * times)
    return complex(2 * np.trapezoid(values * turn, times) / (times[-1] - times[0]))
