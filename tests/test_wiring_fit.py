import csv
import dataclasses
from pathlib import Path

import pytest

from pember_peak.extraction import wiring, wiring_fit
from pember_peak.inputs import spec
from pember_peak.inputs.kit import InputError
from pember_peak.inputs.sizes import StageSizes
from pember_peak.spirals.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "data/wiring/fit.csv"
POINTS = ROOT / "data/wiring/points.csv"
CASES = ROOT / "tests/cases/wiring_fit"
LANDED = spec.load(ROOT / "data/stage_points/landed.toml").stages[0]

# the figures carry four decimals in fF
PRINTED_FF = 1e-4


@pytest.fixture(scope="module")
def fit():
    return wiring_fit.load(FIT)


def point_rows() -> list:
    lines = POINTS.read_text().splitlines()
    return list(csv.DictReader(lines[1:]))


def stage_of(row: dict) -> tuple:
    sizes = StageSizes(**{field.name: (int if field.type in (int, "int") else float)(row[field.name])
                          for field in dataclasses.fields(StageSizes)})
    coil = None
    if row["spiral_d"]:
        coil = Spiral(float(row["spiral_w"]), float(row["spiral_s"]), float(row["spiral_d"]), int(row["spiral_nr_r"]))
    return sizes, coil


def landed_row(style: str) -> dict:
    return next(row for row in point_rows() if row["point"] == "landed" and row["style"] == style)


def coefficient(style: str, quantity: str, term: str) -> float:
    lines = FIT.read_text().splitlines()
    for row in csv.DictReader(lines[1:]):
        if (row["kind"], row["style"], row["quantity"], row["name"]) == ("coefficient", style, quantity, term):
            return float(row["value"])
    raise AssertionError(f"no coefficient of {term} for {quantity} at {style}")


def test_both_files_come_from_one_run():
    stamps = [path.read_text().splitlines()[0].split(";")[0] for path in (FIT, POINTS)]
    assert stamps[0] == stamps[1]
    assert "-dirty" not in stamps[0]


@pytest.mark.parametrize("style", wiring_fit.STYLES)
def test_the_landed_stage_is_fitted_within_the_reported_residual(fit, style):
    row = landed_row(style)
    sizes, coil = stage_of(row)
    assert (sizes, coil) == (LANDED.sizes, LANDED.coil)
    found = fit.stage(sizes, coil, style)
    for quantity in wiring_fit.QUANTITIES:
        measured = float(row[quantity])
        fitted = getattr(found, quantity) * 1e15
        residual = fit.residuals[style, quantity]["residual_ff"]
        print(f"{style} {quantity}: measured {measured:.4f} fF, fitted {fitted:.4f} fF, worst residual {residual} fF")
        assert abs(fitted - measured) <= residual + PRINTED_FF


def test_the_reported_residual_is_the_worst_point(fit):
    worst = {}
    for row in point_rows():
        sizes, coil = stage_of(row)
        for quantity in wiring_fit.QUANTITIES:
            error = abs(fit.femtofarads(sizes, coil, row["style"], quantity) - float(row[quantity]))
            key = (row["style"], quantity)
            worst[key] = max(worst.get(key, 0.0), error)
    for key, error in worst.items():
        assert error == pytest.approx(fit.residuals[key]["residual_ff"], abs=PRINTED_FF)


