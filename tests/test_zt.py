import math

import numpy as np
import pytest
import sympy as sp

from pember_peak.inputs.kit import InputError
from pember_peak.peaking import fit, zt
from pember_peak.peaking.zt import C_d, C_g, L_P, L_S, R, g_o, k, s

NH = 1e-9
BASE = zt.Stage(gm=23.8e-3, r=87.2, c_d=24.5e-15, c_g=87.3e-15)
CASES = [("A", 0, 0, 0), ("B", 0, 0.2 * NH, 0), ("C", 0.1 * NH, 0.15 * NH, 0), ("D", 0.12 * NH, 0.12 * NH, 0.2),
         ("E", 0.12 * NH, 0.08 * NH, -0.2), ("F", 0.1 * NH, 0.2 * NH, 0.3)]


def terms(expression):
    return [sp.simplify(term) for term in sp.Poly(expression, s).all_coeffs()]


def test_the_derivation_has_the_printed_terms_of_equation_1():
    numerator, denominator = zt.derivation()
    root = sp.sqrt(L_P * L_S)
    assert [sp.simplify(a - b) for a, b in zip(terms(numerator), [L_S - k * root, R])] == [0, 0]
    lossless = [sp.simplify(term.subs(g_o, 0)) for term in terms(denominator)]
    expected = [L_P * L_S * C_d * C_g * (1 - k ** 2), R * L_P * C_d * C_g,
                C_d * (L_P + L_S - 2 * k * root) + C_g * L_S, R * (C_d + C_g), 1]
    assert [sp.simplify(a - b) for a, b in zip(lossless, expected)] == [0] * 5


def test_the_output_conductance_enters_as_a_conductance_across_the_drain():
    # with no inductance Z_T is R in parallel with 1/g_o and the two capacitances
    stage = zt.Stage(gm=1e-2, r=100.0, c_d=1e-14, c_g=2e-14, g_o=1e-3)
    point = 2j * math.pi * 5e9
    expected = 1.0 / (1.0 / stage.r + stage.g_o + point * (stage.c_d + stage.c_g))
    assert zt.transimpedance(stage, [5e9])[0] == pytest.approx(expected, rel=1e-12)


def test_case_a_is_one_pole_at_the_rc_corner():
    zeros, poles = zt.roots(BASE)
    assert zeros.size == 0
    assert poles == pytest.approx([-1.0 / zt.time_constant(BASE)], rel=1e-12)


@pytest.mark.parametrize("case, l_p, l_s, coupling", CASES)
def test_the_roots_are_those_of_the_polynomials(case, l_p, l_s, coupling):
    stage = zt.case_stage(BASE, case, l_p, l_s, coupling)
    zeros, poles = zt.roots(stage)
    assert (zeros.size, poles.size) == zt.order(stage)
    numerator, denominator = zt.polynomials(stage)
    for root in poles:
        assert abs(np.polyval(denominator, root)) < 1e-9 * np.max(np.abs(denominator * np.abs(root) ** np.arange(
            len(denominator) - 1, -1, -1)))
    if zeros.size:
        assert zeros[0] == pytest.approx(-stage.r / (stage.l_s - stage.k * math.sqrt(stage.l_p * stage.l_s)))


def test_a_case_with_the_wrong_sign_of_k_is_refused():
    with pytest.raises(InputError, match=r"case E\.k: 0\.2, but case E .* needs a negative k"):
        zt.case_stage(BASE, "E", 0.12 * NH, 0.08 * NH, 0.2)


@pytest.mark.parametrize("field, value", [("gm", 0.0), ("r", -1.0), ("c_d", math.nan), ("c_g", math.inf)])
def test_a_stage_value_that_is_not_a_positive_number_is_refused(field, value):
    with pytest.raises(InputError, match=f"stage.{field}"):
        zt.check_stage(zt.Stage(**{**BASE.__dict__, field: value}))


@pytest.mark.parametrize("case, l_p, l_s, coupling", CASES)
def test_the_fit_recovers_the_symbolic_roots(case, l_p, l_s, coupling):
    stage = zt.case_stage(BASE, case, l_p, l_s, coupling)
    frequency = np.logspace(7, math.log10(2e11), 400)
    found = fit.rational(frequency, zt.transimpedance(stage, frequency), *zt.order(stage), zt.time_constant(stage))
    zeros, poles = zt.roots(stage)
    assert fit.worst_mismatch(found.zeros(), zeros) < 1e-6
    assert fit.worst_mismatch(found.poles(), poles) < 1e-6


def test_the_mismatch_takes_the_best_pairing_in_either_order():
    expected = np.array([-1.0, -2.0])
    assert fit.worst_mismatch([-2.02, -1.0], expected) == pytest.approx(0.01)
    assert fit.worst_mismatch([-1.0, -2.02], expected) == pytest.approx(0.01)
    assert fit.worst_mismatch([-1.0, -2.0], [-2.02, -1.0]) == pytest.approx(0.02 / 2.02)


def test_the_mismatch_refuses_a_different_count():
    with pytest.raises(fit.FitError, match="1 roots were found where 2 were expected"):
        fit.worst_mismatch([-1.0], [-1.0, -2.0])


@pytest.mark.parametrize("response, message", [
    ([1.0, math.nan, 1.0, 1.0], "not a finite number"),
    ([1.0, 0.0, 1.0, 1.0], "zero"),
])
def test_the_fit_refuses_a_garbled_response(response, message):
    with pytest.raises(fit.FitError, match=message):
        fit.rational([1e7, 1e8, 1e9, 1e10], np.array(response, dtype=complex), 1, 2, 1e-11)


def test_the_fit_refuses_too_few_points():
    with pytest.raises(fit.FitError, match="needs at least 6 points, not 4"):
        fit.rational([1e7, 1e8, 1e9, 1e10], np.ones(4, dtype=complex), 1, 4, 1e-11)
