from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from pember_peak.inputs import kit, spec, tech
from pember_peak.spirals import check as spiral_check, layout as spiral_layout
from pember_peak.inputs.kit import InputError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
GRID = 0.005


@pytest.fixture(scope="module")
def rules():
    return spiral_layout.coil_rules(tech.load(), kit.drc_rules(kit.kit_root()))


COIL = spec.load(SPEC).stages[0].coil


@pytest.fixture(scope="module")
def model():
    return COIL


def drawn(tmp_path, rules, coil, instance="XL1") -> Path:
    path = tmp_path / f"{instance}_{coil.w:g}_{coil.s:g}_{coil.d:g}_{coil.turns}.gds"
    spiral_layout.draw(coil, rules, instance=instance).layout.write(str(path))
    return path


def test_clean_coil_passes(tmp_path, rules, model):
    assert spiral_check.check(drawn(tmp_path, rules, model), {"XL1": model}, GRID) == []


@pytest.mark.parametrize("field, offset", [("w", GRID), ("s", GRID), ("d", 0.04)])
def test_coil_within_tolerance_passes(tmp_path, rules, model, field, offset):
    coil = replace(model, **{field: round(getattr(model, field) + offset, 4)})
    assert spiral_check.check(drawn(tmp_path, rules, coil), {"XL1": model}, GRID) == []


@pytest.mark.parametrize("field, offset, line", [
    ("w", 2 * GRID, f"spiral XL1: w {COIL.w + 2 * GRID:g} um measured, the model has {COIL.w:g} um "
                    "(tolerance 0.005 um)"),
    ("s", 2 * GRID, f"spiral XL1: s {COIL.s + 2 * GRID:g} um measured, the model has {COIL.s:g} um "
                    "(tolerance 0.005 um)"),
    ("d", 0.06, f"spiral XL1: d {COIL.d + 0.06:g} um measured, the model has {COIL.d:g} um (tolerance 0.05 um)"),
])
def test_coil_just_past_tolerance_fails(tmp_path, rules, model, field, offset, line):
    coil = replace(model, **{field: round(getattr(model, field) + offset, 4)})
    assert spiral_check.check(drawn(tmp_path, rules, coil), {"XL1": model}, GRID) == [line]


@pytest.mark.parametrize("turns", [3, 5])
def test_one_turn_more_or_less_fails(tmp_path, rules, model, turns):
    coil = replace(model, turns=turns)
    assert spiral_check.check(drawn(tmp_path, rules, coil), {"XL1": model}, GRID) == [
        f"spiral XL1: {turns} turns measured, the model has 4"]


def test_narrowed_track_fails(tmp_path, rules, model):
    """A nick 10 nm deep and 5 um long in the outer turn, away from the centre line."""
    layout = spiral_layout.draw(model, rules).layout
    top, metal = layout.top_cell(), layout.find_layer(134, 0)
    outer = model.outer / 2
    nick = db.Region(db.Box(round((outer - 0.01) * 1000), 10000, round(outer * 1000), 15000))
    region = db.Region(top.shapes(metal)) - nick
    top.shapes(metal).clear()
    top.shapes(metal).insert(region)
    path = tmp_path / "nicked.gds"
    layout.write(str(path))
    assert spiral_check.check(path, {"XL1": model}, GRID) == [
        "spiral XL1: w 1.99 um measured, the model has 2 um (tolerance 0.005 um)"]


def test_missing_gds_fails(tmp_path, model):
    with pytest.raises(InputError, match="absent.gds: no such GDS"):
        spiral_check.check(tmp_path / "absent.gds", {"XL1": model}, GRID)


def test_garbled_gds_fails(tmp_path, rules, model):
    path = tmp_path / "garbled.gds"
    path.write_bytes(drawn(tmp_path, rules, model).read_bytes()[:200] + b"\x00\xff" * 64)
    with pytest.raises(InputError, match="garbled.gds: not a readable GDS"):
        spiral_check.check(path, {"XL1": model}, GRID)


def test_gds_without_the_expected_spiral_fails(tmp_path, rules, model):
    path = drawn(tmp_path, rules, model, instance="XL2")
    assert spiral_check.check(path, {"XL1": model}, GRID) == [
        "spiral XL2: in the GDS, but the model has no such spiral",
        "spiral XL1: not in the GDS (no IND marker holding the texts inductor2 and XL1)"]


def test_gds_with_no_spiral_fails(tmp_path, model):
    layout = db.Layout()
    layout.create_cell("spiral")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert spiral_check.check(path, {"XL1": model}, GRID) == [
        "spiral XL1: not in the GDS (no IND marker holding the texts inductor2 and XL1)"]


def test_command_exits_non_zero_and_names_the_turn(tmp_path, rules, model, capsys):
    path = drawn(tmp_path, rules, replace(model, turns=3))
    assert spiral_check.main([str(path), str(SPEC)]) == 1
    assert capsys.readouterr().out == "spiral XL1: 3 turns measured, the model has 4\n"


def test_command_passes_a_clean_coil(tmp_path, rules, model, capsys):
    assert spiral_check.main([str(drawn(tmp_path, rules, model)), str(SPEC)]) == 0
    assert capsys.readouterr().out.startswith(f"spiral XL1: {model.turns} turns, w {model.w:g} um, s {model.s:g} um "
                                              f"and d {model.d:g} um as the model")


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    assert spiral_check.main([str(tmp_path / "absent.gds"), str(SPEC)]) == 2
    assert "no such GDS" in capsys.readouterr().err
