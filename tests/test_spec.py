import re
import tomllib
from pathlib import Path

import pytest

from pember_peak import cli
from pember_peak.inputs import spec
from pember_peak.inputs.kit import InputError, read_toml

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
SIZES = ROOT / "specs/cml_la.sizes.toml"
SIZED = tomllib.loads(SIZES.read_text())


def data():
    """The specification with its sizes file's tables in place of its sizes key, the form with stage tables."""
    found = tomllib.loads(SPEC.read_text())
    del found["sizes"]
    return {**found, **tomllib.loads(SIZES.read_text())}


def write_pair(folder: Path, spec_text: str | None = None, sizes_text: str | None = None) -> Path:
    """The specification and its sizes file side by side in folder, either text in place of the committed one."""
    (folder / SIZES.name).write_text(SIZES.read_text() if sizes_text is None else sizes_text)
    path = folder / SPEC.name
    path.write_text(SPEC.read_text() if spec_text is None else spec_text)
    return path


def with_value(table: str, field: str, value):
    changed = data()
    if table.startswith("stage"):
        changed["stage"][int(table[5]) - 1][field] = value
    elif table.startswith("coil"):
        changed["stage"][int(table[4]) - 1]["spiral"][field] = value
    else:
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
    assert [one.position for one in found.stages] == [1, 2, 3]
    assert [one.cell for one in found.stages] == ["cml_stage1", "cml_stage2", "cml_stage3"]
    for one, table in zip(found.stages, SIZED["stage"], strict=True):
        coil = table["spiral"]
        assert one.peaking.case == "B"
        assert one.peaking.l_s == pytest.approx(float(table["l_s"].removesuffix(" nH")) * 1e-9)
        assert one.sizes.pair_fingers == table["pair_fingers"]
        assert (one.coil.w, one.coil.s, one.coil.d, one.coil.turns) == (
            2.0, 2.1, float(coil["d"].removesuffix(" um")), coil["nr_r"])


def test_spec_reads_its_stages_from_the_sizes_file_it_names():
    assert spec.load(SPEC).stages == load(data()).stages
    assert spec.from_data(tomllib.loads(SPEC.read_text()), "elsewhere/cml_la.toml", SPEC.parent).stages == \
        load(data()).stages


def test_sizes_file_is_named_relative_to_the_spec(tmp_path):
    with pytest.raises(InputError, match=rf"^{re.escape((tmp_path / 'cml_la.sizes.toml').as_posix())}: no such "
                                         "sizes file"):
        spec.from_data(tomllib.loads(SPEC.read_text()), (tmp_path / "cml_la.toml").as_posix())


@pytest.mark.parametrize("tables, named", [
    (("stage",), "[[stage]]"), (("peaking",), "[peaking]"), (("peaking", "stage"), "[peaking] and [[stage]]"),
])
def test_sizes_file_and_stage_tables_together_are_refused(tables, named):
    both = tomllib.loads(SPEC.read_text())
    for name in tables:
        both[name] = data()[name]
    with pytest.raises(InputError, match=re.escape(f"sizes: names the sizes file 'cml_la.sizes.toml', and the "
                                                   f"specification carries {named} tables too")):
        spec.from_data(both, SPEC.as_posix())


@pytest.mark.parametrize("value", [3, "", " ", ["cml_la.sizes.toml"], {"path": "cml_la.sizes.toml"}])
def test_garbled_sizes_key_is_named(value):
    with pytest.raises(InputError, match=r"^sizes: .* is not the path of a sizes file"):
        spec.from_data({**tomllib.loads(SPEC.read_text()), "sizes": value}, SPEC.as_posix())


