from dataclasses import dataclass, fields
from pathlib import Path

from . import wiring_fit
from ..cells import stage_layout
from ..inputs import ratings
from ..inputs.kit import InputError
from ..inputs.sizes import StageSizes
from ..spirals.geometry import Spiral

GENERATOR = "studies/resistance_fit.py"
COMMAND = "make resistance-fit"
FIT = Path("data/wiring/resistance_fit.csv")
STYLES = wiring_fit.STYLES
COLUMNS = wiring_fit.COLUMNS
RANGES = wiring_fit.RANGES
RESIDUALS = ("residual_ohm", "residual_percent", "left_out_ohm")

QUANTITIES = ("r_gate", "r_drain", "r_load", "r_out", "r_top", "r_vdd", "r_source", "r_vss")

# the layout facts that the terms need, measured from the kit's PCells when the fit is made
CONSTANTS = {
    "unit_pitch_um": "a two-finger unit's pitch along its row less twice its gate length",
    "light_unit_ma": "the most current that a unit carries on its Metal1 stripes alone, unstrapped",
    "head_offset_um": "the width of the rppd's Metal1 head less the load's width",
    "head_height_um": "the height of the rppd's Metal1 head",
    "bar_offset_um": "the length of the rppd head's contact bar less the load's width",
}
# the kit's rules by which the generator counts the cuts of the load's path
RULES = ("grid", "V1_a", "V1_b", "Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Cnt_a", "Cnt_b")

# the cuts of each drop from a coil's lead to its Metal2, below TopVia2
DROP_CUTS = ("TopVia1", "Via4", "Via3", "Via2")

# the terms of each quantity, chosen for the structures that carry it
FIT_TERMS = {
    "r_gate": ("1/units", "strapped/units", "row"),
    "r_drain": ("finger_w/units", "strapped/(finger_w*units)", "light/units"),
    "r_load": ("one", "1/contacts", "1/head_vias"),
    "r_out": ("one", "load_w"),
    "r_top": ("case_b", "case_b/contacts", "case_b*top_vias", "case_b/drop_topvia1"),
    "r_vdd": ("case_a*(1/contacts+1/head_via1)",),
    "r_source": ("row/rated", "strapped/(finger_w*units)", "finger_w/units"),
    "r_vss": ("tail_row/rated", "1/tail_units"),
}
TERMS = tuple(dict.fromkeys(term for terms in FIT_TERMS.values() for term in terms))


@dataclass(frozen=True)
class StageResistance:
    """One side's wire resistance of a stage, in ohm, for the differential half circuit.

    The output net is a T from one inner node: r_drain to the pair's drains, r_load to the load's output head and
    r_out to the output pin. r_top lies between the coil's LB stub and the load's top head, and r_vdd between the
    supply pin and the coil's LA stub (the load's top head in case A). Half of r_source degenerates each side.
    r_vss lies between the tail devices' sources and the vss pin and carries the whole tail current, so it is the
    stage's own figure rather than a side's.
    """

    r_gate: float
    r_drain: float
    r_load: float
    r_out: float
    r_top: float
    r_vdd: float
    r_source: float
    r_vss: float


def cuts(sizes: StageSizes, coil: Spiral | None, constants: dict, rules) -> dict:
    """The cuts on the load's path as the generator draws them: each head's contact bar, a head pad's Via1 and Via2,
    and each cut layer of the coil's drops."""
    rated = sizes.rated_current
    head = stage_layout.head_cuts(rules, sizes.load_w + constants["head_offset_um"], constants["head_height_um"],
                                  rated)
    found = {"contacts": stage_layout.contact_cuts(rules, sizes.load_w + constants["bar_offset_um"]),
             "head_via1": head["Via1"], "head_via2": head["Via2"]}
    for cut in DROP_CUTS:
        columns, rows = stage_layout.array_shape(ratings.cuts_for_ma(cut, rated))
        found[f"drop_{cut.lower()}"] = columns * rows
    return found


