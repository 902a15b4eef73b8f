import json
import math
import shutil
from pathlib import Path

import pytest

from pember_peak.inputs import kit, tech
from pember_peak.simulation import ngspice
from pember_peak.inputs.kit import InputError

NEEDED = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/cornerRES.lib",
    "libs.tech/ngspice/models/cornerCAP.lib",
    "libs.tech/ngspice/models/resistors_mod.lib",
    "libs.tech/ngspice/models/resistors_mod_mismatch.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "libs.tech/klayout/tech/sg13g2.map",
    "libs.tech/magic/ihp-sg13g2.tech",
    "libs.tech/magic/ihp-sg13g2-extract.tech",
    "libs.tech/magic/ihp-sg13g2-cifout.tech",
)

# rppd geometries in um: the stage's load, a short wide one and a long narrow one
GEOMETRIES = ((4.0, 3.465), (10.0, 1.0), (0.5, 100.0))
TEMPERATURES = (27.0, -40.0, 85.0)

# the Monte Carlo pair: long enough that the threshold term is nearly all of the spread
PAIR_W_UM = 2.0
PAIR_L_UM = 1.0
PAIR_CURRENT_A = 1e-6
SAMPLES = 400
RESISTOR_SAMPLES = 300


@pytest.fixture(scope="module")
def record():
    return tech.load()


@pytest.fixture
def copied_kit(tmp_path):
    """The kit files the record needs, copied into tmp_path/ihp-sg13g2; returns (environ, kit root)."""
    source = kit.kit_root()
    root = tmp_path / kit.KIT_NAME
    for name in NEEDED:
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, target)
    return {"PDK_ROOT": str(tmp_path)}, root


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) >= 1, f"{path.name} does not hold {old!r}"
    path.write_text(text.replace(old, new))


def cut_section(path: Path, name: str) -> None:
    lines = path.read_text().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.split() == [".LIB", name])
    end = next(index for index, line in enumerate(lines) if line.split() == [".ENDL", name])
    path.write_text("".join(lines[:start] + lines[end + 1:]))


# values read

def test_corner_sections_are_read_in_file_order(record):
    assert record.mos_sections[:3] == ("mos_tt", "mos_tt_mismatch", "mos_tt_stat")
    assert set(tech.MOS_SECTIONS) <= set(record.mos_sections)
    assert {"res_typ", "res_bcs", "res_wcs", "res_typ_mismatch"} <= set(record.res_sections)


def test_rppd_corners_follow_cornerres_into_the_model(record):
    rppd = record.rppd
    assert (rppd.typical.section, rppd.best.section, rppd.worst.section) == ("res_typ", "res_bcs", "res_wcs")
    assert rppd.best.rppd_sheet_ohm_sq < rppd.typical.rppd_sheet_ohm_sq < rppd.worst.rppd_sheet_ohm_sq
    assert rppd.heads == 2.0
    assert rppd.head_ohm_um > 0


def test_rppd_corner_names(record):
    rppd = record.rppd
    assert rppd.corner("worst") is rppd.worst
    assert rppd.corner("res_bcs") is rppd.best
    assert rppd.corner("typ") is rppd.typical
    with pytest.raises(InputError, match="no resistor corner 'slowest'"):
        rppd.corner("slowest")


def test_top_metal_rules_are_the_decks(record):
    rules = kit.drc_rules(record.root)
    expected = tech.TopMetalRules(rules["TM1_a"], rules["TM1_b"], rules["TM2_a"], rules["TM2_b"])
    assert record.top_metal_rules == expected


def test_extraction_names_every_metal_and_orders_the_corners(record):
    extraction = record.extraction
    assert extraction.typical.variant == ""
    for corner in (extraction.typical, extraction.best, extraction.worst):
        assert tuple(corner.metals) == tech.METALS
    for name in tech.METALS:
        best, typical, worst = (corner.metal(name) for corner in (extraction.best, extraction.typical,
                                                                  extraction.worst))
        for field in ("sheet_ohm_sq", "area_af_um2", "fringe_af_um"):
            assert getattr(best, field) <= getattr(typical, field) <= getattr(worst, field), (name, field)


def test_capacitance_corners_follow_cornercap(record):
    assert dict(record.cap_cpara) == {"typical": 1.0, "best": 0.9, "worst": 1.1}


