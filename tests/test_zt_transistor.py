import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pember_peak.peaking import cases, device, transistor, zt
from pember_peak.simulation import ngspice
from pember_peak.simulation.figures import FigureError, read_table
from pember_peak.simulation.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES_FOLDER = ROOT / "tests/cases/transistor"

# the reference device at tt as its .op prints it, so that the deck tests need no ngspice
REFERENCE = device.Device(ids=4.58795e-3, gm=0.023819, gds=1.13504e-3, cdd=2.92666e-16, cgg=1.90785e-14,
                          cgsol=1.84946e-14, cgdol=1.72134e-14, cjd=6.96953e-15, vdd=1.2, level=0.8)

# worst zero and pole errors with the applied input taken as v_gs, from the run named in the manual
APPLIED_MISSES = {"A": (0.0, 0.027), "B": (0.61, 0.30), "C": (0.76, 0.65), "D": (0.53, 0.28), "E": (5.4, 6.3),
                  "F": (0.58, 0.74)}


def tt() -> ngspice.Corner:
    return ngspice.load_corners(ROOT / device.LIMITS)["tt"]


def predicted(case: str) -> zt.Stage:
    return cases.check_stage(device.stage(REFERENCE), case)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transistor")
    reference = device.operating_point("tt", folder=folder / "reference", root=ROOT)
    done = {}

    def one(case: str) -> transistor.Check:
        if case not in done:
            done[case] = transistor.check(case, reference, tt(), folder / case)
        return done[case]

    one.reference = reference
    return one


def applied_case(case: str):
    zero, pole = APPLIED_MISSES[case]
    reason = (f"the kit's gate resistance (rg, 2.5 ohm) is not in the symbolic model: worst pole error "
              f"{transistor.percent(pole)}, zero error {transistor.percent(zero)}")
    return pytest.param(case, marks=pytest.mark.xfail(reason=reason, raises=AssertionError, strict=True))


@pytest.mark.slow
@pytest.mark.parametrize("case", transistor.CASES)
def test_the_fitted_roots_behind_the_gate_resistance_agree(measured, case):
    one = measured(case)
    zero, pole = one.errors(one.intrinsic)
    assert zero < transistor.BOUND
    assert pole < transistor.BOUND


@pytest.mark.slow
@pytest.mark.parametrize("case", [applied_case(case) for case in transistor.CASES])
def test_the_fitted_roots_with_the_applied_input_agree(measured, case):
    one = measured(case)
    zero, pole = one.errors(one.applied)
    assert zero < transistor.BOUND
    assert pole < transistor.BOUND


@pytest.mark.slow
def test_the_pair_sits_at_the_reference_operating_point(measured):
    pair = measured("A").pair
    reference = measured.reference
    assert abs(pair.source_v) < 1e-3
    for name in ("ids", "gm", "gds", "drain_capacitance"):
        assert getattr(pair.device, name) == pytest.approx(getattr(reference, name), rel=1e-3)


@pytest.mark.slow
def test_case_a_pole_by_hand(measured):
    one = measured("A")
    printed = {"ids": 4.588e-3, "gm": 0.02382, "gds": 1.135e-3, "cdd": 0.2927e-15, "cgdol": 17.21e-15,
               "cjd": 6.970e-15, "cgg": 19.08e-15, "cgsol": 18.49e-15}
    for name, value in printed.items():
        assert getattr(one.pair.device, name) == pytest.approx(value, rel=1e-3)

    load = 0.4 / 4.588e-3
    assert load == pytest.approx(87.18, rel=1e-4)
    parallel = 1 / (1 / 87.18 + 1.135e-3)
    assert parallel == pytest.approx(79.33, rel=1e-4)
    drain = 0.2927e-15 + 17.21e-15 + 6.970e-15
    assert drain == pytest.approx(24.47e-15, rel=1e-3)
    gain = 0.02382 * 79.33
    assert gain == pytest.approx(1.890, rel=1e-3)
    gate = 19.08e-15 + 18.49e-15 + 17.21e-15 * (1 + 1.890)
    assert gate == pytest.approx(87.31e-15, rel=1e-3)
    pole = 1 / (2 * math.pi * 79.33 * (24.47e-15 + 87.31e-15))
    assert pole == pytest.approx(17.95e9, rel=1e-3)

    (found,) = one.intrinsic.poles
    assert found.imag == 0
    assert -found.real / (2 * math.pi) == pytest.approx(17.95e9, rel=transistor.BOUND)


