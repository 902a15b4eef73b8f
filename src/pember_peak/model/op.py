from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from scipy.optimize import brentq

from ..extraction import resistance_fit
from ..inputs import kit, tech
from ..inputs.kit import InputError
from ..inputs import sizes
from ..inputs.sizes import Stage
from ..simulation import decks, ngspice
from ..spirals import model as spiral_model
from ..tables import gmid

LIMITS = Path("signoff/cml_la.limits.toml")
TABLES = Path("build/gmid")

# signoff's resistor and capacitor corners name these styles of the kit's resistors, metals and extraction
STYLES = {"typ": "typical", "wcs": "worst", "bcs": "best"}
IUNIT_A = sizes.parse_current(decks.IUNIT, "iunit") * 1e-3
WIRE_STYLE = "typical"
DEGENERATION_ROUNDS = 2
LEVEL_ROUNDS = 40
LEVEL_TOLERANCE_V = 1e-5


@dataclass(frozen=True)
class Conditions:
    """A corner of the chain: the devices' process and temperature, the supply, and the styles of the passives."""

    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str

    @property
    def table(self) -> str:
        return f"{self.process}{self.temp:g}"


def conditions(corner: ngspice.Corner) -> Conditions:
    try:
        res, cap = STYLES[corner.res], STYLES[corner.cap]
    except KeyError as exc:
        raise InputError(f"corner {corner.name}: no style for the resistor or capacitor corner {exc.args[0]!r}") from None
    return Conditions(corner.name, corner.process, corner.temp, corner.vdd, res, cap)


def locked_conditions(path: Path = LIMITS) -> dict:
    """The locked corners of the specification, by name."""
    return {name: conditions(corner) for name, corner in ngspice.load_corners(path).items()}


@lru_cache(maxsize=None)
def technology() -> tech.Technology:
    return tech.load()


@lru_cache(maxsize=None)
def coefficients():
    return spiral_model.coefficients(technology())


@lru_cache(maxsize=None)
def resistances() -> resistance_fit.Fit:
    return resistance_fit.load()


def wire(stage: Stage, where: Conditions) -> resistance_fit.StageResistance:
    """The stage's fitted wire resistance per side.

    The own extraction writes Magic's wire resistance at the default style at every corner, so the model takes it
    there too; only the capacitance follows the corner's style.
    """
    return stage_wire(stage.sizes, stage.coil if stage.peaking.case != "A" else None)


@lru_cache(maxsize=4096)
def stage_wire(drawn, coil) -> resistance_fit.StageResistance:
    return resistances().stage(drawn, coil, WIRE_STYLE)


@dataclass(frozen=True)
class StageOp:
    """One stage's operating point in the chain, at balance: each side carries half the tail's current."""

    vin: float
    tail: float
    vout: float
    current: float
    load_ohm: float
    coil_ohm: float
    reference_vgs: float
    tail_vdss: float
    pair: gmid.Point
    vdd: float
    wire_ohm: float
    drain: float
    lift: float

    @property
    def drop(self) -> float:
        return self.vdd - self.vout

    @property
    def vgs(self) -> float:
        return self.vin - self.tail

    @property
    def margin(self) -> float:
        """The headroom sum's margin: vdd less the previous stage's drop, the pair's Vgs, the lift of the tail's
        sources by the ground net's wire and the tail's vdss."""
        return self.vdd - (self.vdd - self.vin) - self.vgs - self.lift - self.tail_vdss

    @property
    def gain(self) -> float:
        """The stage's DC gain magnitude, gm over the load, the coil, the wires on the load's path and gds."""
        return self.pair.gm / (1.0 / (self.load_ohm + self.coil_ohm + self.wire_ohm) + self.pair.gds)


@lru_cache(maxsize=None)
def contact_share() -> float:
    """The share of each rppd head that the model keeps when the own extraction writes it with postsim=1.

    Magic extracts the heads' contacts as wire resistance, and the kit's model then takes rqrc from rzspec.
    """
    path = kit.models_dir(technology().root) / "resistors_mod.lib"
    params = tech.subckt_params(tech.read_subckt(path, tech.RPPD) or [])
    for name in ("rqrc", "rzspec"):
        if name not in params:
            raise InputError(f"{path}: subcircuit {tech.RPPD} has no {name}")
    return 1.0 - tech.spice_number(params["rqrc"], path, "rqrc") / tech.spice_number(params["rzspec"], path, "rzspec")