@pytest.mark.parametrize("best, worst", [("1.1", "0.9"), ("1.0", "1.1"), ("0.9", "1.0")])
def test_capacitance_corners_out_of_order_fail(copied_kit, best, worst):
    environ, root = copied_kit
    path = root / "libs.tech/ngspice/models/cornerCAP.lib"
    edit(path, ".param cap_cpara  = 0.9", f".param cap_cpara  = {best}")
    edit(path, ".param cap_cpara  = 1.1", f".param cap_cpara  = {worst}")
    with pytest.raises(InputError, match=r"cornerCAP\.lib: cap_cpara is .* at bcs, typ and wcs, not rising"):
        tech.load(environ=environ)


def test_topmetal2_matches_the_figures_the_plan_quotes(record):
    topmetal2 = record.extraction.typical.metal("TopMetal2")
    assert topmetal2.area_af_um2 == pytest.approx(3.2, abs=0.05)
    assert topmetal2.fringe_af_um == pytest.approx(31.0, abs=0.5)


def test_nmos_mismatch_matches_the_figures_the_plan_quotes(record):
    mismatch = record.nmos_mismatch
    assert mismatch.device == "sg13_lv_nmos"
    assert mismatch.threshold_v_um == pytest.approx(3.9e-3)
    assert mismatch.width_um == pytest.approx(0.004)
    assert mismatch.length_um == pytest.approx(0.002)
    assert mismatch.mobility_um > 0
    assert mismatch.threshold_sigma_v(1.0, 1.0) == pytest.approx(3.9e-3)


def test_rppd_mismatch_is_read(record):
    mismatch = record.rppd_mismatch
    assert mismatch.sheet_pct_um > 0 and mismatch.width_um15 > 0 and mismatch.length_um15 > 0
    assert mismatch.body_sigma(4.0, 3.465) < mismatch.body_sigma(1.0, 1.0)


def test_resistance_of_nothing_is_refused(record):
    with pytest.raises(InputError, match="must be more than zero"):
        record.rppd.resistance_ohm(0.0, 3.0)


# worst and best picks

@pytest.mark.parametrize("order", [1, -1])
def test_extreme_variant_in_both_orders(order):
    ranks = dict(list({"low": (1.0, 2.0), "mid": (2.0, 2.0), "high": (3.0, 4.0)}.items())[::order])
    assert tech.extreme_variant(ranks, greatest=True) == "high"
    assert tech.extreme_variant(ranks, greatest=False) == "low"


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_variant_breaks_a_partial_tie_in_both_orders(order):
    ranks = dict(list({"hrhc": (2.0, 2.0), "hrlc": (2.0, 1.0), "lrhc": (1.0, 2.0),
                       "lrlc": (1.0, 1.0)}.items())[::order])
    assert tech.extreme_variant(ranks, greatest=True) == "hrhc"
    assert tech.extreme_variant(ranks, greatest=False) == "lrlc"


def test_extreme_variant_without_one_dominant_fails():
    with pytest.raises(InputError, match="no single variant has the greatest values"):
        tech.extreme_variant({"a": (1.0, 3.0), "b": (2.0, 2.0)}, greatest=True)
    with pytest.raises(InputError, match="no single variant has the least values"):
        tech.extreme_variant({"a": (1.0, 3.0), "b": (2.0, 2.0)}, greatest=False)


def test_extraction_corners_do_not_depend_on_the_order_of_the_variant_blocks(copied_kit, record):
    environ, root = copied_kit
    path = root / "libs.tech/magic/ihp-sg13g2-extract.tech"
    lines = path.read_text().splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.startswith("variants ")]
    end = max(index for index, line in enumerate(lines) if line.strip() == "end")
    blocks = [lines[start:stop] for start, stop in zip(starts, starts[1:] + [end])]
    reordered = [line for block in blocks[::-1] for line in block]
    path.write_text("".join(lines[:starts[0]] + reordered + lines[end:]))

    assert tech.load(environ=environ).extraction == record.extraction


# bad inputs

def test_a_kit_that_is_not_there_fails():
    with pytest.raises(InputError, match="nokit"):
        tech.load("nokit")


def test_the_copied_kit_loads_like_the_kit(copied_kit, record):
    environ, root = copied_kit
    copied = tech.load(environ=environ)
    assert copied.rppd == record.rppd
    assert copied.extraction == record.extraction
    assert copied.nmos_mismatch == record.nmos_mismatch
    assert copied.root == root


@pytest.mark.parametrize("name", NEEDED)
def test_a_missing_file_fails_naming_it(copied_kit, name):
    environ, root = copied_kit
    (root / name).unlink()
    with pytest.raises(InputError, match=Path(name).name.replace(".", r"\.")):
        tech.load(environ=environ)


