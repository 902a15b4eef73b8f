import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

import numpy as np

from . import field2d
from .geometry import Spiral
from ..inputs import tech
from ..inputs.kit import InputError

STACK_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"
MAGIC_RC = "libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_SUBSTRATE = "sub"
LIBRARY = Path("models/inductor2.spice")
SUBCKT = "inductor2"
SHORTED = "spirals_shorted"
CORNERS = ("typical", "best", "worst")
TOP = "TopMetal2"
UNDER = "TopMetal1"
CUT = "TopVia2"
GEOMETRY = ("w", "s", "d", "nr_r")
PCELL_CODE = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp"

MU0_H_UM = 4e-7 * math.pi * 1e-6
EPSILON0_AF_UM = field2d.EPSILON0_AF_UM

# perimeter of a regular octagon over its width across the flats
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)
# radius of the disc of an octagon's area over its width across the flats
OCTAGON_RADIUS = math.sqrt(2 * (math.sqrt(2) - 1) / math.pi)

# Mohan et al., current-sheet expression, octagon
MOHAN = (1.07, 2.29, 0.00, 0.19)

# Sakurai and Tamaru, line over a plane
PLATE = 1.15
FRINGE = 2.80
FRINGE_POWER = 0.222

# RSBLK, typical, of the kit's process specification (section 2.13), which the kit gives only as a PDF
SUBSTRATE_OHM_CM = 50.0
SILICON_PERMITTIVITY = 11.7

_STACK_LINE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
_TECHNOLOGY_LINE = re.compile(r"^TECHNOLOGY\s*=\s*\w+\s*$")
_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: float
    top: float
    permittivity: float


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float
    thickness: float

    @property
    def top(self) -> float:
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Stack:
    """The kit's layer stack, heights in um above the substrate.

    The file lists its layers from the top down. Dielectrics stack from the substrate up, and each
    conductor sits on the top of the dielectric listed below it, embedded in those listed above.
    """

    path: Path
    dielectrics: tuple
    conductors: MappingProxyType

    def conductor(self, name: str) -> Conductor:
        try:
            return self.conductors[name]
        except KeyError:
            raise InputError(f"{self.path}: has no CONDUCTOR {name}") from None

    def layers(self) -> list:
        return [field2d.Layer(layer.bottom, layer.top, layer.permittivity) for layer in self.dielectrics]

    def series_permittivity(self, low: float, high: float) -> float:
        """The permittivity of one slab with the capacitance of the layers from low to high in series."""
        resistance = 0.0
        for layer in self.dielectrics:
            part = min(layer.top, high) - max(layer.bottom, low)
            if part > 0:
                resistance += part / layer.permittivity
        return (high - low) / resistance

    def mean_permittivity(self, high: float) -> float:
        """The thickness-weighted mean permittivity from the substrate to high, the top layer extended."""
        total = 0.0
        for number, layer in enumerate(self.dielectrics):
            top = high if number == len(self.dielectrics) - 1 else min(layer.top, high)
            if top > layer.bottom:
                total += (top - layer.bottom) * layer.permittivity
        return total / high


def stack_path(root: Path) -> Path:
    return root / STACK_FILE


