# ------------------------------------------------------------------------------
# fourier.py      Fourier series of periodic functions of phase
# ------------------------------------------------------------------------------
"""Periodic functions of a phase in cycles, held as complex coefficients.

A series of order n holds c[-n..n] as an array of length 2n + 1, index
m + n for harmonic m, and f(u) = sum of c[m] exp(2 pi i m u). Real functions
have c[-m] = conj(c[m]).
"""

import numpy as np


class FitError(Exception):
    """Samples that cannot give the series asked for."""


class Series:
    def __init__(self, coefficients):
        coefficients = np.asarray(coefficients, dtype=complex)
        if coefficients.ndim != 1 or coefficients.size % 2 != 1:
            raise FitError("a series needs an odd number of coefficients")
        self.coefficients = coefficients
        self.order = coefficients.size // 2

    def harmonics(self):
        return np.arange(-self.order, self.order + 1)

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        waves = np.exp(2j * np.pi * np.multiply.outer(phase, self.harmonics()))
        return np.real(waves @ self.coefficients)

    def derivative(self):
        """Derivative with respect to the phase, per cycle."""
        return Series(2j * np.pi * self.harmonics() * self.coefficients)

    def shifted(self, shift):
        """g(u) = f(u + shift)."""
        return Series(self.coefficients * np.exp(2j * np.pi * self.harmonics() * shift))

    def __add__(self, other):
        order = max(self.order, other.order)
        return Series(_padded(self, order) + _padded(other, order))

    def __mul__(self, factor):
        return Series(self.coefficients * factor)

    __rmul__ = __mul__

    def cosine_sine(self):
        """Real form: a0, then a[m] and b[m] of a cos + b sin for m = 1..n."""
        positive = self.coefficients[self.order:]
        constant = float(np.real(positive[0]))
        cosine = 2 * np.real(positive[1:])
        sine = -2 * np.imag(positive[1:])
        return constant, cosine, sine


def _padded(series, order):
    padding = order - series.order
    return np.pad(series.coefficients, (padding, padding))


def fit(phase, value, order):
    """Least-squares series of `order` harmonics through samples at phases in cycles."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or phase.ndim != 1:
        raise FitError("phases and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(value)):
        raise FitError("samples hold values that are not finite")
    columns = 2 * order + 1
    if phase.size < columns:
        raise FitError(f"{phase.size} samples cannot fit {order} harmonics")

    harmonics = np.arange(1, order + 1)
    angle = 2 * np.pi * np.multiply.outer(phase, harmonics)
    design = np.column_stack([np.ones_like(phase), np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(design, value, rcond=None)
    if rank < columns:
        raise FitError(f"samples cover too few distinct phases for {order} harmonics")

    constant, cosine, sine = solution[0], solution[1:order + 1], solution[order + 1:]
    positive = 0.5 * (cosine - 1j * sine)
    return Series(np.concatenate([np.conj(positive[::-1]), [constant], positive]))


def correlation(sensitivity, waveform):
    """Series in s of the cycle mean of sensitivity(u) * waveform(u + s)."""
    order = min(sensitivity.order, waveform.order)
    z = _padded(sensitivity, sensitivity.order)[sensitivity.order - order:sensitivity.order + order + 1]
    d = _padded(waveform, waveform.order)[waveform.order - order:waveform.order + order + 1]
    return Series(np.conj(z) * d)


def mean_product(first, second):
    """Cycle mean of first(u) * second(u)."""
    return float(correlation(first, second)(0.0))
