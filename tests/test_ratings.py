import math
from pathlib import Path

import pytest

from pember_peak import cli
from pember_peak.cells import stage, stage_layout
from pember_peak.inputs import kit, ratings, spec, tech
from pember_peak.simulation import ngspice
from pember_peak.spirals import layout as spiral_layout
from pember_peak.inputs.kit import InputError
from pember_peak.inputs.ratings import Branch

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"


@pytest.mark.parametrize("layer, width, capacity", [
    ("Metal1", 0.16, 0.36), ("Metal1", 0.36, 0.36), ("Metal1", 2.6, 2.6),
    ("Metal2", 0.2, 0.6), ("Metal3", 1.3, 2.6), ("TopMetal2", 2.0, 32.0),
])
def test_metal_ratings(layer, width, capacity):
    assert ratings.capacity_ma(layer, width) == pytest.approx(capacity)


def test_cut_and_resistor_ratings():
    assert ratings.capacity_ma("Cont", 9) == pytest.approx(2.7)
    assert ratings.capacity_ma("Via2", 7) == pytest.approx(2.8)
    assert ratings.capacity_ma("TopVia2", 1) == pytest.approx(10.0)
    assert ratings.capacity_ma("rppd", 3.2) == pytest.approx(3.84)


def test_width_and_cuts_for_a_current():
    assert ratings.width_for_ma("Metal1", 2.6, 0.005) == pytest.approx(2.6)
    assert ratings.width_for_ma("Metal1", 0.3, 0.005) == pytest.approx(0.16)
    assert ratings.width_for_ma("Metal3", 2.601, 0.005) == pytest.approx(1.305)
    assert ratings.cuts_for_ma("Via1", 2.8) == 7
    assert ratings.cuts_for_ma("Via1", 2.801) == 8


def test_branch_at_its_rating_passes_and_just_past_fails():
    branch = Branch("bar", "Metal1", 2.6, 1.0)
    assert ratings.over_rating([branch], 2.6) == []
    assert ratings.over_rating([branch], 2.6 * 1.001) == [branch]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_branch_comes_first_in_either_order(order):
    mild = Branch("mild", "Via1", 6, 1.0)
    bad = Branch("bad", "Metal1", 0.16, 0.5)
    found = ratings.over_rating([mild, bad][::order], 2.5)
    assert [branch.name for branch in found] == ["bad", "mild"]
    assert ratings.headroom([mild, bad][::order], 1.0).name == "bad"


@pytest.mark.parametrize("current", [0.0, -1.0, math.nan, math.inf, "2.6"])
def test_garbled_current_fails(current):
    with pytest.raises(InputError, match="not a positive number"):
        ratings.over_rating([Branch("bar", "Metal1", 2.6, 1.0)], current)


def test_unknown_layer_and_narrow_metal_fail():
    with pytest.raises(InputError, match="no current rating"):
        ratings.capacity_ma("Metal9", 1.0)
    with pytest.raises(InputError, match="narrower than any rated width"):
        ratings.capacity_ma("Metal2", 0.15)
    with pytest.raises(InputError, match="no branches"):
        ratings.over_rating([], 1.0)


def test_generator_refuses_a_current_just_past_the_load_contacts(tmp_path, capsys):
    # the load width fixes the rppd head's contact cuts, while the bars widen with the rating
    first = spec.load(SPEC).stages[0]
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    coil_rules = spiral_layout.coil_rules(tech.load(), rules)
    _, branches = stage_layout.draw(first.sizes, root, rules, first.coil, coil_rules)
    [contact] = [branch for branch in branches if branch.name == "load head contact"]
    assert contact.capacity_ma > first.sizes.rated_current

    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text())
    sizes = SPEC.parent / "cml_la.sizes.toml"
    parts = sizes.read_text().split("[[stage]]\n")
    old = f'rated_current = "{first.sizes.rated_current:g}m"'
    assert parts[1].count(old) == 1
    parts[1] = parts[1].replace(old, f'rated_current = "{contact.capacity_ma + 0.01:g}m"')
    (tmp_path / sizes.name).write_text("[[stage]]\n".join(parts))
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert "stage1: the load head contact" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.slow
def test_every_branch_carries_the_op_bench_current_within_its_rating(tmp_path):
    """The worst-case current is the op bench's supply current at the fast corner on the schematic."""
    fast = ngspice.load_corners(ROOT / "signoff/cml_la.limits.toml")["fast"]
    cells = [*sorted((ROOT / "cells").glob("cml_stage*.spice")), ROOT / "models/inductor2.spice"]
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    coil_rules = spiral_layout.coil_rules(tech.load(), rules)
    for one in spec.load(SPEC).stages:
        deck = ngspice.bench_deck(ROOT / f"benches/stage{one.position}_op.sp", fast, cells)
        current = ngspice.run(deck, expect=["idd_ma"], folder=tmp_path / f"op{one.position}").values["idd_ma"]

        shunt = one.coil if one.peaking.case == "B" else None
        _, branches = stage_layout.draw(one.sizes, root, rules, shunt, coil_rules)
        assert ratings.over_rating(branches, current) == []

        tightest = ratings.headroom(branches, current)
        past = tightest.capacity_ma / tightest.share * 1.001
        assert ratings.over_rating(branches, past)[0] == tightest
        print(f"stage {one.position}: idd {current:.3f} mA; tightest {tightest.name} at "
              f"{tightest.carried_ma(current):.3f} of {tightest.capacity_ma:.3f} mA")
