# ------------------------------------------------------------------------------
# test_nodes.py      tests of the ring node timing figure
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from edgetiming import edges as timing
from edgetiming import figures
from synthetic import square, write_raw

PERIOD = 2.5e-9
LSB = PERIOD / 40
STEP = 2e-12


def node_times(cycles, shift=None, first=1e-9):
    """Rising edges of every ring node, node n[r][k] moved by shift[(r, k)] LSB."""
    shift = shift or {}
    starts = first + PERIOD * np.arange(cycles)
    return [[starts + (timing.true_tap(ring, node) + shift.get((ring, node), 0.0)) * LSB
             for node in range(5)] for ring in range(4)]


def node_raw(path, times, stop):
    time = np.arange(0, stop, STEP)
    names = ["time"]
    columns = [time]
    for ring in range(4):
        for node in range(5):
            names.append(f"v(xip.n{ring}_{node})")
            columns.append(square(time, times[ring][node], PERIOD))
    write_raw(path, names, columns)


def figures_of(capsys, argv):
    code = figures.main(argv)
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values


# ------------------------------------------------------------------------------
# Edge function
# ------------------------------------------------------------------------------

def test_ideal_nodes_give_no_error():
    error, _ = timing.node_error_lsb(node_times(8))
    assert error == pytest.approx(0.0, abs=1e-9)


def test_one_late_node_known_answer():
    # the other 19 nodes carry a twentieth of its shift as common offset
    error, worst = timing.node_error_lsb(node_times(8, {(2, 3): 0.2}))
    assert error == pytest.approx(0.19, abs=1e-6)
    assert worst == (2, 3)


def test_common_offset_is_removed():
    shift = {(ring, node): 0.7 for ring in range(4) for node in range(5)}
    shift[(0, 0)] = 0.0
    error, worst = timing.node_error_lsb(node_times(8, shift))
    assert error == pytest.approx(0.7 * 19 / 20, abs=1e-6) and worst == (0, 0)


def test_swapped_nodes_are_caught():
    times = node_times(8)
    times[0][1], times[1][0] = times[1][0], times[0][1]
    error, worst = timing.node_error_lsb(times)
    # their places are 24 and 21 LSB, so each is 3 LSB from its own
    assert error == pytest.approx(3.0, abs=0.01)
    assert worst in [(0, 1), (1, 0)]


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_is_the_largest_in_either_direction(sign):
    error, worst = timing.node_error_lsb(node_times(8, {(1, 4): 0.3 * sign, (3, 2): -0.1 * sign}))
    assert error == pytest.approx(0.29, abs=1e-6) and worst == (1, 4)
    error, worst = timing.node_error_lsb(node_times(8, {(1, 4): 0.1 * sign, (3, 2): -0.3 * sign}))
    assert error == pytest.approx(0.29, abs=1e-6) and worst == (3, 2)


def test_silent_node_fails():
    times = node_times(8)
    times[3][3] = np.array([])
    with pytest.raises(timing.EdgeError):
        timing.node_error_lsb(times)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_core_figures_from_a_known_train(tmp_path, capsys):
    path = tmp_path / "core.raw"
    node_raw(path, node_times(20, {(3, 1): -0.2}), 20 * PERIOD + 1e-9)
    code, values = figures_of(capsys, ["core", "--raw", str(path)])
    assert code == 0
    assert values["freq_mhz"] == pytest.approx(400, rel=1e-3)
    assert values["node_err_lsb"] == pytest.approx(0.19, abs=0.005)


def test_missing_raw_prints_no_figure(tmp_path, capsys):
    code, values = figures_of(capsys, ["core", "--raw", str(tmp_path / "core.raw")])
    assert code != 0 and values == {}


def test_garbled_raw_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "core.raw"
    node_raw(path, node_times(20), 20 * PERIOD + 1e-9)
    path.write_bytes(path.read_bytes()[:-7000])
    code, values = figures_of(capsys, ["core", "--raw", str(path)])
    assert code != 0 and values == {}


def test_too_short_a_run_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "core.raw"
    node_raw(path, node_times(10), 10 * PERIOD + 1e-9)
    code, values = figures_of(capsys, ["core", "--raw", str(path)])
    assert code != 0 and "node_err_lsb" not in values
