# ------------------------------------------------------------------------------
# test_phasemodel_coupling.py      coupling functions, kick weights, jitter
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from phasemodel import coupling, fourier, jitter

GRID = np.linspace(0, 1, 512, endpoint=False)
PERIOD = 3e-9
OHMS = 9e3


def series(values):
    return fourier.fit(GRID, values, coupling.ORDER)


SENSITIVITY = series(1e13 * (np.sin(2 * np.pi * GRID) + 0.3 * np.cos(4 * np.pi * GRID)))
DRIVER = series(0.9 - 0.8 * np.cos(2 * np.pi * GRID))
NODE = series(0.9 + 0.8 * np.cos(2 * np.pi * (GRID - 0.1)))


def direct(shift, ohms=OHMS):
    """Cycle mean of sensitivity times the resistor current, by brute force."""
    current = (DRIVER(GRID + shift) - NODE(GRID)) / ohms
    return PERIOD * np.mean(SENSITIVITY(GRID) * current)


# ------------------------------------------------------------------------------
# Link coupling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.0, 0.2, 0.45, 0.8])
def test_resistor_alone_gives_the_cycle_mean(shift):
    rate = coupling.link_coupling(SENSITIVITY, DRIVER, NODE, OHMS, (0.0, 0.0), 0.45, PERIOD)
    assert rate(shift) == pytest.approx(direct(shift), rel=1e-6, abs=1e-12)


def test_twice_the_resistance_halves_the_coupling():
    single = coupling.link_coupling(SENSITIVITY, DRIVER, NODE, OHMS, (0.0, 0.0), 0.45, PERIOD)
    double = coupling.link_coupling(SENSITIVITY, DRIVER, NODE, 2 * OHMS, (0.0, 0.0), 0.45, PERIOD)
    assert double(0.3) == pytest.approx(single(0.3) / 2, rel=1e-9)


def test_driver_resistance_leaves_the_locked_rate_alone_and_weakens_the_slope():
    locked = 0.45
    plain = coupling.link_coupling(SENSITIVITY, DRIVER, NODE, OHMS, (0.0, 0.0), locked, PERIOD)
    loaded = coupling.link_coupling(SENSITIVITY, DRIVER, NODE, OHMS, (OHMS, OHMS), locked, PERIOD)
    assert loaded(locked) == pytest.approx(plain(locked), rel=1e-6)
    ratio = loaded.derivative()(locked) / plain.derivative()(locked)
    assert 0.4 < ratio < 0.9


# ------------------------------------------------------------------------------
# Kick weights
# ------------------------------------------------------------------------------

def test_equal_links_share_a_kick_equally():
    matrix = np.zeros((4, 4))
    for ring in range(4):
        matrix[ring, (ring - 1) % 4] += 5.0
        matrix[ring, (ring - 2) % 4] += 3.0
        matrix[ring, ring] -= 8.0
    np.testing.assert_allclose(coupling.kick_weights(matrix), 0.25, atol=1e-12)


def test_a_weak_link_raises_its_far_ring_weight():
    matrix = np.zeros((4, 4))
    strengths = [4.0, 4.0, 4.0, 2.0]
    for ring, strength in enumerate(strengths):
        matrix[ring, (ring - 1) % 4] += strength
        matrix[ring, ring] -= strength
    weights = coupling.kick_weights(matrix)
    np.testing.assert_allclose(weights @ matrix, 0, atol=1e-12)
    # a ring fed by the weakest link keeps the most of its own kick
    assert int(np.argmax(weights)) == 3
    assert weights[3] == pytest.approx(2 * weights[0], rel=1e-9)


# ------------------------------------------------------------------------------
# Driver resistances from the driver run
# ------------------------------------------------------------------------------

def test_driver_log_is_read_by_level():
    log = ("driver wr_core_invert 1.7997 2815.6\ndriver wr_core_invert 0.0002 2327.4\n"
           "driver wr_core_close 0.0002 2327.3\ndriver wr_core_close 1.797 9185\n")
    assert coupling.output_resistances(log) == {"wr_core_invert": (2327.4, 2815.6),
                                                "wr_core_close": (2327.3, 9185.0)}


@pytest.mark.parametrize("log", ["", "driver wr_core_invert 1.8 2815.6\n",
                                 "driver wr_core_invert 1.8 nan\ndriver wr_core_invert 0 2327\n"])
def test_missing_or_garbled_driver_log_fails(log):
    with pytest.raises(coupling.CouplingError):
        coupling.output_resistances(log)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_jitter_of_a_flat_sensitivity_and_noise():
    advance = 2e12
    flat = fourier.Series(np.array([advance], dtype=complex))
    density = np.full(jitter.POINTS, 1e-23)
    weights = np.full(4, 0.25)
    expected = np.sqrt(5 * 4 * 0.25 ** 2 * 0.5 * PERIOD * (PERIOD * advance) ** 2 * 1e-23)
    assert jitter.period_jitter(flat, density, PERIOD, weights) == pytest.approx(expected, rel=1e-9)
    # four times the noise density doubles the jitter
    assert jitter.period_jitter(flat, 4 * density, PERIOD, weights) == pytest.approx(2 * expected,
                                                                                     rel=1e-9)
