import re
import tomllib
from pathlib import Path

import pytest

from pember_peak import cli
from pember_peak.cells import stage
from pember_peak.inputs import kit, sizes
from pember_peak.inputs.kit import InputError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
SIZES = ROOT / "specs/cml_la.sizes.toml"


@pytest.fixture(scope="module")
def rules():
    return kit.drc_rules(kit.kit_root())


def base_table():
    return {
        "pair_w": "48u", "pair_l": "0.13u", "pair_fingers": 12,
        "tail_w": "40u", "tail_l": "0.26u", "tail_fingers": 10,
        "load_w": "2u", "load_l": "1.6u", "rated_current": "2.6m",
    }


def sizes_with(**changes):
    table = base_table()
    table.update(changes)
    return sizes.sizes_from_table(table)


def test_default_sizes_pass(rules):
    sizes.check_sizes(sizes.load_sizes(SPEC), rules)


def test_currents_parse_in_ma():
    assert sizes.parse_current("2.6m", "x") == pytest.approx(2.6)
    assert sizes.parse_current("400u", "x") == pytest.approx(0.4)
    assert sizes.parse_current("3mA", "x") == pytest.approx(3.0)


def test_refuses_zero_current(rules):
    with pytest.raises(InputError, match=r"stage\.rated_current: must be more than zero"):
        sizes.check_sizes(sizes_with(rated_current="0m"), rules)


def test_lengths_parse_in_um():
    assert sizes.parse_length("130n", "x") == pytest.approx(0.13)
    assert sizes.parse_length("0.13um", "x") == pytest.approx(0.13)
    assert sizes.parse_length("4u", "x") == pytest.approx(4.0)


# each kit rule, at its value and one grid step under it
@pytest.mark.parametrize("field, at_rule, under, rule_name", [
    ("pair_l", "0.13u", "0.125u", "Gat.a"),
    ("tail_l", "0.13u", "0.125u", "Gat.a"),
    ("pair_w", "1.8u", "1.74u", "Act.a"),
    ("tail_w", "1.5u", "1.45u", "Act.a"),
    ("load_w", "0.5u", "0.495u", "Rppd.a"),
    ("load_l", "0.5u", "0.495u", "Rppd.e"),
])
def test_refuses_just_past_each_rule(rules, field, at_rule, under, rule_name):
    sizes.check_sizes(sizes_with(**{field: at_rule}), rules)
    with pytest.raises(InputError, match=rf"stage\.{field}.*{rule_name}"):
        sizes.check_sizes(sizes_with(**{field: under}), rules)


def test_refuses_finger_over_model_range(rules):
    sizes.check_sizes(sizes_with(pair_w="120u"), rules)
    with pytest.raises(InputError, match=r"stage\.pair_w.*over the model"):
        sizes.check_sizes(sizes_with(pair_w="120.06u"), rules)


@pytest.mark.parametrize("field, value", [
    ("pair_l", "0.132u"),
    ("tail_l", "0.261u"),
    ("pair_w", "48.012u"),
    ("load_w", "2.001u"),
    ("load_l", "1.6021u"),
])
def test_refuses_off_grid(rules, field, value):
    with pytest.raises(InputError, match=rf"stage\.{field}.*grid"):
        sizes.check_sizes(sizes_with(**{field: value}), rules)


@pytest.mark.parametrize("field, value", [
    ("pair_w", "48uu"),
    ("pair_l", "zero point one three u"),
    ("tail_w", 40),
    ("load_l", "1.6"),
    ("load_w", ""),
    ("pair_fingers", "12"),
    ("tail_fingers", 2.5),
    ("pair_fingers", 0),
    ("rated_current", "2.6"),
    ("rated_current", 2.6),
    ("rated_current", "2.6 A"),
])
def test_refuses_garbled_size(field, value):
    with pytest.raises(InputError, match=rf"stage\.{field}"):
        sizes_with(**{field: value})


