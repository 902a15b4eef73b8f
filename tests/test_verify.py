import dataclasses
import math
import re
from pathlib import Path

import pytest

from pember_peak.inputs import spec
from pember_peak.inputs.kit import InputError
from pember_peak.model import chain, op
from pember_peak.simulation import decks, figures, ngspice
from pember_peak.sizing import verify
from pember_peak.tables.gmid import TableError

SPEC = Path("specs/cml_la.toml")
STAGES = spec.load(SPEC).stages
LANDED = spec.load("data/stage_points/landed.toml").stages
DEVICE = re.compile(r"^(x\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.*)$")


def tt():
    return op.locked_conditions()["tt"]


def device_lines(lines: list) -> list:
    return [DEVICE.match(line) for line in lines if DEVICE.match(line)]


def test_one_stage_has_every_finger_of_the_pair_and_the_tail_as_the_extraction_writes_it():
    # the landed stage: 20 fingers of 4 um on each side of the pair, 40 of 8 um in the tail; z1 0.34 um, z2 0.38 um
    found = device_lines(verify.stage_subckt(LANDED[0], tt()))
    pair_a = [match for match in found if match.group(1).startswith("xma")]
    pair_b = [match for match in found if match.group(1).startswith("xmb")]
    tail = [match for match in found if match.group(1).startswith("xmt")]
    assert (len(pair_a), len(pair_b), len(tail), len(found)) == (20, 20, 40, 80)

    assert {match.group(6) for match in pair_a + pair_b} == {"l=0.13u w=4u ad=0.76p pd=4.38u as=1.36p ps=8.68u"}
    assert {match.group(6) for match in tail} == {"l=0.2u w=8u ad=1.52p pd=8.38u as=2.72p ps=16.68u"}
    assert {match.group(2, 3, 4, 5) for match in pair_a} == {("drain_a", "gate_a", "source_a", "vss")}
    assert {match.group(2, 3, 4, 5) for match in pair_b} == {("drain_b", "gate_b", "source_b", "vss")}
    assert {match.group(2, 3, 4, 5) for match in tail} == {("tail", "vtail", "sink", "vss")}


def test_each_stage_of_the_spec_has_its_finger_counts():
    for stage in STAGES:
        found = device_lines(verify.stage_subckt(stage, tt()))
        counts = [sum(match.group(1).startswith(prefix) for match in found) for prefix in ("xma", "xmb", "xmt")]
        sizes = stage.sizes
        assert counts == [sizes.pair_fingers, sizes.pair_fingers, sizes.tail_fingers], stage.position


def test_one_stage_has_its_loads_and_coils_in_the_library_form():
    lines = verify.stage_subckt(LANDED[0], op.locked_conditions()["slow"])
    loads = [line for line in lines if " rppd " in line]
    coils = [line for line in lines if " inductor2 " in line]
    assert loads == ["xra top_a head_a vss rppd w=4u l=3.465u postsim=1",
                     "xrb top_b head_b vss rppd w=4u l=3.465u postsim=1"]
    assert len(coils) == 2
    for line in coils:
        # the library's own expressions at the worst metal style, its capacitances written beside it
        assert "written_l" not in line and "written_r" not in line
        assert line.endswith("w=2u s=2.1u d=56u nr_r=4 rsh_tm2=0.015 rsh_tm1=0.021 rcut_tv2=2.2 caps_inside=0")


def values(lines: list) -> dict:
    return {line.split()[0]: (line.split()[1], line.split()[2], float(line.split()[3])) for line in lines
            if line and line[0] in "rc" and len(line.split()) == 4}


def test_the_wiring_sits_where_the_half_circuit_places_it():
    where = op.locked_conditions()["fast"]
    stage = STAGES[1]
    found = values(verify.stage_subckt(stage, where))
    wires = op.wire(stage, where)
    laid = chain.wiring().stage(stage.sizes, stage.coil, where.cap)

    assert found["rgate_a"] == ("inp", "gate_a", pytest.approx(wires.r_gate))
    assert found["rsource_a"] == ("source_a", "tail", pytest.approx(wires.r_source / 2))
    assert found["rsource_b"] == ("source_b", "tail", pytest.approx(wires.r_source / 2))
    assert found["rdrain_b"] == ("drain_b", "inner_b", pytest.approx(wires.r_drain))
    assert found["rout_a"] == ("inner_a", "outn", pytest.approx(wires.r_out))
    assert found["rtop_a"] == ("top_a", "lead_a", pytest.approx(wires.r_top))
    assert found["rvss"] == ("sink", "vss", pytest.approx(wires.r_vss))
    # the fit gives the supply's wire of case B as none, which is written as the model writes it
    assert found["rvdd_a"] == ("vdd", "supply_a", pytest.approx(chain.SHORT_OHM))

    assert found["cin_ground_b"] == ("inn", "vss", pytest.approx(laid.in_ground))
    assert found["cout_ground_a"] == ("inner_a", "vss", pytest.approx(laid.out_ground))
    assert found["cin_across"] == ("inp", "inn", pytest.approx(laid.in_across))
    assert found["cout_across"] == ("inner_a", "inner_b", pytest.approx(laid.out_across))
    assert found["cin_stripe_a"] == ("gate_a", "tail", pytest.approx(laid.in_stripe))
    assert found["cout_stripe_b"] == ("drain_b", "tail", pytest.approx(laid.out_stripe))
    assert found["cmiller_a"] == ("gate_a", "drain_a", pytest.approx(laid.miller))


