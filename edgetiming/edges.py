# ------------------------------------------------------------------------------
# edges.py      tap edges, spacing, order, lock and period figures
# ------------------------------------------------------------------------------
"""Edge timing of the 40 taps.

Tap j's rising edge ideally follows tap 0's by j/40 of the period. A cycle
runs from one rising edge of tap 0 to the next. Spacings are in LSB, one LSB
being the cycle's period over 40.
"""

import numpy as np

TAPS = 40
RINGS = 4
STAGES = 5


class EdgeError(Exception):
    """Edges that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Tap numbering
# ------------------------------------------------------------------------------

def true_tap(ring, node):
    """Tap that rises with ring node n[ring][node]."""
    return (21 * ring + 24 * node) % TAPS


def complement_tap(ring, node):
    return (true_tap(ring, node) + TAPS // 2) % TAPS


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rising_edges(time, voltage, level, hysteresis=0.1):
    """Times where voltage rises through level, by linear interpolation.

    An edge counts only after the signal has been below level - hysteresis,
    so ringing and noise on a slow edge give one edge, not several.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise EdgeError("time and voltage must be equal, non-empty vectors")

    low = level - hysteresis
    above = voltage >= level
    candidates = np.nonzero(~above[:-1] & above[1:])[0]
    below_low = np.nonzero(voltage < low)[0]

    edges = []
    last_index = -1
    for index in candidates:
        # armed when the signal went below the low threshold since the last edge
        armed = np.searchsorted(below_low, last_index + 1)
        if armed >= below_low.size or below_low[armed] > index:
            continue
        v0, v1 = voltage[index], voltage[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        last_index = index
    return np.array(edges)


def tap_edges(plot, level, names=None):
    """Rising edges of the 40 taps from a transient plot."""
    names = names or [f"v(tap{j})" for j in range(TAPS)]
    time = plot["time"]
    return [rising_edges(time, plot[name], level) for name in names]


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

class Cycles:
    """Tap positions in each cycle of tap 0 inside a time window.

    positions[c, j] is tap j's edge nearest to its ideal place in cycle c
    (nan where tap j has no edge within half a period of it), and counts[c, j]
    is how many edges tap j has inside the cycle.
    """

    def __init__(self, edges, start=0.0, stop=np.inf):
        if len(edges) != TAPS:
            raise EdgeError(f"{len(edges)} taps given, {TAPS} needed")
        reference = np.asarray(edges[0])
        reference = reference[(reference >= start) & (reference <= stop)]
        if reference.size < 2:
            raise EdgeError("tap 0 has fewer than two rising edges in the window")
        self.begin = reference[:-1]
        self.end = reference[1:]
        self.period = self.end - self.begin
        cycles = self.begin.size

        self.positions = np.full((cycles, TAPS), np.nan)
        self.counts = np.zeros((cycles, TAPS), dtype=int)
        self.positions[:, 0] = self.begin
        self.counts[:, 0] = 1
        for tap in range(1, TAPS):
            times = np.asarray(edges[tap])
            if times.size == 0:
                continue
            ideal = self.begin + tap * self.period / TAPS
            nearest = np.clip(np.searchsorted(times, ideal), 1, times.size - 1) \
                if times.size > 1 else np.zeros(cycles, dtype=int)
            before = times[np.maximum(nearest - 1, 0)]
            after = times[nearest]
            choice = np.where(np.abs(before - ideal) <= np.abs(after - ideal), before, after)
            inside = np.abs(choice - ideal) < self.period / 2
            self.positions[:, tap] = np.where(inside, choice, np.nan)
            first = np.searchsorted(times, self.begin)
            last = np.searchsorted(times, self.end)
            self.counts[:, tap] = last - first

    def __len__(self):
        return self.begin.size

    def spacings(self):
        """Spacing from tap j to tap j+1 in each cycle, in LSB."""
        following = np.column_stack([self.positions[:, 1:], self.end])
        return (following - self.positions) / (self.period[:, None] / TAPS)

    def ordered(self):
        """Per cycle and tap: one edge inside the cycle, after tap j-1 and before tap j+1."""
        spacing = self.spacings()
        known = np.isfinite(spacing)
        positive = known & (spacing > 0)
        previous = np.roll(positive, 1, axis=1)
        return (self.counts == 1) & positive & previous


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def frequency_mhz(cycles):
    return 1e-6 / np.mean(cycles.period)


def spacing_error_lsb(cycles):
    """Worst over the 40 pairs of the mean spacing's distance from one LSB.

    Returns the error and the pair (j, j+1) it belongs to.
    """
    spacing = cycles.spacings()
    if np.any(~np.isfinite(spacing)):
        raise EdgeError("a tap has no edge near its place, so spacing is undefined")
    error = np.abs(np.mean(spacing, axis=0) - 1.0)
    worst = int(np.argmax(error))
    return float(error[worst]), worst


def spacing_sigma_lsb(cycles):
    """Worst cycle-to-cycle standard deviation of one spacing."""
    spacing = cycles.spacings()
    if len(cycles) < 2 or np.any(~np.isfinite(spacing)):
        raise EdgeError("spacing sigma needs two cycles with every tap present")
    return float(np.max(np.std(spacing, axis=0, ddof=1)))


def ordered_taps(cycles):
    """Taps whose edges come once a cycle in the correct rotation in every cycle."""
    return int(np.sum(np.all(cycles.ordered(), axis=0)))


def true_complement_offset_lsb(cycles):
    """Mean over ring nodes of the complement tap's distance from half a period after the true tap."""
    offsets = []
    for ring in range(RINGS):
        for node in range(STAGES):
            true, complement = true_tap(ring, node), complement_tap(ring, node)
            delay = (cycles.positions[:, complement] - cycles.positions[:, true]) % cycles.period
            offsets.append(np.mean(delay / (cycles.period / TAPS)) - TAPS / 2)
    offsets = np.array(offsets)
    if np.any(~np.isfinite(offsets)):
        raise EdgeError("a true or complement tap has no edge near its place")
    return float(np.mean(offsets))


def ring_offsets_deg(edges, at_time):
    """Phase of each ring's node 0 after ring 0's, from the first edges after at_time."""
    reference = np.asarray(edges[0])
    reference = reference[reference >= at_time]
    if reference.size < 2:
        raise EdgeError("tap 0 has no whole cycle after the given time")
    begin, period = reference[0], reference[1] - reference[0]
    offsets = []
    for ring in range(RINGS):
        times = np.asarray(edges[true_tap(ring, 0)])
        times = times[times >= begin]
        if times.size == 0:
            raise EdgeError(f"ring {ring} node 0 has no edge after the given time")
        offsets.append(float(360.0 * ((times[0] - begin) % period) / period))
    return offsets


def lock_cycle(cycles, limit_lsb=0.25, window=4, confirm=30):
    """First cycle after which every cycle is ordered and every spacing,
    averaged over the cycle and the next window-1, is within limit_lsb.

    Returns (cycle, reason): cycle is None when lock is not confirmed by
    at least `confirm` judged cycles, and reason says why.
    """
    count = len(cycles)
    judged = count - window + 1
    if judged < confirm:
        return None, f"only {count} whole cycles, too few to confirm a lock"

    ordered = np.all(cycles.ordered(), axis=1)
    spacing = cycles.spacings()
    good = np.zeros(judged, dtype=bool)
    for cycle in range(judged):
        span = slice(cycle, cycle + window)
        if not np.all(ordered[span]):
            continue
        mean = np.mean(spacing[span], axis=0)
        good[cycle] = np.all(np.abs(mean - 1.0) <= limit_lsb)

    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if first >= judged:
        return None, "the last judged cycle is not locked"
    if judged - first < confirm:
        return None, (f"locked from cycle {first}, but only {judged - first} "
                      f"confirming cycles follow ({confirm} needed)")
    return first, f"locked from cycle {first}, {judged - first} cycles confirm it"


def period_deviation_pct(edges, start=0.0, stop=np.inf):
    """Largest distance of one period of tap 0 from the mean period, in percent."""
    times = np.asarray(edges)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise EdgeError("fewer than two whole periods in the window")
    period = np.diff(times)
    mean = np.mean(period)
    return float(100.0 * np.max(np.abs(period - mean)) / mean)


# ------------------------------------------------------------------------------
# Ring nodes
# ------------------------------------------------------------------------------

def node_error_lsb(edges, start=0.0, stop=np.inf):
    """Worst distance of a ring node's mean rising edge from its ideal place.

    edges[ring][node] holds the rising edges of n[ring][node], which ideally
    come true_tap(ring, node) LSB after n[0][0]'s in each cycle of n[0][0].
    The common offset of the 20 nodes is removed. Returns the error in LSB
    and the (ring, node) it belongs to.
    """
    if len(edges) != RINGS or any(len(ring) != STAGES for ring in edges):
        raise EdgeError(f"{RINGS} rings of {STAGES} nodes needed")
    reference = np.asarray(edges[0][0])
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 2:
        raise EdgeError("node n0_0 has fewer than two rising edges in the window")
    begin = reference[:-1]
    period = np.diff(reference)
    lsb = period / TAPS

    places = np.zeros((RINGS, STAGES))
    for ring in range(RINGS):
        for node in range(STAGES):
            times = np.asarray(edges[ring][node])
            if times.size == 0:
                raise EdgeError(f"node n{ring}_{node} has no rising edge")
            ideal = begin + true_tap(ring, node) * lsb
            nearest = times[np.argmin(np.abs(times[None, :] - ideal[:, None]), axis=1)]
            offset = (nearest - ideal) / lsb
            if np.any(np.abs(offset) >= TAPS / 2):
                raise EdgeError(f"node n{ring}_{node} has no edge within half a period of its place")
            places[ring, node] = np.mean(offset)

    error = np.abs(places - np.mean(places))
    ring, node = np.unravel_index(int(np.argmax(error)), error.shape)
    return float(error[ring, node]), (int(ring), int(node))
