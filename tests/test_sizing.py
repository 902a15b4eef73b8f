import math

import numpy as np
import pytest

from pember_peak.inputs import kit, sizes, spec
from pember_peak.inputs.kit import InputError
from pember_peak.sizing import judge, search, space

STAGES = spec.load("specs/cml_la.toml").stages


# hard constraints, just inside and just past each bound

@pytest.mark.parametrize("field, inside, past", [
    ("margins_v", 1e-4, -1e-4),
    ("cin_ff", 149.9, 150.1),
    ("peaks_db", 0.995, 1.005),
    ("idd_ma", 11.49, 11.51),
    ("offset_v", 7.99e-3, 8.01e-3),
])
def test_a_case_just_past_a_bound_is_a_violation_and_just_inside_is_not(field, inside, past):
    assert judge.violations_of(**{field: [inside]}) == {}
    found = judge.violations_of(**{field: [past]})
    assert len(found) == 1 and 0 < next(iter(found.values())) < 0.01


def test_a_violation_makes_a_candidate_rank_below_every_feasible_one():
    feasible = judge.Judgement(score=-4.9, violations={})
    infeasible = judge.Judgement(score=0.5, violations={"headroom": 1e-6})
    refused = judge.Judgement(score=-math.inf, violations={}, refusal="the tables refuse it")
    assert feasible.energy() < infeasible.energy() < refused.energy()


# the objective's worst case

@pytest.mark.parametrize("order", [("slow/chain/bw", "tt/chain/gain"), ("tt/chain/gain", "slow/chain/bw")])
def test_the_worst_margin_is_picked_in_either_order(order):
    values = {"slow/chain/bw": -0.12, "tt/chain/gain": 0.03}
    assert judge.worst({name: values[name] for name in order}) == ("slow/chain/bw", -0.12)


def test_no_cases_are_refused():
    with pytest.raises(InputError, match="no cases"):
        judge.worst({})


def test_marks_against_hand_figures():
    found = judge.marks({"gain_db": 18.3 * 1.1, "bw_ghz": 12.6 * 0.9, "ripple_db": 0.45, "bw_ratio": 1.6 * 1.25})
    assert found == pytest.approx({"gain": 0.1, "bw": -0.1, "ripple": 0.5, "bw_ratio": 0.25})
    assert judge.marks({"gain_db": 20.0, "bw_ghz": math.nan, "ripple_db": math.nan, "bw_ratio": math.nan}) == \
        pytest.approx({"gain": 1.7 / 18.3, "bw": -1.0, "ripple": -1.0, "bw_ratio": -1.0})


# the design space

def test_every_decoded_size_is_on_the_grid_or_refused_by_name():
    rules = kit.drc_rules(kit.kit_root())
    rng = np.random.default_rng(7)
    decoded = 0
    for _ in range(40):
        vector = [rng.uniform(low, high) for low, high in space.bounds()]
        try:
            candidate = space.decode(vector)
        except InputError as exc:
            assert str(exc)
            continue
        decoded += 1
        for stage in candidate.stages:
            sizes.check_sizes(stage.sizes, rules, stage.where)
            assert stage.sizes.pair_fingers <= space.PAIR_FINGERS_MOST
            assert stage.sizes.rated_current >= stage.sizes.tail_units * 0.12
    assert decoded > 20


def test_a_vector_of_the_wrong_length_is_refused():
    with pytest.raises(InputError, match="a vector of 3 values"):
        space.decode([1.0, 2.0, 3.0])


def test_the_landed_stages_come_back_from_their_vector():
    candidate = space.decode(search.seed_vector(STAGES))
    for found, landed in zip(candidate.stages, STAGES):
        assert found.sizes.pair_w == landed.sizes.pair_w
        assert found.sizes.pair_fingers == landed.sizes.pair_fingers
        assert found.sizes.tail_fingers == landed.sizes.tail_fingers
        assert found.sizes.load_l == pytest.approx(landed.sizes.load_l, abs=0.01)
        assert found.coil == landed.coil


@pytest.mark.parametrize("case, says", [("C", "not drawn yet"), ("D", "chooses between B and C")])
def test_a_case_that_the_sizing_does_not_search_is_refused(case, says):
    with pytest.raises(InputError, match=says):
        search.check_case(case)


# the search

@pytest.mark.slow
def test_a_fixed_seed_gives_the_same_point_twice():
    start = search.seed_vector(STAGES)
    first = search.search(start, seed=3, population=1, generations=1, jobs=2)
    second = search.search(start, seed=3, population=1, generations=1, jobs=2)
    assert first.candidate.stages == second.candidate.stages
    assert first.evaluations == second.evaluations
