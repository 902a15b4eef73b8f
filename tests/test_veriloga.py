import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pember_peak import cli
from pember_peak.extraction import extract
from pember_peak.inputs import spec, tech
from pember_peak.inputs.kit import InputError
from pember_peak.outputs import veriloga
from pember_peak.outputs.veriloga import FitError, Measurement
from pember_peak.simulation import figures, ngspice
from pember_peak.simulation.figures import FigureError, Response
from pember_peak.spirals import geometry as spiral, model as spiral_model

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
STAGES = ("cml_stage1", "cml_stage2", "cml_stage3")
# the characterisation refuses every sized stage, so the committed figures and models are still those of the
# stage that was landed before the sizing (pember-peak-miss:veriloga_sized_stages)
STALE = ("the committed small-signal figures and Verilog-A models describe the stage landed before the sizing; "
         "the characterisation refuses each sized stage (pember-peak-miss:veriloga_sized_stages)")


def stale(cells=STAGES):
    return [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=STALE)) for cell in cells]

# a stage-like side: what the synthetic characterisations are made from
KNOWN = {
    "vdd0": 1.2, "vicm": 0.92, "vocm": 0.918, "acm": -0.21,
    "gm": 12.3e-3, "cff": 43e-15, "tau": 2.0e-12, "gout": 0.8e-3,
    "rload": 250.0, "rcoil": 12.0, "lcoil": 1.6e-9, "ctop": 27e-15, "cnode": 78e-15,
    "cin": 240e-15,
}
FREQUENCY = np.logspace(7, 11, 801)


def synthetic(values: dict = KNOWN, peaked: bool = True) -> Measurement:
    s = 2j * math.pi * FREQUENCY
    names = ("rload", "rcoil", "gout", "lcoil", "ctop", "cnode")
    impedance = veriloga.output_impedance(s, *(values[name] for name in names))
    gain = (values["gm"] / (1 + s * values["tau"]) - s * values["cff"]) * impedance
    bias = (values["vdd0"] - values["vocm"]) / (values["rload"] + values["rcoil"])
    measured = {
        "vicm": values["vicm"], "vdd0": values["vdd0"], "vocm": values["vocm"], "idd": 2 * bias,
        "vocm_hi": values["vocm"] + values["acm"] * veriloga.CM_STEP,
        "vocm_lo": values["vocm"] - values["acm"] * veriloga.CM_STEP,
    }
    if peaked:
        measured["vtop"] = values["vdd0"] - values["rcoil"] * bias
    return Measurement(values=measured, frequency=FREQUENCY.copy(), gain=gain, admittance=s * values["cin"],
                       impedance=impedance, peaked=peaked, source="synthetic")


def figures_of(values: dict) -> veriloga.Figures:
    return veriloga.Figures(values=values, command="python -m pember_peak.outputs.veriloga characterise",
                            commit="0123456789ab", netlist="build/own/cml_stage1.spice", sha="0" * 64)


def fitted_known() -> dict:
    return {**KNOWN, "fit_band": 17e9, "zout_error": 0.01, "gain_error": 0.01}


# fit arithmetic

def test_fit_recovers_a_known_side():
    found = veriloga.fit(synthetic())
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name
    assert found["zout_error"] < 1e-6
    assert found["gain_error"] < 1e-6


def test_fit_recovers_a_side_without_spiral():
    values = {**KNOWN, "rcoil": 0.0, "lcoil": 0.0, "ctop": 0.0}
    found = veriloga.fit(synthetic(values, peaked=False))
    for name in ("rload", "rcoil", "lcoil", "cnode", "gm", "cff", "tau"):
        assert found[name] == pytest.approx(values[name], rel=1e-4, abs=1e-18), name


def test_fit_band_is_where_the_unloaded_gain_falls_3_db():
    measured = synthetic()
    found = veriloga.fit(measured)
    level = figures.magnitude_db(measured.gain)
    assert np.interp(math.log10(found["fit_band"]), np.log10(FREQUENCY), level) == pytest.approx(level[0] - 3,
                                                                                                  abs=0.01)


def spiked(measured: Measurement, which: str, index: int, error: float) -> Measurement:
    """The measurement with one point moved so that the true values lie the given fraction from it."""
    values = getattr(measured, which).copy()
    values[index] /= 1 + error
    return replace(measured, **{which: values})


def band_indices(measured: Measurement) -> tuple:
    """A point near the band's start and one at 70 % of its end, where a gain moved by 5 % stays above -3 dB."""
    level = figures.magnitude_db(measured.gain)
    band = figures.first_crossing(measured.frequency, level, level[0] - 3)
    return 1, int(np.argmin(np.abs(measured.frequency - 0.7 * band)))