def test_the_cross_coupling_reaches_the_other_side():
    middle = spec.load("data/stage_points/middle.toml").stages
    found = values(verify.stage_subckt(middle[0], tt()))
    laid = chain.wiring().stage(middle[0].sizes, middle[0].coil, "typical")
    assert laid.cross > 0
    assert found["ccross_a"] == ("gate_a", "drain_b", pytest.approx(laid.cross))
    assert found["ccross_b"] == ("gate_b", "drain_a", pytest.approx(laid.cross))


def test_the_benches_write_every_stage_and_the_chain_and_print_every_stage():
    chosen = verify.chain_spec(STAGES)
    ac = verify.ac_bench(chosen)
    for name in ("ac_response.txt", "stage2_ac_response.txt", "stage3_ac_shorted.txt", "chain_ac_shorted.txt"):
        assert ac.count(f"wrdata {name} gain yin") == 1
    assert ac.count("ac dec 200 10meg 100g") == 2
    assert "let gain = (v(out3p)-v(out3n))/(v(in1p)-v(in1n))" in ac

    deck = verify.op_bench(chosen)
    for k in (2, 3):
        assert f"eprobe{k} probe{k} 0 xstage{k}.tail 0 1" in deck
        assert f"let idd_ma_{k} = $best" in deck
    assert deck.splitlines()[0].startswith("* chain_op: ")


def test_a_budget_one_short_fails_by_name_before_any_run(tmp_path):
    folder = tmp_path / "work"
    with pytest.raises(verify.BudgetError, match=r"^budget: .* needs 4 ngspice runs, and the budget of 3 has 3 left"):
        verify.verify(STAGES, ["tt", "slow"], folder, budget=3)
    assert not folder.exists()


def test_a_shared_budget_counts_what_was_spent(tmp_path):
    budget = verify.Budget(5)
    budget.take(4, "an earlier verification")
    with pytest.raises(verify.BudgetError, match="has 1 left"):
        verify.verify(STAGES, ["tt"], tmp_path / "work", budget=budget)
    assert budget.spent == 4
    budget.take(1, "the last run")
    assert budget.left == 0


@pytest.mark.parametrize("limit", [-1, 2.5, True])
def test_a_budget_that_is_no_count_is_refused(limit):
    with pytest.raises(InputError, match="budget"):
        verify.Budget(limit)


def test_missing_tables_fail_by_name_before_any_run(tmp_path):
    with pytest.raises(TableError, match=r"tt27\.npz: no gm/ID table"):
        verify.verify(STAGES, ["tt"], tmp_path / "work", tables=tmp_path / "none")
    assert not (tmp_path / "work").exists()


def test_a_missing_size_fails_by_name(tmp_path, capsys):
    path = tmp_path / "cut.toml"
    path.write_text(SPEC.read_text())
    sizes = SPEC.parent / "cml_la.sizes.toml"
    text = sizes.read_text()
    first = re.search(r'^pair_w = "[^"]*"\n', text, re.MULTILINE).group(0)
    (tmp_path / sizes.name).write_text(text.replace(first, "", 1))
    assert verify.main([str(path), str(tmp_path / "work")]) == 2
    assert "stage1.pair_w: missing" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("change, message", [
    (lambda stages: stages[:2], "stages: 2 given"),
    (lambda stages: (stages[0], stages[2], stages[1]), "stages: stage 2 carries position 3"),
    (lambda stages: (stages[0], stages[1], "stage"), "stages: stage 3 is str"),
])
def test_a_chain_that_is_not_three_stages_in_order_is_refused(change, message, tmp_path):
    with pytest.raises(InputError, match=message):
        verify.verify(change(STAGES), ["tt"], tmp_path / "work")


def test_a_peaking_case_that_is_not_drawn_is_refused():
    stage = STAGES[0]
    other = dataclasses.replace(stage, peaking=dataclasses.replace(stage.peaking, case="C"))
    with pytest.raises(InputError, match="peaking.case: case C"):
        verify.stage_subckt(other, tt())


@pytest.mark.parametrize("corners, message", [(["typical"], "corner 'typical'"), (["tt", "tt"], "given twice"),
                                              ([], "corners: none")])
def test_unknown_or_repeated_corners_are_refused(corners, message, tmp_path):
    with pytest.raises(InputError, match=message):
        verify.verify(STAGES, corners, tmp_path / "work")


@pytest.mark.parametrize("jobs", [0, 4])
def test_more_jobs_than_three_or_none_are_refused(jobs, tmp_path):
    with pytest.raises(InputError, match="jobs"):
        verify.verify(STAGES, ["tt"], tmp_path / "work", jobs=jobs)


