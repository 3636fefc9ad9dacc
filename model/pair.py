"""The cross-coupled pair from a table of one finger's drain current.

The table is a dc sweep of one pair finger at the corner over gate-source and
drain-source voltage at several source levels, with the body at VSS. The pair's large-signal current for the
describing function and each device's transconductance over the cycle (its
conduction) are read from it.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from model import ModelError
from model.readers import read_wrdata

SOURCES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)


@dataclass(frozen=True)
class Finger:
    current: RegularGridInterpolator
    transconductance: RegularGridInterpolator
    conductance: RegularGridInterpolator
    sources: tuple

    def _points(self, gate, drain, source):
        gate, drain, source = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                    for value in (gate, drain, source)))
        low, high = self.sources[0], self.sources[-1]
        if source.min() < low - 1e-9 or source.max() > high + 1e-9:
            raise ModelError(f"source voltage {source.min():.3f} to {source.max():.3f} V "
                             f"leaves the table's {low} to {high} V")
        # below the table's least gate-source voltage the finger is off, as at that edge. a
        # drain under its source is held at the table's edge, which only the search for the
        # steady swing reaches, at swings far above it
        least_drain, least_gate = self.current.grid[1][0], self.current.grid[2][0]
        return np.stack([source, np.maximum(drain - source, least_drain),
                         np.maximum(gate - source, least_gate)], axis=-1)

    def _read(self, table, gate, drain, source):
        points = self._points(gate, drain, source)
        try:
            return table(points.reshape(-1, 3)).reshape(points.shape[:-1])
        except ValueError:
            raise ModelError(f"drain-source {points[..., 1].min():.2f} to "
                             f"{points[..., 1].max():.2f} V and gate-source up to "
                             f"{points[..., 2].max():.2f} V leave the pair table") from None

    def id(self, gate, drain, source):
        return self._read(self.current, gate, drain, source)

    def gm(self, gate, drain, source):
        return self._read(self.transconductance, gate, drain, source)

    def gds(self, gate, drain, source):
        return self._read(self.conductance, gate, drain, source)


def load_finger(folder, sources=SOURCES):
    """The finger's table from the pair_s<source>.dat files that the pair deck writes."""
    tables = []
    for source in sources:
        path = Path(folder) / f"pair_s{source:g}.dat"
        _, (current, gate, drain) = read_wrdata(path, ["id", "vgs", "vds"], min_samples=100,
                                                increasing=False)
        gates, drains = np.unique(np.round(gate, 6)), np.unique(np.round(drain, 6))
        if gates.size * drains.size != current.size:
            raise ModelError(f"{path}: {current.size} points are not a grid of "
                             f"{drains.size} drain by {gates.size} gate voltages")
        order = np.lexsort((gate, drain))
        tables.append(current[order].reshape(drains.size, gates.size))
        if len(tables) > 1 and tables[-1].shape != tables[0].shape:
            raise ModelError(f"{path}: the grid differs from that of the first table")

    grid = np.array(tables)
    axes = (np.array(sources, dtype=float), drains, gates)
    transconductance = np.gradient(grid, gates, axis=2)
    conductance = np.gradient(grid, drains, axis=1)
    return Finger(*(RegularGridInterpolator(axes, values) for values in
                    (grid, transconductance, conductance)), tuple(float(v) for v in sources))


# large signal, for the describing function

def tail_level(finger, fingers, gates, drains, current, iterations=40):
    """Source voltage at which both sides together carry the tail current (A)."""
    low = np.full(np.shape(gates[0]), finger.sources[0])
    high = np.full(np.shape(gates[0]), finger.sources[-1])

    def total(source):
        return fingers * sum(finger.id(gate, drain, source) for gate, drain in zip(gates, drains))

    if np.any(total(high) > current) or np.any(total(low) < current):
        raise ModelError("the tail current cannot be carried within the table's source range")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = total(middle) > current
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def pair_current(finger, fingers, tap, gate_bias, tank_bias, tail_current, tail_capacitance,
                 carrier, points=256, cycles=3, iterations=4):
    """i(u), the differential current that the pair drives into the tank (A), of the gate
    swing u = vgn - vgp (V) over one cycle, sampled evenly in phase.

    The tank swings tap times the gate swing, in antiphase with it, since each gate
    follows the far tank node. The tail node holds the tail current on average, and its
    capacitance carries the rest at twice the carrier, so the pair's current can peak
    above the tail current. Its voltage comes from a backward-Euler run over a few
    cycles at `points` steps a cycle. A positive i flows into TANKP.
    """
    sources = np.linspace(finger.sources[0], finger.sources[-1], 91)
    step = 1 / (carrier * points)
    charge = tail_capacitance / step

    def current(swing):
        swing = np.asarray(swing, dtype=float)
        phase = 2 * np.pi * np.arange(swing.size) / swing.size
        coarse = 2 * np.pi * np.arange(points) / points
        sampled = np.interp(coarse, phase, swing, period=2 * np.pi)
        gates = (gate_bias - sampled / 2, gate_bias + sampled / 2)
        drains = (tank_bias + tap * sampled / 2, tank_bias - tap * sampled / 2)

        # both sides' current against the source voltage, at each step of the cycle
        table = sum(fingers * finger.id(gate[:, None], drain[:, None], sources[None, :])
                    for gate, drain in zip(gates, drains))
        slope = np.gradient(table, sources, axis=1)
        level = float(tail_level(finger, fingers, [gate[:1] for gate in gates],
                                 [drain[:1] for drain in drains], tail_current)[0])
        source = np.empty(points)
        for _ in range(cycles):
            for index in range(points):
                previous = level
                for _ in range(iterations):
                    carried = np.interp(level, sources, table[index])
                    change = np.interp(level, sources, slope[index])
                    error = carried - tail_current - charge * (level - previous)
                    level -= error / (change - charge)
                    level = min(max(level, sources[0]), sources[-1])
                source[index] = level

        first, second = (fingers * finger.id(gate, drain, source)
                         for gate, drain in zip(gates, drains))
        return np.interp(phase, coarse, (second - first) / 2, period=2 * np.pi)

    return current


# over the cycle of a transient

def conduction(finger, waveform, bias):
    """gm of one finger along a waveform (gate, drain, source) over its gm at the bias point.

    The channel's thermal noise follows gm, so this is the ratio of its noise power over
    the cycle to the noise power that .noise gives at the bias point.
    """
    at_bias = float(np.squeeze(finger.gm(*bias)))
    if not at_bias > 0:
        raise ModelError("the pair finger has no transconductance at the bias point")
    return finger.gm(*waveform) / at_bias


def tail_split(finger, gates, drains, source):
    """Differential share -(gm1 - gm2) / 2 (gm1 + gm2) of a tail current step, along a waveform."""
    first, second = (finger.gm(gate, drain, source) for gate, drain in zip(gates, drains))
    total = first + second
    if np.any(total <= 0):
        raise ModelError("both pair devices are off at a point of the waveform")
    return -(first - second) / (2 * total)


def cycle_phase(t, marks):
    """Phase of each sample in the Hajimiri and Lee convention (rising crossing at 3 pi / 2),
    for the samples between the first and last of the rising crossings marks."""
    inside = (t >= marks[0]) & (t < marks[-1])
    cycle = np.searchsorted(marks, t[inside], side="right") - 1
    fraction = (t[inside] - marks[cycle]) / (marks[cycle + 1] - marks[cycle])
    return inside, (1.5 * math.pi + 2 * math.pi * fraction) % (2 * math.pi)


def cycle_mean(t, values, inside):
    """Time average over the samples inside, which span whole cycles."""
    times = t[inside]
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))
