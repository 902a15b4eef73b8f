from dataclasses import replace

import pytest

from pember_peak.inputs import spec
from pember_peak.inputs.kit import InputError
from pember_peak.model import op
from pember_peak.simulation import stage_points

# the stage points were extracted on the chain of the stage that was landed before the sizing
STAGES = spec.load("data/stage_points/landed.toml").stages
EXTRACTED = stage_points.read("data/stage_points/extracted.csv")
MARGIN_BOUND_V = 0.010


@pytest.fixture(scope="module")
def corners():
    return op.locked_conditions()


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_headroom_margin_meets_the_stage_op_bench(corners, corner):
    # the landed chain's extracted stage_op figures; every stage of it is alike, so stage 1 stands for all
    points = op.chain_op(STAGES, corners[corner])
    bench = EXTRACTED[("landed", 1, corner)]["tail_margin"]
    assert points[0].margin == pytest.approx(bench, abs=MARGIN_BOUND_V)


def test_the_headroom_sum_adds_up(corners):
    point = op.chain_op(STAGES, corners["slow"])[1]
    previous = op.chain_op(STAGES, corners["slow"])[0]
    drop = corners["slow"].vdd - previous.vout
    assert drop + point.vgs + point.lift + point.tail_vdss + point.margin == pytest.approx(corners["slow"].vdd, abs=1e-9)


def stand_in(margin: float, tail: float = 0.3):
    point = op.chain_op(STAGES, op.locked_conditions()["tt"])[0]
    return replace(point, vin=tail + point.vgs, tail=tail, lift=0.0, tail_vdss=tail - margin)


def test_a_margin_just_under_zero_is_a_fault_and_just_over_is_not():
    assert op.headroom_faults({"slow": [stand_in(-1e-4)]})
    assert not op.headroom_faults({"slow": [stand_in(1e-4)]})


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_least_margin_is_found_in_either_order(order):
    cases = {"slow": [stand_in(0.05), stand_in(0.02)], "fast": [stand_in(0.09), stand_in(0.07)]}
    found = op.least_margin({name: cases[name] for name in order})
    assert found[:2] == ("slow", 2)
    assert found[2] == pytest.approx(0.02)


def test_no_cases_are_refused():
    with pytest.raises(InputError, match="no operating points"):
        op.least_margin({})


def test_an_input_level_with_no_room_for_the_tail_is_refused(corners):
    with pytest.raises(InputError, match="stage1 at slow"):
        op.stage_op(op.gmid.for_corner("ss", 85), STAGES[0], corners["slow"], 0.3)


def test_a_missing_table_is_refused_by_name(corners, tmp_path):
    with pytest.raises(InputError, match="ss85"):
        op.chain_op(STAGES, corners["slow"], folder=tmp_path)
