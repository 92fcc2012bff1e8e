# ------------------------------------------------------------------------------
# lockstate.py      lock judgement of a lock bench while it runs
# ------------------------------------------------------------------------------
"""Tell a running lock bench whether it may stop.

The lock decks stop at checkpoints, write the run so far and call
`python3 -m edgetiming.lockstate RUN.raw STATE.raw`. The state file is an
ngspice raw file with one vector, lock_done, which is 1 once the lock has
its confirming cycles or the run holds MAX_CYCLES whole cycles, and 0
otherwise. The deck loads it and resumes or ends. The figure itself is
still taken by the bench's post from the final raw file.
"""

import pathlib
import sys

from . import edges as timing
from .figures import TAP_LEVEL
from .raw import RawError, transient

MAX_CYCLES = 60


def lock_done(plot, max_cycles=MAX_CYCLES):
    """Whether the run may stop, and why."""
    edges = timing.tap_edges(plot, TAP_LEVEL)
    cycles = timing.Cycles(edges)
    cycle, reason = timing.lock_cycle(cycles)
    if cycle is not None:
        return True, reason
    if len(cycles) >= max_cycles:
        return True, f"{len(cycles)} whole cycles without a confirmed lock ({reason})"
    return False, reason


def state_text(done):
    return ("Title: lock state\n"
            "Date: none\n"
            "Plotname: lock state\n"
            "Flags: real\n"
            "No. Variables: 2\n"
            "No. Points: 1\n"
            "Variables:\n"
            "\t0\tindex\tnotype\n"
            "\t1\tlock_done\tnotype\n"
            "Values:\n"
            f" 0\t0\n\t{1 if done else 0}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m edgetiming.lockstate RUN.raw STATE.raw", file=sys.stderr)
        return 2
    run, state = (pathlib.Path(name) for name in argv)
    state.unlink(missing_ok=True)

    # no state file is written when the run can't be judged, so the
    # deck's load fails and the run ends in an error
    try:
        done, reason = lock_done(transient(run))
    except (RawError, timing.EdgeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lock state: {'done' if done else 'running'}, {reason}")
    state.write_text(state_text(done))
    return 0


if __name__ == "__main__":
    sys.exit(main())