def test_a_run_folder_of_an_earlier_verification_is_refused(tmp_path):
    (tmp_path / "work/runs/tt_ac").mkdir(parents=True)
    with pytest.raises(InputError, match="tt_ac: a run folder of an earlier verification"):
        verify.verify(STAGES, ["tt"], tmp_path / "work")


def made_up(corners=("tt",)) -> verify.Verification:
    """A verification whose every figure is its stage's position, without a run."""
    stages = {(name, position): {figure: float(position) for figure in verify.RECORD_FIGURES}
              for name in corners for position in (1, 2, 3)}
    whole = {name: {figure: 9.0 for figure in verify.AC_FIGURES} for name in corners}
    return verify.Verification(tuple(corners), stages, whole, runs=0, seconds=0.0)


def test_side_by_side_lays_each_figure_beside_the_model():
    evaluation = chain.evaluate(STAGES, tt())
    rows = verify.side_by_side(made_up(), [evaluation])
    assert [row["stage"] for row in rows] == ["1", "2", "3", "chain"]
    assert rows[1]["gain_db_ngspice"] == 2.0
    assert rows[1]["gain_db_model"] == evaluation.stages[1]["gain_db"]
    assert rows[2]["tail_margin_model"] == evaluation.points[2].margin
    assert rows[0]["current_ma_model"] == pytest.approx(evaluation.points[0].current * 1e3)
    assert math.isnan(rows[0]["idd_ma_model"])
    assert rows[3]["bw_ghz_ngspice"] == 9.0
    assert rows[3]["bw_ghz_model"] == evaluation.chain["bw_ghz"]
    assert rows[3]["cin_ff_model"] == evaluation.stages[0]["cin_ff"]
    assert verify.record_text(rows, "made by the test").splitlines()[0] == "# made by the test"


def test_side_by_side_refuses_a_model_missing_a_corner_or_off_the_chain_level():
    evaluation = chain.evaluate(STAGES, tt())
    with pytest.raises(InputError, match="no model evaluation at slow"):
        verify.side_by_side(made_up(("tt", "slow")), [evaluation])
    driven = chain.evaluate(STAGES, tt(), vin=op.ctle_levels(tt())["lo"])
    with pytest.raises(InputError, match="not at the chain's own level"):
        verify.side_by_side(made_up(), [driven])
    with pytest.raises(InputError, match="corner tt is given twice"):
        verify.side_by_side(made_up(), [evaluation, evaluation])


@pytest.fixture(scope="module")
def spec_tt(tmp_path_factory):
    """The specification's chain run through the verification at tt: two ngspice runs, about 4 s of wall time."""
    return verify.verify(STAGES, ["tt"], tmp_path_factory.mktemp("verify") / "work", budget=2)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="at tt ngspice gives the sized stages 3.1, 5.6 and 14.4 % more bandwidth than the model "
                          "(6.605, 8.300 and 6.988 GHz against 6.406, 7.862 and 6.109 GHz) and the chain 2.9 % "
                          "(3.263 against 3.171 GHz), past the 2 % allowed; gains agree within 0.01 dB")
def test_one_corner_of_the_spec_chain_meets_the_model_in_ngspice(spec_tt):
    assert spec_tt.runs == 2
    evaluation = chain.evaluate(STAGES, tt())
    for position in (1, 2, 3):
        measured, model = spec_tt.stages["tt", position], evaluation.stages[position - 1]
        assert measured["gain_db"] == pytest.approx(model["gain_db"], abs=0.1)
        assert measured["bw_ghz"] == pytest.approx(model["bw_ghz"], rel=0.02)
    assert spec_tt.chain["tt"]["gain_db"] == pytest.approx(evaluation.chain["gain_db"], abs=0.1)
    assert spec_tt.chain["tt"]["bw_ghz"] == pytest.approx(evaluation.chain["bw_ghz"], rel=0.02)


def test_the_merged_benches_give_what_stage_2s_own_benches_give(spec_tt, tmp_path):
    # two more ngspice runs of the generated stage2_op and stage2_ac benches on the same netlist
    chosen = verify.chain_spec(STAGES)
    corner = ngspice.load_corners(op.LIMITS)["tt"]
    cells = [spec_tt.folder / "cells/tt.spice", verify.LIBRARY]
    found = {}
    for kind, writer in (("op", decks.op_deck), ("ac", decks.ac_deck)):
        bench = tmp_path / f"stage2_{kind}.sp"
        bench.write_text(writer(chosen, STAGES[1], "the test"))
        run = ngspice.run(ngspice.bench_deck(bench, corner, cells), folder=tmp_path / kind)
        found[kind] = run
    ac = figures.peaked_figures(figures.read_response(found["ac"].folder / figures.AC_FILE),
                                figures.read_response(found["ac"].folder / figures.SHORTED_FILE))
    measured = spec_tt.stages["tt", 2]
    for name in ("tail_vds", "tail_margin", "in_cm", "out_cm", "idd_ma"):
        assert measured[name] == pytest.approx(found["op"].values[name], rel=1e-6)
    for name in ("gain_db", "bw_ghz", "oob_peak_db", "bw_ratio", "cin_ff"):
        assert measured[name] == pytest.approx(ac[name], rel=1e-6)
