import math
from dataclasses import dataclass
from functools import lru_cache

from ..cells import stage
from ..inputs import kit, peaking, ratings, sizes
from ..inputs.kit import InputError
from ..inputs.sizes import Stage, StageSizes
from ..model import op
from ..spirals import layout as spiral_layout, model as spiral_model
from ..spirals.geometry import Spiral

# a pair unit of two fingers carries at most 0.9 mA and no finger is over 10 um, and a side has at most 20
# fingers and a tail at least 40 um, which is the range over which the wiring and its resistance are fitted
UNIT_MA = 0.9
UNIT_LEAST_MA = 0.15
FINGER_MOST_UM = 10.0
PAIR_FINGERS_MOST = 20
TAIL_LEAST_UM = 40.0
LOAD_L_UM = (0.505, 5.9)
COIL_W = 2.0
COIL_S = 2.1
TURNS = (1, 6)
D_UM = (20.0, 150.0)
D_STEP_UM = 0.5
# the largest current of one side (fast corner, fully switched) over the tail's nominal current, and the least
# rated current that the fits cover
RATING_ALLOWANCE = 1.15
RATING_STEP_MA = 0.1
RATING_LEAST_MA = 0.9

# the variables of one stage, each (name, least, greatest, whole number)
VARIABLES = (
    ("pair_w", 10.0, 120.0, False),
    ("pair_l", 0.13, 0.5, False),
    ("pair_finger", 1.25, 10.0, False),
    ("load_w", 1.0, 4.0, False),
    ("drop", 0.22, 0.45, False),
    ("tail_units", 4, 23, True),
    ("tail_finger", 1.25, 10.0, False),
    ("tail_l", 0.13, 0.5, False),
    ("turns", TURNS[0], TURNS[1], True),
    ("d", D_UM[0], D_UM[1], False),
)
STAGES = 3


def bounds() -> list:
    return [(least, greatest) for _ in range(STAGES) for _, least, greatest, _ in VARIABLES]


@lru_cache(maxsize=None)
def rules() -> dict:
    return kit.drc_rules(kit.kit_root())


@lru_cache(maxsize=None)
def grid() -> float:
    return kit.rule(rules(), "grid")


@lru_cache(maxsize=None)
def coil_rules() -> spiral_layout.CoilRules:
    return spiral_layout.coil_rules(op.technology(), rules())


@lru_cache(maxsize=None)
def least_d(turns: int) -> float:
    return spiral_layout.minimum_d(Spiral(COIL_W, COIL_S, 60.0, turns), coil_rules())


def snap(value: float, step: float) -> float:
    return round(round(value / step) * step, 4)


def fingers(width: float, rated_ma: float, finger: float) -> int:
    """Fingers a side near a width at a finger width: at least two per UNIT_MA of rated current and at most two per
    UNIT_LEAST_MA, none over FINGER_MOST_UM, and no more than PAIR_FINGERS_MOST."""
    least = max(math.ceil(rated_ma / UNIT_MA - 1e-9), math.ceil(width / FINGER_MOST_UM / 2))
    most = min(math.floor(rated_ma / UNIT_LEAST_MA + 1e-9), PAIR_FINGERS_MOST // 2)
    return 2 * min(max(least, round(width / finger / 2)), most)


def load_length(width: float, ohms: float, step: float) -> float:
    """The rppd length that gives ohms at the typical sheet, heads counted, on the grid."""
    rppd = op.technology().rppd
    body = ohms - rppd.heads_ohm(width)
    if body <= 0:
        raise InputError(f"load: {ohms:g} ohm is less than the heads of a {width:g} um rppd")
    length = snap(body * (width + rppd.width_offset_um) / rppd.typical.rppd_sheet_ohm_sq, step)
    return min(max(length, LOAD_L_UM[0]), LOAD_L_UM[1])


@dataclass(frozen=True)
class Candidate:
    """A chain's three stages decoded from the optimiser's vector, every size on the kit's grid."""

    stages: tuple
    vector: tuple


def decode_stage(position: int, values: dict) -> Stage:
    step = grid()
    pair_l = snap(values["pair_l"], step)
    tail_l = snap(values["tail_l"], step)
    units = int(round(values["tail_units"]))
    tail_finger = max(snap(values["tail_finger"], step), math.ceil(TAIL_LEAST_UM / (2 * units) / step - 1e-9) * step)
    rated = max(RATING_LEAST_MA,
                math.ceil(units * op.IUNIT_A * 1e3 * RATING_ALLOWANCE / RATING_STEP_MA - 1e-9) * RATING_STEP_MA)
    rated = round(rated, 4)
    count = fingers(values["pair_w"], rated, values["pair_finger"])
    # the finger width is on the grid and the side's width follows from it
    pair_finger = min(max(snap(values["pair_w"] / count, step), 1.25), FINGER_MOST_UM)
    pair_w = round(count * pair_finger, 4)
    load_w = round(max(snap(values["load_w"], step),
                       math.ceil(rated / ratings.capacity_ma("rppd", 1.0) / step - 1e-6) * step), 4)
    drawn = StageSizes(pair_w=pair_w, pair_l=pair_l, pair_fingers=count, tail_w=round(2 * units * tail_finger, 4),
                       tail_l=tail_l, tail_fingers=2 * units, load_w=load_w,
                       load_l=load_length(load_w, 2.0 * values["drop"] / (units * op.IUNIT_A), step),
                       rated_current=rated)
    sizes.check_sizes(drawn, rules(), f"stage{position}")
    if ratings.capacity_ma("rppd", load_w) < rated - 1e-9:
        raise InputError(f"stage{position}.load_w: {load_w:g} um of rppd carries {ratings.capacity_ma('rppd', load_w):.3g} "
                         f"mA, under the rated {rated:g} mA")
    turns = int(round(values["turns"]))
    d = max(snap(values["d"], D_STEP_UM), least_d(turns))
    coil = Spiral(COIL_W, COIL_S, d, turns)
    spiral_layout.check(coil, coil_rules(), f"stage{position}.spiral")
    choice = peaking.choose("B", 0.0, spiral_model.inductance(coil, op.coefficients()), 0.0,
                            l_s_field=f"stage{position}.l_s")
    stage.check_peaking(choice, coil)
    return Stage(position, drawn, coil, choice)


def decode(vector) -> Candidate:
    """The chain that a vector of STAGES times VARIABLES values stands for; a size that cannot be drawn is refused."""
    vector = tuple(float(value) for value in vector)
    if len(vector) != STAGES * len(VARIABLES):
        raise InputError(f"a vector of {len(vector)} values; the sizing has {STAGES * len(VARIABLES)}")
    stages = []
    for index in range(STAGES):
        part = vector[index * len(VARIABLES):(index + 1) * len(VARIABLES)]
        stages.append(decode_stage(index + 1, {name: value for (name, *_), value in zip(VARIABLES, part)}))
    return Candidate(tuple(stages), vector)