@pytest.mark.parametrize("file, section", [
    ("cornerRES.lib", "res_wcs"),
    ("cornerRES.lib", "res_typ_mismatch"),
    ("cornerMOSlv.lib", "mos_sf"),
    ("cornerMOSlv.lib", "mos_tt_mismatch"),
    ("cornerCAP.lib", "cap_wcs"),
])
def test_a_missing_section_fails_naming_it(copied_kit, file, section):
    environ, root = copied_kit
    cut_section(root / "libs.tech/ngspice/models" / file, section)
    with pytest.raises(InputError, match=rf"{file}: no section {section}$"):
        tech.load(environ=environ)


def test_a_section_without_its_end_fails(copied_kit):
    environ, root = copied_kit
    edit(root / "libs.tech/ngspice/models/cornerRES.lib", ".ENDL res_bcs\n", "")
    with pytest.raises(InputError, match=r"cornerRES\.lib: section res_bcs has no \.endl"):
        tech.load(environ=environ)


@pytest.mark.parametrize("file, old, new, match", [
    ("ngspice/models/cornerRES.lib", ".param rsh_rppd  = 286.0", "",
     r"cornerRES\.lib: section res_wcs has no parameter rsh_rppd"),
    ("ngspice/models/resistors_mod.lib", "+rzspec=35e-6\n", "",
     r"resistors_mod\.lib: the rppd subcircuit has no parameter rzspec"),
    ("ngspice/models/resistors_mod_mismatch.lib", "+smm_rsh=1.5 ; relative standard deviation for rsh [%]\n"
     "+smm_w=0.01  ; absolute standard deviation for w [um]\n"
     "+smm_l=0.01  ; absolute standard deviation for l [um]\n\n.ends rppd", ".ends rppd",
     r"resistors_mod_mismatch\.lib: the rppd model has no parameter smm_rsh"),
    ("ngspice/models/sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_delvto_mm  = 0.0039", "",
     r"sg13g2_moslv_mod_mismatch\.lib: sg13_lv_nmos's mismatch has no parameter sg13g2_lv_nmos_delvto_mm"),
    ("ngspice/models/cornerCAP.lib", ".param cap_cpara  = 0.9", "",
     r"cornerCAP\.lib: section cap_bcs has no parameter cap_cpara"),
    ("magic/ihp-sg13g2-extract.tech", " defaultperimeter   allm7 metal7 32.765", "",
     r"ihp-sg13g2-extract\.tech: variant \(hrhc\) has no defaultperimeter for allm7"),
    ("magic/ihp-sg13g2.tech", "include ihp-sg13g2-extract", "",
     r"ihp-sg13g2\.tech: does not include ihp-sg13g2-extract"),
    ("klayout/tech/sg13g2.map", "TopMetal2        NET,SPNET,PIN,LEFPIN,VIA     134                0", "",
     r"sg13g2\.map: no layer at GDS 134/0 \(allm7\)"),
    ("klayout/tech/sg13g2.map", "TopMetal2        NET", "TopMetalX        NET",
     r"sg13g2\.map: Magic's metals map to .*TopMetalX, not to"),
])
def test_a_missing_item_fails_naming_file_and_item(copied_kit, file, old, new, match):
    environ, root = copied_kit
    edit(root / "libs.tech" / file, old, new)
    with pytest.raises(InputError, match=match):
        tech.load(environ=environ)


def test_a_missing_rule_fails_naming_file_and_rule(copied_kit):
    environ, root = copied_kit
    path = kit.drc_rules_path(root)
    data = json.loads(path.read_text())
    del data["drc_rules"]["TM2_b"]
    path.write_text(json.dumps(data))
    with pytest.raises(InputError, match=r"sg13g2_tech_default\.json: no rule TM2_b"):
        tech.load(environ=environ)


