import math
from dataclasses import dataclass

from .kit import InputError

# the kit's process specification, section 2.15 Maximum Current Densities (11 years at 105 C);
# a metal carries its flat value up to the width given, and so much per um above it
METALS = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.20, 0.30, 0.60, 2.0),
    "Metal3": (0.20, 0.30, 0.60, 2.0),
    "Metal4": (0.20, 0.30, 0.60, 2.0),
    "Metal5": (0.20, 0.30, 0.60, 2.0),
    "TopMetal1": (1.64, 0.0, 0.0, 15.0),
    "TopMetal2": (2.00, 0.0, 0.0, 16.0),
}
CUTS_MA = {
    "Cont": 0.3,
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}
RPPD_MA_PER_UM = 1.2


def metal_capacity_ma(layer: str, width_um: float) -> float:
    try:
        narrowest, flat_up_to, flat_ma, per_um = METALS[layer]
    except KeyError:
        raise InputError(f"no current rating for the layer {layer!r}") from None
    if width_um < narrowest - 1e-9:
        raise InputError(f"{layer} of {width_um:g} um is narrower than any rated width ({narrowest:g} um)")
    if width_um <= flat_up_to + 1e-9:
        return flat_ma
    return per_um * width_um


def cut_capacity_ma(layer: str, cuts: int) -> float:
    try:
        return CUTS_MA[layer] * cuts
    except KeyError:
        raise InputError(f"no current rating for the cut layer {layer!r}") from None


def capacity_ma(layer: str, size: float) -> float:
    """What a branch of this layer can carry: size is a width in um, or a number of cuts."""
    if layer in CUTS_MA:
        return cut_capacity_ma(layer, int(size))
    if layer == "rppd":
        return RPPD_MA_PER_UM * size
    return metal_capacity_ma(layer, size)


def width_for_ma(layer: str, current_ma: float, grid: float) -> float:
    """The narrowest width on the grid at which a metal carries current_ma."""
    narrowest, flat_up_to, flat_ma, per_um = METALS[layer]
    if current_ma <= flat_ma:
        return narrowest
    steps = math.ceil(current_ma / per_um / grid - 1e-9)
    return round(max(narrowest, steps * grid), 4)


def cuts_for_ma(layer: str, current_ma: float) -> int:
    return max(1, math.ceil(current_ma / CUTS_MA[layer] - 1e-9))


@dataclass(frozen=True)
class Branch:
    """One conductor or cut array of a cell, with the share of the cell's worst current that it carries."""

    name: str
    layer: str
    size: float
    share: float

    @property
    def capacity_ma(self) -> float:
        return capacity_ma(self.layer, self.size)

    def carried_ma(self, current_ma: float) -> float:
        return self.share * current_ma


def over_rating(branches, current_ma: float) -> list:
    """The branches that carry more than their rating at the cell's worst current, worst first."""
    if not branches:
        raise InputError("no branches to hold against the current ratings")
    if not (isinstance(current_ma, (int, float)) and math.isfinite(current_ma) and current_ma > 0):
        raise InputError(f"the worst-case current {current_ma!r} mA is not a positive number")
    over = [branch for branch in branches if branch.carried_ma(current_ma) > branch.capacity_ma + 1e-12]
    return sorted(over, key=lambda branch: branch.carried_ma(current_ma) / branch.capacity_ma, reverse=True)


def headroom(branches, current_ma: float) -> Branch:
    """The branch nearest its rating at this current."""
    return max(branches, key=lambda branch: branch.carried_ma(current_ma) / branch.capacity_ma)