def read_stack(path: Path) -> Stack:
    entries = []
    for number, raw in enumerate(tech.read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$") or _TECHNOLOGY_LINE.match(line):
            continue
        match = _STACK_LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: {line!r} is not a stack line")
        kind, name, body = match.groups()
        fields = dict(_FIELD.findall(body))
        entries.append((number, kind, name, fields))

    def value(number, name, fields, key):
        if key not in fields:
            raise InputError(f"{path}:{number}: {name} has no {key}")
        try:
            parsed = float(fields[key])
        except ValueError:
            raise InputError(f"{path}:{number}: {name} {key} = {fields[key]!r} is not a number") from None
        if not math.isfinite(parsed) or parsed <= 0:
            raise InputError(f"{path}:{number}: {name} {key} = {fields[key]} must be more than zero")
        return parsed

    dielectrics, conductors = [], {}
    height = 0.0
    for number, kind, name, fields in reversed(entries):
        if kind == "DIELECTRIC":
            thickness = value(number, name, fields, "THICKNESS")
            permittivity = value(number, name, fields, "ER")
            dielectrics.append(Dielectric(name, height, height + thickness, permittivity))
            height += thickness
        elif kind == "CONDUCTOR":
            if name in conductors:
                raise InputError(f"{path}:{number}: CONDUCTOR {name} is listed twice")
            conductors[name] = Conductor(name, height, value(number, name, fields, "THICKNESS"))
    if not dielectrics:
        raise InputError(f"{path}: lists no DIELECTRIC")
    for conductor in conductors.values():
        if conductor.top > height + 1e-9:
            raise InputError(f"{path}: CONDUCTOR {conductor.name} reaches above the top of the stack")
    return Stack(path=Path(path), dielectrics=tuple(dielectrics), conductors=MappingProxyType(conductors))


# topvia2 from the magic rules

def magic_type(tech_path: Path, layer: str) -> str:
    """The Magic type that the tech file's lef section writes as the kit's layer."""
    in_lef = False
    for raw in tech.read_text(tech_path).splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "lef" and len(words) == 1:
            in_lef = True
        elif in_lef and words[0] == "end":
            break
        elif in_lef and words[0] == "cut" and len(words) == 3 and words[2] == layer:
            return words[1]
    raise InputError(f"{tech_path}: its lef section names no cut type for {layer}")


def read_cut_resistance(extract_path: Path, cut: str) -> dict:
    """Ohm per cut of the Magic contact type in each variant of the extract style."""
    variants, active, values = [], [], {}
    in_extract = False
    for number, raw in enumerate(tech.read_text(extract_path).splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "extract":
            in_extract = True
        elif not in_extract:
            continue
        elif words[0] == "end":
            break
        elif words[0] == "style":
            if variants:
                break
            names = "".join(words[3:]) if len(words) > 3 and words[2] == "variants" else "()"
            variants = [name.strip("()") for name in names.split(",")]
            active = variants
        elif words[0] == "variants":
            names = "".join(words[1:])
            active = variants if names == "*" else [name.strip("()") for name in names.split(",")]
        elif words[0] == "contact" and len(words) == 3 and words[1] == cut:
            try:
                ohm = float(words[2]) / 1000.0
            except ValueError:
                raise InputError(f"{extract_path}:{number}: contact {cut} {words[2]!r} is not a number") from None
            for variant in active:
                values[variant] = ohm
    missing = [variant for variant in variants if variant not in values]
    if not variants or missing:
        raise InputError(f"{extract_path}: no contact resistance for {cut} in variant "
                         f"({missing[0] if missing else ''})")
    return values


def read_cut_grid(cifout_path: Path, cut: str) -> tuple:
    """Border, size and spacing in um of the cuts that the gdsii style draws in a via of this type."""
    in_gds, scale, current = False, None, None
    for number, raw in enumerate(tech.read_text(cifout_path).splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "style":
            if in_gds:
                break
            in_gds = words[1] == "gdsii"
        elif not in_gds:
            continue
        elif words[0] == "scalefactor":
            scale = 0.001 if len(words) > 2 and words[2] == "nanometers" else 0.01
        elif words[0] == "layer":
            current = words[2] if len(words) > 2 else None
        elif words[0] in ("squares", "squares-grid") and current == cut:
            try:
                border, size, space = (float(text) * scale for text in words[1:4])
            except (ValueError, TypeError):
                raise InputError(f"{cifout_path}:{number}: {' '.join(words)!r} does not give border, "
                                 "size and spacing") from None
            return border, size, space
    raise InputError(f"{cifout_path}: the gdsii style draws no cut array for {cut}")


# model constants

@dataclass(frozen=True)
class Coefficients:
    """What the coil model takes from the kit, lengths in um."""

    root: Path
    stack: Stack
    height: float
    thickness: float
    under_thickness: float
    plate_permittivity: float
    fringe_permittivity: float
    gap: float
    gap_permittivity: float
    sheet_ohm_sq: MappingProxyType
    cut_ohm: MappingProxyType
    cut_grid: tuple
    sidewall_af: float
    sidewall_offset_um: float
    substrate_ohm_um: float

    def corner(self, name: str) -> tuple:
        if name not in CORNERS:
            raise InputError(f"no corner {name!r} for the coil model: use typical, best or worst")
        return self.sheet_ohm_sq[name] + (self.cut_ohm[name],)


_SIDEWALLS = {}


def solved_sidewall(stack: Stack, height: float, thickness: float, width: float, space: float) -> tuple:
    """The coupling of two TopMetal2 lines as a / (s + b) aF per um, through 2-D solves at s and 2 s.

    Magic's sidewall term (227.3 aF over s + 1.893 um) reads about 35 % below the 2-D solve of the kit's
    stack at the least spacing, because it leaves out the nitride and the fringe above and below the lines.
    The two solves take the least width, and wider lines couple up to 5 % more.
    """
    key = (str(stack.path), height, thickness, width, space)
    if key not in _SIDEWALLS:
        near, far = (line_coupling(stack, height, thickness, width, gap) for gap in (space, 2 * space))
        offset = (far * 2 * space - near * space) / (near - far)
        _SIDEWALLS[key] = (near * (space + offset), offset)
    return _SIDEWALLS[key]


def line_coupling(stack: Stack, height: float, thickness: float, width: float, space: float) -> float:
    """The 2-D solve of the capacitance between two lines side by side over the substrate, in aF per um."""
    lines = field2d.bundle(2, width, space, height, thickness)
    return -field2d.charges(stack.layers(), lines, [1.0, 0.0])[1]


def coefficients(technology: tech.Technology) -> Coefficients:
    root = technology.root
    stack = read_stack(stack_path(root))
    top = stack.conductor(TOP)
    under = stack.conductor(UNDER)
    if under.top >= top.bottom:
        raise InputError(f"{stack.path}: {UNDER} does not lie under {TOP}")

    magic_tech = tech.magic_tech_path(root)
    cut = magic_type(magic_tech, CUT)
    cut_values = read_cut_resistance(tech.magic_include(magic_tech, "ihp-sg13g2-extract"), cut)
    sheets, cuts = {}, {}
    for name in CORNERS:
        corner = getattr(technology.extraction, name)
        if corner.variant not in cut_values:
            raise InputError(f"the Magic rules give {CUT} no resistance in variant ({corner.variant})")
        sheets[name] = (corner.metal(TOP).sheet_ohm_sq, corner.metal(UNDER).sheet_ohm_sq)
        cuts[name] = cut_values[corner.variant]

    rules = technology.top_metal_rules
    sidewall_af, sidewall_offset_um = solved_sidewall(
        stack, top.bottom, top.thickness, rules.topmetal2_width_um, rules.topmetal2_space_um)
    return Coefficients(
        root=root,
        stack=stack,
        height=top.bottom,
        thickness=top.thickness,
        under_thickness=under.thickness,
        plate_permittivity=stack.series_permittivity(0.0, top.bottom),
        fringe_permittivity=stack.mean_permittivity(2 * top.bottom),
        gap=top.bottom - under.top,
        gap_permittivity=stack.series_permittivity(under.top, top.bottom),
        sheet_ohm_sq=MappingProxyType(sheets),
        cut_ohm=MappingProxyType(cuts),
        cut_grid=read_cut_grid(tech.magic_include(magic_tech, "ihp-sg13g2-cifout"), cut),
        sidewall_af=sidewall_af,
        sidewall_offset_um=sidewall_offset_um,
        substrate_ohm_um=SUBSTRATE_OHM_CM * 1e4,
    )


# the model

@dataclass(frozen=True)
class Track:
    """Drawn length in um of each layer along the current's path, and the TopVia2 junctions on it."""

    topmetal2: float
    topmetal1: float
    junctions: int


@dataclass(frozen=True)
class Elements:
    """The 2-pi network in SI units.

    Each end has half of to_substrate in series with the substrate, which is one substrate resistor
    with the silicon's own capacitance beside it.
    """

    inductance: float
    resistance: float
    across: float
    to_substrate: float
    substrate: float
    silicon: float


def parse_geometry(text: str) -> Spiral:
    """A coil from instance parameters in SI units, such as 'w=2u s=2.1u d=56u nr_r=4'."""
    where = f"coil {text!r}"
    fields = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        name = name.lower()
        if not equals or not value:
            raise InputError(f"{where}: {word!r} is not name=value")
        if name not in GEOMETRY:
            raise InputError(f"{where}: {name} is not one of {', '.join(GEOMETRY)}")
        if name in fields:
            raise InputError(f"{where}: {name} is given twice")
        fields[name] = value
    for name in GEOMETRY:
        if name not in fields:
            raise InputError(f"{where}: no {name}")
    lengths = {name: tech.spice_number(fields[name], where, name) * 1e6 for name in ("w", "s", "d")}
    try:
        turns = int(fields["nr_r"])
    except ValueError:
        raise InputError(f"{where}: nr_r = {fields['nr_r']!r} is not a whole number of turns") from None
    coil = Spiral(w=round(lengths["w"], 6), s=round(lengths["s"], 6), d=round(lengths["d"], 6), turns=turns)
    check_geometry(coil)
    return coil


def check_geometry(coil: Spiral) -> None:
    for name, value in (("w", coil.w), ("s", coil.s), ("d", coil.d)):
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"coil {name}: {value:g} um; it must be more than zero")
    if not isinstance(coil.turns, int) or coil.turns < 1:
        raise InputError(f"coil nr_r: {coil.turns!r}; at least one whole turn is needed")


def band(coil: Spiral) -> float:
    return coil.turns * coil.w + (coil.turns - 1) * coil.s


def track(coil: Spiral) -> Track:
    turns, pitch = coil.turns, coil.w + coil.s
    diameters = turns * (coil.d + coil.w) + turns * (turns - 1) * pitch
    return Track(
        topmetal2=OCTAGON_PERIMETER * diameters,
        topmetal1=(turns - 1) * math.sqrt(2) * pitch,
        junctions=2 * (turns - 1),
    )


def sheet_inductance(coil: Spiral) -> float:
    """Mohan's current-sheet expression for an octagon, in H."""
    c1, c2, c3, c4 = MOHAN
    mean = coil.d + band(coil)
    fill = band(coil) / mean
    return MU0_H_UM * coil.turns ** 2 * mean * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def thickness_correction(coil: Spiral, values: Coefficients) -> float:
    """The change in H from a flat sheet to bars of the metals' thickness, along the whole track.

    A bar's partial self inductance has the mean distance 0.2235 (w + t) where a flat strip has 0.2235 w.
    """
    drawn = track(coil)
    return -MU0_H_UM / (2 * math.pi) * (
        drawn.topmetal2 * math.log((coil.w + values.thickness) / coil.w)
        + drawn.topmetal1 * math.log((coil.w + values.under_thickness) / coil.w))


def inductance(coil: Spiral, values: Coefficients) -> float:
    return sheet_inductance(coil) + thickness_correction(coil, values)


def cuts(coil: Spiral, grid: tuple) -> int:
    border, size, space = grid
    return max(math.floor((coil.w - 2 * border + space) / (size + space)), 1) ** 2


def resistance(coil: Spiral, values: Coefficients, corner: str = "typical") -> float:
    top, under, cut = values.corner(corner)
    drawn = track(coil)
    return (top * drawn.topmetal2 / coil.w + under * drawn.topmetal1 / coil.w
            + drawn.junctions * cut / cuts(coil, values.cut_grid))


def bundle_capacitance(width: float, values: Coefficients) -> float:
    """Capacitance to the substrate in aF per um of a bundle's length."""
    return EPSILON0_AF_UM * (values.plate_permittivity * PLATE * width / values.height
                             + values.fringe_permittivity * FRINGE * (values.thickness / values.height) ** FRINGE_POWER)


def bundle_length(coil: Spiral) -> float:
    return OCTAGON_PERIMETER * (coil.d + band(coil))


def substrate_capacitance(coil: Spiral, values: Coefficients) -> float:
    return bundle_length(coil) * bundle_capacitance(band(coil), values) * 1e-18


def across_capacitance(coil: Spiral, values: Coefficients) -> float:
    """Underpass overlaps and turn-to-turn coupling, in F.

    With the ports on the outermost turn, the gap outside turn k (0 innermost) lies between points
    (k + 1) / turns of the coil's voltage apart along its whole length, and counts with the square of that.
    """
    turns, pitch = coil.turns, coil.w + coil.s
    overlap = (turns - 1) * coil.w ** 2 * EPSILON0_AF_UM * values.gap_permittivity / values.gap

    side = values.sidewall_af / (coil.s + values.sidewall_offset_um)
    first = OCTAGON_PERIMETER * (coil.d + 2 * coil.w + coil.s)
    step = 2 * OCTAGON_PERIMETER * pitch
    span = turns - 1
    squares = span * (span + 1) * (2 * span + 1) / 6
    cubes = (span * (span + 1) / 2) ** 2
    gaps = side * ((first - step) * squares + step * cubes) / turns ** 2
    return (overlap + gaps) * 1e-18


def substrate_resistance(coil: Spiral, values: Coefficients) -> float:
    """Each end's resistor: twice the spreading resistance of the coil's outline into the substrate."""
    radius = OCTAGON_RADIUS * coil.outer
    return 2 * values.substrate_ohm_um / (4 * radius)


def silicon_capacitance(coil: Spiral, values: Coefficients) -> float:
    """The capacitance beside each substrate resistor: the same silicon has R C = rho epsilon whatever its shape."""
    relaxation = values.substrate_ohm_um * 1e-6 * SILICON_PERMITTIVITY * EPSILON0_AF_UM * 1e-12
    return relaxation / substrate_resistance(coil, values)


def elements(coil: Spiral, values: Coefficients, corner: str = "typical") -> Elements:
    check_geometry(coil)
    return Elements(
        inductance=inductance(coil, values),
        resistance=resistance(coil, values, corner),
        across=across_capacitance(coil, values),
        to_substrate=substrate_capacitance(coil, values),
        substrate=substrate_resistance(coil, values),
        silicon=silicon_capacitance(coil, values),
    )


# ngspice library

def corner_thresholds(technology: tech.Technology) -> tuple:
    """The rppd sheet values between the kit's resistor corners, which pick the metal corner in a netlist.

    signoff's corners name a resistor corner and no metal corner, so a written coil takes the metal
    corner that pairs with the resistor corner's rppd sheet value (best, typical, worst).
    """
    rppd = technology.rppd
    best, typical, worst = (getattr(rppd, name).rppd_sheet_ohm_sq for name in ("best", "typical", "worst"))
    if not best < typical < worst:
        raise InputError(f"the kit's rppd sheet values {best:g}, {typical:g} and {worst:g} ohm/sq do not rise "
                         "from the best corner to the worst")
    return (best + typical) / 2, (typical + worst) / 2


def library_text(technology: tech.Technology) -> str:
    values = coefficients(technology)
    typical, best, worst = (values.corner(name) for name in CORNERS)
    low, high = corner_thresholds(technology)
    c1, c2, c3, c4 = MOHAN
    border, size, space = values.cut_grid
    return f"""\
* generated by pember_peak.spirals.model (python -m pember_peak.spirals.model library) from the kit's stack file and Magic rules
* the corner is set on the instance: best rsh_tm2={best[0]:g} rsh_tm1={best[1]:g} rcut_tv2={best[2]:g}, worst rsh_tm2={worst[0]:g} rsh_tm1={worst[1]:g} rcut_tv2={worst[2]:g}
* a netlist may write the coil's elements on the instance: written_l, written_r at the three corners picked by
* the resistor corner's rsh_rppd, and caps_inside=0 where it writes the capacitances as its own elements;
* spirals_shorted=1 (alterparam) sets L and R to zero and removes the capacitances drawn here
.param {SHORTED}=0
.subckt {SUBCKT} LA LB sub w=2u s=2.1u d=15.48u nr_r=1 rsh_tm2={typical[0]:g} rsh_tm1={typical[1]:g} rcut_tv2={typical[2]:g}
+ written_l=0 written_r=0 written_r_best=0 written_r_worst=0 caps_inside=1
.param wu={{w*1e6}} su={{s*1e6}} du={{d*1e6}} turns={{nr_r}}
.param pitch={{wu+su}} band={{turns*wu+(turns-1)*su}}

* inductance
.param dmean={{du+band}} fill={{band/dmean}}
.param tm2len={{{OCTAGON_PERIMETER!r}*(turns*(du+wu)+turns*(turns-1)*pitch)}}
.param tm1len={{(turns-1)*sqrt(2)*pitch}}
.param lsheet={{{MU0_H_UM!r}*turns*turns*dmean*{c1}/2*(ln({c2}/fill)+{c3}*fill+{c4}*fill*fill)}}
.param lcoil={{lsheet-{MU0_H_UM / (2 * math.pi)!r}*(tm2len*ln((wu+{values.thickness!r})/wu)+tm1len*ln((wu+{values.under_thickness!r})/wu))}}

* resistance
.param junctions={{2*(turns-1)}}
.param cuts={{pow(max(floor((wu-{2 * border!r}+{space!r})/{size + space!r}),1),2)}}
.param rcoil={{rsh_tm2*tm2len/wu+rsh_tm1*tm1len/wu+junctions*rcut_tv2/cuts}}

* capacitance to substrate
.param csub={{{OCTAGON_PERIMETER!r}*dmean*{EPSILON0_AF_UM!r}*({values.plate_permittivity!r}*{PLATE}*band/{values.height!r}+{values.fringe_permittivity!r}*{FRINGE}*pow({values.thickness / values.height!r},{FRINGE_POWER}))*1e-18}}

* capacitance across the coil
.param overlap={{(turns-1)*wu*wu*{EPSILON0_AF_UM * values.gap_permittivity / values.gap!r}}}
.param side={{{values.sidewall_af!r}/(su+{values.sidewall_offset_um!r})}}
.param first={{{OCTAGON_PERIMETER!r}*(du+2*wu+su)}} step={{{2 * OCTAGON_PERIMETER!r}*pitch}} span={{turns-1}}
.param squares={{span*(span+1)*(2*span+1)/6}} cubes={{span*span*(span+1)*(span+1)/4}}
.param cacross={{(overlap+side*((first-step)*squares+step*cubes)/(turns*turns))*1e-18}}

* substrate resistance and the silicon's capacitance at each end
.param rsub={{2*{values.substrate_ohm_um!r}/(4*{OCTAGON_RADIUS!r}*(du+2*band))}}
.param csi={{{values.substrate_ohm_um * 1e-6 * SILICON_PERMITTIVITY * EPSILON0_AF_UM * 1e-12!r}/rsub}}

* the written values, where the netlist gives them
.param keep={{1-{SHORTED}}} inside={{caps_inside*keep}}
.param lvalue={{written_l > 0 ? written_l : lcoil}}
.param rvalue={{written_r > 0 ? (rsh_rppd < {low:g} ? written_r_best : (rsh_rppd > {high:g} ? written_r_worst : written_r)) : rcoil}}

L1 LA mid {{max(lvalue*keep, 1e-18)}}
R1 mid LB {{max(rvalue*keep, 1e-6)}}
C1 LA LB {{cacross*inside}}
C2 LA enda {{csub/2*inside}}
C3 LB endb {{csub/2*inside}}
R2 enda sub {{rsub}}
R3 endb sub {{rsub}}
C4 enda sub {{csi*inside}}
C5 endb sub {{csi*inside}}
.ends {SUBCKT}
"""


def write_library(path: Path, technology: tech.Technology) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(technology))
    return path


# filament sum

@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width: float
    thickness: float


def centre_line(coil: Spiral, values: Coefficients) -> list:
    """The segments of the coil from LA to LB along its centre line, in um.

    Each turn is split into a left and a right half, and the ports leave the bottom of the outermost turn.
    The path goes in through one half of every turn, crossing to the next turn inwards at 45 degrees,
    the first crossing at the top and then alternately at the bottom and the top. It turns round in the
    closed innermost turn and comes back out through the other halves, on TopMetal1 at each crossing.
    """
    top = values.stack.conductor(TOP)
    under = values.stack.conductor(UNDER)
    upper, lower = top.bottom + top.thickness / 2, under.bottom + under.thickness / 2
    turns, pitch = coil.turns, coil.w + coil.s
    radii = [(coil.d + coil.w) / 2 + (turns - 1 - k) * pitch for k in range(turns)]

    # rings are counted from the outermost, k = 0, which holds the ports at its bottom
    def crossing_at_top(k):
        return k % 2 == 0

    def offset(k, at_top):
        if k == 0 and not at_top:
            return pitch / 2
        inward = k < turns - 1 and crossing_at_top(k) == at_top
        outward = k > 0 and crossing_at_top(k - 1) == at_top
        return pitch / 2 if inward or outward else 0.0

    def half(k, side, upward):
        radius = radii[k]
        flat = radius * math.tan(math.pi / 8)
        points = [(side * offset(k, False), -radius), (side * flat, -radius), (side * radius, -flat),
                  (side * radius, flat), (side * flat, radius), (side * offset(k, True), radius)]
        return points if upward else points[::-1]

    def polyline(points, z, thickness):
        return [Segment((*a, z), (*b, z), coil.w, thickness)
                for a, b in zip(points, points[1:]) if math.dist(a, b) > 1e-9]

    segments = []
    route = [(k, -1 if k % 2 == 0 else 1, k % 2 == 0) for k in range(turns)]
    route += [(k, 1 if k % 2 == 0 else -1, k % 2 == 1) for k in reversed(range(turns))]
    previous = None
    for number, (k, side, upward) in enumerate(route):
        points = half(k, side, upward)
        if previous is not None and math.dist(previous[-1], points[0]) > 1e-9:
            returning = number >= turns
            segments += polyline([previous[-1], points[0]], lower if returning else upper,
                                 under.thickness if returning else top.thickness)
        segments += polyline(points, upper, top.thickness)
        previous = points
    return segments


def _line_integral(points, start, direction, length):
    """The integral of 1 / distance along a segment, for each of an array of points."""
    offset = points - start
    along = offset @ direction
    across = np.sqrt(np.maximum((offset * offset).sum(axis=-1) - along ** 2, 0.0))
    across = np.maximum(across, 1e-9)
    return np.arcsinh((length - along) / across) + np.arcsinh(along / across)


def filament_inductance(segments, order: int = 16, pieces: int = 6) -> float:
    """Partial self inductance of every segment as a bar plus the mutual of every pair as filaments, in H."""
    starts = np.array([segment.start for segment in segments], dtype=float)
    ends = np.array([segment.end for segment in segments], dtype=float)
    lengths = np.linalg.norm(ends - starts, axis=1)
    directions = (ends - starts) / lengths[:, None]

    # graded pieces towards both ends of each segment, where neighbours meet
    nodes, weights = np.polynomial.legendre.leggauss(order)
    edges = np.concatenate(([0.0], 0.5 * 0.25 ** np.arange(pieces)[::-1], [1.0]))
    edges = np.unique(np.concatenate((edges / 2, 1 - edges / 2)))
    fractions, shares = [], []
    for low, high in zip(edges, edges[1:]):
        fractions.append(low + (high - low) * (nodes + 1) / 2)
        shares.append(weights * (high - low) / 2)
    fractions, shares = np.concatenate(fractions), np.concatenate(shares)

    total = 0.0
    for i, segment in enumerate(segments):
        size = segment.width + segment.thickness
        length = lengths[i]
        total += 2 * MU0_H_UM / (4 * math.pi) * length * (
            math.log(2 * length / size) + 0.5 + 0.2235 * size / length)
        points = starts[i] + fractions[:, None] * (ends[i] - starts[i])
        for j in range(len(segments)):
            cosine = directions[i] @ directions[j]
            if j == i or abs(cosine) < 1e-12:
                continue
            integral = _line_integral(points, starts[j], directions[j], lengths[j])
            total += MU0_H_UM / (4 * math.pi) * cosine * length * float(shares @ integral)
    return total


def volume_inductance(segments, across: int = 4, through: int = 6, order: int = 12) -> float:
    """The DC inductance of the segments as bars, each cut into across by through filaments of equal current, in H.

    It rests on no mean distance of a bar's section, so it checks how the metal's thickness enters the model.
    """
    filaments = []
    for segment in segments:
        start, end = np.array(segment.start, dtype=float), np.array(segment.end, dtype=float)
        direction = (end - start) / np.linalg.norm(end - start)
        side = np.cross(direction, (0.0, 0.0, 1.0))
        side /= np.linalg.norm(side)
        for i in range(across):
            for k in range(through):
                shift = (side * ((i + 0.5) / across - 0.5) * segment.width
                         + np.array((0.0, 0.0, 1.0)) * ((k + 0.5) / through - 0.5) * segment.thickness)
                filaments.append((start + shift, end + shift, segment.width / across + segment.thickness / through))
    starts = np.array([filament[0] for filament in filaments])
    ends = np.array([filament[1] for filament in filaments])
    lengths = np.linalg.norm(ends - starts, axis=1)
    directions = (ends - starts) / lengths[:, None]
    nodes, weights = np.polynomial.legendre.leggauss(order)
    fractions, shares = (nodes + 1) / 2, weights / 2

    total = 0.0
    for i, (_, _, size) in enumerate(filaments):
        length = lengths[i]
        total += 2 * MU0_H_UM / (4 * math.pi) * length * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)
        cosines = directions @ directions[i]
        others = np.nonzero(np.abs(cosines) > 1e-12)[0]
        others = others[others != i]
        points = starts[i] + fractions[:, None] * (ends[i] - starts[i])
        offset = points[None, :, :] - starts[others][:, None, :]
        along = np.einsum("jpk,jk->jp", offset, directions[others])
        apart = np.maximum(np.sqrt(np.maximum((offset * offset).sum(axis=-1) - along ** 2, 0.0)), 1e-9)
        integral = np.arcsinh((lengths[others][:, None] - along) / apart) + np.arcsinh(along / apart)
        total += MU0_H_UM / (4 * math.pi) * length * float((cosines[others] * (integral @ shares)).sum())
    return total / (across * through) ** 2


