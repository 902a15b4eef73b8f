from dataclasses import dataclass

from .kit import InputError

# the five cases of the 70-GHz transformer-peaking paper (Section II) and the asymmetric transformer
CASES = {
    "A": "none",
    "B": "shunt",
    "C": "shunt-series",
    "D": "symmetric transformer",
    "E": "asymmetric T-coil",
    "F": "asymmetric transformer",
}


@dataclass(frozen=True)
class Peaking:
    """One stage's peaking network: L_P from the drain to the next gate, L_S in series with the load.

    Inductances are in henry. k is the signed coupling of L_P and L_S, positive for the
    transformer polarity of cases D and F.
    """

    case: str
    l_p: float
    l_s: float
    k: float

    @property
    def name(self) -> str:
        return CASES[self.case]


def choose(case, l_p: float, l_s: float, k, where: str = "peaking", l_s_field: str | None = None) -> Peaking:
    """A peaking choice checked against its case; every refusal names the field.

    l_s_field names l_s where it is given apart from the other three, as each stage of a chain gives its own.
    """
    l_s_field = l_s_field or f"{where}.l_s"
    if not isinstance(case, str) or case.strip().upper() not in CASES:
        known = ", ".join(f"{letter} ({name})" for letter, name in CASES.items())
        raise InputError(f"{where}.case: {case!r} is not a peaking case; the cases are {known}")
    case = case.strip().upper()
    if isinstance(k, bool) or not isinstance(k, (int, float)):
        raise InputError(f"{where}.k: {k!r} is not a number")
    k = float(k)

    for field, value in ((f"{where}.l_p", l_p), (l_s_field, l_s)):
        if value < 0:
            raise InputError(f"{field}: {value:g} H; an inductance cannot be negative")
    if not -1.0 < k < 1.0:
        raise InputError(f"{where}.k: {k:g} is not strictly between -1 and 1")

    if case in "ABC" and k != 0.0:
        raise InputError(f"{where}.k: {k:g}, but case {case} ({CASES[case]}) has no coupling, so k must be 0")
    if case in "DF" and k <= 0.0:
        raise InputError(f"{where}.k: {k:g}, but case {case} ({CASES[case]}) needs a positive k")
    if case == "E" and k >= 0.0:
        raise InputError(f"{where}.k: {k:g}, but case E ({CASES['E']}) needs a negative k")

    if case in "AB" and l_p != 0.0:
        raise InputError(f"{where}.l_p: case {case} ({CASES[case]}) has no L_P, so l_p must be 0")
    if case not in "AB" and l_p <= 0.0:
        raise InputError(f"{where}.l_p: case {case} ({CASES[case]}) needs an L_P above 0")
    if case == "A" and l_s != 0.0:
        raise InputError(f"{l_s_field}: case A ({CASES['A']}) has no L_S, so l_s must be 0")
    if case != "A" and l_s <= 0.0:
        raise InputError(f"{l_s_field}: case {case} ({CASES[case]}) needs an L_S above 0")

    if case == "D" and abs(l_p - l_s) > 1e-6 * max(l_p, l_s):
        raise InputError(f"{where}.l_p: case D ({CASES['D']}) needs L_P equal to L_S, "
                         f"not {l_p * 1e9:g} nH against {l_s * 1e9:g} nH")
    if case in "EF" and abs(l_p - l_s) <= 1e-6 * max(l_p, l_s):
        raise InputError(f"{where}.l_p: case {case} ({CASES[case]}) needs L_P and L_S unequal, "
                         f"not both {l_p * 1e9:g} nH")
    return Peaking(case, float(l_p), float(l_s), k)