def load_ohm(stage: Stage, where: Conditions) -> float:
    """The load as the extracted netlist simulates it: its body, and its heads less their contacts."""
    drawn = stage.sizes
    rppd = technology().rppd
    heads = rppd.heads_ohm(drawn.load_w, where.temp)
    return rppd.resistance_ohm(drawn.load_w, drawn.load_l, where.res, where.temp) - heads * (1.0 - contact_share())


def coil_ohm(stage: Stage, where: Conditions) -> float:
    if stage.peaking.case == "A" or stage.coil is None:
        return 0.0
    return spiral_model.elements(stage.coil, coefficients(), where.res).resistance


def unit_width(stage: Stage) -> float:
    """Width of one two-finger tail unit, as the stage and its reference draw it."""
    return 2.0 * stage.sizes.tail_finger_w


def reference_vgs(table: gmid.Table, stage: Stage) -> float:
    """The gate voltage of the stand-in reference: a diode of tail units at iunit each."""
    return diode_vgs(table, stage.sizes.tail_l, stage.sizes.tail_finger_w, stage.where)


@lru_cache(maxsize=4096)
def diode_vgs(table: gmid.Table, length: float, finger: float, where: str) -> float:
    density = IUNIT_A / (2.0 * finger)
    vgs = 0.6
    for _ in range(LEVEL_ROUNDS):
        following = table.vgs_for(density, max(vgs, gmid.VDS[0]), 0.0, length, finger_um=finger)
        if abs(following - vgs) < LEVEL_TOLERANCE_V:
            return following
        vgs = following
    raise InputError(f"the reference's gate voltage for {where} does not settle in {LEVEL_ROUNDS} rounds")


def tail_current(table: gmid.Table, stage: Stage, vgs: float, vds: float, vsb: float = 0.0) -> float:
    width = unit_width(stage) * stage.sizes.tail_units
    return table.at("id_w", vgs, vds, vsb, stage.sizes.tail_l, finger_um=stage.sizes.tail_finger_w) * width


def degenerated(table: gmid.Table, stage: Stage, vref: float, tail: float, r_vss: float) -> tuple:
    """The tail's current and the lift of its sources over the vss pin, through the ground net's wire."""
    # at the ends of the tail node's bracket the tail's vds may lie outside the table, so it is held inside
    def held(vds):
        return min(max(vds, gmid.VDS[0]), gmid.VDS[-1])

    current = tail_current(table, stage, vref, held(tail))
    for _ in range(DEGENERATION_ROUNDS):
        lift = current * r_vss
        current = tail_current(table, stage, vref - lift, held(tail - lift), lift)
    return current, current * r_vss


def stage_op(table: gmid.Table, stage: Stage, where: Conditions, vin: float) -> StageOp:
    """Solve the tail node for the input common mode vin: the pair's two halves carry the tail's current."""
    drawn = stage.sizes
    wires = wire(stage, where)
    path = wires.r_vdd + wires.r_top + wires.r_load
    resistance = load_ohm(stage, where) + coil_ohm(stage, where) + path
    vref = reference_vgs(table, stage)

    def current(tail):
        return degenerated(table, stage, vref, tail, wires.r_vss)[0]

    # the bracket's ends may lie outside the table, so the pair's vds is held inside it there; the solution itself
    # is looked up unclipped below, and refused by the table if it lies outside
    def balance(tail):
        flowing = current(tail)
        drain = where.vdd - flowing / 2 * (resistance + wires.r_drain)
        vds = min(max(drain - tail, gmid.VDS[0]), gmid.VDS[-1])
        half = table.at("id_w", vin - tail, vds, tail, drawn.pair_l, finger_um=drawn.pair_finger_w) * drawn.pair_w
        return 2.0 * half - flowing

    low = gmid.VDS[0]
    high = min(gmid.VSB[-1], vin)
    if not low < high:
        raise InputError(f"{stage.where} at {where.name}: input level {vin:.3f} V leaves no room for the tail")
    try:
        tail = brentq(balance, low, high, xtol=1e-6)
    except ValueError:
        raise InputError(f"{stage.where} at {where.name}: no tail voltage between {low:g} and {high:.3f} V balances "
                         f"the pair against the tail at input level {vin:.3f} V") from None
    flowing, lift = degenerated(table, stage, vref, tail, wires.r_vss)
    vout = where.vdd - flowing / 2 * resistance
    drain = vout - flowing / 2 * wires.r_drain
    pair = table.device(drawn.pair_w, drawn.pair_l, vin - tail, drain - tail, tail, finger_um=drawn.pair_finger_w)
    vdss = table.at("vdss", vref - lift, tail - lift, lift, drawn.tail_l, finger_um=drawn.tail_finger_w)
    return StageOp(vin=vin, tail=tail, vout=vout, current=flowing, load_ohm=load_ohm(stage, where),
                   coil_ohm=coil_ohm(stage, where), reference_vgs=vref, tail_vdss=vdss, pair=pair, vdd=where.vdd,
                   wire_ohm=path + wires.r_drain, drain=drain, lift=lift)