# second calculations of the capacitance

def solved_across_capacitance(coil: Spiral, values: Coefficients) -> float:
    """C_x with each gap's coupling from the 2-D solve of the coil's whole bundle, in F."""
    turns, pitch = coil.turns, coil.w + coil.s
    overlap = (turns - 1) * coil.w ** 2 * EPSILON0_AF_UM * values.gap_permittivity / values.gap
    lines = field2d.bundle(turns, coil.w, coil.s, values.height, values.thickness)
    gaps = 0.0
    for k in range(turns - 1):
        coupling = -field2d.charges(values.stack.layers(), lines, [1.0 if i == k else 0.0 for i in range(turns)])[k + 1]
        length = OCTAGON_PERIMETER * (coil.d + 2 * coil.w + coil.s + 2 * k * pitch)
        gaps += coupling * length * ((k + 1) / turns) ** 2
    return (overlap + gaps) * 1e-18


def solved_bundle_capacitance(count: int, width: float, space: float, values: Coefficients,
                              grid: field2d.Grid = field2d.Grid()) -> float:
    """The 2-D solve of count lines over the substrate in the kit's stack, in aF per um of bundle."""
    lines = field2d.bundle(count, width, space, values.height, values.thickness)
    return field2d.capacitance(values.stack.layers(), lines, grid)


