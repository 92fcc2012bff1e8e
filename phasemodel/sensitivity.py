# ------------------------------------------------------------------------------
# sensitivity.py      node sensitivity from the pulse run
# ------------------------------------------------------------------------------
"""Sensitivity of a ring node to injected charge, from the pulse run.

Each pulse puts a small charge on node n0_0 at a known time. The array pulls
the kicked ring back to its place within a fraction of a cycle, so what lasts
is a shift of the whole array's common phase. That shift is read as the mean
of all twenty nodes' rising edges in a one-period window before the pulse and
in one after it, against a straight timeline at the free-running period.
"""

import numpy as np

from . import fourier
from .rings import LEVEL, HYSTERESIS, RINGS, STAGES

from edgetiming.edges import rising_edges

ORDER = 9
BEFORE = (-1.2, -0.2)
AFTER = (0.8, 1.8)


class SensitivityError(Exception):
    """A pulse run that does not give the sensitivity."""


class Pulse:
    def __init__(self, time, charge):
        self.time = time
        self.charge = charge


def node_edges(time, nodes):
    edges = []
    for ring in range(RINGS):
        for node in range(STAGES):
            if (ring, node) not in nodes:
                raise SensitivityError(f"node n{ring}_{node} is not in the pulse run")
            edges.append(rising_edges(time, nodes[(ring, node)], LEVEL, HYSTERESIS))
    return edges


def free_running(edges, start, stop):
    """Period and each node's place from the pulse-free stretch [start, stop)."""
    slopes = []
    for times in edges:
        inside = times[(times >= start) & (times < stop)]
        if inside.size < 3:
            raise SensitivityError("the pulse-free stretch holds fewer than three edges of a node")
        slopes.append(np.polyfit(np.arange(inside.size), inside, 1)[0])
    period = float(np.mean(slopes))

    anchor = start
    places = []
    for times in edges:
        inside = times[(times >= start) & (times < stop)]
        angle = 2 * np.pi * (inside - anchor) / period
        places.append(float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period))
    return period, anchor, np.array(places)


def residuals(edges, period, anchor, places, start, stop):
    """Each node's edge time in [start, stop) less its place on the timeline."""
    values = []
    for times, place in zip(edges, places):
        inside = times[(times >= start) & (times < stop)]
        if inside.size != 1:
            raise SensitivityError(f"a node has {inside.size} edges in a one-period window")
        shift = inside[0] - anchor - place
        values.append(shift - period * np.round(shift / period))
    return float(np.mean(values))


def common_shifts(edges, pulses, period, anchor, places):
    """Common time shift (s) of the array across each pulse."""
    shifts = []
    for pulse in pulses:
        before = residuals(edges, period, anchor, places,
                           pulse.time + BEFORE[0] * period, pulse.time + BEFORE[1] * period)
        after = residuals(edges, period, anchor, places,
                          pulse.time + AFTER[0] * period, pulse.time + AFTER[1] * period)
        shifts.append(after - before)
    return np.array(shifts)


def pulse_phases(edges, pulses, period):
    """Phase of each pulse on node n0_0, in cycles after its rising edge."""
    kicked = edges[0]
    phases = []
    for pulse in pulses:
        earlier = kicked[kicked <= pulse.time]
        if earlier.size == 0:
            raise SensitivityError("a pulse comes before the kicked node's first edge")
        phases.append(((pulse.time - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def measure(time, nodes, pulses, reference):
    """Phases (cycles), common phase advance per charge (cycles/C), period (s).

    reference is the pulse-free stretch (start, stop) in seconds.
    """
    edges = node_edges(time, nodes)
    period, anchor, places = free_running(edges, *reference)
    shifts = common_shifts(edges, pulses, period, anchor, places)
    charges = np.array([pulse.charge for pulse in pulses])
    # an edge that comes later is a phase that lags
    advance = -shifts / period / charges
    return pulse_phases(edges, pulses, period), advance, period


def fit(phases, advance, order=ORDER):
    return fourier.fit(phases, advance, order)


def linearity_pct(phases, advance, second):
    """Rms distance of the second-size samples from the first size's, against the first's rms.

    The first-size samples are interpolated to the second size's phases, which
    lie within a fraction of a percent of a cycle of them.
    """
    order = np.argsort(phases[~second])
    first_phase, first_advance = phases[~second][order], advance[~second][order]
    scale = np.sqrt(np.mean(first_advance ** 2))
    if scale == 0:
        raise SensitivityError("the first-size sensitivity is zero")
    expected = np.interp(phases[second], first_phase, first_advance, period=1.0)
    return float(100 * np.sqrt(np.mean((advance[second] - expected) ** 2)) / scale)
