import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import peaking, sizes
from .kit import InputError, read_toml
from ..spirals import geometry as spiral

PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6,
            "G": 1e9}
UNITS = ("V", "A", "F", "Hz", "dB", "C", "H", "m")
STAGES = 3

_QUANTITY = re.compile(r"^\s*([-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")


def parse_quantity(text, unit: str, field: str) -> float:
    """A value with its unit, such as '50 fF' or '-40 C', returned in the unit without prefix.

    dB and C take no prefix.
    """
    if not isinstance(text, str):
        raise InputError(f"{field}: {text!r} is not a quantity with its unit, such as '1 {unit}'")
    match = _QUANTITY.match(text)
    if not match:
        raise InputError(f"{field}: {text!r} is not a quantity with its unit, such as '1 {unit}'")
    number, suffix = match.groups()
    if not suffix.endswith(unit):
        raise InputError(f"{field}: {text!r} is not in {unit}")
    prefix = suffix[: len(suffix) - len(unit)]
    if prefix not in PREFIXES or (prefix and unit in ("dB", "C")):
        raise InputError(f"{field}: {text!r} has an unknown prefix {prefix!r} on {unit}")
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise InputError(f"{field}: {text!r} is not a finite value")
    return value


@dataclass(frozen=True)
class Supply:
    nominal: float
    min: float
    max: float


@dataclass(frozen=True)
class Temperature:
    min: float
    max: float


@dataclass(frozen=True)
class Interface:
    cload: float
    full_scale: float


@dataclass(frozen=True)
class Targets:
    gain: float
    bandwidth: float
    ripple: float
    offset: float
    current_budget: float


@dataclass(frozen=True)
class Spec:
    """What the chain must do, in V, degrees C, F, dB, Hz and A; cload is per side, full_scale differential."""

    path: str
    supply: Supply
    temperature: Temperature
    interface: Interface
    targets: Targets
    stages: tuple


# each field: unit, and whether it must be above zero
SCHEMA = {
    "supply": {"nominal": ("V", True), "min": ("V", True), "max": ("V", True)},
    "temperature": {"min": ("C", False), "max": ("C", False)},
    "interface": {"cload": ("F", True), "full_scale": ("V", True)},
    "targets": {"gain": ("dB", True), "bandwidth": ("Hz", True), "ripple": ("dB", True), "offset": ("V", True),
                "current_budget": ("A", True)},
    "peaking": {"case": (None, False), "l_p": ("H", False), "k": (None, False)},
    "stage": None,
}
COIL = {"w": ("m", True), "s": ("m", True), "d": ("m", True), "nr_r": (None, False)}


def table_values(data: dict, name: str, fields: dict | None = None) -> dict:
    table = data[name]
    if not isinstance(table, dict):
        raise InputError(f"{name}: expected a table")
    fields = SCHEMA[name] if fields is None else fields
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise InputError(f"{name}.{unknown[0]}: unknown field")
    values = {}
    for field, (unit, positive) in fields.items():
        where = f"{name}.{field}"
        if field not in table:
            raise InputError(f"{where}: missing")
        if unit is None:
            values[field] = table[field]
            continue
        value = parse_quantity(table[field], unit, where)
        if positive and value <= 0:
            raise InputError(f"{where}: {table[field]!r} must be more than zero")
        values[field] = value
    return values


def sizes_path(data: dict, folder: Path) -> Path | None:
    """The sizes file that the specification names, relative to its own folder, or None where it gives the stages
    in its own [peaking] and [[stage]] tables."""
    if "sizes" not in data:
        return None
    name = data["sizes"]
    if not isinstance(name, str) or not name.strip():
        raise InputError(f"sizes: {name!r} is not the path of a sizes file")
    both = [table for table, key in (("[peaking]", "peaking"), ("[[stage]]", "stage")) if key in data]
    if both:
        raise InputError(f"sizes: names the sizes file {name!r}, and the specification carries {' and '.join(both)} "
                         "tables too; the stages must be given in one place")
    return folder / name