def switched_current(table: gmid.Table, stage: Stage, where: Conditions, vin: float, half: float) -> float:
    """The stage's current with its input at vin + half and vin - half, as at full-scale input."""
    drawn = stage.sizes
    wires = wire(stage, where)
    resistance = load_ohm(stage, where) + coil_ohm(stage, where) + wires.r_vdd + wires.r_top + wires.r_load
    vref = reference_vgs(table, stage)

    def current(tail):
        return degenerated(table, stage, vref, tail, wires.r_vss)[0]

    # the tail rises further at full-scale input than at balance, so the body effect is held at the table's end
    # above it, which the current hardly feels
    def side(tail, gate, share):
        drain = where.vdd - share * (resistance + wires.r_drain)
        vds = min(max(drain - tail, gmid.VDS[0]), gmid.VDS[-1])
        vgs = min(max(gate - tail, 0.0), gmid.VGS[-1])
        vsb = min(tail, gmid.VSB[-1])
        return table.at("id_w", vgs, vds, vsb, drawn.pair_l, finger_um=drawn.pair_finger_w) * drawn.pair_w

    # the on side carries nearly all of the tail's current, the off side nearly none
    def balance(tail):
        flowing = current(tail)
        return side(tail, vin + half, flowing) + side(tail, vin - half, 0.0) - flowing

    low, high = gmid.VDS[0], vin + half
    try:
        tail = brentq(balance, low, high, xtol=1e-6)
    except ValueError:
        raise InputError(f"{stage.where} at {where.name}: no tail voltage balances the pair at full-scale input "
                         f"about {vin:.3f} V") from None
    return current(tail)


def chain_op(stages, where: Conditions, vin: float | None = None, folder: Path = TABLES) -> list:
    """Every stage's operating point, stage 1's input at vin or, without it, at the chain's own output level."""
    table = gmid.for_corner(where.process, where.temp, folder)
    level = decks.LEVEL_GUESS if vin is None else vin
    for _ in range(LEVEL_ROUNDS):
        points, following = [], level
        for stage in stages:
            point = stage_op(table, stage, where, following)
            points.append(point)
            following = point.vout
        if vin is not None or abs(following - level) < LEVEL_TOLERANCE_V:
            return points
        level = following
    raise InputError(f"the chain's own output level at {where.name} does not settle in {LEVEL_ROUNDS} rounds")


def ctle_levels(where: Conditions) -> dict:
    """Stage 1's input at both ends of a CTLE's output range."""
    return {name: where.vdd - drop for name, drop in decks.CTLE_LEVELS}


def least_margin(cases: dict) -> tuple:
    """The least headroom margin over cases (each a list of stage operating points): its case, stage and margin."""
    if not cases:
        raise InputError("no operating points to take the least headroom margin of")
    found = None
    for key, points in cases.items():
        if not points:
            raise InputError(f"{key}: no stage operating points")
        for position, point in enumerate(points, start=1):
            if found is None or point.margin < found[2]:
                found = (key, position, point.margin)
    return found


def headroom_faults(cases: dict, floor_v: float = 0.0) -> list:
    """Every stage whose tail sits under its vdss plus floor_v, by case."""
    found = []
    for key, points in cases.items():
        for position, point in enumerate(points, start=1):
            if not point.margin >= floor_v:
                found.append(f"{key}: stage {position}'s tail sits at {point.tail:.4f} V with a vdss of "
                             f"{point.tail_vdss:.4f} V, a margin of {point.margin * 1e3:.1f} mV "
                             f"(at least {floor_v * 1e3:g} mV)")
    return found
