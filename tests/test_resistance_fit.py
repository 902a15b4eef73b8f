import csv
import dataclasses
from pathlib import Path

import pytest

from pember_peak.cells import stage_layout
from pember_peak.extraction import resistance, resistance_fit, wiring, wiring_fit
from pember_peak.inputs import kit, spec, tech
from pember_peak.inputs.kit import InputError
from pember_peak.inputs.sizes import StageSizes
from pember_peak.spirals import layout as spiral_layout
from pember_peak.spirals.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "data/wiring/resistance_fit.csv"
POINTS = ROOT / "data/wiring/resistance_points.csv"
CASES = ROOT / "tests/cases/resistance"
HAND = CASES / "hand.spice"
LANDED = spec.load(ROOT / "data/stage_points/landed.toml").stages[0]

# the figures carry four decimals in ohm
PRINTED_OHM = 1e-4
SPICE_TOLERANCE = 0.01

# worked out from the resistors of hand.spice, each side alike but for its top net
HAND_SIDE = {
    # 1 ohm, then 1 A split 0.5 A each way: the gates sit at 1 + 1 and 1 + 1 + 1 V, so 2.5 ohm on average
    "r_gate": 2.5,
    # 1 ohm in series with 2 ohm against 4 ohm in parallel
    "r_gate_shorted": 1 + 2 * 4 / 6,
    # the T's arms, the drains' one being 1 ohm and half of each 2 ohm branch
    "r_drain": 2.0,
    "r_load": 3.0,
    "r_out": 0.5,
    "r_drain_shorted": 3 + 1 + 1,
    "r_out_shorted": 0.5 + 1 + 1,
    "r_vdd": 0.0,
}
HAND_TOP = {"inp": 5.0, "inn": 6.0}
HAND_STAGE = {
    # 0.5 A through 1 ohm and 0.5 A through 3 ohm average to 1 V, then 2 + 2 ohm, then 0.5 V on side B
    "r_source": 1.0 + 2 + 2 + 0.5,
    "r_source_shorted": 0.75 + 2 + 2 + 0.5,
    # sources at 5.25, 5.75, 5.25 and 5.25 V above the tail device with 0.25 A each
    "r_tail": 5.375,
    # the 8 um tail device's 2/3 A at 0.5 + 2/3 V and the 4 um one's 1/3 A at 0.5 + 1 V
    "r_vss": 2 / 3 * (0.5 + 2 / 3) + 1 / 3 * (0.5 + 1),
}


def hand_text() -> str:
    return HAND.read_text()


def write(tmp_path, text: str, name: str = "stage.spice") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def case_a_text() -> str:
    """hand.spice without its coils, each load hanging from the vdd rail, 2 ohm from the pin on outn's side and 3 on
    outp's."""
    lines = [line for line in hand_text().splitlines()
             if not line.startswith(("XLS", "RXLS", "CXLS", "R19 ", "R20 ", "* XLS"))]
    text = "\n".join(lines) + "\n"
    text = text.replace("topn.t0", "vdd.t0").replace("topp.t0", "vdd.t1")
    return text.replace("R28 vdd vdd.n0 0.2", "R28 vdd vdd.t0 2\nR29 vdd vdd.t1 3")


# reduction

def test_every_reduction_of_the_hand_stage():
    found = resistance.reduce(resistance.read(HAND))
    assert found.case == "B"
    for side in resistance.SIDES:
        reduced = found.sides[side.input]
        for name, value in HAND_SIDE.items():
            assert getattr(reduced, name) == pytest.approx(value, abs=1e-9), (side.input, name)
        assert reduced.r_top == pytest.approx(HAND_TOP[side.input], abs=1e-9)
    for name, value in HAND_STAGE.items():
        assert getattr(found, name) == pytest.approx(value, abs=1e-9), name


def test_ngspice_solves_the_hand_stage_alike(tmp_path):
    solver = resistance.SpiceSolver(tmp_path / "spice")
    found = resistance.reduce(resistance.read(HAND), solver=solver).figures()["figures"]
    expected = dict(HAND_SIDE, r_top=sum(HAND_TOP.values()) / 2, **HAND_STAGE)
    assert solver.runs > 10
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=SPICE_TOLERANCE, abs=1e-6), name


def landed_gates(network) -> dict:
    gates = {}
    for device in network.devices:
        if wiring.net_name(device.nodes[1]) == "inp":
            gates[device.nodes[1]] = gates.get(device.nodes[1], 0.0) + device.width_um
    return gates


