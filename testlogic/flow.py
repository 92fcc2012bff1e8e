# ------------------------------------------------------------------------------
# flow.py      slack, routing and sampling spread of the routed block
# ------------------------------------------------------------------------------
import math
import re

from .logs import LogError

TAPS = 40
CORNERS = ("slow", "fast")
EDGES = ("rise", "fall")

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


# ==============================================================================
# Slack and routing
# ==============================================================================
def slacks(text):
    """Worst setup and hold slack in ns, from the figures script's slack.txt."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("setup", "hold") or fields[0] in found:
            raise LogError(f"unexpected slack line: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise LogError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise LogError(f"slack is not finite: {line!r}")
        found[fields[0]] = value
    if set(found) != {"setup", "hold"}:
        raise LogError("setup or hold slack is missing")
    return found["setup"], found["hold"]


def route_violations(metrics):
    """DRC errors after detailed routing plus nets that break the antenna rule."""
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise LogError(f"routing metric {key} is missing or not a count")
        total += value
    return total


# ==============================================================================
# Sampling spread
# ==============================================================================
TAP_PORT = re.compile(r"tap\[(\d+)\]")
FLOP_D = re.compile(r"front\.sampler\[(\d+)\]\.flop/D")


def sampling_offsets(report):
    """Clock arrival at CLK less tap arrival at D, in seconds, for each flop.

    Both arrivals are taken from the start of their own path, so the
    input delay and the clock edge time drop out.
    """
    offsets = {}
    for check in report.get("checks", []):
        start = TAP_PORT.fullmatch(check.get("startpoint", ""))
        end = FLOP_D.fullmatch(check.get("endpoint", ""))
        if start is None or end is None or start.group(1) != end.group(1):
            raise LogError(f"path {check.get('startpoint')} to {check.get('endpoint')} is not a tap to its flop")
        tap = int(start.group(1))
        if tap in offsets:
            raise LogError(f"tap {tap} is reported twice")
        try:
            data = check["data_arrival_time"] - check["source_path"][0]["arrival"]
            clock_path = check["target_clock_path"]
            clock = clock_path[-1]["arrival"] - clock_path[0]["arrival"]
        except (KeyError, IndexError, TypeError):
            raise LogError(f"path of tap {tap} lacks its arrivals") from None
        if not clock_path[-1].get("pin", "").endswith("/CLK"):
            raise LogError(f"clock path of tap {tap} does not end on a CLK pin")
        offsets[tap] = clock - data
    if sorted(offsets) != list(range(TAPS)):
        missing = sorted(set(range(TAPS)) - set(offsets))
        raise LogError(f"taps missing from the report: {missing}")
    return offsets


def spread_ps(offsets):
    values = list(offsets.values())
    return (max(values) - min(values)) * 1e12


def sampling_spread(reports):
    """Largest spread over the corners and tap edges, with each part by name."""
    parts = {}
    for corner in CORNERS:
        for edge in EDGES:
            if (corner, edge) not in reports:
                raise LogError(f"no spread report for the {corner} corner, tap {edge}")
            parts[(corner, edge)] = spread_ps(sampling_offsets(reports[(corner, edge)]))
    return max(parts.values()), parts
