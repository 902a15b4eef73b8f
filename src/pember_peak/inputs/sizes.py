import re
from dataclasses import dataclass
from pathlib import Path

from .kit import InputError, rule
from .peaking import Peaking
from ..spirals.geometry import Spiral

# the layout generator draws every stage under this name; the build names each by its position
CELL = "cml_stage"

# the kit's model card is valid for fingers of 0.15 to 10 um
MODEL_FINGER_MAX_UM = 10.0
# the kit's nmos PCell leaves a finger under 0.3 um without contacts unless it is a multiple of 10 nm
CONTACTED_FINGER_UM = 0.3
CONTACT_STEP_UM = 0.01

_LENGTH = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*(u|um|n|nm)\s*$")
_CURRENT = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*(m|mA|u|uA)\s*$")


def parse_length(text, field: str) -> float:
    """A length such as '4u', '0.13um' or '130n', returned in um."""
    if not isinstance(text, str):
        raise InputError(f"{field}: {text!r} is not a length string such as '4u' or '130n'")
    match = _LENGTH.match(text)
    if not match:
        raise InputError(f"{field}: {text!r} is not a length such as '4u' or '130n'")
    value = float(match.group(1))
    if match.group(2).startswith("n"):
        value /= 1000.0
    return value


def parse_current(text, field: str) -> float:
    """A current such as '2.6m' or '400u', returned in mA."""
    if not isinstance(text, str):
        raise InputError(f"{field}: {text!r} is not a current string such as '2.6m' or '400u'")
    match = _CURRENT.match(text)
    if not match:
        raise InputError(f"{field}: {text!r} is not a current such as '2.6m' or '400u'")
    value = float(match.group(1))
    if match.group(2).startswith("u"):
        value /= 1000.0
    return value


def parse_count(value, field: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise InputError(f"{field}: {value!r} is not a whole number of fingers")
    if value < 1:
        raise InputError(f"{field}: {value} fingers; at least one is needed")
    return value


def on_grid(value_um: float, grid_um: float) -> bool:
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def fmt(value_um: float) -> str:
    return f"{round(value_um, 4):g}u"


@dataclass(frozen=True)
class StageSizes:
    pair_w: float
    pair_l: float
    pair_fingers: int
    tail_w: float
    tail_l: float
    tail_fingers: int
    load_w: float
    load_l: float
    rated_current: float

    @property
    def pair_finger_w(self) -> float:
        return self.pair_w / self.pair_fingers

    @property
    def tail_finger_w(self) -> float:
        return self.tail_w / self.tail_fingers

    @property
    def pair_units(self) -> int:
        return self.pair_fingers // 2

    @property
    def tail_units(self) -> int:
        return self.tail_fingers // 2


def cell_name(position: int) -> str:
    return f"{CELL}{position}"


@dataclass(frozen=True)
class Stage:
    """One gain stage of the chain: its position in signal order from 1, its sizes, its coil and its peaking."""

    position: int
    sizes: StageSizes
    coil: Spiral
    peaking: Peaking

    @property
    def cell(self) -> str:
        return cell_name(self.position)

    @property
    def where(self) -> str:
        return f"stage{self.position}"


LENGTH_FIELDS = ("pair_w", "pair_l", "tail_w", "tail_l", "load_w", "load_l")
COUNT_FIELDS = ("pair_fingers", "tail_fingers")
CURRENT_FIELDS = ("rated_current",)


def sizes_from_table(table: dict, where: str = "stage") -> StageSizes:
    if not isinstance(table, dict):
        raise InputError(f"{where}: expected a table of stage sizes")
    unknown = sorted(set(table) - set(LENGTH_FIELDS) - set(COUNT_FIELDS) - set(CURRENT_FIELDS))
    if unknown:
        raise InputError(f"{where}.{unknown[0]}: unknown size")
    values = {}
    for name in LENGTH_FIELDS + COUNT_FIELDS + CURRENT_FIELDS:
        if name not in table:
            raise InputError(f"{where}.{name}: missing")
        if name in LENGTH_FIELDS:
            values[name] = parse_length(table[name], f"{where}.{name}")
        elif name in CURRENT_FIELDS:
            values[name] = parse_current(table[name], f"{where}.{name}")
        else:
            values[name] = parse_count(table[name], f"{where}.{name}")
    return StageSizes(**values)


def load_sizes(path: Path, position: int = 1) -> StageSizes:
    """One stage's sizes from a specification file, after the whole file has been checked."""
    from . import spec

    return spec.load(path).stages[position - 1].sizes


def check_sizes(sizes: StageSizes, rules: dict, where: str = "stage") -> None:
    """Refuse sizes under a kit rule or off the kit's grid, naming the size."""
    grid = rule(rules, "grid")
    gate_min = rule(rules, "Gat_a")
    active_min = rule(rules, "Act_a")
    rppd_w_min = rule(rules, "Rppd_a")
    rppd_l_min = rule(rules, "Rppd_e")

    for name in LENGTH_FIELDS + CURRENT_FIELDS:
        if getattr(sizes, name) <= 0:
            raise InputError(f"{where}.{name}: must be more than zero")

    if sizes.pair_fingers % 2:
        raise InputError(f"{where}.pair_fingers: {sizes.pair_fingers} per side; the pair is drawn in two-finger units")
    if sizes.tail_fingers % 2:
        raise InputError(f"{where}.tail_fingers: {sizes.tail_fingers}; the tail is drawn in two-finger units")

    for device in ("pair", "tail"):
        length = getattr(sizes, f"{device}_l")
        finger = getattr(sizes, f"{device}_finger_w")
        if length < gate_min - 1e-9:
            raise InputError(f"{where}.{device}_l: {fmt(length)} is under the kit's rule Gat.a ({fmt(gate_min)})")
        if not on_grid(length, grid):
            raise InputError(f"{where}.{device}_l: {fmt(length)} is off the kit's {fmt(grid)} grid")
        if finger < active_min - 1e-9:
            raise InputError(
                f"{where}.{device}_w: a finger of {fmt(finger)} is under the kit's rule Act.a ({fmt(active_min)})")
        if finger > MODEL_FINGER_MAX_UM + 1e-9:
            raise InputError(
                f"{where}.{device}_w: a finger of {fmt(finger)} is over the model's {fmt(MODEL_FINGER_MAX_UM)}")
        if finger < CONTACTED_FINGER_UM - 1e-9 and not on_grid(finger, CONTACT_STEP_UM):
            raise InputError(
                f"{where}.{device}_w: a finger of {fmt(finger)} is under {fmt(CONTACTED_FINGER_UM)} and no multiple of "
                f"{CONTACT_STEP_UM * 1000:g} nm, where the kit's nmos PCell draws no contacts")
        if not on_grid(finger, grid):
            raise InputError(f"{where}.{device}_w: a finger of {fmt(finger)} is off the kit's {fmt(grid)} grid")

    if sizes.load_w < rppd_w_min - 1e-9:
        raise InputError(f"{where}.load_w: {fmt(sizes.load_w)} is under the kit's rule Rppd.a ({fmt(rppd_w_min)})")
    if sizes.load_l < rppd_l_min - 1e-9:
        raise InputError(f"{where}.load_l: {fmt(sizes.load_l)} is under the kit's rule Rppd.e ({fmt(rppd_l_min)})")
    for name in ("load_w", "load_l"):
        if not on_grid(getattr(sizes, name), grid):
            raise InputError(f"{where}.{name}: {fmt(getattr(sizes, name))} is off the kit's {fmt(grid)} grid")