def test_each_stage_keeps_its_own_sizes_coil_and_l_s():
    changed = data()
    changed["stage"][1]["pair_w"] = "64u"
    changed["stage"][2]["spiral"]["nr_r"] = 5
    changed["stage"][2]["l_s"] = "2.5 nH"
    found = load(changed)
    first, second, third = load(data()).stages
    assert third.coil.turns != 5 and second.sizes.pair_w != 64.0
    assert [one.sizes.pair_w for one in found.stages] == [first.sizes.pair_w, 64.0, third.sizes.pair_w]
    assert [one.coil.turns for one in found.stages] == [first.coil.turns, second.coil.turns, 5]
    assert [one.peaking.l_s for one in found.stages] == pytest.approx(
        [first.peaking.l_s, second.peaking.l_s, 2.5e-9])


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
    ("coil1", "w", "2 uH", r"stage1\.spiral\.w: '2 uH' is not in m"),
    ("coil3", "nr_r", "4", r"stage3\.spiral\.nr_r: '4' is not a whole number of turns"),
    ("coil2", "nr_r", 0, r"stage2\.spiral\.nr_r: 0 turns; at least one is needed"),
    ("stage2", "l_s", "1.664 nF", r"stage2\.l_s: '1.664 nF' is not in H"),
    ("stage3", "l_s", 1.664e-9, r"stage3\.l_s: 1.664e-09 is not a quantity"),
    ("stage1", "l_s", "0 nH", r"stage1\.l_s: case B \(shunt\) needs an L_S above 0"),
    ("stage2", "pair_w", 80, r"stage2\.pair_w: 80 is not a length string"),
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
    del changed["stage"][1]["tail_w"]
    with pytest.raises(InputError, match=r"stage2\.tail_w: missing"):
        load(changed)


@pytest.mark.parametrize("position, field, message", [
    (1, "l_s", r"^stage1\.l_s: missing"),
    (3, "l_s", r"^stage3\.l_s: missing"),
    (2, "spiral", r"^stage2\.spiral: missing table"),
])
def test_missing_l_s_or_coil_is_named(position, field, message):
    changed = data()
    del changed["stage"][position - 1][field]
    with pytest.raises(InputError, match=message):
        load(changed)


def test_missing_stage_tables_are_named():
    changed = data()
    del changed["stage"]
    with pytest.raises(InputError, match=r"^stage: missing table"):
        load(changed)


@pytest.mark.parametrize("count", [2, 4])
def test_one_stage_short_or_over_is_refused(count):
    changed = data()
    stages = changed["stage"]
    changed["stage"] = stages[:count] if count < len(stages) else stages + stages[: count - len(stages)]
    with pytest.raises(InputError, match=rf"^stage: {count} \[\[stage\]\] tables, but the chain has 3 stages"):
        load(changed)


def test_three_stages_pass():
    assert len(load(data()).stages) == 3


@pytest.mark.parametrize("value, message", [
    ({"pair_w": "80u"}, r"^stage: one \[stage\] table; the chain needs 3 \[\[stage\]\] tables"),
    ("three", r"^stage: 'three' is not a list of \[\[stage\]\] tables"),
])
def test_garbled_stage_tables_are_named(value, message):
    with pytest.raises(InputError, match=message):
        load({**data(), "stage": value})


def test_garbled_stage_or_coil_is_named():
    changed = data()
    changed["stage"][1] = "cml_stage"
    with pytest.raises(InputError, match=r"^stage2: 'cml_stage' is not a table"):
        load(changed)
    changed = data()
    changed["stage"][2]["spiral"] = "56 um"
    with pytest.raises(InputError, match=r"^stage3\.spiral: expected a table"):
        load(changed)
    changed = data()
    changed["stage"][0]["spiral"]["turns"] = 4
    with pytest.raises(InputError, match=r"^stage1\.spiral\.turns: unknown field"):
        load(changed)
    changed = data()
    changed["stage"][0]["l_p"] = "0 nH"
    with pytest.raises(InputError, match=r"^stage1\.l_p: unknown size"):
        load(changed)


def test_l_s_in_peaking_is_refused():
    with pytest.raises(InputError, match=r"^peaking\.l_s: unknown field"):
        load(with_value("peaking", "l_s", "1.664 nH"))


