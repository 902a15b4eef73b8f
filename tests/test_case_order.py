import math
from pathlib import Path

import numpy as np
import pytest

from pember_peak.inputs import kit, tech
from pember_peak.inputs.kit import InputError
from pember_peak.peaking import cases, device, order, zt
from pember_peak.simulation import figures, ngspice
from pember_peak.simulation.figures import FigureError
from pember_peak.spirals import layout, model
from pember_peak.spirals.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/cml_la.limits.toml"
LIBRARY = ROOT / "models/inductor2.spice"
NH = 1e-9
BASE = zt.Stage(gm=23.8e-3, r=87.2, c_d=24.5e-15, c_g=87.3e-15, g_o=1.1e-3)
# the reference device at tt, as device.operating_point printed it
DEVICE = device.Device(ids=4.58795e-3, gm=23.819e-3, gds=1.13504e-3, cdd=2.92666e-16, cgg=1.90785e-14,
                       cgsol=1.84946e-14, cgdol=1.72134e-14, cjd=6.96953e-15, vdd=1.2, level=0.8)


def made_up(points) -> tuple:
    """A response on the study's sweep whose level is piecewise linear in log frequency through (Hz, dB) points."""
    frequency = order.sweep()
    where, level = zip(*points)
    level_db = np.interp(np.log10(frequency), np.log10(where), level)
    return frequency, 10 ** (level_db / 20)


def grid(index: int) -> float:
    return float(order.sweep()[index])


def corner() -> ngspice.Corner:
    return ngspice.load_corners(LIMITS)["tt"]


def write_table(path: Path, frequency, gain, columns=order.RESPONSE_COLUMNS) -> Path:
    rows = [" ".join(columns)] + [f"{f:.12e} {g.real:.12e} {g.imag:.12e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")
    return path


# figures on made-up responses

def test_the_bandwidth_is_the_first_crossing_and_not_a_later_one():
    frequency, gain = made_up([(1e7, 0), (1e9, 0), (2e9, -3.5), (4e9, 0), (1e10, 0), (1e11, -20), (2e11, -30)])
    found = order.chain_figures(frequency, gain)
    assert found.bw_ghz == pytest.approx(10 ** (math.log10(2) * 3 / 3.5), rel=1e-6)
    assert found.ripple_db == 0.0


def test_a_response_that_never_falls_3_db_has_no_bandwidth_and_is_refused():
    frequency, gain = made_up([(1e7, 0), (2e11, -2.9)])
    found = order.chain_figures(frequency, gain)
    assert math.isnan(found.bw_ghz)
    assert not found.admissible()
    assert order.cost(found) == 2 * order.REFUSED


@pytest.mark.parametrize("bump, admitted", [(0.99, True), (1.01, False)])
def test_a_case_just_past_1_db_of_ripple_is_refused(bump, admitted):
    frequency, gain = made_up([(1e7, 0), (grid(300), 0), (grid(400), bump), (grid(500), 0), (grid(700), -20),
                               (2e11, -40)])
    found = order.chain_figures(frequency, gain)
    assert found.ripple_db == pytest.approx(bump, abs=1e-9)
    assert found.admissible() is admitted
    assert (order.cost(found) < 0) is admitted
    assert (order.cost(found) > order.REFUSED) is not admitted


@pytest.mark.parametrize("first, second", [(0.6, -0.9), (-0.9, 0.6), (0.9, -0.6), (-0.6, 0.9)])
def test_the_ripple_is_the_largest_deviation_in_either_order(first, second):
    frequency, gain = made_up([(1e7, 0), (grid(300), 0), (grid(350), first), (grid(400), 0), (grid(450), second),
                               (grid(500), 0.2), (grid(550), 0), (grid(700), -20), (2e11, -40)])
    assert order.chain_figures(frequency, gain).ripple_db == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_the_out_of_band_peak_is_the_highest_past_the_crossing_in_either_order(first, second):
    frequency, gain = made_up([(1e7, 0), (grid(300), 0), (grid(400), -10), (grid(450), first), (grid(500), -10),
                               (grid(550), second), (grid(600), -10), (2e11, -40)])
    found = order.chain_figures(frequency, gain)
    assert found.oob_peak_db == pytest.approx(2.0, abs=1e-9)
    assert found.admissible()
    assert not found.admissible(out_of_band=True)


def test_the_widest_admissible_point_costs_least():
    narrow = order.Figures(27.6, 20.0, 0.5, -3.0)
    wide = order.Figures(27.6, 30.0, 1.0, 0.5)
    rippled = order.Figures(27.6, 60.0, 1.2, -3.0)
    assert order.cost(wide) < order.cost(narrow) < order.cost(rippled)
    assert order.cost(wide, out_of_band=True) < order.cost(narrow, out_of_band=True)
    assert order.cost(order.Figures(27.6, 40.0, 0.5, 1.5), out_of_band=True) > order.REFUSED


