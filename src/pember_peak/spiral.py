from dataclasses import dataclass

from .kit import InputError

CELL = "spiral"
PORTS = ("LA", "LB", "sub")


@dataclass(frozen=True)
class Spiral:
    """An octagonal coil in the conventions of the kit's inductor2, in um.

    d is the inner diameter, across the flats of the innermost turn's inner edge, and the coil's
    outer extent across the flats is d + 2 turns w + 2 (turns - 1) s, as the kit's LVS deck reads it.
    """

    w: float
    s: float
    d: float
    turns: int

    @property
    def outer(self) -> float:
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s


def check(spiral: Spiral, width_min: float, space_min: float, where: str = "spiral") -> None:
    """Refuse a coil under the kit's TopMetal2 rules (TM2.a, TM2.b), naming the field."""
    if spiral.w < width_min - 1e-9:
        raise InputError(f"{where}.w: {spiral.w:g} um is under the kit's rule TM2.a ({width_min:g} um)")
    if spiral.s < space_min - 1e-9:
        raise InputError(f"{where}.s: {spiral.s:g} um is under the kit's rule TM2.b ({space_min:g} um)")
    if spiral.turns < 1:
        raise InputError(f"{where}.nr_r: {spiral.turns} turns; at least one is needed")
    if spiral.d <= 0:
        raise InputError(f"{where}.d: {spiral.d:g} um; the inner diameter must be more than zero")