@pytest.mark.parametrize("where", ["early", "late"])
def test_output_impedance_off_by_just_over_the_tolerance_is_refused(where):
    measured = synthetic()
    index = band_indices(measured)[0 if where == "early" else 1]
    with pytest.raises(FitError, match="output network"):
        veriloga.fit(spiked(measured, "impedance", index, veriloga.FIT_TOLERANCE + 0.002))


def test_output_impedance_off_by_just_under_the_tolerance_is_taken():
    measured = synthetic()
    index = band_indices(measured)[1]
    found = veriloga.fit(spiked(measured, "impedance", index, veriloga.FIT_TOLERANCE - 0.002))
    assert veriloga.FIT_TOLERANCE - 0.003 < found["zout_error"] <= veriloga.FIT_TOLERANCE


@pytest.mark.parametrize("where", ["early", "late"])
def test_gain_off_by_just_over_the_tolerance_is_refused(where):
    measured = synthetic()
    index = band_indices(measured)[0 if where == "early" else 1]
    with pytest.raises(FitError, match="unloaded gain"):
        veriloga.fit(spiked(measured, "gain", index, veriloga.FIT_TOLERANCE + 0.002))


def test_gain_off_by_just_under_the_tolerance_is_taken():
    measured = synthetic()
    index = band_indices(measured)[1]
    found = veriloga.fit(spiked(measured, "gain", index, veriloga.FIT_TOLERANCE - 0.002))
    assert veriloga.FIT_TOLERANCE - 0.003 < found["gain_error"] <= veriloga.FIT_TOLERANCE


@pytest.mark.parametrize("first, second", [(0.02, 0.01), (0.01, 0.02)])
def test_worst_error_takes_the_larger_in_either_order(first, second):
    measured = np.array([1.0, 1.0, 1.0])
    fitted = np.array([1.0 + first, 1.0, 1.0 - second])
    assert veriloga.worst_error(fitted, measured) == pytest.approx(max(first, second))


def with_values(measured: Measurement, **changes) -> Measurement:
    return replace(measured, values={**measured.values, **changes})


def test_load_resistance_just_below_zero_is_refused():
    measured = synthetic()
    with pytest.raises(FitError, match="loads drop"):
        veriloga.fit(with_values(measured, vtop=measured.values["vocm"] - 1e-6))


def test_spiral_resistance_just_below_zero_is_refused():
    measured = synthetic()
    with pytest.raises(FitError, match="spirals drop"):
        veriloga.fit(with_values(measured, vtop=measured.values["vdd0"] + 1e-6))


def test_spiral_resistance_of_zero_is_taken():
    measured = synthetic()
    found = veriloga.fit(with_values(measured, vtop=measured.values["vdd0"]))
    assert found["rcoil"] == 0.0


@pytest.mark.parametrize("idd", [0.0, -1e-9])
def test_cell_drawing_no_current_is_refused(idd):
    with pytest.raises(FitError, match="must draw current"):
        veriloga.fit(with_values(synthetic(), idd=idd))


def test_inverting_cell_is_refused():
    measured = synthetic()
    with pytest.raises(FitError, match="not above zero"):
        veriloga.fit(replace(measured, gain=-measured.gain))


def test_negative_input_capacitance_is_refused():
    measured = synthetic()
    with pytest.raises(FitError, match="input capacitance"):
        veriloga.fit(replace(measured, admittance=-measured.admittance))


def test_output_impedance_without_resistance_is_refused():
    measured = synthetic()
    with pytest.raises(FitError, match="no resistance above zero"):
        veriloga.fit(replace(measured, impedance=-measured.impedance))


def test_gain_that_never_falls_3_db_is_refused():
    measured = synthetic()
    cut = measured.frequency < 3e9
    short = replace(measured, frequency=measured.frequency[cut], gain=measured.gain[cut],
                    admittance=measured.admittance[cut], impedance=measured.impedance[cut])
    with pytest.raises(FitError, match="does not fall"):
        veriloga.fit(short)


def test_sweep_that_starts_late_is_refused():
    measured = synthetic()
    late = replace(measured, frequency=measured.frequency * 2)
    with pytest.raises(FitError, match="starts at"):
        veriloga.fit(late)


def test_common_mode_gain_is_the_slope_of_the_output_level():
    assert veriloga.fit(synthetic())["acm"] == pytest.approx(KNOWN["acm"], rel=1e-9)


