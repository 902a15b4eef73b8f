from . import zt

# each case's network for the invariant checks, inductances in units of R^2 (C_d + C_g) of the stage
CHECK_VALUES = {
    "A": (0.0, 0.0, 0.0),
    "B": (0.0, 0.3, 0.0),
    "C": (0.15, 0.2, 0.0),
    "D": (0.15, 0.15, 0.3),
    "E": (0.15, 0.1, -0.2),
    "F": (0.1, 0.25, 0.3),
}


def check_stage(base: zt.Stage, case: str) -> zt.Stage:
    """The base stage with the case's network of CHECK_VALUES."""
    unit = base.r * zt.time_constant(base)
    l_p, l_s, coupling = CHECK_VALUES[case]
    return zt.case_stage(base, case, l_p * unit, l_s * unit, coupling)
