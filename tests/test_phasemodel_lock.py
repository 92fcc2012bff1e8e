# ------------------------------------------------------------------------------
# test_phasemodel_lock.py      lock time and agreement of the phase model
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from phasemodel.lock import LOCK_BAND, LSB, WANTED_LAGS, NoLock, agreement_pct, lock_time

PERIODS = 12.0


def phases_from_lags(lags):
    """Ring phases whose link lags are the given ones (links 1 to 3; link 0 follows)."""
    phases = np.zeros((lags.shape[0], 4))
    for ring in range(1, 4):
        phases[:, ring] = phases[:, ring - 1] - lags[:, ring - 1]
    return phases


def settling(time, amplitude, tau, links=(1,)):
    """Wanted lags with an exponential error on the given links."""
    lags = np.tile(WANTED_LAGS[1:], (time.size, 1))
    for link in links:
        lags[:, link] += amplitude * np.exp(-time / tau)
    return phases_from_lags(lags)


# ------------------------------------------------------------------------------
# Known trajectories
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.1, 0.2])
def test_exponential_settling(tau):
    time = np.arange(0, PERIODS, 0.002)
    amplitude = 170 / 360
    expected = tau * np.log(amplitude / LOCK_BAND)
    assert lock_time(time, settling(time, amplitude, tau)) == pytest.approx(expected, abs=0.011)


def test_twice_the_time_constant_doubles_the_lock():
    time = np.arange(0, PERIODS, 0.002)
    short = lock_time(time, settling(time, 0.3, 0.15))
    long = lock_time(time, settling(time, 0.3, 0.30))
    assert long == pytest.approx(2 * short, abs=0.02)


def test_crossing_between_samples_is_interpolated():
    time = np.arange(0, PERIODS, 0.1)
    lags = np.tile(WANTED_LAGS[1:], (time.size, 1))
    # one link comes in linearly and crosses the band at 0.537 periods
    ramp = np.clip(LOCK_BAND * (1 + (0.537 - time) / 0.2), 0, None)
    lags[:, 1] += ramp
    assert lock_time(time, phases_from_lags(lags)) == pytest.approx(0.54, abs=1e-9)


def test_a_negative_error_counts_like_a_positive_one():
    time = np.arange(0, PERIODS, 0.002)
    assert lock_time(time, settling(time, -0.3, 0.15)) == lock_time(time, settling(time, 0.3, 0.15))


def test_closing_link_alone_is_judged():
    time = np.arange(0, PERIODS, 0.002)
    lags = np.tile(WANTED_LAGS[1:], (time.size, 1))
    phases = phases_from_lags(lags)
    # ring 0 alone moves, which moves link 1 and the closing link
    phases[:, 0] += 0.2 * np.exp(-time / 0.1)
    assert lock_time(time, phases) == pytest.approx(0.1 * np.log(0.2 / LOCK_BAND), abs=0.011)


# ------------------------------------------------------------------------------
# Runs that do not lock
# ------------------------------------------------------------------------------

def test_reversed_rotation_does_not_lock():
    time = np.arange(0, PERIODS, 0.01)
    forward = settling(time, 0.3, 0.15)
    with pytest.raises(NoLock, match="wanted mode"):
        lock_time(time, -forward)


def test_other_uniform_solution_does_not_lock():
    time = np.arange(0, PERIODS, 0.01)
    lags = np.tile(WANTED_LAGS[1:] + 90 / 360, (time.size, 1))
    with pytest.raises(NoLock, match="wanted mode"):
        lock_time(time, phases_from_lags(lags))


def test_lags_still_moving_do_not_lock():
    time = np.arange(0, PERIODS, 0.01)
    lags = np.tile(WANTED_LAGS[1:], (time.size, 1))
    lags[:, 0] += 2 * LSB * np.sin(2 * np.pi * time / 3)
    with pytest.raises(NoLock, match="still move"):
        lock_time(time, phases_from_lags(lags))


def test_lock_too_late_to_confirm_fails():
    time = np.arange(0, 3.0, 0.01)
    with pytest.raises(NoLock):
        lock_time(time, settling(time, 0.4, 0.5))


def test_garbled_phases_fail():
    time = np.arange(0, PERIODS, 0.01)
    phases = settling(time, 0.3, 0.15)
    phases[5, 2] = np.nan
    with pytest.raises(NoLock, match="not finite"):
        lock_time(time, phases)
    with pytest.raises(NoLock, match="columns"):
        lock_time(time, phases[:, :3])
    with pytest.raises(NoLock, match="increase"):
        lock_time(time[::-1], phases)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_agreement_is_taken_against_the_transistors():
    assert agreement_pct(1.0, 0.8) == pytest.approx(25.0)
    assert agreement_pct(0.8, 1.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistors", [(None, 0.8), (0.8, None), (None, None)])
def test_agreement_needs_both_locks(model, transistors):
    with pytest.raises(NoLock, match="no lock time"):
        agreement_pct(model, transistors)


def test_agreement_refuses_a_zero_transistor_lock():
    with pytest.raises(NoLock):
        agreement_pct(0.5, 0.0)
