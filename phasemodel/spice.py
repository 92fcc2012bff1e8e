# ------------------------------------------------------------------------------
# spice.py      ngspice runs of the phase model's decks
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess

from edgetiming.raw import RawError, read_raw, transient

ROOT = pathlib.Path(__file__).resolve().parent.parent
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|aborted|timestep too small",
                   re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    """An ngspice run that failed or left no usable result."""


def run(folder, name, text, raw=True):
    """Write NAME.sp in folder, run it and return the path of NAME.raw (or of its log)."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    result = folder / f"{name}.raw" if raw else log
    deck.write_text(text)
    if result.exists():
        result.unlink()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    problem = FATAL.search(output)
    if status != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {status}"
        raise SpiceError(f"ngspice run {name} failed ({reason}); see {log}")
    if not result.exists():
        raise SpiceError(f"ngspice run {name} wrote no {result.name}; see {log}")
    return result


def transient_plot(path):
    try:
        return transient(path)
    except RawError as error:
        raise SpiceError(str(error))


def plots(path):
    try:
        return read_raw(path)
    except RawError as error:
        raise SpiceError(str(error))
