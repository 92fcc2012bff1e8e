# ------------------------------------------------------------------------------
# test_phasemodel_runs.py      pulse run, ring phases and raw files
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from phasemodel import sensitivity, spice
from phasemodel.lock import WANTED_LAGS, lock_time
from phasemodel.rings import PhaseError, ring_phases
from synthetic import write_raw

PERIOD = 3e-9
STEP = 2e-12


def node_waves(time, ring_phase):
    """Sine node waveforms that rise through 0.9 V where ring phase less 0.6k is whole."""
    return {(ring, node): 0.9 + 0.9 * np.sin(2 * np.pi * (ring_phase[:, ring] - 0.6 * node))
            for ring in range(4) for node in range(5)}


def wanted_offsets():
    return -np.arange(4) * 189 / 360


# ------------------------------------------------------------------------------
# Sensitivity from a known common shift
# ------------------------------------------------------------------------------

def known_sensitivity(phase):
    return 2e12 * (0.3 + np.sin(2 * np.pi * phase) - 0.4 * np.cos(4 * np.pi * phase))


def test_pulse_run_recovers_the_sensitivity():
    charge = 2e-15
    pulses = [sensitivity.Pulse((6 + 2.025 * index) * PERIOD + 0.37e-9, charge)
              for index in range(40)]
    time = np.arange(0, pulses[-1].time + 2.5 * PERIOD, STEP)
    advance = np.zeros_like(time)
    expected = []
    for pulse in pulses:
        # node n0_0 rises where ring 0's phase, shifted by the earlier pulses, is whole
        phase = (pulse.time / PERIOD + np.interp(pulse.time, time, advance)) % 1.0
        step = known_sensitivity(phase) * charge
        expected.append((phase, known_sensitivity(phase)))
        # the shift lands within 0.3 period of the pulse
        advance += step * np.clip((time - pulse.time) / (0.3 * PERIOD), 0, 1)
    ring_phase = time[:, None] / PERIOD + wanted_offsets()[None, :] + advance[:, None]

    phases, measured, period = sensitivity.measure(time, node_waves(time, ring_phase), pulses,
                                                   (2.5 * PERIOD, pulses[0].time - 0.2 * PERIOD))
    expected = np.array(expected)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    np.testing.assert_allclose(phases, expected[:, 0], atol=2e-4)
    np.testing.assert_allclose(measured, expected[:, 1], rtol=0.02, atol=0.01 * 2e12)


def test_pulse_run_missing_a_node_fails():
    time = np.arange(0, 20 * PERIOD, STEP)
    ring_phase = time[:, None] / PERIOD + wanted_offsets()[None, :]
    waves = node_waves(time, ring_phase)
    del waves[(2, 3)]
    with pytest.raises(sensitivity.SensitivityError, match="n2_3"):
        sensitivity.measure(time, waves, [sensitivity.Pulse(10 * PERIOD, 1e-15)],
                            (2 * PERIOD, 9 * PERIOD))


# ------------------------------------------------------------------------------
# Ring phases from node crossings
# ------------------------------------------------------------------------------

def test_ring_phases_follow_a_known_lock():
    time = np.arange(0, 12 * PERIOD, STEP)
    error = 0.3 * np.exp(-time / (0.15 * PERIOD))
    ring_phase = time[:, None] / PERIOD + wanted_offsets()[None, :]
    ring_phase[:, 2] += error
    grid, phases, period = ring_phases(time, node_waves(time, ring_phase))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    # samples come ten times a cycle, so the lock is read to a few hundredths
    expected = 0.15 * np.log(0.3 / (0.25 / 40))
    assert lock_time(grid / period, phases) == pytest.approx(expected, abs=0.04)


def test_static_node_offsets_are_taken_out():
    time = np.arange(0, 10 * PERIOD, STEP)
    ring_phase = time[:, None] / PERIOD + wanted_offsets()[None, :]
    waves = node_waves(time, ring_phase)
    # one node of ring 1 rises 0.2 LSB late all through the run
    late = ring_phase[:, 1] - 0.005
    waves[(1, 3)] = 0.9 + 0.9 * np.sin(2 * np.pi * (late - 1.8))
    grid, phases, _ = ring_phases(time, waves)
    lags = np.roll(phases, 1, axis=1) - phases
    error = (lags[200:] - WANTED_LAGS + 0.5) % 1.0 - 0.5
    # no sawtooth within the cycle; the late node moves its ring's mean by a fifth
    assert np.max(np.ptp(error, axis=0)) < 1e-4
    np.testing.assert_allclose(np.mean(error, axis=0), [0, 0.001, -0.001, 0], atol=1e-4)


def test_ring_phases_missing_a_node_fail():
    time = np.arange(0, 10 * PERIOD, STEP)
    waves = node_waves(time, time[:, None] / PERIOD + wanted_offsets()[None, :])
    del waves[(0, 4)]
    with pytest.raises(PhaseError, match="n0_4"):
        ring_phases(time, waves)


def test_a_stopped_ring_fails():
    time = np.arange(0, 10 * PERIOD, STEP)
    waves = node_waves(time, time[:, None] / PERIOD + wanted_offsets()[None, :])
    waves[(3, 1)] = np.full_like(time, 1.8)
    with pytest.raises(PhaseError):
        ring_phases(time, waves)


# ------------------------------------------------------------------------------
# Raw files and runs
# ------------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.transient_plot(tmp_path / "pulses.raw")


def test_truncated_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    path = tmp_path / "pulses.raw"
    write_raw(path, ["time", "v(xip.n0_0)"], [time, time])
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.transient_plot(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "pulses.raw"
    path.write_text("Title: pulses\nPlotname: Transient Analysis\nthis line is garbage\n")
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.transient_plot(path)


def test_failing_deck_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nq1 a b c unknown_model\n.tran 1n 10n\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "broken", deck)
