import dataclasses
import math
from pathlib import Path

import pytest

from pember_peak.cells import stage, stage_layout
from pember_peak.inputs import kit, ratings, sizes, spec, tech
from pember_peak.spirals import layout as spiral_layout
from pember_peak.inputs.kit import InputError
from pember_peak.spirals.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
BASE = spec.load(ROOT / "specs/cml_la.toml").stages[0].sizes
COIL = spec.load(ROOT / "specs/cml_la.toml").stages[0].coil

LENGTHS = (0.13, 0.16, 0.2, 0.26, 0.35, 0.5)
PAIR_WIDTHS = (10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 100.0, 120.0)
TAIL_WIDTHS = (40.0, 60.0, 100.0, 150.0, 250.0, 350.0, 500.0)
LOAD_WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0)
LOAD_OHMS = (100.0, 150.0, 200.0, 300.0, 400.0)
TURNS = (1, 2, 3, 4, 5, 6)
DIAMETERS = (20.0, 26.0, 60.0, 100.0, 150.0)

# the most current a unit is given in the grid, under what its stripes' straps carry at the least length
UNIT_MA = 1.0
FINGER_MOST_UM = 10.0


@pytest.fixture(scope="module")
def kit_values():
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    technology = tech.load()
    return root, rules, technology, spiral_layout.coil_rules(technology, rules)


def fingers(width: float, units: int, grid: float = 0.005) -> int:
    """The least even finger count of at least 2 units' worth, at most 10 um each, on the grid."""
    count = 2 * max(units, math.ceil(width / FINGER_MOST_UM / 2))
    while abs(width / count / grid - round(width / count / grid)) > 1e-6:
        count += 2
    return count


def load_length(technology, width: float, ohms: float, grid: float = 0.005) -> float:
    """The rppd length that gives ohms at the typical corner, on the grid."""
    rppd = technology.rppd
    body = ohms - rppd.heads_ohm(width)
    length = body * (width + rppd.width_offset_um) / rppd.typical.rppd_sheet_ohm_sq
    return round(round(length / grid) * grid, 4)


def point(kit_values, pair=(80.0, 0.13), tail=(320.0, 0.2), load=(4.0, None), coil=COIL):
    """A stage in the grid, its rated current the most that its load allows, its fingers from that current."""
    root, rules, technology, _ = kit_values
    width, ohms = load
    sized = dataclasses.replace(BASE, load_w=width,
                                load_l=BASE.load_l if ohms is None else load_length(technology, width, ohms))
    rated = stage_layout.fixed_rating_ma(sized, root, rules)
    units = math.ceil(rated / UNIT_MA - 1e-9)
    return dataclasses.replace(
        sized, pair_w=pair[0], pair_l=pair[1], pair_fingers=fingers(pair[0], units),
        tail_w=tail[0], tail_l=tail[1], tail_fingers=fingers(tail[0], units), rated_current=rated), coil


def builds(kit_values, drawn, coil) -> list:
    """What the generator's own checks refuse in this stage: its sizes, its coil and every branch's rating."""
    root, rules, _, coil_rules = kit_values
    sizes.check_sizes(drawn, rules)
    if coil is not None:
        spiral_layout.check(coil, coil_rules)
    _, branches = stage_layout.draw(drawn, root, rules, coil, coil_rules)
    return ratings.over_rating(branches, drawn.rated_current)


def drawable(width: float, ohms: float) -> bool:
    """A load whose body reaches the kit's least rppd length (Rppd.e) at this width."""
    technology = tech.load()
    return load_length(technology, width, ohms) >= kit.rule(kit.drc_rules(kit.kit_root()), "Rppd_e")


LOADS = [(w, r) for w in LOAD_WIDTHS for r in LOAD_OHMS if drawable(w, r)]
SHORT_LOADS = [(w, r) for w in LOAD_WIDTHS for r in LOAD_OHMS if not drawable(w, r)]
GRID = (
    [("pair", {"pair": (w, l)}) for w in PAIR_WIDTHS for l in LENGTHS]
    + [("tail", {"tail": (w, l)}) for w in TAIL_WIDTHS for l in LENGTHS]
    + [("load", {"load": load}) for load in LOADS]
    + [("corner", {"pair": (pw, l), "tail": (tw, l), "load": load})
       for pw in (10.0, 120.0) for tw in (40.0, 500.0) for load in (LOADS[0], LOADS[-1]) for l in (0.13, 0.5)]
)


@pytest.mark.parametrize("group, changes", GRID, ids=[f"{group}-{index}" for index, (group, _) in enumerate(GRID)])
def test_every_size_of_the_range_builds(kit_values, group, changes):
    drawn, coil = point(kit_values, **changes)
    assert builds(kit_values, drawn, coil) == []


COILS = [(turns, d) for turns in TURNS for d in DIAMETERS if turns == 1 or d > 25.26]


@pytest.mark.parametrize("turns, d", COILS)
def test_every_coil_of_the_range_builds_on_the_stage(kit_values, turns, d):
    drawn, _ = point(kit_values)
    assert builds(kit_values, drawn, Spiral(w=2.0, s=2.1, d=d, turns=turns)) == []


@pytest.mark.parametrize("load", SHORT_LOADS)
def test_a_load_under_the_kits_least_length_is_refused(kit_values, load):
    drawn, coil = point(kit_values, load=load)
    with pytest.raises(InputError, match=r"stage\.load_l: .* is under the kit's rule Rppd\.e"):
        builds(kit_values, drawn, coil)


def test_the_range_leaves_out_only_the_shortest_loads():
    assert SHORT_LOADS == [(1.0, 100.0), (1.0, 150.0), (1.5, 100.0)]


def test_a_case_a_stage_builds_at_the_range_corners(kit_values):
    for pair in ((10.0, 0.13), (120.0, 0.5)):
        for load in (LOADS[0], LOADS[-1]):
            drawn, _ = point(kit_values, pair=pair, load=load, coil=None)
            assert builds(kit_values, drawn, None) == []


def test_a_coil_of_two_turns_under_its_least_diameter_is_refused(kit_values):
    _, _, _, coil_rules = kit_values
    least = spiral_layout.minimum_d(Spiral(w=2.0, s=2.1, d=60.0, turns=2), coil_rules)
    assert 25.0 < least < 26.0
    drawn, _ = point(kit_values)
    with pytest.raises(InputError):
        builds(kit_values, drawn, Spiral(w=2.0, s=2.1, d=20.0, turns=2))


def test_a_current_just_past_a_units_straps_is_refused(kit_values):
    # one unit a side takes the whole current on its strapped stripes
    root, rules, _, coil_rules = kit_values
    drawn, coil = point(kit_values, pair=(10.0, 0.13))
    one = dataclasses.replace(drawn, pair_fingers=2)
    _, branches = stage_layout.draw(one, root, rules, coil, coil_rules)
    tightest = ratings.headroom(branches, one.rated_current)
    limit = tightest.capacity_ma / tightest.share
    assert ratings.over_rating(branches, limit * 0.999) == []
    assert ratings.over_rating(branches, limit * 1.001)[0] == tightest
    print(f"one unit a side: the {tightest.name} limits the rated current to {limit:.3f} mA")


def test_the_rated_current_of_the_range_comes_from_its_loads(kit_values):
    root, rules, _, _ = kit_values
    found = {width: stage_layout.fixed_rating_ma(dataclasses.replace(BASE, load_w=width), root, rules)
             for width in LOAD_WIDTHS}
    print({width: round(value, 3) for width, value in found.items()})
    assert found[1.0] < found[2.0] < found[4.0]
    assert found[4.0] == pytest.approx(3.3)