# measurement files

def write_tables(folder: Path, measured: Measurement, drive_rows=None, zout_rows=None):
    folder.mkdir(parents=True, exist_ok=True)
    drive = drive_rows or [f"{f:.9e} {g.real:.9e} {g.imag:.9e} {y.real:.9e} {y.imag:.9e}"
                           for f, g, y in zip(measured.frequency, measured.gain, measured.admittance)]
    zout = zout_rows or [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(measured.frequency, measured.impedance)]
    (folder / veriloga.DRIVE_FILE).write_text(" ".join(veriloga.DRIVE_COLUMNS) + "\n" + "\n".join(drive) + "\n")
    (folder / veriloga.ZOUT_FILE).write_text(" ".join(veriloga.ZOUT_COLUMNS) + "\n" + "\n".join(zout) + "\n")


def test_measurement_tables_read_back(tmp_path):
    measured = synthetic()
    write_tables(tmp_path, measured)
    read = veriloga.read_measurement(tmp_path, measured.values, True)
    assert np.allclose(read.impedance, measured.impedance, rtol=1e-8)
    assert veriloga.fit(read)["lcoil"] == pytest.approx(KNOWN["lcoil"], rel=1e-4)


def test_missing_measurement_table_is_refused(tmp_path):
    measured = synthetic()
    write_tables(tmp_path, measured)
    (tmp_path / veriloga.ZOUT_FILE).unlink()
    with pytest.raises(FigureError, match="no such data file"):
        veriloga.read_measurement(tmp_path, measured.values, True)


def test_garbled_measurement_table_is_refused(tmp_path):
    measured = synthetic()
    rows = [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(measured.frequency, measured.impedance)]
    rows[5] = "1.2e7 abc 0"
    write_tables(tmp_path, measured, zout_rows=rows)
    with pytest.raises(FigureError, match="not a row of numbers"):
        veriloga.read_measurement(tmp_path, measured.values, True)


