# ------------------------------------------------------------------------------
# rings.py      ring phases from the ring nodes' crossings
# ------------------------------------------------------------------------------
"""Ring phases of the transistor array, resolved within the cycle.

Node n[r][k] rises through half the rail when ring r's phase theta[r] is
0.6k cycles, since each stage inverts and delays by a tenth of the period,
and it falls half a period later. Each of the ten crossings of a ring gives
one sample of its phase, once the crossing's own static offset, read from
the settled end of the run, is taken out.
"""

import numpy as np

from edgetiming.edges import rising_edges
from .lock import RINGS, wrapped

STAGES = 5
STAGE_SHIFT = 0.6
LEVEL = 0.9
HYSTERESIS = 0.1


class PhaseError(Exception):
    """Node waveforms that do not give ring phases."""


def node_name(ring, node):
    return f"n{ring}_{node}"


def crossings(time, voltage, level=LEVEL):
    """Rising and falling crossing times of one node."""
    rising = rising_edges(time, voltage, level, HYSTERESIS)
    falling = rising_edges(time, -np.asarray(voltage), -level, HYSTERESIS)
    return rising, falling


def period_of(edges):
    """Mean period over the last few rising edges of every node given."""
    spans = []
    for times in edges:
        if times.size < 4:
            raise PhaseError("a node has fewer than four rising edges")
        spans.append(np.mean(np.diff(times[-4:])))
    return float(np.mean(spans))


def ring_phases(time, nodes, settled_periods=3.0):
    """Sample times (s) and each ring's unwrapped phase (cycles) on a common grid.

    nodes maps (ring, node) to a voltage array. Returns the grid in seconds, the
    phases as an array of one column per ring, and the period in seconds.
    """
    time = np.asarray(time, dtype=float)
    rising = {}
    falling = {}
    for key, voltage in nodes.items():
        rising[key], falling[key] = crossings(time, voltage)
    missing = [key for key in _keys() if key not in rising]
    if missing:
        raise PhaseError(f"node {node_name(*missing[0])} is not in the run")
    period = period_of(rising.values())

    settled = time[-1] - settled_periods * period
    if settled <= time[0]:
        raise PhaseError("the run is shorter than its settled stretch")
    samples = []
    for ring in range(RINGS):
        times, places = _ring_samples(ring, rising, falling, period, settled)
        samples.append((times, places))

    start = max(times[0] for times, _ in samples)
    stop = min(times[-1] for times, _ in samples)
    if stop - start < 2 * period:
        raise PhaseError("the rings' crossings overlap for less than two periods")
    grid = np.arange(start, stop, period / 500)
    phases = np.column_stack([np.interp(grid, times, places) for times, places in samples])
    return grid, phases, period


def _keys():
    return [(ring, node) for ring in range(RINGS) for node in range(STAGES)]


def _ring_samples(ring, rising, falling, period, settled):
    """Crossing times of one ring and its unwrapped phase at each."""
    kinds = []
    for node in range(STAGES):
        nominal = STAGE_SHIFT * node
        kinds.append((rising[(ring, node)], nominal, True))
        kinds.append((falling[(ring, node)], nominal + 0.5, False))

    # static offset of each crossing, from the settled stretch
    offsets = []
    for times, nominal, _ in kinds:
        tail = times[times >= settled]
        if tail.size < 2:
            raise PhaseError(f"ring {ring} has a node with too few settled crossings")
        offsets.append(_circular_mean(tail / period - nominal))
    offsets = np.array(offsets)
    ring_offset = _circular_mean(np.array([o for o, kind in zip(offsets, kinds) if kind[2]]))
    corrections = wrapped(offsets - ring_offset)

    times = np.concatenate([kind[0] for kind in kinds])
    places = np.concatenate([np.full(kind[0].size, kind[1] + correction)
                             for kind, correction in zip(kinds, corrections)])
    order = np.argsort(times)
    times, places = times[order], places[order]
    if times.size < 2 * STAGES:
        raise PhaseError(f"ring {ring} has fewer than one cycle of crossings")

    # the phase advances by about a tenth of a cycle from one crossing to the next
    unwrapped = places.copy()
    for index in range(1, unwrapped.size):
        step = wrapped(places[index] - unwrapped[index - 1])
        unwrapped[index] = unwrapped[index - 1] + step
    return times, unwrapped


def _circular_mean(cycles):
    cycles = np.asarray(cycles, dtype=float)
    return float(np.angle(np.mean(np.exp(2j * np.pi * cycles))) / (2 * np.pi))
