import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..inputs import spec
from ..inputs.kit import InputError
from ..model import chain, offset, op
from ..model.op import Conditions
from ..simulation import decks
from ..tables import gmid

# the objective's marks, each judged as a margin over its own size
GAIN_DB = 18.3
BW_GHZ = 12.6
RIPPLE_DB = 0.9
BW_RATIO = 1.6

# hard constraints
MARGIN_FLOOR_V = 0.0
CURRENT_MA = 11.5
OFFSET_V = 8e-3
CIN_FF = 150.0
PEAK_DB = 1.0

# the benches' stand-in bias: REFERENCE_UNITS tail units at iunit for each stage, counted in the supply current
REFERENCE_MA = spec.STAGES * decks.REFERENCE_UNITS * op.IUNIT_A * 1e3
SPEC = Path("specs/cml_la.toml")
# each crossing of process, resistor corner, temperature and supply that the headroom must also hold
CROSSINGS = (
    Conditions("ss_wcs_cold", "ss", -40.0, 1.14, "worst", "worst"),
    Conditions("ff_bcs_hot", "ff", 85.0, 1.26, "best", "best"),
    Conditions("sf_bcs_hot", "sf", 85.0, 1.14, "best", "best"),
    Conditions("fs_wcs_cold", "fs", -40.0, 1.26, "worst", "worst"),
)
SEARCH_FREQUENCY = np.logspace(7, 11, 201)
FULL_FREQUENCY = np.logspace(7, 11, 801)
REFUSED = 100.0
INFEASIBLE = 10.0
# a feasible candidate's value never reaches INFEASIBLE, however far it misses the marks
SCORE_FLOOR = -5.0


@dataclass
class Judgement:
    """A candidate's worst normalised margin, the hard constraints that it breaks and every figure behind them."""

    score: float
    violations: dict
    figures: dict = field(default_factory=dict)
    refusal: str = ""

    @property
    def feasible(self) -> bool:
        return not self.refusal and not self.violations

    def energy(self, secondary: float = 0.0) -> float:
        """The optimiser's value: any feasible candidate ranks above every infeasible one."""
        if self.refusal:
            return REFUSED
        if self.violations:
            return INFEASIBLE + sum(self.violations.values())
        return -max(self.score, SCORE_FLOOR) - secondary


@lru_cache(maxsize=None)
def corners() -> dict:
    return op.locked_conditions()


@lru_cache(maxsize=None)
def half_scale() -> float:
    """Each input's swing about its level at the specification's full-scale differential input."""
    return spec.load(SPEC).interface.full_scale / 2


def levels(where: Conditions) -> dict:
    return {"chain": None, **op.ctle_levels(where)}


def marks(figures: dict) -> dict:
    """Each objective figure of the chain as a margin over its mark; a missing bandwidth counts as none."""
    bw = figures["bw_ghz"]
    ratio = figures["bw_ratio"]
    return {
        "gain": (figures["gain_db"] - GAIN_DB) / GAIN_DB,
        "bw": (bw - BW_GHZ) / BW_GHZ if math.isfinite(bw) else -1.0,
        "ripple": (RIPPLE_DB - figures["ripple_db"]) / RIPPLE_DB if math.isfinite(figures["ripple_db"]) else -1.0,
        "bw_ratio": (ratio - BW_RATIO) / BW_RATIO if math.isfinite(ratio) else -1.0,
    }


def worst(cases: dict) -> tuple:
    """The least value over cases, with its key; cases maps keys to numbers."""
    if not cases:
        raise InputError("no cases to take the worst of")
    key = min(cases, key=lambda name: cases[name])
    return key, cases[key]


def add(violations: dict, name: str, excess: float) -> None:
    if excess > 0:
        violations[name] = violations.get(name, 0.0) + excess