def from_data(data: dict, source: str, folder=None) -> Spec:
    """The specification of a TOML table. A sizes file that it names is read from folder, by default the folder of
    source."""
    unknown = sorted(set(data) - set(SCHEMA) - {"sizes"})
    if unknown:
        raise InputError(f"{unknown[0]}: unknown table")
    sized = sizes_path(data, Path(source).parent if folder is None else Path(folder))
    for name in SCHEMA:
        if name not in data and (sized is None or name not in ("peaking", "stage")):
            raise InputError(f"{name}: missing table")

    supply = Supply(**table_values(data, "supply"))
    if not supply.min <= supply.nominal <= supply.max:
        raise InputError(f"supply: min {supply.min:g} V, nominal {supply.nominal:g} V and max {supply.max:g} V "
                         "must rise in that order")
    temperature = Temperature(**table_values(data, "temperature"))
    if not temperature.min < temperature.max:
        raise InputError(f"temperature: min {temperature.min:g} C must be below max {temperature.max:g} C")
    if temperature.min < -273.15:
        raise InputError(f"temperature.min: {temperature.min:g} C is below absolute zero")
    interface = Interface(**table_values(data, "interface"))
    if interface.full_scale >= 2 * supply.min:
        raise InputError(f"interface.full_scale: {interface.full_scale:g} V differential does not fit in a "
                         f"supply of {supply.min:g} V")
    targets = Targets(**table_values(data, "targets"))

    if sized is None:
        stages = stages_from_data(data["stage"], table_values(data, "peaking"))
    else:
        # imported here, because the sizes file's reader imports this module
        from .sizes_file import read_sizes

        _, stages = read_sizes(sized)
    return Spec(source, supply, temperature, interface, targets, stages)


def coil_from_table(table, where: str) -> spiral.Spiral:
    values = table_values({where: table}, where, COIL)
    turns = values["nr_r"]
    if isinstance(turns, bool) or not isinstance(turns, int):
        raise InputError(f"{where}.nr_r: {turns!r} is not a whole number of turns")
    coil = spiral.Spiral(w=round(values["w"] * 1e6, 6), s=round(values["s"] * 1e6, 6), d=round(values["d"] * 1e6, 6),
                         turns=turns)
    if coil.turns < 1:
        raise InputError(f"{where}.nr_r: {turns} turns; at least one is needed")
    return coil


def stages_from_data(tables, choice: dict) -> tuple:
    """The [[stage]] tables in signal order, each with its sizes, its l_s and its coil in [stage.spiral]."""
    if isinstance(tables, dict):
        raise InputError(f"stage: one [stage] table; the chain needs {STAGES} [[stage]] tables in signal order")
    if not isinstance(tables, list):
        raise InputError(f"stage: {tables!r} is not a list of [[stage]] tables")
    if len(tables) != STAGES:
        raise InputError(f"stage: {len(tables)} [[stage]] tables, but the chain has {STAGES} stages, given in "
                         "signal order")

    stages = []
    for position, table in enumerate(tables, start=1):
        where = f"stage{position}"
        if not isinstance(table, dict):
            raise InputError(f"{where}: {table!r} is not a table")
        table = dict(table)
        if "l_s" not in table:
            raise InputError(f"{where}.l_s: missing")
        if "spiral" not in table:
            raise InputError(f"{where}.spiral: missing table")
        l_s = parse_quantity(table.pop("l_s"), "H", f"{where}.l_s")
        coil = coil_from_table(table.pop("spiral"), f"{where}.spiral")
        drawn = sizes.sizes_from_table(table, where)
        peaked = peaking.choose(choice["case"], choice["l_p"], l_s, choice["k"], l_s_field=f"{where}.l_s")
        stages.append(sizes.Stage(position, drawn, coil, peaked))
    return tuple(stages)


def load(path) -> Spec:
    return from_data(read_toml(path), Path(path).as_posix())