def test_the_stripe_coupling_per_um_of_pair_width_by_hand(fit):
    # the landed pair carries 0.3 mA a unit on its Metal1 stripes alone, so only the unstrapped term counts
    gap = LANDED.sizes.pair_l + fit.constants["stripe_gap_um"]
    per_um = coefficient("typical", "out_stripe", "pair_w/gap") / gap
    assert LANDED.sizes.rated_current / (LANDED.sizes.pair_fingers // 2) < fit.constants["light_unit_ma"]
    found = fit.stage(LANDED.sizes, LANDED.coil, "typical")
    assert found.out_stripe == pytest.approx(per_um * LANDED.sizes.pair_w * 1e-15, rel=1e-9)

    # the pair's width is per side, as the extraction's stripes of one output are
    row = landed_row("typical")
    measured_per_um = float(row["out_stripe"]) / float(row["pair_w"])
    print(f"stripes: {per_um:.4f} fF/um fitted, {measured_per_um:.4f} fF/um extracted")
    assert per_um == pytest.approx(measured_per_um, rel=0.05)
    assert float(row["out_stripe"]) + float(row["in_stripe"]) == pytest.approx(10.9, abs=0.05)


def test_styles_order_best_typical_worst_on_the_ground(fit):
    fitted = [fit.stage(LANDED.sizes, LANDED.coil, style).out_ground for style in ("best", "typical", "worst")]
    measured = [float(landed_row(style)["out_ground"]) for style in ("best", "typical", "worst")]
    assert fitted[0] < fitted[1] < fitted[2]
    assert measured[0] < measured[1] < measured[2]


def test_the_split_of_a_hand_netlist_by_side():
    found = wiring_fit.split(wiring.read(CASES / "sides.spice"))
    expected = {
        "out_ground": (3.5, 3.5), "in_ground": (2.92, 3.0), "out_stripe": (8.0, 8.2), "in_stripe": (2.5, 2.6),
        "out_across": (0.07, 0.07), "in_across": (0.017, 0.017), "miller": (1.1, 1.2), "cross": (0.01, 0.02),
    }
    assert set(found) == set(expected)
    for quantity, sides in expected.items():
        assert found[quantity] == pytest.approx(sides), quantity


def test_the_split_needs_every_side_net(tmp_path):
    path = tmp_path / "no_inn.spice"
    path.write_text("\n".join(line for line in (CASES / "sides.spice").read_text().splitlines()
                              if "inn" not in line) + "\n")
    with pytest.raises(InputError, match="no wiring capacitance on inn"):
        wiring_fit.split(wiring.read(path))


def test_every_term_is_known():
    found = wiring_fit.terms(LANDED.sizes, LANDED.coil, {"stripe_gap_um": 0.22, "unit_pitch_um": 1.48,
                                                         "light_unit_ma": 0.36})
    assert tuple(found) == wiring_fit.TERMS


def test_a_case_a_stage_is_fitted(fit):
    sizes = dataclasses.replace(LANDED.sizes, load_l=1.275)
    assert fit.stage(sizes, None, "typical").out_across > 0


@pytest.mark.parametrize("name, value", [("pair_w", 120.001), ("pair_w", 9.999), ("load_l", 5.901),
                                         ("load_l", 0.504), ("rated_current", 3.301)])
def test_a_size_just_outside_the_fitted_range_is_refused(fit, name, value):
    sizes = dataclasses.replace(LANDED.sizes, **{name: value})
    if name == "pair_w":
        sizes = dataclasses.replace(sizes, pair_fingers=12)
    with pytest.raises(InputError, match=rf"^{name}: {value:g}.* outside the fitted range"):
        fit.stage(sizes, LANDED.coil, "typical")


@pytest.mark.parametrize("d", [150.001, 19.999])
def test_a_coil_just_outside_the_fitted_range_is_refused(fit, d):
    with pytest.raises(InputError, match=r"^spiral_d: .* outside the fitted range 20 to 150 um"):
        fit.stage(LANDED.sizes, dataclasses.replace(LANDED.coil, d=d), "typical")


def test_a_finger_outside_the_fitted_range_is_refused(fit):
    sizes = dataclasses.replace(LANDED.sizes, pair_w=20.0)
    with pytest.raises(InputError, match=r"^pair_finger_w: 1 um is outside the fitted range 1.25 to 10 um"):
        fit.stage(sizes, LANDED.coil, "typical")


def test_an_odd_finger_count_is_refused(fit):
    with pytest.raises(InputError, match="pair_fingers: 19"):
        fit.stage(dataclasses.replace(LANDED.sizes, pair_fingers=19), LANDED.coil, "typical")


def test_an_unknown_style_is_refused(fit):
    with pytest.raises(InputError, match="style 'slow'"):
        fit.stage(LANDED.sizes, LANDED.coil, "slow")


def test_an_unknown_quantity_is_refused(fit):
    with pytest.raises(InputError, match="quantity 'outer_ground'"):
        fit.quantity(LANDED.sizes, LANDED.coil, "typical", "outer_ground")


def test_a_missing_fit_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such wiring fit"):
        wiring_fit.load(tmp_path / "fit.csv")


@pytest.mark.parametrize("name, message", [
    ("garbled", r"garbled.csv:6: '0.0358fF' is not a number"),
    ("unknown_quantity", r"unknown_quantity.csv:4: unknown quantity 'outer_ground'"),
    ("short_row", r"short_row.csv:3: 4 fields where 5 are expected"),
    ("no_header", r"no_header.csv:1: the first line does not name studies/wiring_fit.py"),
])
def test_a_garbled_fit_is_refused(name, message):
    with pytest.raises(InputError, match=message):
        wiring_fit.load(CASES / f"{name}.csv")


def test_a_fit_without_one_quantity_at_one_style_is_refused(tmp_path):
    path = tmp_path / "fit.csv"
    path.write_text("\n".join(line for line in FIT.read_text().splitlines()
                              if not line.startswith("coefficient,worst,miller,")) + "\n")
    with pytest.raises(InputError, match="no fit of miller at the worst style"):
        wiring_fit.load(path)


def test_a_fit_with_a_second_coefficient_of_one_term_is_refused(tmp_path):
    lines = FIT.read_text().splitlines()
    twice = next(line for line in lines if line.startswith("coefficient,typical,cross,"))
    path = tmp_path / "fit.csv"
    path.write_text("\n".join(lines + [twice]) + "\n")
    with pytest.raises(InputError, match="a second coefficient row of typical cross"):
        wiring_fit.load(path)