def terms(sizes: StageSizes, coil: Spiral | None, constants: dict, rules) -> dict:
    """Every term that a quantity's fit may use, from the stage's sizes, the layout's constants and the kit's rules."""
    units = sizes.pair_fingers // 2
    finger = sizes.pair_w / sizes.pair_fingers
    row = units * (constants["unit_pitch_um"] + 2 * sizes.pair_l)
    count = cuts(sizes, coil, constants, rules)
    tail_units = sizes.tail_fingers // 2
    tail_row = tail_units * (constants["unit_pitch_um"] + 2 * sizes.tail_l)

    # a heavy unit is strapped along its stripes on Metal2 and Metal3, as the generator draws it
    strapped = 1.0 if sizes.rated_current / units > constants["light_unit_ma"] else 0.0
    case_a = 1.0 if coil is None else 0.0
    case_b = 1.0 - case_a
    drop_vias = sum(1 / count[f"drop_{cut}"] for cut in ("via4", "via3", "via2"))
    return {
        "one": 1.0,
        "1/units": 1 / units,
        "strapped/units": strapped / units,
        "row": row,
        "finger_w/units": finger / units,
        "strapped/(finger_w*units)": strapped / (finger * units),
        "light/units": (1 - strapped) / units,
        "load_w": sizes.load_w,
        "row/rated": row / sizes.rated_current,
        "1/contacts": 1 / count["contacts"],
        "1/head_vias": 1 / count["head_via1"] + 1 / count["head_via2"],
        "case_b": case_b,
        "case_b/contacts": case_b / count["contacts"],
        "case_b*top_vias": case_b * (1 / count["head_via1"] + drop_vias),
        "case_b/drop_topvia1": case_b / count["drop_topvia1"],
        "case_a*(1/contacts+1/head_via1)": case_a * (1 / count["contacts"] + 1 / count["head_via1"]),
        "tail_row/rated": tail_row / sizes.rated_current,
        "1/tail_units": 1 / tail_units,
    }


@dataclass(frozen=True)
class Fit:
    """The fitted wire resistance of the stage generator's layouts, per extraction style and quantity, in ohm per
    term."""

    coefficients: dict
    residuals: dict
    ranges: dict
    constants: dict
    rules: dict
    source: str

    def check(self, sizes: StageSizes, coil: Spiral | None) -> None:
        """Refuse a stage whose sizes lie outside the fitted points' range, naming the size."""
        wiring_fit.check_range(self.ranges, sizes, coil, f"the resistance fit ({self.source})")

    def ohms(self, sizes: StageSizes, coil: Spiral | None, style: str, quantity: str) -> float:
        if style not in STYLES:
            raise InputError(f"style {style!r}: use one of {', '.join(STYLES)}")
        if quantity not in QUANTITIES:
            raise InputError(f"quantity {quantity!r}: use one of {', '.join(QUANTITIES)}")
        self.check(sizes, coil)
        found = terms(sizes, coil, self.constants, stage_layout.Rules(dict(self.rules)))
        return sum(coefficient * found[term] for term, coefficient in self.coefficients[style, quantity].items())

    def stage(self, sizes: StageSizes, coil: Spiral | None, style: str) -> StageResistance:
        """Every resistance of one side of the stage at an extraction style (typical, worst or best), in ohm."""
        return StageResistance(**{field.name: self.ohms(sizes, coil, style, field.name)
                                  for field in fields(StageResistance)})


def load(path=FIT) -> Fit:
    """The fit that studies/resistance_fit.py wrote, checked whole: its header, every quantity at every style, the
    range of every size, the layout's constants and the kit's rules."""
    table = wiring_fit.read_table(path, "resistance fit", GENERATOR, COMMAND, QUANTITIES, TERMS, RESIDUALS,
                                  CONSTANTS, RULES)
    for quantity, terms_ in FIT_TERMS.items():
        for style in STYLES:
            if tuple(table.coefficients[style, quantity]) != terms_:
                raise InputError(f"{path}: {quantity} at the {style} style is fitted on "
                                 f"{', '.join(table.coefficients[style, quantity])}, not on {', '.join(terms_)}")
    return Fit(table.coefficients, table.residuals, table.ranges, table.constants, table.rules, table.source)
