# ------------------------------------------------------------------------------
# test_edges.py      tests of edge, spacing, order and lock figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from edgetiming import edges as timing
from synthetic import square, tap_times

PERIOD = 2.5e-9
LSB = PERIOD / 40


def cycles_of(times, start=0.0, stop=np.inf):
    return timing.Cycles(times, start, stop)


# ------------------------------------------------------------------------------
# Single edges
# ------------------------------------------------------------------------------

def test_rising_edges_of_a_sine_fall_on_known_times():
    time = np.linspace(0, 10e-9, 20001)
    voltage = 0.9 + 0.9 * np.sin(2 * np.pi * 400e6 * time)
    found = timing.rising_edges(time, voltage, 0.9)
    # the first crossing at time zero is not armed, so it is not an edge
    np.testing.assert_allclose(found, np.arange(1, 4) * PERIOD, atol=0.05e-12)


def test_ringing_on_an_edge_gives_one_edge():
    time = np.linspace(0, 4e-9, 4001)
    voltage = square(time, [1e-9], 2e-9, edge=200e-12)
    voltage += 0.05 * np.sin(2 * np.pi * 20e9 * time)
    assert timing.rising_edges(time, voltage, 0.9).size == 1


def test_falling_edges_are_not_rising_edges():
    time = np.linspace(0, 4e-9, 4001)
    voltage = 1.8 - square(time, [1e-9], 2e-9)
    found = timing.rising_edges(time, voltage, 0.9)
    np.testing.assert_allclose(found, [2e-9], atol=1e-15)


def test_tap_numbering_covers_every_tap_once():
    true = {timing.true_tap(ring, node) for ring in range(4) for node in range(5)}
    complement = {timing.complement_tap(ring, node) for ring in range(4) for node in range(5)}
    assert true | complement == set(range(40))
    assert timing.true_tap(1, 0) == 21 and timing.true_tap(0, 1) == 24


# ------------------------------------------------------------------------------
# Spacing and order
# ------------------------------------------------------------------------------

def test_even_train_reads_back_400_mhz_and_zero_error():
    cycles = cycles_of(tap_times(20, PERIOD))
    assert timing.frequency_mhz(cycles) == pytest.approx(400.0, rel=1e-9)
    error, _ = timing.spacing_error_lsb(cycles)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert timing.ordered_taps(cycles) == 40


def test_known_spacing_pattern_reads_back_exactly():
    spacing = np.ones(40)
    spacing[7], spacing[8] = 1.2, 0.8
    error, pair = timing.spacing_error_lsb(cycles_of(tap_times(20, PERIOD, spacing)))
    assert error == pytest.approx(0.2, abs=1e-9)
    assert pair in (7, 8)


@pytest.mark.parametrize("small_first", [True, False])
def test_worst_spacing_is_the_larger_in_either_order(small_first):
    spacing = np.ones(40)
    small, large = (3, 30) if small_first else (30, 3)
    spacing[small], spacing[small + 1] = 1.1, 0.9
    spacing[large], spacing[large + 1] = 0.7, 1.3
    error, pair = timing.spacing_error_lsb(cycles_of(tap_times(20, PERIOD, spacing)))
    assert error == pytest.approx(0.3, abs=1e-9)
    assert pair in (large, large + 1)


def test_swapped_taps_are_caught():
    times = tap_times(20, PERIOD)
    times[5], times[6] = times[6], times[5]
    cycles = cycles_of(times)
    assert timing.ordered_taps(cycles) < 40
    error, _ = timing.spacing_error_lsb(cycles)
    assert error > 1.5


def test_twenty_phase_pattern_fails_order_and_spacing():
    # rings 0 and 2 on the same ten phases, as with four inverting links
    spacing = np.tile([2.0, 0.0], 20)
    spacing[spacing == 0.0] = 1e-6
    spacing *= 40 / spacing.sum()
    cycles = cycles_of(tap_times(20, PERIOD, spacing))
    error, _ = timing.spacing_error_lsb(cycles)
    assert error > 0.9


def test_missing_edge_breaks_order_of_that_tap():
    times = tap_times(20, PERIOD)
    times[12] = np.delete(times[12], 10)
    cycles = cycles_of(times)
    assert not np.all(cycles.ordered()[:, 12])
    assert timing.ordered_taps(cycles) <= 39


def test_complement_offset_reads_back_its_sign():
    times = tap_times(20, PERIOD)
    for ring in range(4):
        for node in range(5):
            times[timing.complement_tap(ring, node)] = times[timing.complement_tap(ring, node)] + 0.1 * LSB
    assert timing.true_complement_offset_lsb(cycles_of(times[:], 5e-9)) == pytest.approx(0.1, abs=0.06)
    times = tap_times(20, PERIOD)
    for ring in range(4):
        for node in range(5):
            times[timing.true_tap(ring, node)] = times[timing.true_tap(ring, node)] + 0.1 * LSB
    times[0] = tap_times(20, PERIOD)[0]
    offset = timing.true_complement_offset_lsb(cycles_of(times, 5e-9))
    assert offset < 0


def test_ring_offsets_of_the_wanted_pattern():
    offsets = timing.ring_offsets_deg(tap_times(4, PERIOD), 0.0)
    np.testing.assert_allclose(offsets, [0, 189, 18, 207], atol=1e-6)


# ------------------------------------------------------------------------------
# Lock and period
# ------------------------------------------------------------------------------

def lock_train(cycles, bad_until):
    """Taps reversed in pairs before cycle `bad_until`, correct after."""
    good = tap_times(cycles, PERIOD)
    times = [np.array(tap) for tap in good]
    for tap in range(2, 40, 2):
        times[tap][:bad_until], times[tap - 1][:bad_until] = \
            good[tap - 1][:bad_until].copy(), good[tap][:bad_until].copy()
    return [np.sort(tap) for tap in times]


def test_lock_cycle_is_the_first_good_cycle():
    cycle, _ = timing.lock_cycle(cycles_of(lock_train(80, 20)))
    assert cycle == 20


def test_lock_needs_thirty_confirming_cycles():
    cycle, reason = timing.lock_cycle(cycles_of(lock_train(60, 35)))
    assert cycle is None and "confirm" in reason


def test_no_lock_when_never_ordered():
    cycle, _ = timing.lock_cycle(cycles_of(lock_train(80, 80)))
    assert cycle is None


def test_spacing_just_outside_the_limit_is_not_locked():
    spacing = np.ones(40)
    spacing[4], spacing[5] = 1.26, 0.74
    cycle, _ = timing.lock_cycle(cycles_of(tap_times(60, PERIOD, spacing)))
    assert cycle is None
    spacing[4], spacing[5] = 1.24, 0.76
    cycle, _ = timing.lock_cycle(cycles_of(tap_times(60, PERIOD, spacing)))
    assert cycle == 0


@pytest.mark.parametrize("longer_first", [True, False])
def test_period_deviation_takes_the_larger_either_way(longer_first):
    periods = np.full(30, PERIOD)
    long_index, short_index = (5, 20) if longer_first else (20, 5)
    periods[long_index] *= 1.03
    periods[short_index] *= 0.99
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    deviation = timing.period_deviation_pct(edges)
    mean = np.mean(periods)
    assert deviation == pytest.approx(100 * (PERIOD * 1.03 - mean) / mean, rel=1e-9)


def test_too_few_edges_raise():
    with pytest.raises(timing.EdgeError):
        timing.period_deviation_pct(np.array([0.0, 1e-9]))
    with pytest.raises(timing.EdgeError):
        timing.Cycles(tap_times(1, PERIOD)[:39])
