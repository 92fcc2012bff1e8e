# ------------------------------------------------------------------------------
# test_phasemodel_fourier.py      Fourier fits of the phase model
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from phasemodel import fourier

GRID = np.linspace(0, 1, 4000, endpoint=False)


def known(phase):
    return 0.3 - 1.5 * np.cos(2 * np.pi * phase) + 0.8 * np.sin(2 * np.pi * phase) \
        + 0.25 * np.sin(6 * np.pi * phase)


def test_fit_recovers_a_known_series():
    phase = np.random.default_rng(7).random(40)
    series = fourier.fit(phase, known(phase), 5)
    constant, cosine, sine = series.cosine_sine()
    assert constant == pytest.approx(0.3, abs=1e-12)
    np.testing.assert_allclose(cosine, [-1.5, 0, 0, 0, 0], atol=1e-12)
    np.testing.assert_allclose(sine, [0.8, 0, 0.25, 0, 0], atol=1e-12)
    np.testing.assert_allclose(series(GRID), known(GRID), atol=1e-12)


def test_derivative_and_shift():
    series = fourier.fit(GRID, known(GRID), 4)
    slope = series.derivative()(0.1)
    expected = 2 * np.pi * (1.5 * np.sin(0.2 * np.pi) + 0.8 * np.cos(0.2 * np.pi)
                            + 0.75 * np.cos(0.6 * np.pi))
    assert slope == pytest.approx(expected, rel=1e-10)
    assert series.shifted(0.25)(0.1) == pytest.approx(known(0.35), abs=1e-12)


def test_correlation_matches_the_cycle_mean():
    sensitivity = fourier.fit(GRID, known(GRID), 4)
    wave = fourier.fit(GRID, np.cos(2 * np.pi * GRID) - 0.4 * np.sin(4 * np.pi * GRID), 4)
    mean = fourier.correlation(sensitivity, wave)
    for shift in (0.0, 0.13, 0.5, 0.77):
        direct = np.mean(known(GRID) * wave(GRID + shift))
        assert mean(shift) == pytest.approx(direct, abs=1e-12)
    # a sign or direction slip in the shift is caught
    assert mean(0.13) != pytest.approx(np.mean(known(GRID) * wave(GRID - 0.13)), abs=1e-3)
    assert fourier.mean_product(sensitivity, wave) == pytest.approx(
        np.mean(known(GRID) * wave(GRID)), abs=1e-12)


def test_too_few_samples_fail():
    with pytest.raises(fourier.FitError, match="cannot fit"):
        fourier.fit(np.array([0.1, 0.2, 0.3]), np.zeros(3), 3)


def test_repeated_phases_fail():
    phase = np.repeat([0.1, 0.4], 20)
    with pytest.raises(fourier.FitError, match="distinct"):
        fourier.fit(phase, np.sin(2 * np.pi * phase), 3)


def test_samples_that_are_not_finite_fail():
    phase = np.linspace(0, 1, 30, endpoint=False)
    value = np.sin(2 * np.pi * phase)
    value[4] = np.inf
    with pytest.raises(fourier.FitError, match="finite"):
        fourier.fit(phase, value, 3)
