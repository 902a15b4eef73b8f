import dataclasses
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from pember_peak.inputs import sizes, spec, tech
from pember_peak.inputs.kit import InputError
from pember_peak.model import offset

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "data/offset/stage1_samples.csv"
FIGURES = ROOT / "data/offset/stage1_figures.csv"
RECORDED_SAMPLES = 40


@pytest.fixture(scope="module")
def record():
    return tech.load()


@pytest.fixture(scope="module")
def landed():
    """Stage 1 as first landed: 80/0.13 um per side in ten units of two 4 um fingers, loads of 4/3.465 um."""
    return sizes.sizes_from_table({
        "pair_w": "80u", "pair_l": "0.13u", "pair_fingers": 20, "tail_w": "320u", "tail_l": "0.2u",
        "tail_fingers": 40, "load_w": "4u", "load_l": "3.465u", "rated_current": "3m",
    })


def test_kit_terms_are_those_of_the_hand_figures(record):
    mismatch = record.nmos_mismatch
    assert (mismatch.threshold_v_um, mismatch.mobility_um) == (0.0039, 0.005)
    assert (mismatch.width_um, mismatch.length_um) == pytest.approx((0.004, 0.002), rel=1e-12)
    assert (record.rppd_mismatch.sheet_pct_um, record.rppd_mismatch.width_um15,
            record.rppd_mismatch.length_um15) == (1.5, 0.01, 0.01)
    assert record.rppd.body_ohm(4.0, 3.465) == pytest.approx(260.0 * 3.465 / 4.012)
    assert record.rppd.heads_ohm(4.0) == pytest.approx(17.5)


# hand figures

def test_threshold_term_of_the_landed_pair(record, landed):
    # one side is 80 um x 0.13 um = 10.4 um^2, so 3.9 mV um / 3.224903 um = 1.209339 mV; the pair is sqrt(2) of it
    terms = offset.stage_offset(landed, 10.0, record)
    assert terms.threshold_v == pytest.approx(1.710263e-3, rel=1e-5)


def test_length_term_shrinks_with_the_unit_count(record, landed):
    # 2 nm / 130 nm = 0.0153846 per unit, over sqrt(10) units = 0.00486504 per side, x 1.414214 = 0.00688021,
    # and at gm/ID 10 per V that is 0.688021 mV
    terms = offset.stage_offset(landed, 10.0, record)
    assert terms.length_v == pytest.approx(0.688021e-3, rel=1e-5)


def test_width_term_is_taken_on_one_unit(record, landed):
    # 4 nm / 8 um = 5e-4 per unit, over sqrt(10) = 1.581139e-4, x 1.414214 = 2.236068e-4, over gm/ID 10
    terms = offset.stage_offset(landed, 10.0, record)
    assert terms.width_v == pytest.approx(2.236068e-5, rel=1e-5)


def test_mobility_term(record, landed):
    # 0.5 % um / 3.224903 um = 1.550434e-3 per side, x 1.414214 = 2.192645e-3, over gm/ID 10
    terms = offset.stage_offset(landed, 10.0, record)
    assert terms.mobility_v == pytest.approx(2.192645e-4, rel=1e-5)


def test_load_term_leaves_out_the_heads(record, landed):
    # sheet 0.015 / sqrt(4 x 3.465) = 4.029116e-3, width 0.01 / sqrt(3.465) / 4 = 1.343037e-3,
    # length 0.01 / sqrt(4) / 3.465 = 1.443001e-3, together 4.485507e-3; the body is 224.5513 of 242.0513 ohm
    share = 224.5513 / (224.5513 + 17.5)
    terms = offset.stage_offset(landed, 10.0, record)
    assert terms.load_v == pytest.approx(1.414214 * 4.485507e-3 * share / 10.0, rel=1e-5)

    # a coil of 12 ohm in series dilutes the body's share further
    diluted = offset.stage_offset(landed, 10.0, record, series_ohm=12.0)
    assert diluted.load_v == pytest.approx(1.414214 * 4.485507e-3 * 224.5513 / 254.0513 / 10.0, rel=1e-5)


def test_stage_sigma_is_the_root_sum_of_squares(record, landed):
    terms = offset.stage_offset(landed, 11.0, record)
    assert offset.stage_sigma_v(landed, 11.0, record) == pytest.approx(
        math.sqrt(sum(value * value for value in terms.terms.values())))
    assert terms.dominant == "threshold"


def test_dominant_term_follows_the_largest():
    larger_load = offset.StageOffset(1e-3, 1e-4, 1e-5, 5e-4, 1.1e-3)
    larger_threshold = offset.StageOffset(1.1e-3, 1e-4, 1e-5, 5e-4, 1e-3)
    assert larger_load.dominant == "load"
    assert larger_threshold.dominant == "threshold"