def violations_of(margins_v=(), cin_ff=(), peaks_db=(), idd_ma=(), offset_v=()) -> dict:
    """Each hard constraint's excess over its bound, normalised, summed over the cases given."""
    violations = {}
    for value in margins_v:
        add(violations, "headroom", MARGIN_FLOOR_V - value)
    for value in cin_ff:
        add(violations, "cin", (value - CIN_FF) / CIN_FF)
    for value in peaks_db:
        add(violations, "peak", (value - PEAK_DB) / PEAK_DB)
    for value in idd_ma:
        add(violations, "current", (value - CURRENT_MA) / CURRENT_MA)
    for value in offset_v:
        add(violations, "offset", (value - OFFSET_V) / OFFSET_V)
    return violations


def merge(violations: dict, more: dict) -> None:
    for name, excess in more.items():
        add(violations, name, excess)


def offset_3sigma(stages, points) -> float:
    technology = op.technology()
    sigmas, gains = [], []
    for stage, point in zip(stages, points):
        gm_over_id = point.pair.gm / point.pair.ids
        sigmas.append(offset.stage_sigma_v(stage.sizes, gm_over_id, technology,
                                           series_ohm=point.coil_ohm + point.wire_ohm))
        gains.append(point.gain)
    return offset.chain_offset_3sigma(sigmas, gains)


def judge(stages, frequency: np.ndarray = SEARCH_FREQUENCY, with_ctle: bool = True) -> Judgement:
    """Every corner and input level of the chain on the model, against the objective and the hard constraints."""
    violations, figures, margins = {}, {}, {}
    try:
        for name, where in corners().items():
            table = gmid.for_corner(where.process, where.temp)
            for level, vin in levels(where).items():
                result = chain.evaluate(stages, where, vin, frequency=frequency)
                key = f"{name}/{level}"
                figures[key] = {"chain": result.chain, "stages": result.stages,
                                "margins": [point.margin for point in result.points],
                                "currents_ma": [point.current * 1e3 for point in result.points]}
                for mark, value in marks(result.chain).items():
                    margins[f"{key}/{mark}"] = value

                peaks = [result.chain["peak_db"], *(one["peak_db"] for one in result.stages)]
                merge(violations, violations_of(margins_v=[min(point.margin for point in result.points)],
                                                cin_ff=[result.stages[0]["cin_ff"]], peaks_db=[max(peaks)]))

                if level == "chain":
                    switched = sum(op.switched_current(table, stage, where, point.vin, half_scale())
                                   for stage, point in zip(stages, result.points)) * 1e3
                    figures[key]["idd_ma"] = switched + REFERENCE_MA
                    figures[key]["offset_mv"] = offset_3sigma(stages, result.points) * 1e3
                    merge(violations, violations_of(idd_ma=[figures[key]["idd_ma"]],
                                                    offset_v=[figures[key]["offset_mv"] * 1e-3]))

        for where in CROSSINGS:
            for level, vin in levels(where).items():
                points = op.chain_op(stages, where, vin)
                figures[f"{where.name}/{level}"] = {"margins": [point.margin for point in points]}
                merge(violations, violations_of(margins_v=[min(point.margin for point in points)]))

        ctle = None
        if with_ctle:
            slow = corners()["slow"]
            ctle = chain.evaluate(stages, slow, ctle_coil_h=stages[0].peaking.l_s, frequency=frequency).ctle
            figures["slow/ctle"] = ctle
    except InputError as exc:
        return Judgement(-math.inf, {}, figures, refusal=str(exc))

    where, score = worst(margins)
    figures["worst"] = where
    return Judgement(score, violations, figures)


def secondary(judgement: Judgement) -> float:
    """A small pull towards the bandwidth behind a CTLE, only among feasible candidates."""
    ctle = judgement.figures.get("slow/ctle")
    if not ctle or not math.isfinite(ctle["bw_ghz"]):
        return 0.0
    return 0.05 * min((ctle["bw_ghz"] - 12.0) / 12.0, 0.5)
