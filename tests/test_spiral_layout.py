import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from pember_peak import cli
from pember_peak.inputs import kit, spec, tech
from pember_peak.spirals import check as spiral_check, geometry as spiral, layout as spiral_layout
from pember_peak.inputs.kit import InputError
from pember_peak.spirals.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
CASES = ROOT / "tests/cases/spirals"
sys.path.insert(0, str(CASES))

import make_sweep  # noqa: E402

SWEEP = make_sweep.coils()


@pytest.fixture(scope="module")
def technology():
    return tech.load()


@pytest.fixture(scope="module")
def rules(technology):
    return spiral_layout.coil_rules(technology, kit.drc_rules(kit.kit_root()))


@pytest.fixture(scope="module")
def coil():
    return spec.load(SPEC).stages[0].coil


def test_rules_come_from_the_technology_record(technology, rules):
    top = technology.top_metal_rules
    assert rules.tm2_width == round(top.topmetal2_width_um * 1000)
    assert rules.tm2_space == round(top.topmetal2_space_um * 1000)
    assert rules.tm1_width == round(top.topmetal1_width_um * 1000)


def test_width_just_under_tm2_a_is_refused(technology, rules, coil):
    narrow = replace(coil, w=technology.top_metal_rules.topmetal2_width_um - rules.grid / 1000)
    with pytest.raises(InputError, match=r"^spiral\.w: 1\.995 um is under the kit's rule TM2\.a"):
        spiral_layout.check(narrow, rules)


def test_space_just_under_tm2_b_is_refused(technology, rules, coil):
    close = replace(coil, s=technology.top_metal_rules.topmetal2_space_um - rules.grid / 1000)
    with pytest.raises(InputError, match=r"^spiral\.s: 1\.995 um is under the kit's rule TM2\.b"):
        spiral_layout.check(close, rules)


def test_least_d_is_drawn_and_one_step_less_is_refused(rules, coil):
    least = spiral_layout.minimum_d(coil, rules)
    spiral_layout.check(replace(coil, d=least), rules)
    small = replace(coil, d=round(least - 2 * rules.grid / 1000, 4))
    with pytest.raises(InputError, match=rf"^spiral\.d: {small.d:g} um has no room for the crossings .* at least "
                                         rf"{least:g} um"):
        spiral_layout.check(small, rules)


def test_one_turn_has_no_crossing_and_needs_less_d(rules):
    one = Spiral(2.0, 2.0, 20.0, 1)
    assert spiral_layout.minimum_d(one, rules) < 20.0 < spiral_layout.minimum_d(replace(one, turns=2), rules)
    with pytest.raises(InputError, match=r"^spiral\.d: .* no room for the crossings of a 2-turn coil"):
        spiral_layout.check(replace(one, turns=2), rules)


@pytest.mark.parametrize("field, value, step", [("w", 2.0025, "0.005"), ("s", 2.1025, "0.005"), ("d", 56.005, "0.01")])
def test_off_grid_is_refused(rules, coil, field, value, step):
    with pytest.raises(InputError, match=rf"^spiral\.{field}: .* off the {step} um grid"):
        spiral_layout.check(replace(coil, **{field: value}), rules)


def test_drawn_coil_measures_as_the_spec(rules, coil):
    layout = spiral_layout.draw(coil, rules).layout
    found = spiral_check.measure(layout)
    assert [one.name for one in found] == [spiral.INSTANCE]
    drawn = found[0]
    assert drawn.turns == coil.turns
    assert drawn.tracks == (coil.turns, coil.turns, 0)
    assert drawn.widths == pytest.approx([coil.w] * (2 * coil.turns + 1), abs=1e-9)
    assert drawn.spaces == pytest.approx([coil.s] * (2 * coil.turns - 1), abs=1e-9)
    assert drawn.d == pytest.approx(coil.d, abs=1e-9)
    assert spiral_check.compare(found, {spiral.INSTANCE: coil}, rules.grid / 1000) == []


def deck_reading(layout: db.Layout) -> tuple:
    """turns, w, s and d as the kit's LVS deck reads an inductor2: from the TopMetal2 polygons in the marker, and d
    from the extent of TopMetal1 and TopMetal2 less the turns' widths and spacings."""
    top = layout.top_cell()

    def region(spec_):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*spec_)))

    marker = region(spiral_layout.LAYERS["IND"])
    core = ((region(spiral_layout.LAYERS["TopMetal2"]) + region(spiral_layout.LAYERS["TopMetal1"])) & marker).merged()
    ports = (region(spiral_layout.LAYERS["IND.pin"]) & core).interacting(marker.edges())
    metal = (region(spiral_layout.LAYERS["TopMetal2"]) & core).merged()
    longest = max(edge.length() for edge in marker.edges().each())
    w = min(pair.distance() for pair in metal.width_check(longest, False, db.Metrics.Projection, None, 10).each()
            if pair.distance() > 0)
    s = min(pair.distance() for pair in metal.space_check(longest, False, db.Metrics.Projection).each())
    edges = core.extents().edges()
    across = edges.not_interacting(edges.interacting(ports)).length()
    turns = metal.count()
    d = across - 2 * (turns - 1) * s - 2 * turns * w
    return core.count(), ports.count(), turns, w / 1000, s / 1000, d / 1000


@pytest.mark.parametrize("name", list(SWEEP))
def test_sweep_coil_measures_as_its_model(rules, name):
    model = SWEEP[name]
    layout = spiral_layout.draw(model, rules, name=f"spiral_{name}").layout
    assert spiral_check.compare(spiral_check.measure(layout), {spiral.INSTANCE: model}, rules.grid / 1000) == []
    cores, ports, turns, w, s, d = deck_reading(layout)
    assert (cores, ports, turns) == (1, 2, model.turns)
    assert (w, s, d) == pytest.approx((model.w, model.s, model.d), abs=1e-9)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="stage 1's coil of the sizes (4 turns, w 2 um, s 2.1 um, d 149.5 um) is none of the 14 coils "
                          "of the LVS sweep run at efe053f, whose coil of the old stage was d 56 um")
def test_sweep_holds_the_spec_coil(coil):
    assert coil in list(SWEEP.values())


def test_sweep_holds_the_corners():
    models = list(SWEEP.values())
    assert {one.turns for one in models} >= {1, 6}
    assert min(one.w for one in models) == 2.0 and max(one.w for one in models) == 4.0
    assert min(one.d for one in models) == 20.0 and max(one.d for one in models) == 150.0


def test_build_writes_the_spiral_views(tmp_path, coil):
    written = cli.build(SPEC, tmp_path)
    assert tmp_path / "build/gds/spiral.gds" in written
    netlist = (tmp_path / "cells/spiral.spice").read_text().splitlines()
    assert netlist[0].startswith("* generated by pember-peak build from ")
    assert netlist[1:] == [".subckt spiral LA LB sub",
                           f"XL1 LA LB sub inductor2 w={coil.w:g}u s={coil.s:g}u d={coil.d:g}u nr_r={coil.turns}",
                           ".ends"]
    assert spiral_check.check(tmp_path / "build/gds/spiral.gds", {"XL1": coil}, 0.005) == []


def test_bad_spiral_writes_nothing(tmp_path, capsys):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text())
    sizes = SPEC.parent / "cml_la.sizes.toml"
    (tmp_path / sizes.name).write_text(sizes.read_text().replace('s = "2.1 um"', 's = "1.995 um"'))
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert "spiral.s" in capsys.readouterr().err
    assert not out.exists()
