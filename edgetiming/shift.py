# ------------------------------------------------------------------------------
# shift.py      test-mode result read from SO
# ------------------------------------------------------------------------------
"""Decode the pass bit and count that the test mode shifts out on SO."""

import numpy as np

from .edges import EdgeError, rising_edges

COUNT_BITS = 15
WORD_BITS = COUNT_BITS + 1


def sample(time, signal, at):
    """Signal values at the given times, by linear interpolation."""
    return np.interp(at, time, signal)


def read_word(time, so, tck, done, level, bits=WORD_BITS):
    """Bits of SO sampled on the first `bits` rising TCK edges after DONE rises.

    Returns the bits in the order shifted out (pass bit first, then the
    count from its most significant bit).
    """
    done_edges = rising_edges(time, done, level)
    if done_edges.size == 0:
        raise EdgeError("DONE never rises")
    clock = rising_edges(time, tck, level)
    clock = clock[clock > done_edges[0]]
    if clock.size < bits:
        raise EdgeError(f"only {clock.size} TCK edges after DONE, {bits} needed")
    values = sample(time, so, clock[:bits])
    margin = 0.2 * level
    if np.any(np.abs(values - level) < margin):
        raise EdgeError("SO is near mid-rail at a sampling edge")
    return [int(value > level) for value in values]


def decode(bits):
    """Pass bit and count from the shifted bits."""
    if len(bits) != WORD_BITS:
        raise EdgeError(f"{len(bits)} bits given, {WORD_BITS} expected")
    count = 0
    for bit in bits[1:]:
        count = 2 * count + bit
    return bits[0], count


def expected_count(window, ring_hz, reference_hz):
    """Tap 0 divided by four, counted over `window` reference cycles."""
    return window * ring_hz / (4.0 * reference_hz)


def word_ok(bits, window, ring_hz, reference_hz):
    passed, count = decode(bits)
    return int(passed == 1 and abs(count - expected_count(window, ring_hz, reference_hz)) <= 1)