def test_measurement_tables_on_different_sweeps_are_refused(tmp_path):
    measured = synthetic()
    rows = [f"{f * 1.01:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(measured.frequency, measured.impedance)]
    write_tables(tmp_path, measured, zout_rows=rows)
    with pytest.raises(FigureError, match="do not share"):
        veriloga.read_measurement(tmp_path, measured.values, True)


# figures file

def good_text() -> str:
    return veriloga.figures_text(figures_of(fitted_known()))


def test_figures_file_reads_back(tmp_path):
    path = tmp_path / "cml_stage1.csv"
    path.write_text(good_text())
    found = veriloga.read_figures(path)
    assert found.commit == "0123456789ab"
    assert found.netlist == "build/own/cml_stage1.spice"
    for name, value in fitted_known().items():
        assert found.values[name] == pytest.approx(value, rel=1e-6), name


def test_figures_file_first_line_names_its_generator():
    first = good_text().splitlines()[0]
    assert first.startswith(f"# generated by {veriloga.GENERATOR} (python -m pember_peak.outputs.veriloga ")
    assert " at commit 0123456789ab " in first


def test_missing_figures_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such figures file"):
        veriloga.read_figures(tmp_path / "cml_stage1.csv")


def edited_figures(old: str, new: str) -> str:
    text = good_text()
    assert text.count(old) == 1, f"the figures do not hold {old!r} once"
    return text.replace(old, new)


GARBLED = {
    "no_generator": (lambda: "# made by hand\n" + good_text().split("\n", 1)[1], "first line"),
    "no_columns": (lambda: edited_figures("name,value,unit\n", ""), "column line"),
    "not_a_number": (lambda: edited_figures("gm,0.0123,S", "gm,twelve,S"), "not a number"),
    "not_finite": (lambda: edited_figures("gm,0.0123,S", "gm,nan,S"), "not finite"),
    "wrong_unit": (lambda: edited_figures("lcoil,1.6e-09,H", "lcoil,1.6,nH"), "expected 'H'"),
    "unknown": (lambda: good_text() + "kfactor,1,1\n", "not a figure"),
    "twice": (lambda: good_text() + "gm,0.0123,S\n", "given twice"),
    "missing": (lambda: edited_figures("cnode,7.8e-14,F\n", ""), "no cnode"),
    "negative": (lambda: edited_figures("lcoil,1.6e-09,H", "lcoil,-1.6e-09,H"), "below zero"),
    "zero_load": (lambda: edited_figures("rload,250,ohm", "rload,0,ohm"), "not above zero"),
    "four_fields": (lambda: edited_figures("gm,0.0123,S", "gm,0.0123,S,x"), "not name,value,unit"),
    "empty": (lambda: "", "empty"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_figures_file_is_refused(tmp_path, case):
    make, message = GARBLED[case]
    path = tmp_path / "cml_stage1.csv"
    path.write_text(make())
    with pytest.raises(InputError, match=message):
        veriloga.read_figures(path)


# verilog-a text

def test_stage_text_takes_every_parameter_from_the_figures():
    text = veriloga.stage_text("cml_stage1", figures_of(fitted_known()), "data/smallsignal/cml_stage1.csv")
    assert text.splitlines()[0].startswith("// generated by pember-peak build from data/smallsignal/cml_stage1.csv")
    assert "module cml_stage1(inp, inn, outp, outn, vtail, vdd, vss);" in text
    for name in veriloga.PARAMETERS:
        found = re.search(rf"^    parameter real {name} = (\S+?)(?: from .*)?;$", text, re.MULTILINE)
        assert found, name
        assert float(found.group(1)) == pytest.approx(KNOWN[name], rel=1e-6), name
    for name in ("fit_band", "zout_error", "gain_error"):
        assert f"parameter real {name}" not in text


def test_views_refuse_a_missing_figures_file(tmp_path):
    chosen = spec.load(SPEC)
    with pytest.raises(InputError, match="cml_stage1.csv: no such figures file"):
        veriloga.views(chosen, tech.load(), "specs/cml_la.toml", tmp_path)


def test_build_writes_nothing_without_figures(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(InputError, match="no such figures file"):
        cli.build(SPEC, tmp_path / "project")
    assert not (tmp_path / "project").exists()


def test_spiral_text_holds_the_model_at_typical():
    chosen = spec.load(SPEC)
    coil = chosen.stages[0].coil
    found = spiral_model.elements(coil, spiral_model.coefficients(tech.load()), "typical")
    text = veriloga.spiral_text(spiral.CELL, coil, found, "specs/cml_la.toml")
    assert text.splitlines()[0].startswith("// generated by pember-peak build from specs/cml_la.toml")
    assert "module spiral(LA, LB, sub);" in text
    for name, value in (("l", found.inductance), ("r", found.resistance), ("cacross", found.across),
                        ("csub", found.to_substrate), ("rsub", found.substrate), ("csi", found.silicon)):
        parsed = float(re.search(rf"parameter real {name} = (\S+) from", text).group(1))
        assert parsed == pytest.approx(value, rel=1e-6), name


# openvaf

def test_missing_openvaf_fails_with_its_message(tmp_path, monkeypatch):
    source = tmp_path / "cml_stage1.va"
    source.write_text(veriloga.stage_text("cml_stage1", figures_of(fitted_known()), "figures.csv"))
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(InputError, match="openvaf is not on PATH"):
        veriloga.compile_model(source, tmp_path / "cml_stage1.osdi")


def test_failing_compile_fails_with_openvafs_message(tmp_path):
    source = tmp_path / "broken.va"
    text = veriloga.stage_text("cml_stage1", figures_of(fitted_known()), "figures.csv")
    source.write_text(text.replace("bias = (vdd0 - vocm) / rdc;", "bias = (vdd0 - vocm) / rdcc;"))
    with pytest.raises(veriloga.CompileError, match=r"openvaf failed on .*broken\.va .*rdcc"):
        veriloga.compile_model(source, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


def test_compile_command_fails_with_openvafs_message(tmp_path, capsys):
    source = tmp_path / "broken.va"
    source.write_text('`include "disciplines.vams"\nmodule broken(a);\n    inout a;\n    electrical a;\n'
                      "    analog I(a) <+ V(a) / missing;\nendmodule\n")
    assert veriloga.main(["compile", str(tmp_path), str(tmp_path / "osdi")]) == 2
    said = capsys.readouterr().err
    assert "openvaf failed on" in said and "missing" in said


def test_compile_command_refuses_an_empty_folder(tmp_path, capsys):
    assert veriloga.main(["compile", str(tmp_path), str(tmp_path / "osdi")]) == 2
    assert "holds no Verilog-A file" in capsys.readouterr().err


def test_generated_stage_compiles(tmp_path):
    source = tmp_path / "cml_stage1.va"
    source.write_text(veriloga.stage_text("cml_stage1", figures_of(fitted_known()), "figures.csv"))
    assert veriloga.compile_model(source, tmp_path / "cml_stage1.osdi").stat().st_size > 0


# comparison arithmetic

def response(gain: np.ndarray, frequency: np.ndarray, source: str) -> Response:
    return Response(frequency=frequency, gain=gain, admittance=np.zeros_like(gain), source=source)


SWEEP = np.logspace(7, 11, 801)


def single_pole(dc: float, pole_hz: float) -> np.ndarray:
    return dc / (1 + 1j * SWEEP / pole_hz)


def compared(model: np.ndarray, reference: np.ndarray | None = None):
    reference = single_pole(2.0, 5e9) if reference is None else reference
    return veriloga.compare_responses(response(reference, SWEEP, "reference"), response(model, SWEEP, "model"))


def test_identical_responses_pass():
    assert compared(single_pole(2.0, 5e9)).failures() == []


def test_gain_step_just_past_the_bound_fails():
    step = 10 ** ((veriloga.GAIN_TOLERANCE_DB + 0.005) / 20)
    found = compared(single_pole(2.0 * step, 5e9))
    assert any("gain at 10 MHz" in line for line in found.failures())


def test_gain_step_just_inside_the_bound_passes():
    step = 10 ** ((veriloga.GAIN_TOLERANCE_DB - 0.005) / 20)
    found = compared(single_pole(2.0 * step, 5e9))
    assert not any("gain at 10 MHz" in line for line in found.failures())


@pytest.mark.parametrize("sign", [1, -1])
def test_bandwidth_just_past_the_bound_fails(sign):
    found = compared(single_pole(2.0, 5e9 * (1 + sign * (veriloga.BW_TOLERANCE + 0.002))))
    assert any("-3 dB frequency" in line for line in found.failures())


@pytest.mark.parametrize("sign", [1, -1])
def test_bandwidth_just_inside_the_bound_passes(sign):
    found = compared(single_pole(2.0, 5e9 * (1 + sign * (veriloga.BW_TOLERANCE - 0.002))))
    assert not any("-3 dB frequency" in line for line in found.failures())


def bumped(at_hz: float, step_db: float) -> np.ndarray:
    gain = single_pole(2.0, 5e9).copy()
    gain[np.argmin(np.abs(SWEEP - at_hz))] *= 10 ** (step_db / 20)
    return gain


def test_magnitude_step_just_past_the_bound_fails():
    found = compared(bumped(7e9, veriloga.MAGNITUDE_TOLERANCE_DB + 0.005))
    assert any("magnitude" in line for line in found.failures())


def test_magnitude_step_just_inside_the_bound_passes():
    found = compared(bumped(7e9, veriloga.MAGNITUDE_TOLERANCE_DB - 0.005))
    assert found.failures() == []


def test_magnitude_step_beyond_twice_the_bandwidth_is_not_judged():
    found = compared(bumped(11e9, 3.0))
    assert found.failures() == []
    assert found.span_hz == pytest.approx(2 * 5e9, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3)])
def test_worst_magnitude_step_is_the_larger_in_either_order(first, second):
    gain = single_pole(2.0, 5e9).copy()
    for at_hz, step_db in ((1e9, first), (8e9, second)):
        gain[np.argmin(np.abs(SWEEP - at_hz))] *= 10 ** (step_db / 20)
    found = compared(gain)
    larger = first if abs(first) > abs(second) else second
    assert found.worst_db == pytest.approx(larger, abs=1e-9)


def test_reference_without_bandwidth_is_refused():
    flat = np.full(SWEEP.shape, 2.0 + 0j)
    with pytest.raises(FigureError, match="no -3 dB frequency"):
        compared(flat, flat)


def test_responses_on_different_sweeps_are_refused():
    with pytest.raises(FigureError, match="sweep differs"):
        veriloga.compare_responses(response(single_pole(2.0, 5e9), SWEEP, "reference"),
                                   response(single_pole(2.0, 5e9), SWEEP * 1.01, "model"))


def impedance_table(shorted: np.ndarray, opened: np.ndarray, frequency: np.ndarray) -> np.ndarray:
    return np.column_stack((frequency, shorted.real, shorted.imag, opened.real, opened.imag))


SPIRAL_SWEEP = np.logspace(7, math.log10(veriloga.SPIRAL_END_HZ), 301)


def spiral_tables(short_step: float, open_step: float, index: int = 150) -> tuple:
    shorted = 12 + 2j * math.pi * SPIRAL_SWEEP * 1.6e-9
    opened = 1 / (2j * math.pi * SPIRAL_SWEEP * 20e-15)
    reference = impedance_table(shorted, opened, SPIRAL_SWEEP)
    model_short, model_open = shorted.copy(), opened.copy()
    model_short[index] *= 1 + short_step
    model_open[index] *= 1 + open_step
    return reference, impedance_table(model_short, model_open, SPIRAL_SWEEP)


def test_spiral_error_just_past_the_bound_fails():
    found = veriloga.compare_impedances(*spiral_tables(veriloga.SPIRAL_TOLERANCE + 0.0005, 0.0))
    assert found.failures()


def test_spiral_error_just_inside_the_bound_passes():
    found = veriloga.compare_impedances(*spiral_tables(veriloga.SPIRAL_TOLERANCE - 0.0005, 0.0))
    assert found.failures() == []


@pytest.mark.parametrize("short_step, open_step, case", [(0.02, 0.005, "shorted"), (0.005, 0.02, "open")])
def test_spiral_worst_case_is_the_larger_in_either_order(short_step, open_step, case):
    found = veriloga.compare_impedances(*spiral_tables(short_step, open_step))
    assert found.case == case
    assert found.worst == pytest.approx(0.02, rel=1e-9)


def test_spiral_sweep_short_of_50_ghz_is_refused():
    reference, model = spiral_tables(0.0, 0.0)
    with pytest.raises(FigureError, match="ends at"):
        veriloga.compare_impedances(reference[:-10], model[:-10])


# deck editing

BENCH_LINES = "* title\nvip inp 0 dc 0.8\nxstage2 a b c d e f 0 cml_stage2\n.control\nac dec 10 1 2\n.endc\n.end\n"


def test_model_deck_replaces_the_stage_and_loads_its_library():
    one = spec.load(SPEC).stages[1]
    deck = veriloga.stage_model_deck(BENCH_LINES, one, Path("/tmp/cml_stage2.osdi"), {"lcoil": 3.2e-9})
    assert "xstage2 " not in deck
    assert "nstage2 a b c d e f 0 cml_stage2_model\n.model cml_stage2_model cml_stage2 lcoil=3.2e-09\n" in deck
    assert ".control\npre_osdi /tmp/cml_stage2.osdi\n" in deck


@pytest.mark.parametrize("deck", [BENCH_LINES.replace("xstage2 ", "xstageX "),
                                  BENCH_LINES.replace("xstage2 a b c d e f 0 cml_stage2\n",
                                                      "xstage2 a b c d e f 0 cml_stage2\n" * 2)])
def test_model_deck_needs_exactly_one_instance(deck):
    one = spec.load(SPEC).stages[1]
    with pytest.raises(InputError, match="not one"):
        veriloga.stage_model_deck(deck, one, Path("/tmp/cml_stage2.osdi"))


def test_model_deck_needs_a_control_block():
    one = spec.load(SPEC).stages[1]
    with pytest.raises(InputError, match="no .control"):
        veriloga.stage_model_deck(BENCH_LINES.replace(".control\n", ""), one, Path("/tmp/cml_stage2.osdi"))


# simulations

def tt() -> ngspice.Corner:
    return ngspice.load_corners(ROOT / "signoff/cml_la.limits.toml")["tt"]


@pytest.mark.slow
def test_fit_of_a_known_circuit_in_ngspice(tmp_path):
    """One side drawn from plain elements, characterised as the tool does: output impedance and gain."""
    known = KNOWN
    deck = "\n".join([
        "* a known side",
        "vin in 0 dc 0 ac 1",
        "rlag lag 0 1",
        f"clag lag 0 {known['tau']!r}",
        "glag 0 lag in 0 1",
        f"gpair 0 out lag 0 {known['gm']!r}",
        "eneg neg 0 in 0 -1",
        f"cff neg out {known['cff']!r}",
        f"rcoil vdd mid {known['rcoil']!r}",
        f"lcoil mid top {known['lcoil']!r}",
        f"cacross vdd top {12e-15!r}",
        f"ctop top 0 {known['ctop'] - 12e-15!r}",
        f"rload top out {known['rload']!r}",
        f"cnode out 0 {known['cnode']!r}",
        f"gout out 0 out 0 {known['gout']!r}",
        "vdd vdd 0 dc 0",
        "iout 0 out dc 0 ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        veriloga.SWEEP,
        "let gain = v(out)/v(in)",
        "let yin = 0*v(in)",
        f"wrdata {veriloga.DRIVE_FILE} gain yin",
        "alter vin acmag = 0",
        "alter iout acmag = 1",
        veriloga.SWEEP,
        "let zout = v(out)",
        f"wrdata {veriloga.ZOUT_FILE} zout",
        ".endc",
        ".end",
    ]) + "\n"
    run = ngspice.run(deck, folder=tmp_path / "run")
    dc = synthetic().values
    measured = veriloga.read_measurement(run.folder, dc, True)
    omega = 2 * math.pi * measured.frequency
    measured = replace(measured, admittance=1j * omega * known["cin"])
    found = veriloga.fit(measured)

    # the feedforward capacitor also loads the output while the input is held, and the capacitances across the
    # coil and under it lie in parallel between AC grounds
    expected = {**known, "cnode": known["cnode"] + known["cff"]}
    for name in ("gm", "cff", "tau", "gout", "rload", "rcoil", "lcoil", "ctop", "cnode"):
        assert found[name] == pytest.approx(expected[name], rel=1e-3), name


def model_op_deck(osdi: Path, level: float, supply: float, overrides: dict | None = None) -> str:
    return veriloga.with_osdi("\n".join([
        "* the stage model alone at a common-mode input level",
        f"vdd vdd 0 {supply!r}",
        f"vp inp 0 {level!r}",
        f"vn inn 0 {level!r}",
        "vt vtail 0 0.5",
        "nstage inp inn outp outn vtail vdd 0 stage_model",
        f".model stage_model cml_stage1{veriloga.model_parameters(overrides)}",
        ".control",
        "op",
        "let out_cm = (v(outp)+v(outn))/2",
        "let out_dm = v(outp)-v(outn)",
        "print out_cm out_dm",
        ".endc",
        ".end",
    ]) + "\n", osdi)


@pytest.mark.slow
def test_stage_model_holds_its_common_mode_figures(tmp_path):
    values = fitted_known()
    source = tmp_path / "cml_stage1.va"
    source.write_text(veriloga.stage_text("cml_stage1", figures_of(values), "figures.csv"))
    osdi = veriloga.compile_model(source, tmp_path / "cml_stage1.osdi")

    def level(name, at, supply=values["vdd0"]):
        run = ngspice.run(model_op_deck(osdi, at, supply), expect=["out_cm", "out_dm"], folder=tmp_path / name)
        assert run.values["out_dm"] == pytest.approx(0.0, abs=1e-9)
        return run.values["out_cm"]

    assert level("centre", values["vicm"]) == pytest.approx(values["vocm"], abs=1e-6)
    step = level("high", values["vicm"] + 0.01) - level("low", values["vicm"] - 0.01)
    assert step / 0.02 == pytest.approx(values["acm"], rel=1e-4)
    # the tail current is held, so the output level follows the supply
    assert level("supply", values["vicm"], values["vdd0"] + 0.05) == pytest.approx(values["vocm"] + 0.05, abs=1e-6)


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """The project built from the specification and the committed figures, each stage extracted, every model
    compiled."""
    folder = tmp_path_factory.mktemp("veriloga")
    project = folder / "project"
    cli.build(SPEC, project)
    netlists = [extract.extract(cell, project / f"build/gds/{cell}.gds", project / f"cells/{cell}.spice",
                                project / f"build/own/{cell}.spice", parasitics="rc") for cell in STAGES]
    osdi = veriloga.compile_folder(project / "veriloga", project / "build/osdi")
    return project, netlists, {path.stem: path for path in osdi}


@pytest.mark.slow
@pytest.mark.parametrize("cell", stale())
def test_figures_come_from_the_extracted_cell_as_built(project, cell):
    _, netlists, _ = project
    found = veriloga.read_figures(ROOT / veriloga.FIGURES / f"{cell}.csv")
    built = next(path for path in netlists if path.stem == cell)
    assert found.sha == veriloga.netlist_sha(built), "the figures come from another extraction; characterise again"
    assert found.corner == veriloga.CORNER


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason=STALE)
def test_characterisation_gives_the_committed_figures(project, tmp_path):
    _, netlists, _ = project
    chosen = spec.load(SPEC)
    for one in chosen.stages:
        measured = veriloga.measure(chosen, one, netlists, ROOT / "models/inductor2.spice", tmp_path / one.cell,
                                    tt(), "specs/cml_la.toml")
        found = veriloga.fit(measured)
        committed = veriloga.read_figures(ROOT / veriloga.FIGURES / f"{one.cell}.csv").values
        print(f"{one.cell}: " + ", ".join(f"{name} {found[name]:.4g}" for name, _, _ in veriloga.ROWS))
        for name, _, _ in veriloga.ROWS:
            assert found[name] == pytest.approx(committed[name], rel=1e-5, abs=1e-12), f"{one.cell} {name}"


STAGE_RUNS = {}


def stage_runs(project, cell: str, tmp_path_factory, overrides: dict | None = None):
    """The extracted stage's ac bench and the model's in the same bench, each run once per module."""
    folder, netlists, osdi = project
    key = (cell, tuple(sorted((overrides or {}).items())))
    if key not in STAGE_RUNS:
        chosen = spec.load(SPEC)
        one = next(stage for stage in chosen.stages if stage.cell == cell)
        bench = folder / "benches" / f"stage{one.position}_ac.sp"
        deck = ngspice.bench_deck(bench, tt(), [*netlists, ROOT / "models/inductor2.spice"])
        reference = STAGE_RUNS.get((cell, ()), (None,))[0]
        STAGE_RUNS[key] = veriloga.run_stage_comparison(deck, one, osdi[cell], tmp_path_factory.mktemp(cell),
                                                        overrides, reference)
    return veriloga.compare_responses(*STAGE_RUNS[key])


def doubled(cell: str, name: str) -> dict:
    return {name: 2 * veriloga.read_figures(ROOT / veriloga.FIGURES / f"{cell}.csv").values[name]}


@pytest.mark.slow
@pytest.mark.parametrize("cell", stale())
def test_stage_model_gain_at_10_mhz(project, tmp_path_factory, cell):
    found = stage_runs(project, cell, tmp_path_factory)
    print(f"{cell}: {found.summary()}")
    assert abs(found.gain_step_db) <= veriloga.GAIN_TOLERANCE_DB, found.failures()


@pytest.mark.slow
@pytest.mark.parametrize("cell", stale())
def test_stage_model_bandwidth(project, tmp_path_factory, cell):
    found = stage_runs(project, cell, tmp_path_factory)
    assert abs(found.bw_step) <= veriloga.BW_TOLERANCE, found.failures()


@pytest.mark.slow
@pytest.mark.parametrize("cell", stale())
def test_stage_model_magnitude_to_twice_the_bandwidth(project, tmp_path_factory, cell):
    found = stage_runs(project, cell, tmp_path_factory)
    assert abs(found.worst_db) <= veriloga.MAGNITUDE_TOLERANCE_DB, found.failures()


@pytest.mark.slow
@pytest.mark.parametrize("cell", STAGES)
def test_doubled_transconductance_fails_the_gain_comparison(project, tmp_path_factory, cell):
    found = stage_runs(project, cell, tmp_path_factory, doubled(cell, "gm"))
    print(f"{cell} with gm doubled: {found.summary()}")
    assert abs(found.gain_step_db) > veriloga.GAIN_TOLERANCE_DB


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["cml_stage1", *stale(["cml_stage2"]), "cml_stage3"])
def test_doubled_inductance_fails_the_bandwidth_comparison(project, tmp_path_factory, cell):
    found = stage_runs(project, cell, tmp_path_factory, doubled(cell, "lcoil"))
    print(f"{cell} with lcoil doubled: {found.summary()}")
    assert abs(found.bw_step) > veriloga.BW_TOLERANCE


@pytest.mark.slow
@pytest.mark.parametrize("cell", STAGES)
def test_doubled_inductance_fails_the_magnitude_comparison(project, tmp_path_factory, cell):
    found = stage_runs(project, cell, tmp_path_factory, doubled(cell, "lcoil"))
    assert abs(found.worst_db) > veriloga.MAGNITUDE_TOLERANCE_DB


def spiral_comparison(project, folder: Path, overrides: dict | None = None):
    _, _, osdi = project
    coil = spec.load(SPEC).stages[0].coil
    return veriloga.run_spiral_comparison(tt(), coil, ROOT / "models/inductor2.spice", osdi[spiral.CELL],
                                          folder / "run", overrides)


@pytest.mark.slow
def test_spiral_model_impedance_to_50_ghz(project, tmp_path):
    found = spiral_comparison(project, tmp_path)
    print(f"spiral: {found.summary()}")
    assert found.worst <= veriloga.SPIRAL_TOLERANCE, found.failures()


@pytest.mark.slow
def test_doubled_inductance_fails_the_spiral_comparison(project, tmp_path):
    coil = spec.load(SPEC).stages[0].coil
    inductance = spiral_model.elements(coil, spiral_model.coefficients(tech.load())).inductance
    found = spiral_comparison(project, tmp_path, {"l": 2 * inductance})
    print(f"spiral with l doubled: {found.summary()}")
    assert found.worst > veriloga.SPIRAL_TOLERANCE