@pytest.mark.parametrize("file, old, new, match", [
    ("ngspice/models/cornerRES.lib", ".param rsh_rppd  = 234.0", ".param rsh_rppd  = 23A.0",
     r"cornerRES\.lib: res_bcs rsh_rppd = '23A\.0' is not a number"),
    ("ngspice/models/resistors_mod.lib", "+weff=w+0.006e-6", "+weff=w+0.0O6e-6",
     r"resistors_mod\.lib: weff offset = '0\.0O6e-6' is not a number"),
    ("ngspice/models/sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_dl_mm      = 2e-9",
     "sg13g2_lv_nmos_dl_mm      = 2e-9x", r"sg13g2_lv_nmos_dl_mm = '2e-9x' is not a number"),
    ("ngspice/models/sg13g2_moslv_mod_mismatch.lib",
     "delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
     "delvto='agauss(0, sg13g2_lv_nmos_delvto_mm",
     r"sg13_lv_nmos (elements do not all vary delvto alike|sets delvto)"),
    ("ngspice/models/cornerCAP.lib", ".param cap_cpara  = 1.1", ".param cap_cpara  = 1.1x",
     r"cornerCAP\.lib: cap_wcs cap_cpara = '1\.1x' is not a number"),
    ("magic/ihp-sg13g2-extract.tech", " defaultareacap     allm7 metal7 3.233",
     " defaultareacap     allm7 metal7 3.2x3",
     r"ihp-sg13g2-extract\.tech:\d+: defaultareacap allm7 value '3\.2x3' is not a number"),
    ("magic/ihp-sg13g2-extract.tech", " resist (allm6)/metal6            21",
     " resist (allm6)/metal6            2l",
     r"ihp-sg13g2-extract\.tech:\d+: resist allm6 value '2l' is not a number"),
])
def test_a_garbled_value_fails_naming_file_and_item(copied_kit, file, old, new, match):
    environ, root = copied_kit
    edit(root / "libs.tech" / file, old, new)
    with pytest.raises(InputError, match=match):
        tech.load(environ=environ)


def test_a_garbled_rule_fails_naming_file_and_rule(copied_kit):
    environ, root = copied_kit
    path = kit.drc_rules_path(root)
    data = json.loads(path.read_text())
    data["drc_rules"]["TM1_a"] = "1.6x4"
    path.write_text(json.dumps(data))
    with pytest.raises(InputError, match=r"sg13g2_tech_default\.json: rule TM1_a = '1\.6x4' is not a number"):
        tech.load(environ=environ)


def test_spice_numbers_take_scale_factors_and_refuse_anything_else():
    assert tech.spice_number("4u", Path("x"), "w") == pytest.approx(4e-6)
    assert tech.spice_number("2Meg", Path("x"), "f") == pytest.approx(2e6)
    assert tech.spice_number("-950e-6", Path("x"), "tc1rc") == pytest.approx(-950e-6)
    for text in ("", "4uu", "1..2", "rsh_rppd", "3 4"):
        with pytest.raises(InputError, match="is not a number"):
            tech.spice_number(text, Path("x"), "value")


# second-way checks

def rppd_deck(record, section: str) -> tuple:
    models = kit.models_dir(record.root)
    lines = [f"* rppd geometries at {section}", f".lib {models / 'cornerRES.lib'} {section}"]
    for index, (w, l) in enumerate(GEOMETRIES):
        lines.append(f"v{index} top{index} 0 0.01")
        lines.append(f"x{index} top{index} 0 0 rppd w={w:g}u l={l:g}u")
    lines.append(".control")
    names = []
    for step, temperature in enumerate(TEMPERATURES):
        lines += [f"option temp={temperature:g}", "op"]
        for index in range(len(GEOMETRIES)):
            name = f"r{index}_t{step}"
            names.append(name)
            lines += [f"let {name} = 0.01 / (-i(v{index}))", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["typical", "best", "worst"])
def test_rppd_record_predicts_ngspice_within_2_percent(record, corner, tmp_path):
    section = record.rppd.corner(corner).section
    deck, names = rppd_deck(record, section)
    run = ngspice.run(deck, expect=names, folder=tmp_path / "run")

    for step, temperature in enumerate(TEMPERATURES):
        for index, (w, l) in enumerate(GEOMETRIES):
            simulated = run.values[f"r{index}_t{step}"]
            predicted = record.rppd.resistance_ohm(w, l, corner, temperature)
            assert predicted == pytest.approx(simulated, rel=0.02), (section, w, l, temperature)

            # the temperature terms move R by under 1 %, so they are held to their own change
            simulated_change = simulated / run.values[f"r{index}_t0"]
            predicted_change = predicted / record.rppd.resistance_ohm(w, l, corner)
            assert predicted_change == pytest.approx(simulated_change, rel=1e-3), (section, w, l, temperature)
            print(f"{section} {w:g}/{l:g} um {temperature:g} C: ngspice {simulated:.2f} ohm, record {predicted:.2f}")


