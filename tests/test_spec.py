import tomllib
from pathlib import Path

import pytest

from pember_peak import cli, spec
from pember_peak.kit import InputError, read_toml

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"


def data():
    return tomllib.loads(SPEC.read_text())


def with_value(table: str, field: str, value):
    changed = data()
    changed[table][field] = value
    return changed


def load(changed) -> spec.Spec:
    return spec.from_data(changed, "test")


def test_default_spec_reads_in_base_units():
    found = spec.load(SPEC)
    assert found.supply.nominal == pytest.approx(1.2)
    assert found.temperature.min == pytest.approx(-40.0)
    assert found.interface.cload == pytest.approx(50e-15)
    assert found.interface.full_scale == pytest.approx(0.4)
    assert found.targets.bandwidth == pytest.approx(12e9)
    assert found.targets.offset == pytest.approx(10e-3)
    assert found.targets.current_budget == pytest.approx(12e-3)
    assert found.peaking.case == "B"
    assert found.peaking.l_s == pytest.approx(1.664e-9)
    assert found.stage.pair_fingers == 20
    assert (found.spiral.w, found.spiral.s, found.spiral.d, found.spiral.turns) == (2.0, 2.1, 56.0, 4)


def test_spec_agrees_with_the_locked_limits():
    limits = read_toml(ROOT / "signoff/cml_la.limits.toml")
    found = spec.load(SPEC)
    rows = {row["name"]: row for row in limits["spec"]}
    assert rows["gain"]["min"] == pytest.approx(found.targets.gain)
    assert rows["bw"]["min"] * 1e9 == pytest.approx(found.targets.bandwidth)
    assert rows["ripple"]["max"] == pytest.approx(found.targets.ripple)
    assert rows["offset"]["max"] * 1e-3 == pytest.approx(found.targets.offset)
    assert rows["idd"]["max"] * 1e-3 == pytest.approx(found.targets.current_budget)
    corners = limits["corner"]
    assert sorted(corner["vdd"] for corner in corners) == pytest.approx(
        [found.supply.min, found.supply.nominal, found.supply.max])
    assert min(corner["temp"] for corner in corners) == pytest.approx(found.temperature.min)
    assert max(corner["temp"] for corner in corners) == pytest.approx(found.temperature.max)
    assert [corner["params"]["cload"] for corner in corners] == pytest.approx([found.interface.cload] * len(corners))


@pytest.mark.parametrize("text, unit, value", [
    ("50 fF", "F", 50e-15), ("50fF", "F", 50e-15), ("12 GHz", "Hz", 12e9), ("-40 C", "C", -40.0),
    ("1.8 nH", "H", 1.8e-9), ("400 uA", "A", 4e-4), ("1e-3 V", "V", 1e-3), ("0.5 kHz", "Hz", 500.0),
])
def test_quantities(text, unit, value):
    assert spec.parse_quantity(text, unit, "x") == pytest.approx(value)


@pytest.mark.parametrize("table, field, value, message", [
    ("targets", "gain", "18 V", r"targets\.gain: '18 V' is not in dB"),
    ("targets", "gain", 18, r"targets\.gain: 18 is not a quantity"),
    ("targets", "gain", "18", r"targets\.gain: '18' is not in dB"),
    ("targets", "gain", "18 mdB", r"targets\.gain: '18 mdB' has an unknown prefix"),
    ("interface", "cload", "50 ff", r"interface\.cload: '50 ff' is not in F"),
    ("interface", "cload", "50 xF", r"interface\.cload: '50 xF' has an unknown prefix"),
    ("targets", "bandwidth", "twelve GHz", r"targets\.bandwidth: 'twelve GHz' is not a quantity"),
    ("temperature", "max", "85 K", r"temperature\.max: '85 K' is not in C"),
    ("peaking", "k", "0", r"peaking\.k: '0' is not a number"),
    ("peaking", "case", "G", r"peaking\.case: 'G' is not a peaking case"),
    ("spiral", "w", "2 uH", r"spiral\.w: '2 uH' is not in m"),
    ("spiral", "nr_r", "4", r"spiral\.nr_r: '4' is not a whole number of turns"),
    ("spiral", "nr_r", 0, r"spiral\.nr_r: 0 turns; at least one is needed"),
])
def test_wrong_type_or_unit_names_the_field(table, field, value, message):
    with pytest.raises(InputError, match=message):
        load(with_value(table, field, value))


