import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
import sympy as sp

from ..inputs import peaking
from ..inputs.kit import InputError

s, R, C_d, C_g, L_P, L_S, k, g_o = sp.symbols("s R C_d C_g L_P L_S k g_o")


@dataclass(frozen=True)
class Stage:
    """One stage's small-signal values in SI units: the drain current g_m v_gs, the load R, the drain and next-gate
    capacitances, the peaking network and the device's output conductance g_o."""

    gm: float
    r: float
    c_d: float
    c_g: float
    l_p: float = 0.0
    l_s: float = 0.0
    k: float = 0.0
    g_o: float = 0.0

    def values(self) -> dict:
        return {R: self.r, C_d: self.c_d, C_g: self.c_g, L_P: self.l_p, L_S: self.l_s, k: self.k, g_o: self.g_o}


@lru_cache(maxsize=1)
def derivation() -> tuple:
    """Numerator and denominator of Z_T(s) = v_out / (-g_m v_gs), each a polynomial in s.

    Nodes are the drain (C_d and g_o to ground, the drain current injected), the next gate (C_g), and the point
    between L_S and the load R, whose far end is AC ground. L_P carries i_P from the drain to the next gate and L_S
    carries i_S from the next gate to the load. Their mutual inductance is -k sqrt(L_P L_S) for currents taken in
    those senses, which gives the numerator R + s (L_S - k sqrt(L_P L_S)) of the paper's equation (1), so that a
    positive k is the transformer polarity of cases D and F.
    """
    v_d, v_g, v_r, i_p, i_s, current = sp.symbols("v_d v_g v_r i_p i_s I")
    mutual = -k * sp.sqrt(L_P * L_S)
    equations = [
        sp.Eq(current, s * C_d * v_d + g_o * v_d + i_p),
        sp.Eq(i_p, s * C_g * v_g + i_s),
        sp.Eq(i_s, v_r / R),
        sp.Eq(v_d - v_g, s * L_P * i_p + s * mutual * i_s),
        sp.Eq(v_g - v_r, s * L_S * i_s + s * mutual * i_p),
    ]
    solved = sp.solve(equations, [v_d, v_g, v_r, i_p, i_s], dict=True)[0]
    numerator, denominator = sp.fraction(sp.together(sp.simplify(solved[v_g] / current)))
    numerator, denominator = sp.expand(numerator), sp.expand(denominator)
    # both scaled so that the denominator's constant term is 1 + R g_o, as written for the paper's form
    lead = sp.Poly(denominator, s).all_coeffs()[-1] / (1 + R * g_o)
    return sp.expand(sp.simplify(numerator / lead)), sp.expand(sp.simplify(denominator / lead))


@lru_cache(maxsize=1)
def _coefficient_functions() -> tuple:
    numerator, denominator = derivation()
    symbols = (R, C_d, C_g, L_P, L_S, k, g_o)
    top = [sp.lambdify(symbols, term, "math") for term in sp.Poly(numerator, s).all_coeffs()]
    bottom = [sp.lambdify(symbols, term, "math") for term in sp.Poly(denominator, s).all_coeffs()]
    return top, bottom


def polynomials(stage: Stage) -> tuple:
    """The numerator's and denominator's coefficients, highest power first, with leading zeros removed."""
    top, bottom = _coefficient_functions()
    arguments = (stage.r, stage.c_d, stage.c_g, stage.l_p, stage.l_s, stage.k, stage.g_o)
    numerator = np.array([float(term(*arguments)) for term in top])
    denominator = np.array([float(term(*arguments)) for term in bottom])
    return _trim(numerator), _trim(denominator)


def _trim(coefficients: np.ndarray) -> np.ndarray:
    """Drop the leading terms that a case's zero inductances cancel; each is a product with a zero, so exactly 0."""
    nonzero = np.flatnonzero(coefficients)
    return coefficients[nonzero[0]:] if nonzero.size else coefficients[-1:]


def time_constant(stage: Stage) -> float:
    """R (C_d + C_g), the scale on which the roots are found."""
    return stage.r * (stage.c_d + stage.c_g)


def order(stage: Stage) -> tuple:
    """How many zeros and poles the case has: A one pole, B one zero and two poles, C to F one zero and four."""
    if stage.l_p == 0.0 and stage.l_s == 0.0:
        return 0, 1
    if stage.l_p == 0.0:
        return 1, 2
    if stage.l_s == 0.0:
        return 0, 3
    return 1, 4


def roots(stage: Stage) -> tuple:
    """The zeros and poles of Z_T(s) in rad/s, each found on the polynomial in s T with T = R (C_d + C_g)."""
    numerator, denominator = polynomials(stage)
    tau = time_constant(stage)
    scaled = []
    for coefficients in (numerator, denominator):
        count = len(coefficients) - 1
        powers = np.arange(len(coefficients) - 1, -1, -1)
        normal = coefficients / tau ** powers
        scaled.append(np.roots(normal) / tau if count else np.array([], dtype=complex))
    return scaled[0].astype(complex), scaled[1].astype(complex)


def transimpedance(stage: Stage, frequency) -> np.ndarray:
    """Z_T(j 2 pi f) in ohm."""
    numerator, denominator = polynomials(stage)
    point = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator, point) / np.polyval(denominator, point)


def gain(stage: Stage, frequency) -> np.ndarray:
    """v_out / v_gs = -g_m Z_T."""
    return -stage.gm * transimpedance(stage, frequency)


def case_stage(base: Stage, case: str, l_p: float, l_s: float, coupling: float) -> Stage:
    """The base stage with one case's network, checked as the specification's peaking choice is."""
    choice = peaking.choose(case, l_p, l_s, coupling, where=f"case {case}")
    return replace(base, l_p=choice.l_p, l_s=choice.l_s, k=choice.k)


def resonances(stage: Stage) -> list:
    """Each complex pole pair's natural frequency in Hz with its damping, for refining a sweep around it."""
    _, poles = roots(stage)
    found = []
    for pole in poles:
        if pole.imag > 0:
            natural = abs(pole)
            found.append((natural / (2 * math.pi), -pole.real / natural))
    return sorted(found)


def check_stage(stage: Stage) -> None:
    for name in ("gm", "r", "c_d", "c_g"):
        value = getattr(stage, name)
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"stage.{name}: {value!r} must be a finite value above 0")
