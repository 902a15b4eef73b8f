import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pember_peak.peaking import cases, device, network, zt
from pember_peak.simulation.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
PZ_GIVES_UP = "ngspice's pole-zero search gives up after about 244 trials on this case (R7), so its check fails"


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return device.operating_point(folder=tmp_path_factory.mktemp("op") / "run", root=ROOT)


@pytest.fixture(scope="module")
def base(reference):
    return replace(device.stage(reference), g_o=0.0)


@pytest.fixture(scope="module")
def simulated(base, tmp_path_factory):
    folder = tmp_path_factory.mktemp("network")
    found = {}
    for case in "ABCDEF":
        stage = cases.check_stage(base, case)
        found[case] = (stage, *network.simulate(stage, folder / case))
    return found


@pytest.mark.parametrize("case", list("ABCDEF"))
def test_the_network_meets_z_t_at_every_point(simulated, case):
    stage, frequency, response = simulated[case]
    met = network.agreement(stage, frequency, response)
    print(f"{case}: magnitude {met.magnitude:.2e} at {met.magnitude_hz / 1e9:.4g} GHz, phase {met.phase:.2e} rad")
    assert met.holds()
    assert frequency[0] == pytest.approx(network.START_HZ) and frequency[-1] == pytest.approx(network.STOP_HZ)


@pytest.mark.parametrize("case", list("ABCDEF"))
def test_the_fitted_zero_and_poles_meet_the_symbolic_ones(simulated, case):
    stage, frequency, response = simulated[case]
    zero_error, pole_error = network.fitted_errors(stage, frequency, response)
    assert zero_error <= network.BOUND and pole_error <= network.BOUND


@pytest.mark.parametrize("case", list("DEF"))
def test_the_symbolic_model_with_k_flipped_fails(simulated, case):
    stage, frequency, response = simulated[case]
    flipped = replace(stage, k=-stage.k)
    assert not network.agreement(flipped, frequency, response).holds()


@pytest.mark.parametrize("case", list("ABC"))
def test_flipping_k_leaves_an_uncoupled_case_as_it_is(simulated, case):
    stage, frequency, response = simulated[case]
    assert network.agreement(replace(stage, k=-stage.k), frequency, response).holds()


def test_every_resonance_is_swept_finely(simulated):
    stage, frequency, _ = simulated["D"]
    for natural, damping in zt.resonances(stage):
        near = frequency[np.abs(frequency - natural) < natural * damping]
        assert near.size >= 20


@pytest.mark.parametrize("case", [
    "A", "B", pytest.param("C", marks=pytest.mark.xfail(reason=PZ_GIVES_UP, raises=SimulationError, strict=True)),
    "D", "E", pytest.param("F", marks=pytest.mark.xfail(reason=PZ_GIVES_UP, raises=SimulationError, strict=True)),
])
def test_ngspice_pz_meets_the_symbolic_roots(base, tmp_path, case):
    zero_error, pole_error = network.pz_errors(cases.check_stage(base, case), tmp_path / "pz")
    assert zero_error <= network.BOUND and pole_error <= network.BOUND


def test_the_output_conductance_extension_meets_the_network(base, reference, tmp_path):
    stage = replace(cases.check_stage(base, "F"), g_o=reference.gds)
    frequency, response = network.simulate(stage, tmp_path / "F")
    assert network.agreement(stage, frequency, response).holds()
    assert not network.agreement(replace(stage, g_o=0.0), frequency, response).holds()


def test_case_a_meets_its_hand_figures(simulated):
    # hand figures: R at low frequency, and 1/sqrt(2) of it at 1 / (2 pi R (C_d + C_g))
    stage, frequency, response = simulated["A"]
    assert abs(response[0]) == pytest.approx(stage.r, rel=1e-4)
    corner = 1.0 / (2 * math.pi * stage.r * (stage.c_d + stage.c_g))
    at = np.interp(corner, frequency, np.abs(response))
    assert at / stage.r == pytest.approx(1 / math.sqrt(2), rel=2e-3)


# the deck and the readers

NH = 1e-9
STAGE = zt.Stage(gm=0.02, r=100.0, c_d=2e-14, c_g=8e-14)


def test_the_deck_writes_k_against_zt_sense():
    lines = network.elements(zt.case_stage(STAGE, "F", 0.1 * NH, 0.2 * NH, 0.3))
    assert "lp d g 1e-10" in lines and "ls g r 2e-10" in lines and "k lp ls -0.3" in lines
    assert "k lp ls 0.2" in network.elements(zt.case_stage(STAGE, "E", 0.2 * NH, 0.1 * NH, -0.2))


def test_a_zero_inductance_joins_its_nodes():
    assert network.elements(STAGE) == ["rl d 0 100", "cd d 0 2e-14", "cg d 0 8e-14"]
    shunt = network.elements(zt.case_stage(STAGE, "B", 0.0, 0.3 * NH, 0.0))
    assert shunt[:2] == ["ls d r 3e-10", "rl r 0 100"]


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("frequency v(g) v(g)\n1e7 1.0 0.0\n2e7 1.0 x\n")
    with pytest.raises(SimulationError, match=r"line 3 is not a frequency and a complex value"):
        network.read_sweep(path)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no sweep0.txt"):
        network.read_sweep(tmp_path / "sweep0.txt")


def test_a_pz_search_that_gave_up_fails_even_with_poles_printed():
    log = "Warning: Pole-zero iteration limit reached; giving up after 244 trials\npole(1) = -1e11,0\n"
    with pytest.raises(SimulationError, match="stopped short"):
        network.read_pz(log)


def test_a_pz_search_without_poles_fails():
    with pytest.raises(SimulationError, match="printed no pole"):
        network.read_pz("No. of Data Rows : 1\n")


def test_pz_roots_are_read_in_order():
    zeros, poles = network.read_pz("pole(2) = -2e11,0\npole(1) = -1e11,5e11\nzero(1) = -3e12,0\n")
    assert list(poles) == [complex(-1e11, 5e11), complex(-2e11, 0)] and list(zeros) == [complex(-3e12, 0)]


@pytest.mark.parametrize("where", [0, 2])
def test_the_agreement_finds_the_worst_point_wherever_it_is(where):
    frequency = np.array([1e9, 2e9, 3e9])
    response = zt.transimpedance(STAGE, frequency)
    response[where] *= 1.02
    response[2 - where] *= 1.01 * np.exp(0.005j)
    met = network.agreement(STAGE, frequency, response)
    assert met.magnitude == pytest.approx(0.02) and met.magnitude_hz == frequency[where]
    assert met.phase == pytest.approx(0.005) and met.phase_hz == frequency[2 - where]


@pytest.mark.parametrize("magnitude, phase, holds", [
    (0.0099, 0.0, True), (0.0101, 0.0, False), (0.0, 0.0099, True), (0.0, 0.0101, False),
])
def test_the_bound_is_one_percent_in_magnitude_and_phase(magnitude, phase, holds):
    assert network.Agreement(magnitude, 1e9, phase, 1e9).holds() is holds