def pair_deck(record) -> str:
    models = kit.models_dir(record.root)
    assert tech.MOS_MISMATCH_SECTION in record.mos_sections
    size = f"w={PAIR_W_UM:g}u l={PAIR_L_UM:g}u"
    # reset redraws every agauss; it comes before each op so that the first sample is drawn after setseed too
    return f"""* sg13_lv_nmos pair, Vgs difference at a fixed current
.lib {models / 'cornerMOSlv.lib'} {tech.MOS_MISMATCH_SECTION}
ia 0 ga {PAIR_CURRENT_A:g}
ib 0 gb {PAIR_CURRENT_A:g}
xa ga ga 0 0 {tech.NMOS} {size}
xb gb gb 0 0 {tech.NMOS} {size}
.control
setseed 1
let samples = {SAMPLES}
let dv = vector(samples)
let gm_id = vector(samples)
let index = 0
dowhile index < samples
  reset
  op
  let dv[index] = v(ga) - v(gb)
  let gm_id[index] = @n.xa.nsg13_lv_nmos[gm] / @n.xa.nsg13_lv_nmos[ids]
  let index = index + 1
end
let samples_done = index
let mean_dv = mean(dv)
let sigma_dv = sqrt(mean((dv - mean_dv)^2) * samples / (samples - 1))
let mean_gm_id = mean(gm_id)
print samples_done mean_dv sigma_dv mean_gm_id
.endc
.end
"""


def pair_tolerance(samples: int) -> float:
    """Three standard errors of a sigma estimated from samples, and 1 % for what the four terms leave out."""
    return 3.0 / math.sqrt(2.0 * (samples - 1)) + 0.01


@pytest.mark.slow
def test_threshold_mismatch_predicts_a_monte_carlo_pair(record, tmp_path):
    run = ngspice.run(pair_deck(record), expect=("samples_done", "sigma_dv", "mean_gm_id"),
                      folder=tmp_path / "run")
    assert run.values["samples_done"] == SAMPLES

    mismatch = record.nmos_mismatch
    threshold_only = math.sqrt(2.0) * mismatch.threshold_sigma_v(PAIR_W_UM, PAIR_L_UM)
    predicted = math.sqrt(2.0) * mismatch.gate_sigma_v(PAIR_W_UM, PAIR_L_UM, run.values["mean_gm_id"])
    # the pair is chosen so that the check is one of the threshold coefficient
    assert predicted / threshold_only - 1.0 < 0.01
    print(f"pair sigma of dVgs {run.values['sigma_dv'] * 1e3:.3f} mV over {SAMPLES} samples, "
          f"predicted {predicted * 1e3:.3f} mV, tolerance {pair_tolerance(SAMPLES) * 100:.1f} %")
    assert run.values["sigma_dv"] == pytest.approx(predicted, rel=pair_tolerance(SAMPLES))


def resistor_deck(record) -> str:
    models = kit.models_dir(record.root)
    assert tech.RES_MISMATCH_SECTION in record.res_sections
    return f"""* one rppd of 1 um by 1 um under mismatch
.lib {models / 'cornerRES.lib'} {tech.RES_MISMATCH_SECTION}
v0 top 0 0.01
x0 top 0 0 rppd w=1u l=1u
.control
setseed 1
let samples = {RESISTOR_SAMPLES}
let r = vector(samples)
let index = 0
dowhile index < samples
  reset
  op
  let r[index] = 0.01 / (-i(v0))
  let index = index + 1
end
let samples_done = index
let mean_r = mean(r)
let sigma_r = sqrt(mean((r - mean_r)^2) * samples / (samples - 1))
print samples_done mean_r sigma_r
.endc
.end
"""


@pytest.mark.slow
def test_rppd_mismatch_predicts_a_monte_carlo_resistor(record, tmp_path):
    run = ngspice.run(resistor_deck(record), expect=("samples_done", "sigma_r"), folder=tmp_path / "run")
    assert run.values["samples_done"] == RESISTOR_SAMPLES

    # the heads do not vary, so only the body's share of R carries the spread
    predicted = record.rppd_mismatch.body_sigma(1.0, 1.0) * record.rppd.body_ohm(1.0, 1.0)
    nominal = record.rppd.resistance_ohm(1.0, 1.0, "typical")
    print(f"rppd sigma {run.values['sigma_r']:.3f} ohm over {RESISTOR_SAMPLES} samples, predicted {predicted:.3f}; "
          f"mean {run.values['mean_r']:.3f} ohm against {nominal:.3f} ohm in res_typ")
    assert run.values["sigma_r"] == pytest.approx(predicted, rel=pair_tolerance(RESISTOR_SAMPLES))