def test_the_landed_gate_net_in_ngspice(tmp_path):
    network = resistance.read(CASES / "landed_inp.spice")
    gates = landed_gates(network)
    assert len(gates) == 10 and sum(gates.values()) == pytest.approx(LANDED.sizes.pair_w)
    by_numpy = resistance.gate(network, "inp", gates)
    by_spice = resistance.gate(network, "inp", gates, resistance.SpiceSolver(tmp_path / "spice"))
    print(f"landed r_gate {by_numpy[0]:.4f} ohm spread, {by_numpy[1]:.4f} ohm shorted; ngspice {by_spice[0]:.4f}, "
          f"{by_spice[1]:.4f}")
    assert by_spice == pytest.approx(by_numpy, rel=SPICE_TOLERANCE)
    assert by_numpy[1] < by_numpy[0]

    # the study's figure of the landed stage is the mean of the sides, which agree
    assert by_numpy[0] == pytest.approx(float(point_row("landed", "typical")["r_gate"]), abs=PRINTED_OHM)


def landed_tail_sources(network) -> dict:
    sources = {}
    for device in network.devices:
        if wiring.net_name(device.nodes[1]) == "vtail":
            node = next(node for node in (device.nodes[0], device.nodes[2]) if wiring.net_name(node) == "vss")
            sources[node] = sources.get(node, 0.0) + device.width_um
    return sources


def test_the_landed_ground_net_in_ngspice(tmp_path):
    network = resistance.read(CASES / "landed_vss.spice")
    sources = landed_tail_sources(network)
    assert len(network.devices) == LANDED.sizes.tail_fingers
    assert sum(sources.values()) == pytest.approx(LANDED.sizes.tail_w)
    by_numpy = resistance.ground(network, sources)
    solver = resistance.SpiceSolver(tmp_path / "spice")
    by_spice = resistance.ground(network, sources, solver)
    print(f"landed r_vss {by_numpy:.4f} ohm; ngspice {by_spice:.4f} ohm")
    assert solver.runs == 1
    assert by_spice == pytest.approx(by_numpy, rel=SPICE_TOLERANCE)
    assert by_numpy == pytest.approx(float(point_row("landed", "typical")["r_vss"]), abs=PRINTED_OHM)


def test_the_ground_net_needs_its_pin(tmp_path):
    text = (CASES / "landed_vss.spice").read_text()
    lines = [line for line in text.splitlines() if " vss " not in f"{line} "]
    network = resistance.read(write(tmp_path, "\n".join(lines) + "\n"))
    with pytest.raises(InputError, match="no node vss, the ground pin"):
        resistance.ground(network, landed_tail_sources(network))


def test_a_case_a_stage_hangs_its_loads_from_the_rail(tmp_path):
    found = resistance.reduce(resistance.read(write(tmp_path, case_a_text())))
    assert found.case == "A"
    assert [found.sides[side.input].r_vdd for side in resistance.SIDES] == pytest.approx([2.0, 3.0])
    assert [found.sides[side.input].r_top for side in resistance.SIDES] == [0.0, 0.0]


@pytest.mark.parametrize("tops, mean", [((5, 6), 5.5), ((6, 5), 5.5), ((7, 5), 6.0)])
def test_the_sides_are_averaged_and_their_difference_kept_in_either_order(tmp_path, tops, mean):
    text = hand_text().replace("R19 topn topn.t0 5", f"R19 topn topn.t0 {tops[0]}")
    text = text.replace("R20 topp topp.t0 6", f"R20 topp topp.t0 {tops[1]}")
    figures = resistance.reduce(resistance.read(write(tmp_path, text))).figures()
    assert figures["figures"]["r_top"] == pytest.approx(mean)
    assert figures["side_mismatch_ohm"] == pytest.approx(abs(tops[0] - tops[1]))


