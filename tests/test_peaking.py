import pytest

from pember_peak.inputs import peaking
from pember_peak.inputs.kit import InputError

NH = 1e-9


@pytest.mark.parametrize("case, l_p, l_s, k", [
    ("A", 0, 0, 0.0),
    ("B", 0, 1.8 * NH, 0.0),
    ("C", 0.4 * NH, 1.8 * NH, 0.0),
    ("D", 1.0 * NH, 1.0 * NH, 0.999),
    ("E", 0.6 * NH, 1.2 * NH, -0.999),
    ("F", 0.6 * NH, 1.2 * NH, 0.3),
    ("c", 0.4 * NH, 1.8 * NH, 0),
])
def test_each_case_accepts_its_network(case, l_p, l_s, k):
    choice = peaking.choose(case, l_p, l_s, k)
    assert choice.case == case.upper()
    assert choice.name == peaking.CASES[case.upper()]


@pytest.mark.parametrize("case, l_p, l_s, k, message", [
    ("D", 1.0 * NH, 1.0 * NH, 1.0, r"peaking\.k: 1 is not strictly between -1 and 1"),
    ("E", 0.6 * NH, 1.2 * NH, -1.0, r"peaking\.k: -1 is not strictly between -1 and 1"),
    ("A", 0, 0, 0.01, r"peaking\.k: 0\.01, but case A \(none\) has no coupling"),
    ("B", 0, 1.8 * NH, -0.01, r"peaking\.k: -0\.01, but case B"),
    ("C", 0.4 * NH, 1.8 * NH, 0.2, r"peaking\.k: 0\.2, but case C"),
    ("D", 1.0 * NH, 1.0 * NH, 0.0, r"peaking\.k: 0, but case D .* needs a positive k"),
    ("F", 0.6 * NH, 1.2 * NH, -0.2, r"peaking\.k: -0\.2, but case F .* needs a positive k"),
    ("E", 0.6 * NH, 1.2 * NH, 0.0, r"peaking\.k: 0, but case E .* needs a negative k"),
    ("A", 0.1 * NH, 0, 0.0, r"peaking\.l_p: case A \(none\) has no L_P"),
    ("B", 0.1 * NH, 1.8 * NH, 0.0, r"peaking\.l_p: case B \(shunt\) has no L_P"),
    ("A", 0, 0.1 * NH, 0.0, r"peaking\.l_s: case A \(none\) has no L_S"),
    ("B", 0, 0, 0.0, r"peaking\.l_s: case B \(shunt\) needs an L_S"),
    ("C", 0, 1.8 * NH, 0.0, r"peaking\.l_p: case C \(shunt-series\) needs an L_P"),
    ("D", 1.0 * NH, 1.01 * NH, 0.5, r"peaking\.l_p: case D .* needs L_P equal to L_S, not 1 nH against 1\.01 nH"),
    ("E", 1.0 * NH, 1.0 * NH, -0.5, r"peaking\.l_p: case E .* needs L_P and L_S unequal"),
    ("F", 1.0 * NH, 1.0 * NH, 0.5, r"peaking\.l_p: case F .* needs L_P and L_S unequal"),
    ("C", -0.4 * NH, 1.8 * NH, 0.0, r"peaking\.l_p: .* an inductance cannot be negative"),
    ("G", 0, 0, 0.0, r"peaking\.case: 'G' is not a peaking case"),
    ("shunt", 0, 1.8 * NH, 0.0, r"peaking\.case: 'shunt' is not a peaking case"),
    (None, 0, 0, 0.0, r"peaking\.case: None is not a peaking case"),
    ("A", 0, 0, True, r"peaking\.k: True is not a number"),
    ("A", 0, 0, "0", r"peaking\.k: '0' is not a number"),
])
def test_each_rule_refuses_by_name(case, l_p, l_s, k, message):
    with pytest.raises(InputError, match=message):
        peaking.choose(case, l_p, l_s, k)
