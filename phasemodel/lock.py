# ------------------------------------------------------------------------------
# lock.py      lock time and model agreement from link lags
# ------------------------------------------------------------------------------
"""Lock time of the four rings, the same for the model and the transistors.

Phases are in cycles and times in periods. Ring r's phase is theta[r], and
link r carries ring r-1 into ring r, so its lag is theta[r-1] - theta[r]
(link 0 is the closing link from ring 3). In the wanted mode every main link
lags its ideal polarity by 9 degrees, which puts ring r 189r degrees after
ring 0.
"""

import numpy as np

RINGS = 4
LSB = 1.0 / 40
LOCK_BAND = 0.25 * LSB
CONFIRM_PERIODS = 2.0
ROTATION_BAND = 4.5 * LSB
WANTED_LAGS = np.array([153.0, 189.0, 189.0, 189.0]) / 360.0


class NoLock(Exception):
    """A run that does not settle into the wanted mode."""


def wrapped(cycles):
    """Phase difference folded into [-0.5, 0.5) cycles."""
    return (np.asarray(cycles) + 0.5) % 1.0 - 0.5


def link_lags(phases):
    """Lags of the four links from ring phases, one row per sample."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape[1] != RINGS:
        raise NoLock(f"ring phases must have {RINGS} columns")
    return np.roll(phases, 1, axis=1) - phases


def final_lags(time, lags, confirm=CONFIRM_PERIODS):
    """Mean lags over the last `confirm` periods, which must stay within the band."""
    time = np.asarray(time, dtype=float)
    tail = time >= time[-1] - confirm
    if time[-1] - time[0] < confirm or np.count_nonzero(tail) < 2:
        raise NoLock(f"the run is shorter than the {confirm:g} confirming periods")
    reference = lags[tail][-1]
    final = reference + np.mean(wrapped(lags[tail] - reference), axis=0)
    spread = np.max(np.abs(wrapped(lags[tail] - final)))
    if spread > LOCK_BAND:
        raise NoLock(f"link lags still move by {spread / LSB:.2f} LSB in the last "
                     f"{confirm:g} periods")
    return final


def check_rotation(final):
    """Fail unless every final lag lies near the wanted mode's."""
    error = np.abs(wrapped(final - WANTED_LAGS))
    if np.any(error > ROTATION_BAND):
        worst = int(np.argmax(error))
        raise NoLock(f"link {worst} settles {error[worst] / LSB:.1f} LSB from the wanted "
                     f"mode (lags {np.round(final * 360, 1).tolist()} degrees)")


def lock_time(time, phases, confirm=CONFIRM_PERIODS):
    """Time in periods after which every link lag stays within 0.25 LSB of its final value.

    The crossing of the band is interpolated between samples, and the result is
    given to a hundredth of a period. Raises NoLock when the run has not settled
    in the wanted mode with `confirm` periods to spare.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise NoLock("sample times must increase")
    lags = link_lags(phases)
    if lags.shape[0] != time.size:
        raise NoLock("one row of phases is needed for every sample time")
    if not np.all(np.isfinite(lags)):
        raise NoLock("ring phases hold values that are not finite")

    final = final_lags(time, lags, confirm)
    check_rotation(final)

    distance = np.abs(wrapped(lags - final))
    outside = np.nonzero(np.any(distance > LOCK_BAND, axis=1))[0]
    if outside.size == 0:
        return round(float(time[0]), 2)
    last = int(outside[-1])
    if last + 1 >= time.size:
        raise NoLock("link lags leave the band at the end of the run")

    # each lag that is out at the last outside sample crosses back before the next
    crossings = []
    for link in np.nonzero(distance[last] > LOCK_BAND)[0]:
        before, after = distance[last, link], distance[last + 1, link]
        share = (before - LOCK_BAND) / (before - after)
        crossings.append(time[last] + share * (time[last + 1] - time[last]))
    locked = max(crossings)
    if locked > time[-1] - confirm:
        raise NoLock(f"lock at {locked:.2f} periods leaves fewer than {confirm:g} "
                     f"confirming periods")
    return round(float(locked), 2)


def agreement_pct(model_periods, transistor_periods):
    """|model - transistors| / transistors in percent, only when both lock."""
    if model_periods is None or transistor_periods is None:
        missing = [name for name, value in (("model", model_periods),
                                            ("transistors", transistor_periods)) if value is None]
        raise NoLock(f"no lock time from the {' and the '.join(missing)}, so no agreement")
    if not (np.isfinite(model_periods) and np.isfinite(transistor_periods)):
        raise NoLock("a lock time is not finite")
    if transistor_periods <= 0:
        raise NoLock("the transistors' lock time must be positive")
    return 100.0 * abs(model_periods - transistor_periods) / transistor_periods
