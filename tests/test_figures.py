# ------------------------------------------------------------------------------
# test_figures.py      tests of the bench figure commands
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from edgetiming import figures, starts
from synthetic import square, tap_times, write_raw

PERIOD = 2.5e-9
STEP = 2e-12


def tap_raw(path, times, stop, extra_names=(), extra_columns=()):
    time = np.arange(0, stop, STEP)
    columns = [time] + [square(time, tap, PERIOD) for tap in times]
    names = ["time"] + [f"v(tap{j})" for j in range(40)]
    write_raw(path, names + list(extra_names), columns + [column(time) for column in extra_columns])


def figures_of(capsys, argv):
    code = figures.main(argv)
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values


def test_steady_figures_from_a_known_train(tmp_path, capsys):
    spacing = np.ones(40)
    spacing[10], spacing[11] = 1.15, 0.85
    path = tmp_path / "steady.raw"
    # the rail climbs 1 mV a cycle, so 15 cycles apart it has risen 15 mV
    tap_raw(path, tap_times(34, PERIOD, spacing), 34 * PERIOD + 1e-9,
            ["v(vin_source)", "i(vvin)", "v(xip.vring)"],
            [lambda t: np.full_like(t, 3.3), lambda t: np.full_like(t, -1.5e-3),
             lambda t: 1.78 + 1e-3 * t / PERIOD])
    code, values = figures_of(capsys, ["steady", "--raw", str(path)])
    assert code == 0
    assert values["freq_mhz"] == pytest.approx(400, rel=1e-3)
    assert values["spacing_err_lsb"] == pytest.approx(0.15, abs=0.01)
    assert values["ordered_taps"] == 40
    assert values["power_mw"] == pytest.approx(4.95, rel=1e-3)
    assert values["rail_drift_mv"] == pytest.approx(15.0, rel=0.02)


def test_steady_without_the_rail_prints_no_drift(tmp_path, capsys):
    path = tmp_path / "steady.raw"
    tap_raw(path, tap_times(34, PERIOD), 34 * PERIOD + 1e-9,
            ["v(vin_source)", "i(vvin)"],
            [lambda t: np.full_like(t, 3.3), lambda t: np.full_like(t, -1.5e-3)])
    code, values = figures_of(capsys, ["steady", "--raw", str(path)])
    assert code != 0 and "rail_drift_mv" not in values


def test_truncated_raw_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "steady.raw"
    tap_raw(path, tap_times(34, PERIOD), 34 * PERIOD + 1e-9,
            ["v(vin_source)", "i(vvin)"], [np.ones_like, np.ones_like])
    path.write_bytes(path.read_bytes()[:-5000])
    code, values = figures_of(capsys, ["steady", "--raw", str(path)])
    assert code != 0 and values == {}


def test_lock_without_confirmation_prints_no_figure(tmp_path, capsys):
    times = tap_times(40, PERIOD)
    times[3], times[4] = times[4], times[3]
    path = tmp_path / "lock_inphase.raw"
    tap_raw(path, times, 40 * PERIOD + 1e-9)
    code, values = figures_of(capsys, ["lock_inphase", "--raw", str(path)])
    assert code != 0 and "lock_cycles" not in values


def test_lock_figure_from_a_locked_train(tmp_path, capsys):
    path = tmp_path / "lock_random.raw"
    tap_raw(path, tap_times(40, PERIOD), 40 * PERIOD + 1e-9)
    code, values = figures_of(capsys, ["lock_random", "--raw", str(path)])
    # the first edge of tap 0 is at 1 ns, 0.4 of a period into the run
    assert code == 0 and values["lock_cycles"] == 1


def test_lock_is_counted_from_the_start_of_the_run(tmp_path, capsys):
    path = tmp_path / "lock_random.raw"
    times = tap_times(60, PERIOD)
    for tap in range(2, 40, 2):
        times[tap][:10], times[tap - 1][:10] = times[tap - 1][:10].copy(), times[tap][:10].copy()
    tap_raw(path, [np.sort(tap) for tap in times], 60 * PERIOD + 1e-9)
    code, values = figures_of(capsys, ["lock_random", "--raw", str(path)])
    assert code == 0 and values["lock_cycles"] == 11


def test_missing_signoff_dir_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["steady"]) != 0


# ------------------------------------------------------------------------------
# Start states
# ------------------------------------------------------------------------------

def test_trapezoid_levels():
    assert starts.trapezoid(0.0) == pytest.approx(0.9)
    assert starts.trapezoid(90.0) == pytest.approx(1.8)
    assert starts.trapezoid(180.0) == pytest.approx(0.9)
    assert starts.trapezoid(270.0) == pytest.approx(0.0)
    assert starts.trapezoid(13.5) == pytest.approx(1.35)


def test_in_phase_start_sets_equal_rings_and_near_start_does_not():
    inphase = starts.node_voltages(starts.STARTS["inphase"])
    assert all(inphase[(ring, node)] == inphase[(0, node)] for ring in range(4) for node in range(5))
    near = starts.node_voltages(starts.STARTS["near"])
    assert any(near[(1, node)] != near[(0, node)] for node in range(5))


def test_random_start_is_repeatable():
    assert starts.random_offsets() == starts.random_offsets()
    assert starts.random_offsets(1) != starts.random_offsets(2)


def test_cosim_window_is_read_from_the_cosimulation_top():
    assert figures.cosim_window() >= 1


def test_cosim_window_without_the_parameter_fails(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top #(parameter int DEPTH = 4) ();\nendmodule\n")
    with pytest.raises(figures.timing.EdgeError):
        figures.cosim_window(top)
    with pytest.raises(figures.timing.EdgeError):
        figures.cosim_window(tmp_path / "missing.sv")
