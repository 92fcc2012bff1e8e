# ------------------------------------------------------------------------------
# test_lockstate.py      tests of the running lock judgement
# ------------------------------------------------------------------------------
import numpy as np

from edgetiming import lockstate
from edgetiming.raw import read_raw
from synthetic import square, tap_times, write_raw

PERIOD = 2.5e-9
STEP = 2e-12


def taps_raw(path, times, stop):
    time = np.arange(0, stop, STEP)
    columns = [time] + [square(time, tap, PERIOD) for tap in times]
    write_raw(path, ["time"] + [f"v(tap{j})" for j in range(40)], columns)


def unlocked(cycles):
    """Taps 3 and 4 swapped in every cycle, so no cycle is ever ordered."""
    times = tap_times(cycles, PERIOD)
    times[3], times[4] = times[4], times[3]
    return times


def state_of(tmp_path, times, cycles):
    run, state = tmp_path / "lock.raw", tmp_path / "state.raw"
    taps_raw(run, times, cycles * PERIOD + 1e-9)
    code = lockstate.main([str(run), str(state)])
    return code, (read_raw(state)[0]["lock_done"][0] if state.exists() else None)


def test_confirmed_lock_ends_the_run(tmp_path):
    assert state_of(tmp_path, tap_times(40, PERIOD), 40) == (0, 1.0)


def test_lock_without_enough_confirming_cycles_runs_on(tmp_path):
    assert state_of(tmp_path, tap_times(30, PERIOD), 30) == (0, 0.0)


def test_no_lock_runs_on_until_the_cycle_limit(tmp_path):
    assert state_of(tmp_path, unlocked(50), 50) == (0, 0.0)
    assert state_of(tmp_path, unlocked(62), 62) == (0, 1.0)


def test_garbled_run_writes_no_state(tmp_path):
    run, state = tmp_path / "lock.raw", tmp_path / "state.raw"
    run.write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: 3\n")
    state.write_text("stale")
    assert lockstate.main([str(run), str(state)]) != 0
    assert not state.exists()
