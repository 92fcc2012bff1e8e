# ------------------------------------------------------------------------------
# coupling.py      averaged coupling functions of the links
# ------------------------------------------------------------------------------
"""Averaged coupling of each link, after the sensitivity-function method.

A link drives current (v_driver - v_node) / R into its far node. Averaged
over a cycle against the node's sensitivity, it moves the far ring's phase
at a rate that depends only on the lag between the two rings. Every series
here is a function of a link's lag behind its ideal polarity, in cycles.
"""

import re

import numpy as np

from . import fourier
from .lock import RINGS, wrapped
from .rings import STAGES, STAGE_SHIFT

ORDER = 9
GRID = 256
RAIL = 1.8


class CouplingError(Exception):
    """Link data that cannot give a coupling function."""


# ------------------------------------------------------------------------------
# Links of the schematic
# ------------------------------------------------------------------------------

KINDS = {"wr_core_invert": 0.5, "wr_core_follow": 0.0, "wr_core_close": 0.0}
LINE = re.compile(r"^(x[mk])(\d)(\d)\s+n(\d)_(\d)\s+n(\d)_(\d)\s+\S+\s+\S+\s+(\S+)\s+length=(\S+)",
                  re.IGNORECASE)


class Link:
    def __init__(self, name, source, target, kind, length):
        self.name = name
        self.source = source
        self.target = target
        self.kind = kind
        self.length = length
        self.main = name.startswith("xm")
        self.polarity = KINDS[kind]

    @property
    def driver(self):
        return f"{self.name}_c"

    @property
    def shift(self):
        """Ring phase difference, source less target, at zero lag."""
        return (self.polarity + STAGE_SHIFT * (self.source[1] - self.target[1])) % 1.0


def links_of(schematic_text):
    links = []
    for line in schematic_text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        prefix, _, _, source_ring, source_node, target_ring, target_node, kind, length = match.groups()
        if kind not in KINDS:
            raise CouplingError(f"link {line.split()[0]} is of unknown kind {kind}")
        name = line.split()[0].lower()
        links.append(Link(name, (int(source_ring), int(source_node)),
                          (int(target_ring), int(target_node)), kind, float(length)))
    if len(links) != 2 * RINGS * STAGES:
        raise CouplingError(f"{len(links)} links found in the core schematic, "
                            f"{2 * RINGS * STAGES} expected")
    return links


# ------------------------------------------------------------------------------
# Waveforms against phase
# ------------------------------------------------------------------------------

def cycle_average(time, voltage, edges, start, stop):
    """Mean cycle of a voltage on a phase grid of a node with the given rising edges.

    Each whole cycle of the node in [start, stop) is resampled on one phase grid
    and the cycles are averaged, so uneven time steps weigh nothing.
    """
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise CouplingError("a waveform needs one whole cycle of its reference node")
    grid = np.arange(GRID) / GRID
    cycles = [np.interp(begin + grid * (end - begin), time, voltage)
              for begin, end in zip(inside[:-1], inside[1:])]
    return grid, np.mean(cycles, axis=0)


def waveform(time, voltage, edges, start, stop):
    """Series of a voltage against the phase of a node with the given rising edges."""
    return fourier.fit(*cycle_average(time, voltage, edges, start, stop), ORDER)


# ------------------------------------------------------------------------------
# Coupling functions
# ------------------------------------------------------------------------------

def link_coupling(sensitivity, driver, node, link_ohms, output_ohms, locked, period):
    """Series in the node-phase difference (source less far node) of the rate, cycles per period.

    driver is the driver output against its source node's phase, node the far
    node against its own, and sensitivity the far ring's advance per charge.
    output_ohms gives the driver's own resistance with its output low and high,
    and locked is the node-phase difference at lock, where the recorded current
    (driver less node, over the resistor) holds.
    """
    grid = np.arange(GRID) / GRID
    drive = driver(grid)
    current = (drive - node(grid - locked)) / link_ohms

    # The driver is a source behind its own resistance, so a far node that
    # moves away from lock draws less current than the resistor alone allows.
    low, high = output_ohms
    output = low + (high - low) * np.clip(drive / RAIL, 0.0, 1.0)
    conductance = 1.0 / (link_ohms + output)
    source = fourier.fit(grid, conductance * (drive + output * current), ORDER)
    load = fourier.fit(grid, conductance, ORDER)
    node_weighted = fourier.fit(grid, sensitivity(grid) * node(grid), ORDER)
    return (fourier.correlation(sensitivity, source)
            + fourier.correlation(node_weighted, load) * -1.0) * period