def test_garbled_and_missing_files(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[supply]\nnominal = "1.2 V\n')
    with pytest.raises(InputError, match="not valid TOML"):
        spec.load(path)
    with pytest.raises(InputError, match="no such file"):
        spec.load(tmp_path / "absent.toml")


def stage_text(text: str, position: int, old: str, new: str) -> str:
    """The sizes file with old replaced by new inside the given [[stage]] table only."""
    parts = text.split("[[stage]]\n")
    assert len(parts) == 4, "the sizes file no longer holds three [[stage]] tables"
    assert parts[position].count(old) == 1, f"stage {position} does not hold {old!r} once"
    parts[position] = parts[position].replace(old, new)
    return "[[stage]]\n".join(parts)


@pytest.mark.parametrize("source, changes, message", [
    (SPEC, {'cload = "50 fF"': 'cload = "50 pH"'}, "interface.cload: '50 pH' is not in F"),
    (SIZES, {'case = "B"': 'case = "C"', 'l_p = "0 nH"': 'l_p = "0.4 nH"'},
     "peaking.case: case C (shunt-series) is not drawn yet"),
])
def test_bad_spec_writes_nothing(tmp_path, capsys, source, changes, message):
    text = source.read_text()
    for old, new in changes.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = write_pair(tmp_path, **{"spec_text" if source == SPEC else "sizes_text": text})
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def sized_line(position: int, field: str) -> str:
    """The line of the sizes file that sets field in the given [[stage]] table."""
    return f'{field} = "{SIZED["stage"][position - 1][field]}"'


@pytest.mark.parametrize("position, old, new, message", [
    (2, sized_line(2, "l_s"), 'l_s = "0 nH"', "stage2.l_s: case B (shunt) needs an L_S above 0"),
    (2, sized_line(2, "pair_l"), 'pair_l = "0.12u"', "stage2.pair_l: 0.12u is under the kit's rule Gat.a"),
    (3, 'w = "2 um"', 'w = "1.5 um"', "stage3.spiral.w: 1.5 um is under the kit's rule TM2.a"),
])
def test_bad_stage_writes_nothing(tmp_path, capsys, position, old, new, message):
    path = write_pair(tmp_path, sizes_text=stage_text(SIZES.read_text(), position, old, new))
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def coil_nh(position: int) -> float:
    from pember_peak.inputs import tech
    from pember_peak.spirals import model as spiral_model

    values = spiral_model.coefficients(tech.load())
    return spiral_model.inductance(spec.load(SPEC).stages[position - 1].coil, values) * 1e9


def test_l_s_off_its_coil_writes_nothing(tmp_path, capsys):
    coil = coil_nh(3)
    l_s = round(coil * 1.0108, 5)
    sized = stage_text(SIZES.read_text(), 3, sized_line(3, "l_s"), f'l_s = "{l_s:.5f} nH"')
    path = write_pair(tmp_path, sizes_text=sized)
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert f"stage3.l_s: {l_s:.4g} nH, but the coil of stage3.spiral has {coil:.4g} nH" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("position", [1, 2, 3])
@pytest.mark.parametrize("factor, builds", [(0.9899, False), (0.9901, True), (1.0099, True), (1.0101, False)])
def test_l_s_within_one_percent_of_the_coil_builds(tmp_path, capsys, position, factor, builds):
    l_s = f"{coil_nh(position) * factor:.5f} nH"
    sized = stage_text(SIZES.read_text(), position, sized_line(position, "l_s"), f'l_s = "{l_s}"')
    path = write_pair(tmp_path, sizes_text=sized)
    code = cli.main(["build", str(path), "--out", str(tmp_path / "project")])
    assert code == (0 if builds else 2), l_s
    if not builds:
        assert f"stage{position}.l_s: {float(l_s.split()[0]):.4g} nH, but the coil of stage{position}.spiral" in \
            capsys.readouterr().err
        assert not (tmp_path / "project").exists()