def test_the_order_holds_only_for_strictly_rising_bandwidths():
    rising = dict(zip(order.ORDER, [7.0, 34.1, 55.5, 64.7, 69.7, 80.6]))
    assert order.holds(rising)
    assert not order.holds({**rising, "D": 64.7})
    assert not order.holds({**rising, "D": 64.7, "E": 69.7})
    assert not order.holds({**rising, "A": 81.0})


# search

def test_each_case_maps_its_searched_values_to_the_network_of_its_rules():
    assert order.network("A", []) == (0.0, 0.0, 0.0)
    assert order.network("B", [0.3]) == (0.0, 0.3, 0.0)
    assert order.network("C", [0.2, 0.3]) == (0.2, 0.3, 0.0)
    assert order.network("D", [0.2, 0.4]) == (0.2, 0.2, 0.4)
    assert order.network("E", [0.2, 0.3, 0.4]) == (0.2, 0.3, -0.4)
    assert order.network("F", [0.2, 0.3, 0.4]) == (0.2, 0.3, 0.4)
    with pytest.raises(InputError, match="case 'G'"):
        order.network("G", [])


def test_case_a_matches_five_like_real_poles():
    # the crossing is at exactly 3 dB, where f_p sqrt(2^(1/5) - 1) is the half-power point 0.18 % above it
    choice = order.search(BASE, "A")
    pole = (1 + BASE.r * BASE.g_o) / (2 * math.pi * BASE.r * (BASE.c_d + BASE.c_g))
    assert choice.evaluations == 0
    assert choice.figures.bw_ghz * 1e9 == pytest.approx(pole * math.sqrt(10 ** (0.3 / 5) - 1), rel=1e-4)
    assert choice.figures.bw_ghz * 1e9 == pytest.approx(pole * math.sqrt(2 ** (1 / 5) - 1), rel=2e-3)
    assert choice.figures.ripple_db == 0.0


def test_a_shunt_search_meets_the_ripple_bound_within_its_budget():
    choice = order.search(BASE, "B")
    assert choice.figures.admissible()
    assert choice.figures.ripple_db == pytest.approx(order.RIPPLE_DB, abs=0.01)
    assert choice.evaluations <= (order.GENERATIONS + 1) * order.POPULATION
    assert choice.figures.bw_ghz > order.search(BASE, "A").figures.bw_ghz * 2
    assert choice.at_bound() == []


# decks

def test_the_deck_gives_k_the_opposite_sign_on_the_zt_senses():
    transformer = zt.case_stage(BASE, "F", 0.1 * NH, 0.2 * NH, 0.3)
    coil = cases.check_stage(BASE, "E")
    deck = order.chain_deck(DEVICE, transformer, corner())
    assert "lp1 d1 g2 1e-10" in deck and "ls1 g2 r1 2e-10" in deck
    assert "kc1 lp1 ls1 -0.3\n" in deck
    assert "kc1 lp1 ls1 0.2\n" in order.chain_deck(DEVICE, coil, corner())
    assert "kc lp ls -0.3\n" in order.stage_deck(transformer)


def test_the_coupled_coils_carry_the_same_k_on_their_own_inductances():
    stage = zt.case_stage(BASE, "F", 0.1 * NH, 0.2 * NH, 0.3)
    coil = Spiral(2.0, 2.1, 30.0, 2)
    elements = model.Elements(0.1 * NH, 4.0, 1e-15, 1e-14, 1e3, 1e-15)
    deck = order.chain_deck(DEVICE, stage, corner(), {"l_p": (coil, elements), "l_s": (coil, elements)}, LIBRARY)
    assert "xlp1 d1 g2 0 inductor2 w=2u s=2.1u d=30u nr_r=2" in deck
    assert "kc1 L.xlp1.L1 L.xls1.L1 -0.3\n" in deck
    assert f".include {LIBRARY.resolve()}" in deck


def test_unpeaked_stages_join_their_ports():
    deck = order.chain_deck(DEVICE, BASE, corner())
    assert "xm1 g2 g1 0 0 sg13_lv_nmos w=40u l=0.13u ng=8" in deck
    assert f"rl1 vdd g2 {DEVICE.load_ohm:.12g}" in deck
    assert "lp1" not in deck and "kc1" not in deck


# responses and levels

def test_a_missing_response_fails(tmp_path):
    with pytest.raises(FigureError, match="no such data file"):
        order.response_figures(tmp_path / order.RESPONSE_FILE)


def test_a_garbled_response_fails(tmp_path):
    frequency, gain = made_up([(1e7, 0), (1e10, 0), (2e11, -40)])
    path = write_table(tmp_path / order.RESPONSE_FILE, frequency, gain)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="not a row of numbers"):
        order.response_figures(path)


@pytest.mark.parametrize("start, stop, count, message", [
    (1e7, 1e11, 401, "ends at 1e\\+11 Hz"),
    (1e7, 2e11, 200, "points per decade"),
    (1e8, 2e11, 700, "starts at 1e\\+08 Hz"),
])
def test_a_response_off_the_sweep_fails(tmp_path, start, stop, count, message):
    frequency = np.logspace(math.log10(start), math.log10(stop), count)
    gain = 1 / (1 + 1j * frequency / 1e10)
    with pytest.raises(FigureError, match=message):
        order.response_figures(write_table(tmp_path / order.RESPONSE_FILE, frequency, gain))