class Pair:
    """Sum of the five links from one ring into another, as a series in lag."""

    def __init__(self, source, target, main, series, shift):
        self.source = source
        self.target = target
        self.main = main
        self.series = series
        self.shift = shift

    def rate(self, difference):
        return self.series(np.asarray(difference) - self.shift)

    def slope(self, difference):
        return self.series.derivative()(np.asarray(difference) - self.shift)


def pairs(links, sensitivity, drivers, nodes, link_ohms, output_ohms, differences, period):
    """Coupling pairs from fitted driver and node waveforms.

    drivers maps a link name and nodes a (ring, node) key to its series,
    link_ohms a resistor length to its resistance, output_ohms a link kind to
    its driver's resistance (low, high), and differences a (source, target)
    ring pair to its phase difference at lock.
    """
    grouped = {}
    for link in links:
        if link.length not in link_ohms or link.kind not in output_ohms:
            raise CouplingError(f"no resistance for link {link.name}")
        locked = differences[(link.source[0], link.target[0])] \
            - STAGE_SHIFT * (link.source[1] - link.target[1])
        in_node_phase = link_coupling(sensitivity, drivers[link.name], nodes[link.target],
                                      link_ohms[link.length], output_ohms[link.kind], locked, period)
        series = in_node_phase.shifted(link.polarity)
        key = (link.source[0], link.target[0])
        entry = grouped.setdefault(key, {"main": link.main, "shift": link.shift, "series": None})
        if abs(wrapped(entry["shift"] - link.shift)) > 1e-9 or entry["main"] != link.main:
            raise CouplingError(f"links from ring {key[0]} to ring {key[1]} are not alike")
        entry["series"] = series if entry["series"] is None else entry["series"] + series
    return [Pair(source, target, entry["main"], entry["series"], entry["shift"])
            for (source, target), entry in sorted(grouped.items())]


def output_resistances(log):
    """Driver resistance (low, high) of each link kind from the driver run's log."""
    found = {}
    for kind, level, ohms in re.findall(r"^driver (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        found.setdefault(kind, {})["high" if float(level) > RAIL / 2 else "low"] = float(ohms)
    result = {}
    for kind, states in found.items():
        if set(states) != {"low", "high"} or not all(0 < value < 1e6 for value in states.values()):
            raise CouplingError(f"driver {kind} lacks a plausible resistance in both states: {states}")
        result[kind] = (states["low"], states["high"])
    if not result:
        raise CouplingError("the driver run printed no resistance")
    return result


def jacobian(pairs_list, differences):
    """Linearised rates of the four rings; differences maps (source, target) to its phase difference."""
    matrix = np.zeros((RINGS, RINGS))
    for pair in pairs_list:
        slope = float(pair.slope(differences[(pair.source, pair.target)]))
        matrix[pair.target, pair.source] += slope
        matrix[pair.target, pair.target] -= slope
    return matrix


def kick_weights(matrix):
    """Share of a one-ring kick that stays as a common shift, for every ring.

    The left null vector of the linearised array, scaled to sum to one.
    """
    values, vectors = np.linalg.eig(matrix.T)
    index = int(np.argmin(np.abs(values)))
    weights = np.real(vectors[:, index])
    if abs(np.sum(weights)) < 1e-12:
        raise CouplingError("the array has no common mode")
    weights = weights / np.sum(weights)
    if np.any(weights <= 0):
        raise CouplingError(f"kick weights {np.round(weights, 3).tolist()} are not all positive")
    return weights