def solved_substrate_capacitance(coil: Spiral, values: Coefficients) -> float:
    return bundle_length(coil) * solved_bundle_capacitance(coil.turns, coil.w, coil.s, values) * 1e-18


def layer_numbers(root: Path) -> dict:
    """GDS layer and datatype of the drawn TopMetal2, TopMetal1 and TopVia2 from the kit's layer map."""
    path = tech.layer_map_path(root)
    numbers = {}
    for raw in tech.read_text(path).splitlines():
        words = raw.split("#", 1)[0].split()
        if len(words) == 4 and words[0] in (TOP, UNDER, CUT) and words[0] not in numbers:
            if {"NET", "VIA"} & set(words[1].split(",")):
                numbers[words[0]] = (int(words[2]), int(words[3]))
    for name in (TOP, UNDER, CUT):
        if name not in numbers:
            raise InputError(f"{path}: no drawn layer {name}")
    return numbers


def draw_plain(coil: Spiral, values: Coefficients, path: Path) -> Path:
    """The coil as plain metal (no IND marker) in a GDS of one cell, coil."""
    import klayout.db as db

    numbers = layer_numbers(values.root)
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("coil")
    layers = {name: layout.layer(*numbers[name]) for name in numbers}
    top_z = values.stack.conductor(TOP).bottom
    border, size, space = values.cut_grid
    count = int(round(math.sqrt(cuts(coil, values.cut_grid))))

    run, run_z = [], None

    def flush():
        if len(run) > 1:
            name = TOP if run_z >= top_z else UNDER
            cell.shapes(layers[name]).insert(db.DPath([db.DPoint(x, y) for x, y in run], coil.w, 0, 0))

    previous_z = None
    for segment in centre_line(coil, values):
        z = segment.start[2]
        if run and (z != run_z or math.dist(run[-1], segment.start[:2]) > 1e-9):
            flush()
            run.clear()
        if previous_z is not None and z != previous_z:
            x, y = segment.start[:2]
            first = -(count * size + (count - 1) * space) / 2
            for i in range(count):
                for j in range(count):
                    left, bottom = x + first + i * (size + space), y + first + j * (size + space)
                    cell.shapes(layers[CUT]).insert(db.DBox(left, bottom, left + size, bottom + size))
            for name in (TOP, UNDER):
                cell.shapes(layers[name]).insert(db.DBox(x - coil.w / 2, y - coil.w / 2, x + coil.w / 2, y + coil.w / 2))
        if not run:
            run.append(segment.start[:2])
            run_z = z
        run.append(segment.end[:2])
        previous_z = z
    flush()
    layout.write(str(path))
    return path