@pytest.mark.parametrize("change, message", [
    (("R28 vdd vdd.n0 0.2", "R28 vdd vdd.n0 0.2\nR29 tail.n7 tail.n8 1"), r"tail\.n7 is not joined to tail\.t4"),
    (("R4 inp.n1 inp.t1 2\n", ""), r"inp\.t1 is not joined to inp by the wire resistance of inp"),
    (("X3 outn.t1 inp.t1 tail.t1", "X3 outp.t1 inp.t1 tail.t1"), r"the pair device X3 has its gate on inp and its "
                                                                    r"channel on outp and tail, not on outn and tail"),
    (("X9 tail.t4 vtail vss.t0 vss", "X9 tail.t4 vtail tail.t0 vss"), r"the tail device X9 has its channel on "
                                                                       r"tail and tail"),
    (("R33 vss.n0 vss 0.5", "R33 vss.n0 vss.n1 0.5"), r"vss\.t0 is not joined to vss by the wire resistance of vss"),
    (("R28 vdd vdd.n0 0.2", "R28 vdd vdd.n0 0.2\nR29 outp outn 1"), r"the resistor R29 joins outp and outn, two nets"),
    (("X10 vss vss vss vss sg13_lv_nmos", "X10 vss vss vss vss sg13_hv_nmos"), r"X10 is a sg13_hv_nmos"),
    (("X9 tail.t4 vtail vss.t0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.2u",
      "X9 tail.t4 vtail vss.t0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.2u"), r"the sg13_lv_nmos X9 has no width"),
    (("X12 outp.t2 topp.t0 vss rppd", "X12 outn.t2 topp.t0 vss rppd"), r"2 loads have a head on outn, not one"),
    (("X11 topn.t0 outn.t2", "X11 vss.t0 outn.t2"), r"the load X11 of outn hangs from vss, not from topn or vdd"),
    (("X11 topn.t0 outn.t2", "X11 vdd.t9 outn.t2"), r"one load hangs from its coil and the other from vdd"),
    (("R10 outn.n0 outn 0.5", "R10 outn.n0 outn.n9 0.5"), r"no node outn, the output pin"),
    (("R27 tail.n1 tail.t4 4", "R27 tail.n1 tail.t4 1e-9\nR29 tail.t4 tail.n5 1e9"),
     r"the resistor network of tail is singular"),
    (("R21 tail.t0 tail.n0 1", "R21 tail.t0 tail.n0 -1"), r"the resistor R21 has -1 ohm"),
    (("R21 tail.t0 tail.n0 1", "R21 tail.t0 tail.n0 1x"), r"R21 = '1x' is not a number"),
])
def test_a_stage_that_cannot_be_reduced_fails_by_name(tmp_path, change, message):
    old, new = change
    assert old in hand_text()
    with pytest.raises(InputError, match=message):
        resistance.reduce(resistance.read(write(tmp_path, hand_text().replace(old, new))))


def test_a_netlist_without_wire_resistance_fails(tmp_path):
    text = "\n".join(line for line in hand_text().splitlines() if not line.startswith("R")) + "\n"
    with pytest.raises(InputError, match="no wire resistors"):
        resistance.read(write(tmp_path, text))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="no such extracted netlist"):
        resistance.read(tmp_path / "none.spice")


# fit

@pytest.fixture(scope="module")
def fit():
    return resistance_fit.load(FIT)


def point_rows() -> list:
    return list(csv.DictReader(POINTS.read_text().splitlines()[1:]))


def point_row(name: str, style: str) -> dict:
    return next(row for row in point_rows() if row["point"] == name and row["style"] == style)


def stage_of(row: dict) -> tuple:
    sizes = StageSizes(**{field.name: (int if field.type in (int, "int") else float)(row[field.name])
                          for field in dataclasses.fields(StageSizes)})
    coil = None
    if row["spiral_d"]:
        coil = Spiral(float(row["spiral_w"]), float(row["spiral_s"]), float(row["spiral_d"]), int(row["spiral_nr_r"]))
    return sizes, coil


def coefficient(style: str, quantity: str, term: str) -> float:
    for row in csv.DictReader(FIT.read_text().splitlines()[1:]):
        if (row["kind"], row["style"], row["quantity"], row["name"]) == ("coefficient", style, quantity, term):
            return float(row["value"])
    raise AssertionError(f"no coefficient of {term} for {quantity} at {style}")


def test_both_files_come_from_one_clean_run():
    stamps = [path.read_text().splitlines()[0].split(";")[0] for path in (FIT, POINTS)]
    assert stamps[0] == stamps[1]
    assert "-dirty" not in stamps[0]


@pytest.mark.parametrize("style", resistance_fit.STYLES)
def test_the_landed_stage_is_fitted_within_the_reported_residual(fit, style):
    row = point_row("landed", style)
    sizes, coil = stage_of(row)
    assert (sizes, coil) == (LANDED.sizes, LANDED.coil)
    found = fit.stage(sizes, coil, style)
    for quantity in resistance_fit.QUANTITIES:
        measured = float(row[quantity])
        fitted = getattr(found, quantity)
        residual = fit.residuals[style, quantity]["residual_ohm"]
        print(f"{style} {quantity}: measured {measured:.4f} ohm, fitted {fitted:.4f} ohm, worst residual {residual}")
        assert abs(fitted - measured) <= residual + PRINTED_OHM


def test_the_reported_residual_is_the_worst_point(fit):
    worst = {}
    for row in point_rows():
        sizes, coil = stage_of(row)
        for quantity in resistance_fit.QUANTITIES:
            error = abs(fit.ohms(sizes, coil, row["style"], quantity) - float(row[quantity]))
            key = (row["style"], quantity)
            worst[key] = max(worst.get(key, 0.0), error)
    for key, error in worst.items():
        assert error == pytest.approx(fit.residuals[key]["residual_ohm"], abs=PRINTED_OHM)