def test_four_times_the_area_halves_the_area_terms(record, landed):
    wider = dataclasses.replace(landed, pair_w=320.0, pair_fingers=80)
    base, large = offset.stage_offset(landed, 10.0, record), offset.stage_offset(wider, 10.0, record)
    assert large.threshold_v == pytest.approx(base.threshold_v / 2)
    assert large.mobility_v == pytest.approx(base.mobility_v / 2)
    assert large.length_v == pytest.approx(base.length_v / 2)
    assert large.load_v == pytest.approx(base.load_v)


# the chain

def test_chain_divides_each_stage_by_the_gain_ahead():
    # 1 + (2/2)^2 + (3/8)^2 = 2.140625; its root is 1.463087 mV
    assert offset.chain_offset_3sigma([1e-3, 2e-3, 3e-3], [2.0, 4.0, 5.0]) == pytest.approx(4.389261e-3, rel=1e-6)


def test_chain_with_the_stages_reversed():
    # 9 + (2/5)^2 + (1/20)^2 = 9.1625; its root is 3.026962 mV
    assert offset.chain_offset_3sigma([3e-3, 2e-3, 1e-3], [5.0, 4.0, 2.0]) == pytest.approx(9.080886e-3, rel=1e-6)


def test_chain_with_the_first_two_gains_swapped():
    # 1 + (2/4)^2 + (3/8)^2 = 1.390625; its root is 1.179248 mV
    assert offset.chain_offset_3sigma([1e-3, 2e-3, 3e-3], [4.0, 2.0, 5.0]) == pytest.approx(3.537744e-3, rel=1e-6)


def test_chain_leaves_out_the_last_gain():
    assert offset.chain_offset_3sigma([1e-3, 2e-3], [2.0, 3.0]) == offset.chain_offset_3sigma([1e-3, 2e-3], [2.0, 300.0])


def test_one_stage_is_three_times_its_sigma():
    assert offset.chain_offset_3sigma([1.5e-3], [2.0]) == pytest.approx(4.5e-3)


# the bound

def test_just_inside_the_bound_meets():
    assert offset.meets(7.99e-3)


def test_just_past_the_bound_fails():
    assert not offset.meets(8.01e-3)


def test_bound_can_be_given():
    assert offset.meets(9.99e-3, bound_v=10e-3)
    assert not offset.meets(10.01e-3, bound_v=10e-3)


def test_agreement_just_inside_and_past_a_quarter():
    assert offset.agrees(1.249e-3, 1e-3)
    assert not offset.agrees(1.251e-3, 1e-3)
    assert offset.agrees(0.751e-3, 1e-3)
    assert not offset.agrees(0.749e-3, 1e-3)


# refused inputs

@pytest.mark.parametrize("ratio", [0.0, -11.0, math.nan, math.inf, "11", None, True, 60.0])
def test_garbled_gm_over_id_is_refused(record, landed, ratio):
    with pytest.raises(InputError, match="gm_over_id"):
        offset.stage_sigma_v(landed, ratio, record)


@pytest.mark.parametrize("gains", [[2.0, 0.0, 2.0], [2.0, -2.0, 2.0], [2.0, math.nan, 2.0], [2.0, 2.0, 0.0]])
def test_zero_or_garbled_gain_is_refused(gains):
    with pytest.raises(InputError, match="gains"):
        offset.chain_offset_3sigma([1e-3, 1e-3, 1e-3], gains)


def test_gains_must_match_the_stages():
    with pytest.raises(InputError, match="gains"):
        offset.chain_offset_3sigma([1e-3, 1e-3, 1e-3], [2.0, 2.0])
    with pytest.raises(InputError, match="sigmas"):
        offset.chain_offset_3sigma([], [])


@pytest.mark.parametrize("sigma", [0.0, -1e-3, math.nan])
def test_garbled_stage_sigma_is_refused(sigma):
    with pytest.raises(InputError, match="sigmas"):
        offset.chain_offset_3sigma([1e-3, sigma], [2.0, 2.0])


@pytest.mark.parametrize("field", ["threshold_v_um", "mobility_um", "width_um", "length_um"])
def test_missing_mos_term_is_refused(record, landed, field):
    broken = dataclasses.replace(record, nmos_mismatch=dataclasses.replace(record.nmos_mismatch, **{field: None}))
    with pytest.raises(InputError, match=field):
        offset.stage_sigma_v(landed, 10.0, broken)


