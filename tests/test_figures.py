# ------------------------------------------------------------------------------
# test_figures.py      tests of the bench figure commands
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from edgetiming import edges, figures, starts
from synthetic import square, tap_times, write_raw

PERIOD = 2.5e-9
STEP = 2e-12


def tap_raw(path, times, stop, extra_names=(), extra_columns=(), node_shift=None):
    """Taps, and each ring node rising with its true tap (node_shift: (ring, node, LSB))."""
    time = np.arange(0, stop, STEP)
    columns = [time] + [square(time, tap, PERIOD) for tap in times]
    names = ["time"] + [f"v(tap{j})" for j in range(40)]
    for ring in range(4):
        for node in range(5):
            rising = times[edges.true_tap(ring, node)]
            if node_shift and node_shift[:2] == (ring, node):
                rising = rising + node_shift[2] * PERIOD / 40
            columns.append(square(time, rising, PERIOD))
            names.append(f"v(xip.n{ring}_{node})")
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
    assert values["node_err_lsb"] == pytest.approx(0.0, abs=0.01)


def test_steady_node_error_of_one_late_node(tmp_path, capsys):
    path = tmp_path / "steady.raw"
    tap_raw(path, tap_times(34, PERIOD), 34 * PERIOD + 1e-9,
            ["v(vin_source)", "i(vvin)", "v(xip.vring)"],
            [lambda t: np.full_like(t, 3.3), lambda t: np.full_like(t, -1.5e-3),
             lambda t: np.full_like(t, 1.8)], node_shift=(2, 3, 0.4))
    code, values = figures_of(capsys, ["steady", "--raw", str(path)])
    # the common offset takes a twentieth of the shift
    assert code == 0 and values["node_err_lsb"] == pytest.approx(0.38, abs=0.01)
    assert values["spacing_err_lsb"] == pytest.approx(0.0, abs=0.01)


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
# Supply step
# ------------------------------------------------------------------------------

SUPPLY_STOP = 255e-9
SUPPLY_STEP = 5e-12
TCK = 5e-9


def supply_taps(long_periods):
    """Tap edges of a 2.5 ns train; long_periods maps a cycle to its stretch."""
    periods = np.full(101, PERIOD)
    for cycle, stretch in long_periods.items():
        periods[cycle] *= 1 + stretch
    starts_of_cycles = 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    offsets = np.arange(40) * PERIOD / 40
    return [starts_of_cycles + offset for offset in offsets]


def supply_raw(path, taps, sag_until=20e-9, enable=(43.5e-9, 163.5e-9), vin_period=50e-9,
               drop=("v(xip.en)",)):
    time = np.arange(0, SUPPLY_STOP, SUPPLY_STEP)
    vin = np.where(((time - 25e-9) % vin_period < vin_period / 2) & (time >= 25e-9), 3.1, 3.3)
    rail = 1.8 + 0.015 * (vin - 3.2) + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    rail -= np.where(time < sag_until, 0.04, 0.0)
    en = np.where((time >= enable[0]) & (time < enable[1]), 1.8, 0.0)

    # pass bit and a count of 4 (WINDOW 2, 400 MHz against 50 MHz)
    bits = [1] + [(4 >> shift) & 1 for shift in range(14, -1, -1)]
    done_at = 171e-9
    done = np.where(time >= done_at, 1.8, 0.0)
    tck = np.where(((time + TCK / 2) % TCK) < TCK / 2, 1.8, 0.0)
    so = np.zeros_like(time)
    first = done_at + TCK / 2 - (done_at % TCK)
    for index, bit in enumerate(bits):
        begin = first + index * TCK - TCK / 2
        so[(time >= begin) & (time < begin + TCK)] = 1.8 * bit

    columns = {"v(xip.en)": en, "v(vin_source)": vin, "v(xip.xclock.vring)": rail,
               "v(so)": so, "v(tck)": tck, "v(done)": done}
    names = ["time"] + [f"v(tap{j})" for j in range(40)]
    data = [time] + [square(time, tap[tap < SUPPLY_STOP], PERIOD) for tap in taps]
    for name, column in columns.items():
        if name not in drop:
            names.append(name)
            data.append(column)
    write_raw(path, names, data)


def test_supply_step_measures_from_the_settled_rail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "supply_step.raw"
    # 6% long cycles while the rail sags, 2% long cycle inside the test window
    supply_raw(path, supply_taps({2: 0.06, 4: 0.06, 40: 0.02}), drop=())
    code, values = figures_of(capsys, ["supply_step", "--raw", str(path)])
    assert code == 0
    assert values["period_dev_pct"] == pytest.approx(2.0, abs=0.1)
    assert values["test_ok"] == 1


