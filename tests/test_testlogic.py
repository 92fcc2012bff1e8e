# ------------------------------------------------------------------------------
# test_testlogic.py      tests of the logic bench and flow figures
# ------------------------------------------------------------------------------
import json
import pathlib

import pytest

from testlogic import flow, logs
from testlogic.__main__ import main

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


# ==============================================================================
# Bench log
# ==============================================================================
def test_clean_bench_has_no_failure():
    assert logs.bench_failures(case("bench_clean.log")) == 0


def test_failures_are_counted():
    assert logs.bench_failures(case("bench_two_failures.log")) == 2


@pytest.mark.parametrize("name", ["bench_truncated.log", "bench_miscounted.log", "bench_garbled.log"])
def test_broken_bench_log_fails(name):
    with pytest.raises(logs.LogError):
        logs.bench_failures(case(name))


def test_empty_bench_log_fails():
    with pytest.raises(logs.LogError):
        logs.bench_failures("")


# ==============================================================================
# Reset log
# ==============================================================================
def test_clean_reset_has_no_unknown():
    assert logs.reset_unknowns(case("reset_clean.log")) == 0


def test_unknowns_add_over_runs_and_phases():
    assert logs.reset_unknowns(case("reset_unknowns.log")) == 18


@pytest.mark.parametrize(
    "name", ["reset_no_done.log", "reset_missing_phase.log", "reset_truncated.log", "reset_garbled.log"]
)
def test_broken_reset_log_fails(name):
    with pytest.raises(logs.LogError):
        logs.reset_unknowns(case(name))


def test_missing_logs_fail(tmp_path, capsys):
    assert main(["bench", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# ==============================================================================
# Slack and routing
# ==============================================================================
ROUTE, ANTENNA = flow.ROUTE_KEYS


def test_slacks_read_back():
    assert flow.slacks("setup 0.512\nhold -0.031\n") == (0.512, -0.031)


@pytest.mark.parametrize("text", ["setup 0.5\n", "setup 0.5\nhold nan\n", "setup 0.5\nhold 0.1\nhold 0.2\n", ""])
def test_broken_slack_fails(text):
    with pytest.raises(logs.LogError):
        flow.slacks(text)


def test_route_violations_add_drc_and_antenna():
    metrics = {ROUTE: 3, ANTENNA: 2, "detailedroute__route__drc_errors__iter:0": 78}
    assert flow.route_violations(metrics) == 5


@pytest.mark.parametrize("metrics", [{ROUTE: 0}, {ROUTE: 0, ANTENNA: "0"}, {}])
def test_missing_route_metric_fails(metrics):
    with pytest.raises(logs.LogError):
        flow.route_violations(metrics)


# ==============================================================================
# Sampling spread
# ==============================================================================
PS = 1e-12


def path(tap, clock_ps, data_ps, edge_ps=20000.0, flop=None):
    """One tap-to-D check as OpenSTA writes it in JSON, times in seconds."""
    flop = tap if flop is None else flop
    return {
        "startpoint": f"tap[{tap}]",
        "endpoint": f"front.sampler[{flop}].flop/D",
        "source_path": [{"pin": f"tap[{tap}]", "arrival": 0.0}],
        "data_arrival_time": data_ps * PS,
        "target_clock_path": [
            {"pin": "ref_clk", "arrival": edge_ps * PS},
            {"pin": f"front.sampler[{flop}].flop/CLK", "arrival": (edge_ps + clock_ps) * PS},
        ],
    }


def report(clock, data):
    return {"checks": [path(tap, clock(tap), data(tap)) for tap in range(flow.TAPS)]}


def test_known_spread():
    # offsets run from 1000 to 985 ps, spread 15 ps
    spread = flow.spread_ps(flow.sampling_offsets(report(lambda tap: 1100.0, lambda tap: 100.0 + 15.0 * tap / 39)))
    assert spread == pytest.approx(15.0, abs=1e-6)


def test_clock_and_data_that_move_together_cancel():
    # a sum in place of the difference would read 2 x 39 x 3 = 234 ps
    offsets = flow.sampling_offsets(report(lambda tap: 1000.0 + 3.0 * tap, lambda tap: 100.0 + 3.0 * tap))
    assert flow.spread_ps(offsets) == pytest.approx(0.0, abs=1e-6)
    assert offsets[7] == pytest.approx(900.0 * PS)


def test_clock_edge_time_drops_out():
    early = flow.sampling_offsets({"checks": [path(tap, 1000.0, 100.0, edge_ps=0.0) for tap in range(40)]})
    late = flow.sampling_offsets({"checks": [path(tap, 1000.0, 100.0, edge_ps=20000.0) for tap in range(40)]})
    assert early == pytest.approx(late)


def wide(spread_ps):
    return report(lambda tap: 1000.0, lambda tap: 100.0 + (spread_ps if tap == 5 else 0.0))


@pytest.mark.parametrize("slow, fast", [(12.0, 30.0), (30.0, 12.0)])
def test_worst_corner_is_taken_in_either_order(slow, fast):
    reports = {("slow", "rise"): wide(slow), ("slow", "fall"): wide(1.0), ("fast", "rise"): wide(fast),
               ("fast", "fall"): wide(2.0)}
    spread, parts = flow.sampling_spread(reports)
    assert spread == pytest.approx(30.0)
    assert parts[("slow", "rise")] == pytest.approx(slow)


def test_missing_tap_fails():
    broken = report(lambda tap: 1000.0, lambda tap: 100.0)
    del broken["checks"][17]
    with pytest.raises(logs.LogError, match="17"):
        flow.sampling_offsets(broken)


def test_tap_on_the_wrong_flop_fails():
    broken = report(lambda tap: 1000.0, lambda tap: 100.0)
    broken["checks"][3] = path(3, 1000.0, 100.0, flop=4)
    with pytest.raises(logs.LogError):
        flow.sampling_offsets(broken)


def test_path_without_arrivals_fails():
    broken = report(lambda tap: 1000.0, lambda tap: 100.0)
    del broken["checks"][0]["data_arrival_time"]
    with pytest.raises(logs.LogError):
        flow.sampling_offsets(broken)


def test_missing_corner_fails():
    reports = {(corner, edge): wide(1.0) for corner in flow.CORNERS for edge in flow.EDGES}
    del reports[("fast", "fall")]
    with pytest.raises(logs.LogError):
        flow.sampling_spread(reports)


def test_garbled_report_file_fails(tmp_path, capsys):
    figures = tmp_path / "figures"
    figures.mkdir()
    (figures / "slack.txt").write_text("setup 0.1\nhold 0.1\n")
    route = tmp_path / "logs" / "sky130hd" / "wr_test_logic" / "base"
    route.mkdir(parents=True)
    (route / "5_2_route.json").write_text(json.dumps({ROUTE: 0, ANTENNA: 0}))
    for corner in flow.CORNERS:
        for edge in flow.EDGES:
            (figures / f"spread_{corner}_{edge}.json").write_text('{"checks": [')
    assert main(["flow", str(tmp_path)]) == 1
    assert "not JSON" in capsys.readouterr().err