def test_mos_record_without_a_term_is_refused(record, landed):
    partial = SimpleNamespace(threshold_v_um=0.0039, mobility_um=0.005, width_um=0.004)
    with pytest.raises(InputError, match="length_um"):
        offset.stage_sigma_v(landed, 10.0, dataclasses.replace(record, nmos_mismatch=partial))


@pytest.mark.parametrize("field", ["nmos_mismatch", "rppd_mismatch", "rppd"])
def test_missing_technology_record_is_refused(record, landed, field):
    with pytest.raises(InputError, match=field):
        offset.stage_sigma_v(landed, 10.0, dataclasses.replace(record, **{field: None}))


def test_zero_rppd_term_is_refused(record, landed):
    broken = dataclasses.replace(record, rppd_mismatch=dataclasses.replace(record.rppd_mismatch, sheet_pct_um=0.0))
    with pytest.raises(InputError, match="sheet_pct_um"):
        offset.stage_sigma_v(landed, 10.0, broken)


def test_odd_pair_fingers_are_refused(record, landed):
    with pytest.raises(InputError, match="pair_fingers"):
        offset.stage_sigma_v(dataclasses.replace(landed, pair_fingers=19), 10.0, record)


def test_negative_series_resistance_is_refused(record, landed):
    with pytest.raises(InputError, match="series_ohm"):
        offset.stage_sigma_v(landed, 10.0, record, series_ohm=-1.0)


@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan])
def test_garbled_offset_for_the_bound_is_refused(value):
    with pytest.raises(InputError, match="offset_3sigma_v"):
        offset.meets(value)


# the committed Monte Carlo

def test_formula_agrees_with_the_monte_carlo(record):
    study = offset.read_record(SAMPLES, FIGURES)
    figures = study.figures
    assert len(study.samples) == RECORDED_SAMPLES

    # the record was taken on stage 1 as first landed, before the seeded sizing
    drawn = spec.load(ROOT / "data/stage_points/landed.toml").stages[0].sizes
    terms = offset.stage_offset(drawn, figures["gm_over_id"], record, series_ohm=figures["series_ohm"])
    for name, value in terms.terms.items():
        assert figures[f"{name}_v"] == pytest.approx(value, rel=1e-6), f"the record's {name} term is stale"

    assert offset.agrees(figures["formula_3sigma_v"], figures["mc_3sigma_v"]), (
        f"formula {figures['formula_3sigma_v'] * 1e3:.3f} mV against Monte Carlo {figures['mc_3sigma_v'] * 1e3:.3f} mV "
        f"at 3 sigma, ratio {figures['ratio']:.3f}")


def test_landed_chain_meets_the_bound_by_the_formula():
    figures = offset.read_record(SAMPLES, FIGURES).figures
    assert offset.meets(figures["chain_formula_3sigma_v"])


def garbled(tmp_path, name: str, old: str, new: str) -> tuple:
    samples, figures = tmp_path / "samples.csv", tmp_path / "figures.csv"
    shutil.copyfile(SAMPLES, samples)
    shutil.copyfile(FIGURES, figures)
    target = samples if name == "samples" else figures
    text = target.read_text()
    assert old in text, f"{target.name} does not hold {old!r}"
    target.write_text(text.replace(old, new, 1))
    return samples, figures


def first_sample(field: int) -> str:
    return SAMPLES.read_text().splitlines()[2].split(",")[field]


@pytest.mark.parametrize("name, old, new, message", [
    ("samples", "# generated by ", "# ", "generator"),
    ("samples", "sample,seed,offset_v,gain", "sample,seed,offset_v", "header"),
    ("samples", f",{first_sample(2)},", ",1.2.3,", "not a number"),
    ("samples", f",{first_sample(2)},", ",nan,", "not finite"),
    ("samples", f"\n1,{first_sample(1)},", f"\n1,{int(first_sample(1)) + 1},", "share a seed"),
    ("samples", f",{first_sample(3)}\n", "\n", "fields"),
    ("figures", "\nmc_sigma_v,", "\nmc_sigma,", "mc_sigma_v"),
    ("figures", "\nmc_sigma_v,0", "\nmc_sigma_v,1", "mc_sigma_v"),
    ("figures", "\nsamples,40", "\nsamples,41", "samples"),
    ("figures", "\nthreshold_v,0", "\nthreshold_v,1", "formula_3sigma_v"),
])
def test_garbled_record_is_refused(tmp_path, name, old, new, message):
    samples, figures = garbled(tmp_path, name, old, new)
    with pytest.raises(InputError, match=message):
        offset.read_record(samples, figures)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        offset.read_record(tmp_path / "samples.csv", FIGURES)