def test_the_coil_path_costs_what_magic_charges_a_cut(fit):
    # the plain variant of the kit's extract style: a poly contact 15 ohm, a Via1 to Via4 9 ohm
    assert coefficient("typical", "r_top", "case_b*top_vias") == pytest.approx(9.0, rel=0.05)
    assert coefficient("typical", "r_top", "case_b/contacts") == pytest.approx(15.0, rel=0.1)


def test_the_styles_order_best_typical_worst(fit):
    for quantity in ("r_gate", "r_drain", "r_load", "r_top", "r_source", "r_vss"):
        found = [getattr(fit.stage(LANDED.sizes, LANDED.coil, style), quantity) for style in ("best", "typical",
                                                                                              "worst")]
        assert found[0] < found[1] < found[2], quantity


def test_case_a_has_no_top_net_and_case_b_no_supply_resistance(fit):
    sizes = dataclasses.replace(LANDED.sizes, load_l=1.275)
    unpeaked = fit.stage(sizes, None, "typical")
    peaked = fit.stage(LANDED.sizes, LANDED.coil, "typical")
    assert unpeaked.r_top == 0.0 and unpeaked.r_vdd > 0
    assert peaked.r_vdd == 0.0 and peaked.r_top > 0


def test_the_fit_counts_the_cuts_that_the_generator_draws(fit):
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    coil_rules = spiral_layout.coil_rules(tech.load(), rules)
    _, branches = stage_layout.draw(LANDED.sizes, root, rules, LANDED.coil, coil_rules)
    drawn = {branch.name: branch.size for branch in branches}
    counted = resistance_fit.cuts(LANDED.sizes, LANDED.coil, fit.constants, stage_layout.Rules(dict(fit.rules)))
    print(counted)
    assert counted["contacts"] == drawn["load head contact"]
    assert counted["head_via1"] == drawn["load head Via1"] == drawn["top head Via1"]
    assert counted["head_via2"] == drawn["load head Via2"]
    for cut in resistance_fit.DROP_CUTS:
        assert counted[f"drop_{cut.lower()}"] == drawn[f"top drop {cut}"] == drawn[f"vdd drop {cut}"]


@pytest.mark.parametrize("name, value", [("pair_w", 120.001), ("pair_w", 9.999), ("load_l", 5.901),
                                         ("load_l", 0.504), ("rated_current", 3.301)])
def test_a_size_just_outside_the_fitted_range_is_refused(fit, name, value):
    sizes = dataclasses.replace(LANDED.sizes, **{name: value})
    if name == "pair_w":
        sizes = dataclasses.replace(sizes, pair_fingers=12)
    with pytest.raises(InputError, match=rf"^{name}: {value:g}.* outside the fitted range .* of the resistance fit"):
        fit.stage(sizes, LANDED.coil, "typical")


def test_an_unknown_style_or_quantity_is_refused(fit):
    with pytest.raises(InputError, match="style 'slow'"):
        fit.stage(LANDED.sizes, LANDED.coil, "slow")
    with pytest.raises(InputError, match="quantity 'r_bulk'"):
        fit.ohms(LANDED.sizes, LANDED.coil, "typical", "r_bulk")


def test_a_missing_fit_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such resistance fit; run make resistance-fit"):
        resistance_fit.load(tmp_path / "resistance_fit.csv")


@pytest.mark.parametrize("name, message", [
    ("garbled", r"garbled.csv:5: '15.9ohm' is not a number"),
    ("unknown_rule", r"unknown_rule.csv:4: unknown rule 'M1_a'"),
    ("unknown_term", r"unknown_term.csv:4: unknown term '1/fingers'"),
    ("wiring_header", r"wiring_header.csv:1: the first line does not name studies/resistance_fit.py"),
])
def test_a_garbled_fit_is_refused(name, message):
    with pytest.raises(InputError, match=message):
        resistance_fit.load(CASES / f"{name}.csv")


def test_a_fit_without_one_rule_is_refused(tmp_path):
    path = tmp_path / "resistance_fit.csv"
    path.write_text("\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("rule,,,Cnt_b,"))
                    + "\n")
    with pytest.raises(InputError, match="no rule Cnt_b"):
        resistance_fit.load(path)


def test_a_fit_on_other_terms_is_refused(tmp_path):
    path = tmp_path / "resistance_fit.csv"
    path.write_text("\n".join(line for line in FIT.read_text().splitlines()
                              if not line.startswith("coefficient,best,r_load,one,")) + "\n")
    with pytest.raises(InputError, match="r_load at the best style is fitted on 1/contacts, 1/head_vias, not on one"):
        resistance_fit.load(path)


def test_the_wiring_fit_takes_no_rules(tmp_path):
    path = tmp_path / "fit.csv"
    path.write_text((ROOT / "data/wiring/fit.csv").read_text() + "rule,,,V1_a,0.19\n")
    with pytest.raises(InputError, match="unknown kind 'rule'"):
        wiring_fit.load(path)
