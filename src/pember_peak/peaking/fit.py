import itertools
import math
from dataclasses import dataclass

import numpy as np

# Sanathanan-Koerner passes; each reweights the linearised fit by the last denominator
PASSES = 30


@dataclass(frozen=True)
class Rational:
    """A real rational function in s, highest power first, with the denominator's constant term 1."""

    numerator: np.ndarray
    denominator: np.ndarray

    def zeros(self) -> np.ndarray:
        return np.roots(self.numerator).astype(complex) if len(self.numerator) > 1 else np.array([], dtype=complex)

    def poles(self) -> np.ndarray:
        return np.roots(self.denominator).astype(complex)

    def __call__(self, point):
        return np.polyval(self.numerator, point) / np.polyval(self.denominator, point)


class FitError(ValueError):
    pass


def rational(frequency, response, zeros: int, poles: int, tau: float) -> Rational:
    """The rational function of the given order nearest the sampled response, found on s tau.

    Every point counts alike in relative terms, so that the fit holds over the whole sweep and not only where the
    response is large.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < zeros + poles + 1:
        raise FitError(f"a fit of {zeros} zeros and {poles} poles needs at least {zeros + poles + 1} points, "
                       f"not {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise FitError("the response holds a point that is zero or not a finite number")
    if poles < 1:
        raise FitError("a fit needs at least one pole")

    point = 2j * math.pi * frequency * tau
    top = np.vander(point, zeros + 1, increasing=True)
    bottom = np.vander(point, poles + 1, increasing=True)[:, 1:]
    weight = 1.0 / np.abs(response)
    for _ in range(PASSES):
        rows = np.hstack([top, -response[:, None] * bottom]) * weight[:, None]
        target = response * weight
        system = np.vstack([rows.real, rows.imag])
        solution, *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1.0 / np.abs(np.polyval(denominator[::-1], point) * response)
    numerator = solution[:zeros + 1]

    # back from s tau to s
    numerator = numerator * tau ** np.arange(zeros + 1)
    denominator = denominator * tau ** np.arange(poles + 1)
    return Rational(numerator[::-1], denominator[::-1])


def worst_mismatch(found, expected) -> float:
    """The largest relative distance |found - expected| / |expected| under the pairing that makes it least."""
    found = np.asarray(found, dtype=complex)
    expected = np.asarray(expected, dtype=complex)
    if found.size != expected.size:
        raise FitError(f"{found.size} roots were found where {expected.size} were expected")
    if found.size == 0:
        return 0.0
    best = math.inf
    for order in itertools.permutations(range(found.size)):
        errors = np.abs(found[list(order)] - expected) / np.abs(expected)
        best = min(best, float(np.max(errors)))
    return best