def test_refuses_pair_fingers_not_in_twos(rules):
    with pytest.raises(InputError, match=r"stage\.pair_fingers: 9 per side; the pair is drawn in two-finger units"):
        sizes.check_sizes(sizes_with(pair_w="45u", pair_fingers=9), rules)
    sizes.check_sizes(sizes_with(pair_w="40u", pair_fingers=10), rules)


def test_refuses_missing_and_unknown_size():
    table = base_table()
    del table["tail_l"]
    with pytest.raises(InputError, match=r"stage\.tail_l: missing"):
        sizes.sizes_from_table(table)
    table = base_table()
    del table["rated_current"]
    with pytest.raises(InputError, match=r"stage\.rated_current: missing"):
        sizes.sizes_from_table(table)
    with pytest.raises(InputError, match=r"stage\.pair_m: unknown"):
        sizes.sizes_from_table({**base_table(), "pair_m": 2})


def test_missing_pdk_root_is_named():
    with pytest.raises(InputError, match="PDK_ROOT is not set"):
        kit.kit_root(environ={})


def test_wrong_kit_is_named():
    with pytest.raises(InputError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_kit_under_pdk_root(tmp_path):
    with pytest.raises(InputError, match="not installed"):
        kit.kit_root(environ={"PDK_ROOT": str(tmp_path)})


def test_garbled_spec_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[stage\npair_w = 4u\n")
    with pytest.raises(InputError, match="not valid TOML"):
        sizes.load_sizes(path)


def test_bad_input_writes_nothing(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text())
    text = SIZES.read_text()
    first = f'pair_l = "{tomllib.loads(text)["stage"][0]["pair_l"]}"'
    assert text.index(first) < text.index("[[stage]]", text.index("[[stage]]") + 1)
    (tmp_path / SIZES.name).write_text(text.replace(first, 'pair_l = "0.12u"', 1))
    out = tmp_path / "project"
    assert cli.main(["build", str(spec), "--out", str(out)]) == 2
    assert "stage1.pair_l" in capsys.readouterr().err
    assert not out.exists()


def test_missing_pdk_root_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "project"
    assert cli.main(["build", str(SPEC), "--out", str(out)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not out.exists()


def test_schematic_lists_every_port_and_unit():
    drawn = sizes.load_sizes(SPEC)
    text = stage.spice(drawn, "specs/cml_la.toml", stage.UNPEAKED)
    assert text.splitlines()[0].startswith("* generated by pember-peak")
    assert f".subckt cml_stage {' '.join(stage.PORTS)}" in text
    assert sum(line.startswith("XMA") for line in text.splitlines()) == drawn.pair_units
    assert sum(line.startswith("XMB") for line in text.splitlines()) == drawn.pair_units
    assert sum(line.startswith("XMT") for line in text.splitlines()) == drawn.tail_units


@pytest.mark.parametrize("value, message", [
    ("0.13x", "give Gat_a as '0.13x', not a number"),
    (None, "give Gat_a as None, not a number"),
    ("nan", "give Gat_a as nan, not a finite number"),
])
def test_garbled_rule_value_names_the_file(value, message):
    with pytest.raises(InputError, match=r"sg13g2_tech_default\.json\) " + re.escape(message)):
        kit.rule({"Gat_a": value}, "Gat_a")
    with pytest.raises(InputError, match="have no rule Gat_b"):
        kit.rule({"Gat_a": "0.13"}, "Gat_b")


@pytest.mark.parametrize("pair_w, refused", [
    ("4.9u", True),     # fingers of 0.245 um
    ("5u", False),      # 0.25 um, a multiple of 10 nm
    ("5.9u", True),     # 0.295 um
    ("6u", False),      # 0.3 um
    ("6.1u", False),    # 0.305 um, at or above 0.3 um
])
def test_refuses_an_uncontacted_narrow_finger(rules, pair_w, refused):
    drawn = sizes_with(pair_w=pair_w, pair_fingers=20)
    if refused:
        with pytest.raises(InputError, match=r"stage\.pair_w: a finger of .* no multiple of 10 nm"):
            sizes.check_sizes(drawn, rules)
    else:
        sizes.check_sizes(drawn, rules)