@pytest.mark.slow
@pytest.mark.parametrize("case", ["E", "F"])
def test_the_coupling_sense_matches_zt(tmp_path, case):
    # the network alone, fed by an ideal current into the drain, so that no device enters
    stage = replace(predicted(case), g_o=REFERENCE.gds)
    elements, gate = transistor.network("p", stage)
    deck = "\n".join([
        "* coupling sense of one peaking network",
        "vdd vdd 0 0",
        "idrive 0 dp ac 1",
        f"cd dp 0 {stage.c_d:.9e}",
        f"ro dp 0 {1 / stage.g_o:.9e}",
        *elements,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 1g 200g",
        f"let response = v({gate})",
        "wrdata response.txt response",
        ".endc",
        ".end",
        "",
    ])
    run = ngspice.run(deck, folder=tmp_path / "run")
    table = read_table(run.folder / "response.txt", ("frequency", "response", "response"))
    frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 2]

    error = np.abs(response / zt.transimpedance(stage, frequency) - 1)
    assert np.max(error) < 1e-4
    flipped = np.abs(response / zt.transimpedance(replace(stage, k=-stage.k), frequency) - 1)
    assert np.max(flipped) > 0.1


@pytest.mark.parametrize("case", ["E", "F"])
def test_the_deck_holds_the_case_network_with_zt_s_sign_of_k(case):
    stage = predicted(case)
    lines = transistor.deck(stage, REFERENCE, tt(), transistor.sweeps(stage)).splitlines()
    assert lines[0] == transistor.TITLE
    for side in "pn":
        assert f"rload{side} vdd r{side} {stage.r:.9e}" in lines
        assert f"lp{side} d{side} g{side} {stage.l_p:.9e}" in lines
        assert f"ls{side} r{side} g{side} {stage.l_s:.9e}" in lines
        assert f"k{side} lp{side} ls{side} {stage.k:.9g}" in lines
        assert f"cg{side} g{side} 0 {stage.c_g:.9e}" in lines
    assert "let gain = (v(gp) - v(gn)) / (v(inp) - v(inn))" in lines
    assert f"kp lpp lsp {'-0.2' if case == 'E' else '0.3'}" in lines


def test_a_zero_inductance_joins_its_nodes():
    lines, gate = transistor.network("p", predicted("A"))
    assert gate == "dp"
    assert lines == [f"rloadp vdd dp {REFERENCE.load_ohm:.9e}", f"cgp dp 0 {predicted('A').c_g:.9e}"]

    stage = predicted("B")
    lines, gate = transistor.network("n", stage)
    assert gate == "dn"
    assert lines == [f"rloadn vdd rn {stage.r:.9e}", f"lsn rn dn {stage.l_s:.9e}", f"cgn dn 0 {stage.c_g:.9e}"]


def test_the_pair_is_biased_at_the_reference_level():
    deck = transistor.deck(predicted("A"), REFERENCE, tt(), transistor.sweeps(predicted("A"))).splitlines()
    assert "vinp inp 0 dc 0.8 ac 0.5" in deck
    assert "vinn inn 0 dc 0.8 ac 0.5 180" in deck
    assert f"itail tail 0 dc {2 * 4.58795e-3:.9e}" in deck
    assert "xmp dp inp tail 0 sg13_lv_nmos w=40u l=0.13u ng=8" in deck


@pytest.mark.parametrize("case", transistor.CASES)
def test_each_resonance_is_refined(case):
    stage = predicted(case)
    plan = transistor.sweeps(stage)
    assert plan[0] == ("dec", transistor.POINTS_PER_DECADE, 10e6, 200e9)
    assert len(plan) == 1 + len(zt.resonances(stage))
    for (natural, damping), (kind, points, start, stop) in zip(zt.resonances(stage), plan[1:]):
        assert kind == "lin" and points == transistor.REFINED_POINTS
        # the half-power points lie about one damping width either side, so two widths cover them
        assert start <= natural * (1 - min(2 * damping, 0.5)) and stop >= natural * (1 + min(2 * damping, 0.5))


@pytest.mark.parametrize("folder, message", [
    ("garbled", "not a row of numbers"),
    ("cut_short", "too few for a figure"),
    ("one_sweep", "sweep1.txt: no such data file"),
])
def test_a_garbled_or_missing_sweep_fails(folder, message):
    with pytest.raises(FigureError, match=message):
        transistor.read_sweeps(CASES_FOLDER / folder, 2)


def test_the_sweeps_merge_in_rising_frequency():
    frequency, gain, drain = transistor.read_sweeps(CASES_FOLDER / "two_sweeps", 2)
    assert list(frequency) == [1e7, 1e8, 5e8, 1e9, 2e9, 1e10]
    assert gain[2] == pytest.approx(-1.5 + 0.5j)
    assert drain[2] == pytest.approx(-1.4 + 0.4j)


def test_an_operating_point_without_a_figure_fails():
    values = {name: 1.0 for name in transistor.OP_FIGURES if name != "rg"}
    with pytest.raises(SimulationError, match="lacks rg"):
        transistor.pair_point(values, REFERENCE)