def test_a_response_without_a_crossing_fails(tmp_path):
    frequency, gain = made_up([(1e7, 0), (2e11, -2.5)])
    with pytest.raises(order.OrderError, match="never falls 3 dB"):
        order.response_figures(write_table(tmp_path / order.RESPONSE_FILE, frequency, gain))


def test_a_level_off_the_reference_fails():
    values = {name: 0.8 for name in order.level_names()}
    order.check_levels(values, 0.8, "run")
    with pytest.raises(order.OrderError, match="level3 sits at 0.8020 V"):
        order.check_levels({**values, "level3": 0.802}, 0.8, "run")


@pytest.mark.slow
def test_an_ngspice_run_that_writes_no_response_fails(tmp_path, monkeypatch):
    levels = "\n".join(f'echo "{name} = 0.8"' for name in order.level_names())
    monkeypatch.setattr(order, "chain_deck", lambda *arguments: f"* no response\nr1 a 0 1\n.control\nop\n{levels}\n"
                                                                ".endc\n.end\n")
    with pytest.raises(FigureError, match="no such data file"):
        order.simulate(DEVICE, BASE, corner(), tmp_path / "run")


# ngspice against zt

@pytest.mark.slow
@pytest.mark.parametrize("case", ["E", "F"])
def test_the_one_stage_deck_matches_zt_and_not_the_opposite_sign(case, tmp_path):
    stage = cases.check_stage(BASE, case)
    assert order.stage_mismatch(stage, tmp_path / "run") < 1e-6

    run = ngspice.run(order.stage_deck(stage), folder=tmp_path / "again")
    table = figures.read_table(run.folder / order.STAGE_FILE, order.STAGE_COLUMNS)
    found = table[:, 1] + 1j * table[:, 2]
    opposite = zt.transimpedance(zt.Stage(**{**stage.__dict__, "k": -stage.k}), table[:, 0])
    assert np.max(np.abs(found - opposite) / np.abs(opposite)) > 0.05


# coils

@pytest.fixture(scope="module")
def coil_values():
    technology = tech.load()
    return model.coefficients(technology), layout.coil_rules(technology, kit.drc_rules(kit.kit_root()))


@pytest.mark.slow
@pytest.mark.parametrize("inductance", [30e-12, 230e-12, 450e-12, 1.5 * NH])
def test_each_coil_is_drawable_and_within_1_percent(coil_values, inductance):
    values, rules = coil_values
    coil, elements = order.coil_for(inductance, values, rules)
    layout.check(coil, rules)
    assert elements.inductance == pytest.approx(inductance, rel=order.COIL_TOLERANCE)
    assert elements.inductance == pytest.approx(model.inductance(coil, values))


@pytest.mark.slow
def test_a_coil_beyond_the_range_is_refused(coil_values):
    with pytest.raises(order.OrderError, match="comes within 1% of 50 nH"):
        order.coil_for(50 * NH, *coil_values)


@pytest.mark.parametrize("first, second", [(10e-15, 20e-15), (20e-15, 10e-15)])
def test_the_coil_of_least_capacitance_is_taken_in_either_order(first, second):
    coils = [Spiral(2.0, 2.1, 30.0, 2), Spiral(2.0, 2.1, 60.0, 1)]
    candidates = [(coil, model.Elements(0.3 * NH, 1.0, 0.0, capacitance, 1e3, 1e-15))
                  for coil, capacitance in zip(coils, (first, second))]
    chosen, elements = order.least_capacitance(candidates)
    assert elements.to_substrate == 10e-15
    assert chosen == coils[0 if first < second else 1]


@pytest.mark.slow
def test_a_chain_of_spiral_models_keeps_every_gate_at_the_level(coil_values, tmp_path):
    stage = zt.case_stage(device.stage(DEVICE), "C", 0.4 * NH, 0.33 * NH, 0.0)
    coils = order.coils_for(stage, *coil_values)
    found = order.simulate(DEVICE, stage, corner(), tmp_path / "run", coils, LIBRARY)
    assert math.isfinite(found.bw_ghz)


# the invariant

@pytest.fixture(scope="module")
def bandwidths(tmp_path_factory):
    folder = tmp_path_factory.mktemp("case_order")
    reference = device.operating_point("tt", folder / "op", ROOT)
    base = device.stage(reference)
    found = {}
    for case in order.CASES:
        choice = order.search(base, case)
        found[case] = order.simulate(reference, choice.stage, corner(), folder / case).bw_ghz
    return found


@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="on the reference device at tt the ngspice bandwidths rise as "
                   "A < B < E < F < D < C (A 5.65, B 14.76, C 51.44, D 50.86, E 29.79, F 35.82 GHz)")
def test_the_bandwidths_rise_in_the_paper_order(bandwidths):
    shown = ", ".join(f"{case} {bandwidths[case]:.2f}" for case in order.CASES)
    print(f"ngspice bandwidths: {shown} GHz")
    assert order.holds(bandwidths), f"{' < '.join(order.ORDER)} does not hold: {shown} GHz"
