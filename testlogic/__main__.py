# ------------------------------------------------------------------------------
# __main__.py      command entry for the logic bench and flow figures
# ------------------------------------------------------------------------------
import json
import pathlib
import sys

from . import flow, logs

USAGE = "usage: python3 -m testlogic bench LOG_DIR | flow WORK_DIR"


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise logs.LogError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise logs.LogError(f"{path} is not JSON: {error}") from None


# ==============================================================================
# Figures
# ==============================================================================
def bench(directory):
    failures = logs.bench_failures(read_text(directory / "bench.log"))
    unknowns = logs.reset_unknowns(read_text(directory / "reset.log"))
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


def flow_figures(work):
    results = work / "results" / "sky130hd" / "wr_test_logic" / "base"
    route_log = work / "logs" / "sky130hd" / "wr_test_logic" / "base" / "5_2_route.json"
    figures = work / "figures"

    setup, hold = flow.slacks(read_text(figures / "slack.txt"))
    violations = flow.route_violations(read_json(route_log))
    reports = {
        (corner, edge): read_json(figures / f"spread_{corner}_{edge}.json")
        for corner in flow.CORNERS
        for edge in flow.EDGES
    }
    spread, parts = flow.sampling_spread(reports)
    if not (results / "6_final.odb").is_file():
        raise logs.LogError("the flow left no routed database")

    for (corner, edge), value in parts.items():
        print(f"spread at the {corner} corner, tap {edge}: {value:.1f} ps")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"sampling_spread_ps = {spread:.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("bench", "flow"):
        print(USAGE, file=sys.stderr)
        return 2
    directory = pathlib.Path(argv[1])
    try:
        if argv[0] == "bench":
            bench(directory)
        else:
            flow_figures(directory)
    except logs.LogError as error:
        print(f"testlogic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