def test_supply_step_rail_settling_inside_the_test_window_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "supply_step.raw"
    supply_raw(path, supply_taps({40: 0.02}), sag_until=60e-9, drop=())
    code, values = figures_of(capsys, ["supply_step", "--raw", str(path)])
    assert code != 0 and values == {}


@pytest.mark.parametrize("case", ["no_enable", "enable_never_falls", "slow_vin", "flat_vin"])
def test_supply_step_window_rule_fails(tmp_path, capsys, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "supply_step.raw"
    taps = supply_taps({40: 0.02})
    if case == "no_enable":
        supply_raw(path, taps)
    elif case == "enable_never_falls":
        supply_raw(path, taps, enable=(43.5e-9, 1.0), drop=())
    elif case == "slow_vin":
        # one VIN edge of each kind after the rail settles
        supply_raw(path, taps, vin_period=200e-9, drop=())
    else:
        supply_raw(path, taps, vin_period=1.0, drop=())
    code, values = figures_of(capsys, ["supply_step", "--raw", str(path)])
    assert code != 0 and values == {}


def test_settled_time_of_a_recovering_rail():
    time = np.arange(0, 200e-9, 5e-12)
    rail = 1.8 - 0.04 * np.exp(-time / 10e-9) + 0.002 * np.sin(2 * np.pi * time / 50e-9)
    settled = figures.settled_time(time, rail, PERIOD, 100e-9, band=2e-3)
    # 40 mV decays to the 2 mV band edge (plus the 2 mV wander) in about 10 ln(40/4) ns
    assert 20e-9 < settled < 35e-9


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

RAMP_END = 100e-9


def powerup_raw(path, stop, rail_tau=10e-9, first_edge=110e-9):
    """Rail rising after the ramp with rail_tau, taps swinging from first_edge."""
    cycles = int((stop - first_edge) / PERIOD)
    rail = lambda t: 1.8 * (1 - np.exp(-np.clip(t - RAMP_END, 0, None) / rail_tau))
    times = tap_times(cycles, PERIOD, first=first_edge)
    tap_raw(path, times, stop, ["v(xip.vring)"], [rail])


def test_powerup_start_of_a_settling_rail(tmp_path, capsys):
    path = tmp_path / "powerup.raw"
    powerup_raw(path, 300e-9)
    code, values = figures_of(capsys, ["powerup", "--raw", str(path)])
    # within 1% after ln(100) time constants
    assert code == 0
    assert values["start_ns"] == pytest.approx(46.05, abs=0.1)
    assert values["locked_taps"] == 40
    assert values["vring_peak_v"] == pytest.approx(1.8, abs=1e-3)


def test_powerup_start_inside_the_level_span_prints_no_start(tmp_path, capsys):
    path = tmp_path / "powerup.raw"
    powerup_raw(path, 170e-9)
    code, values = figures_of(capsys, ["powerup", "--raw", str(path)])
    assert "start_ns" not in values and values["locked_taps"] == 40


def test_powerup_late_taps_print_no_start(tmp_path, capsys):
    path = tmp_path / "powerup.raw"
    powerup_raw(path, 300e-9, first_edge=260e-9)
    code, values = figures_of(capsys, ["powerup", "--raw", str(path)])
    assert "start_ns" not in values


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


def test_noise_tones_carry_the_density_over_the_band():
    amplitude, table = starts.noise_tones(density=2e-24, bandwidth=4e9, tones=16)
    assert 16 * amplitude**2 / 2 == pytest.approx(2e-24 * 4e9)
    assert len(table) == 20
    for tones in table.values():
        frequencies = np.array([frequency for frequency, _ in tones])
        band = np.floor(frequencies / (4e9 / 16))
        assert list(band) == list(range(16))


def test_noise_tones_are_seeded_and_differ_between_nodes():
    _, first = starts.noise_tones()
    _, again = starts.noise_tones()
    assert first == again
    assert first[(0, 0)] != first[(0, 1)]
    _, other = starts.noise_tones(seed=1)
    assert other[(0, 0)] != first[(0, 0)]


def test_cosim_window_is_read_from_the_cosimulation_top():
    assert figures.cosim_window() >= 1


def test_cosim_window_without_the_parameter_fails(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top #(parameter int DEPTH = 4) ();\nendmodule\n")
    with pytest.raises(figures.timing.EdgeError):
        figures.cosim_window(top)
    with pytest.raises(figures.timing.EdgeError):
        figures.cosim_window(tmp_path / "missing.sv")
