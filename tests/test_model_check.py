import pytest

from pember_peak.inputs import spec
from pember_peak.model import chain, op
from pember_peak.simulation import stage_points

EXTRACTED = stage_points.read("data/stage_points/extracted.csv")
GAIN_BOUND_DB = 0.3
BW_BOUND = 0.05
CASES = [(point, corner, stage) for point in stage_points.POINTS for corner in ("tt", "slow", "fast")
         for stage in (1, 2, 3)]

# cases that miss a bound, with the figures of the run that found them
MISSES = {}


@pytest.fixture(scope="module")
def evaluations():
    corners = op.locked_conditions()
    found = {}
    for point in stage_points.POINTS:
        stages = spec.load(stage_points.spec_path(point)).stages
        for name, where in corners.items():
            found[point, name] = chain.evaluate(stages, where)
    return found


def case_id(case):
    return "-".join(str(part) for part in case)


@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case]))
                                  if case in MISSES else case for case in CASES], ids=case_id)
def test_stage_gain_and_bandwidth_meet_the_extracted_stage(evaluations, case):
    point, corner, position = case
    model = evaluations[point, corner].stages[position - 1]
    measured = EXTRACTED[point, position, corner]
    assert model["gain_db"] == pytest.approx(measured["gain_db"], abs=GAIN_BOUND_DB)
    assert model["bw_ghz"] == pytest.approx(measured["bw_ghz"], rel=BW_BOUND)