def magic_capacitance(coil: Spiral, values: Coefficients, folder: Path, timeout: float = 300.0) -> float:
    """Magic's capacitance in F from the plain-metal coil to the substrate, every net summed."""
    root = values.root
    rc = root / MAGIC_RC
    if not rc.is_file():
        raise InputError(f"the kit's Magic start-up file is missing: {rc}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    draw_plain(coil, values, folder / "coil.gds")
    (folder / "extract.tcl").write_text(
        "gds read coil.gds\nload coil\nselect top cell\nextract all\n"
        "ext2spice cthresh 0\next2spice -o coil.spice\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise InputError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"magic timed out after {timeout:g} s in {folder}") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / "coil.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"magic exited with {done.returncode} and wrote no netlist in {folder}")
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4 or MAGIC_SUBSTRATE not in words[1:3]:
            raise RuntimeError(f"{netlist}: {line.strip()!r} is not a capacitor to {MAGIC_SUBSTRATE}; "
                               "the coil was extracted as more than one net")
        total += tech.spice_number(words[3], netlist, words[0])
    if total <= 0:
        raise RuntimeError(f"magic extracted no capacitance in {netlist}")
    return total


# the kit pcell's own estimate

def pcell_estimate(root: Path, cell: str = "inductor3") -> tuple:
    """The kit PCell's default geometry and its stated lEstim (H) and rEstim (ohm)."""
    folder = root / PCELL_CODE
    shared_path = folder / "inductors_code.py"
    shared = tech.read_text(shared_path)
    branches = re.search(r"if 'inductor2' in self\.model\s*:(.*?)\n\s*else\s*:(.*?)\n\s*grid\s*=", shared, re.S)
    if not branches:
        raise InputError(f"{shared_path}: no inductor2 and inductor3 branches of default values")
    branch = branches.group(1 if cell == "inductor2" else 2)
    fields = dict(re.findall(r"(\w+)\s*=\s*'?([\w.]+)'?", branch))
    fields.update(re.findall(r"(def[WS])\s*=\s*'([^']+)'", shared))
    cell_path = folder / f"{cell}_code.py"
    found = re.search(r"DMIN\s*=\s*'([^']+)'", tech.read_text(cell_path))
    if not found:
        raise InputError(f"{cell_path}: no DMIN")
    for name in ("defW", "defS", "defNr_t", "defL", "defR"):
        if name not in fields:
            raise InputError(f"{shared_path}: no {name} for {cell}")

    def number(text, name):
        return tech.spice_number(text.removesuffix("H"), shared_path, name)

    coil = Spiral(w=round(number(fields["defW"], "defW") * 1e6, 6), s=round(number(fields["defS"], "defS") * 1e6, 6),
                  d=round(tech.spice_number(found.group(1), cell_path, "DMIN") * 1e6, 6),
                  turns=int(fields["defNr_t"]))
    return coil, number(fields["defL"], "defL"), number(fields["defR"], "defR")


# the sweep

SWEEP = (
    Spiral(w=2.0, s=2.1, d=20.0, turns=1),
    Spiral(w=4.0, s=2.1, d=60.0, turns=1),
    Spiral(w=2.0, s=2.1, d=30.0, turns=2),
    Spiral(w=3.0, s=2.1, d=80.0, turns=2),
    Spiral(w=2.0, s=2.1, d=50.0, turns=3),
    Spiral(w=4.0, s=2.1, d=100.0, turns=3),
    Spiral(w=2.0, s=2.1, d=56.0, turns=4),
    Spiral(w=4.0, s=2.1, d=150.0, turns=4),
    Spiral(w=2.0, s=2.1, d=60.0, turns=5),
    Spiral(w=3.0, s=2.1, d=120.0, turns=5),
    Spiral(w=2.0, s=2.1, d=50.0, turns=6),
    Spiral(w=2.0, s=2.1, d=150.0, turns=6),
)


def sweep_rows(technology: tech.Technology, magic_folder: Path | None = None) -> list:
    values = coefficients(technology)
    rows = []
    for number, coil in enumerate(SWEEP):
        row = {
            "coil": coil,
            "sheet_nh": sheet_inductance(coil) * 1e9,
            "model_nh": inductance(coil, values) * 1e9,
            "filament_nh": filament_inductance(centre_line(coil, values)) * 1e9,
            "volume_nh": volume_inductance(centre_line(coil, values), across=2, through=3) * 1e9,
            "ohm": tuple(resistance(coil, values, name) for name in CORNERS),
            "model_ff": substrate_capacitance(coil, values) * 1e15,
            "solved_ff": solved_substrate_capacitance(coil, values) * 1e15,
            "across_ff": across_capacitance(coil, values) * 1e15,
            "solved_across_ff": solved_across_capacitance(coil, values) * 1e15,
            "track_um": track(coil).topmetal2,
            "substrate_ohm": substrate_resistance(coil, values),
        }
        if magic_folder is not None:
            row["magic_ff"] = magic_capacitance(coil, values, Path(magic_folder) / f"coil{number}") * 1e15
        rows.append(row)
    return rows


def print_sweep(rows, stream=sys.stdout) -> None:
    for row in rows:
        coil = row["coil"]
        magic = row.get("magic_ff")
        magic_text = f"{magic:.1f} ({magic * 1000 / row['track_um']:.1f})" if magic is not None else "not run"
        print(f"w {coil.w:g} s {coil.s:g} d {coil.d:g} turns {coil.turns}: "
              f"L {row['model_nh']:.3f} nH (sheet {row['sheet_nh']:.3f}, filaments {row['filament_nh']:.3f}, "
              f"volume {row['volume_nh']:.3f}), "
              f"R {' / '.join(f'{ohm:.2f}' for ohm in row['ohm'])} ohm, "
              f"C {row['model_ff']:.2f} fF (2-D {row['solved_ff']:.2f}, Magic {magic_text}), "
              f"across {row['across_ff']:.2f} fF (2-D {row['solved_across_ff']:.2f}), "
              f"substrate {row['substrate_ohm']:.0f} ohm per end", file=stream)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pember_peak.spirals.model")
    commands = parser.add_subparsers(dest="command", required=True)
    library = commands.add_parser("library", help="write the inductor2 subcircuit")
    library.add_argument("path", nargs="?", default=str(LIBRARY))
    one = commands.add_parser("elements", help="print the 2-pi elements of one coil")
    one.add_argument("geometry", help="instance parameters, for example 'w=2u s=2.1u d=56u nr_r=4'")
    one.add_argument("--corner", default="typical", choices=CORNERS)
    sweep = commands.add_parser("sweep", help="print the model and its checks for the swept coils")
    sweep.add_argument("--magic", help="folder for Magic's extraction of each coil drawn as plain metal")
    args = parser.parse_args(argv)

    try:
        technology = tech.load()
        if args.command == "library":
            print(f"wrote {write_library(Path(args.path), technology)}")
        elif args.command == "elements":
            found = elements(parse_geometry(args.geometry), coefficients(technology), args.corner)
            print(f"L = {found.inductance:.6g} H, R = {found.resistance:.6g} ohm, C across = {found.across:.6g} F, "
                  f"C to substrate = {found.to_substrate:.6g} F (half at each end), "
                  f"R to substrate = {found.substrate:.6g} ohm beside {found.silicon:.6g} F at each end")
        else:
            print_sweep(sweep_rows(technology, Path(args.magic) if args.magic else None))
    except InputError as exc:
        print(f"spiral_model: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