@pytest.mark.parametrize("table, field, zero, unit", [
    ("supply", "min", "0 V", "V"), ("interface", "cload", "0 fF", "F"), ("interface", "full_scale", "-0.4 V", "V"),
    ("targets", "gain", "0 dB", "dB"), ("targets", "bandwidth", "0 GHz", "Hz"), ("targets", "ripple", "0 dB", "dB"),
    ("targets", "offset", "-1 mV", "V"), ("targets", "current_budget", "0 mA", "A"),
])
def test_zero_or_negative_is_refused(table, field, zero, unit):
    with pytest.raises(InputError, match=rf"{table}\.{field}: .* must be more than zero"):
        load(with_value(table, field, zero))


def test_smallest_positive_values_pass():
    changed = data()
    changed["interface"]["cload"] = "1 aF"
    changed["targets"]["ripple"] = "0.01 dB"
    load(changed)


@pytest.mark.parametrize("table, field, passes, fails, message", [
    ("supply", "min", "1.2 V", "1.2001 V", "must rise in that order"),
    ("supply", "max", "1.2 V", "1.1999 V", "must rise in that order"),
    ("temperature", "min", "84.9 C", "85 C", "must be below max"),
    ("temperature", "min", "-273.15 C", "-273.16 C", "below absolute zero"),
    ("interface", "full_scale", "2.27 V", "2.28 V", "does not fit in a supply"),
])
def test_just_past_each_bound(table, field, passes, fails, message):
    load(with_value(table, field, passes))
    with pytest.raises(InputError, match=message):
        load(with_value(table, field, fails))


def test_unknown_field_and_table_are_named():
    with pytest.raises(InputError, match=r"targets\.gian: unknown field"):
        load({**data(), "targets": {**data()["targets"], "gian": "18 dB"}})
    with pytest.raises(InputError, match=r"^corner: unknown table"):
        load({**data(), "corner": {}})


def test_missing_field_and_table_are_named():
    changed = data()
    del changed["interface"]["cload"]
    with pytest.raises(InputError, match=r"interface\.cload: missing"):
        load(changed)
    changed = data()
    del changed["peaking"]
    with pytest.raises(InputError, match=r"^peaking: missing table"):
        load(changed)
    changed = data()
    del changed["stage"]["tail_w"]
    with pytest.raises(InputError, match=r"stage\.tail_w: missing"):
        load(changed)


def test_garbled_and_missing_files(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[supply]\nnominal = "1.2 V\n')
    with pytest.raises(InputError, match="not valid TOML"):
        spec.load(path)
    with pytest.raises(InputError, match="no such file"):
        spec.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("changes, message", [
    ({'cload = "50 fF"': 'cload = "50 pH"'}, "interface.cload: '50 pH' is not in F"),
    ({'l_s = "1.664 nH"': 'l_s = "0 nH"'}, "peaking.l_s: case B (shunt) needs an L_S above 0"),
    ({'case = "B"': 'case = "C"', 'l_p = "0 nH"': 'l_p = "0.4 nH"'},
     "peaking.case: case C (shunt-series) is not drawn yet"),
    ({'l_s = "1.664 nH"': 'l_s = "1.682 nH"'}, "peaking.l_s: 1.682 nH, but the coil of [spiral] has 1.664 nH"),
])
def test_bad_spec_writes_nothing(tmp_path, capsys, changes, message):
    text = SPEC.read_text()
    for old, new in changes.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def coil_nh() -> float:
    from pember_peak import spiral_model, tech

    values = spiral_model.coefficients(tech.load())
    return spiral_model.inductance(spec.load(SPEC).spiral, values) * 1e9


@pytest.mark.parametrize("factor, builds", [(0.9899, False), (0.9901, True), (1.0099, True), (1.0101, False)])
def test_l_s_within_one_percent_of_the_coil_builds(tmp_path, capsys, factor, builds):
    l_s = f"{coil_nh() * factor:.5f} nH"
    text = SPEC.read_text()
    assert text.count('l_s = "1.664 nH"') == 1
    path = tmp_path / "spec.toml"
    path.write_text(text.replace('l_s = "1.664 nH"', f'l_s = "{l_s}"'))
    code = cli.main(["build", str(path), "--out", str(tmp_path / "project")])
    assert code == (0 if builds else 2), l_s
    if not builds:
        assert "(they must agree within 1 %)" in capsys.readouterr().err
