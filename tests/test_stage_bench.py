import math
import re
from pathlib import Path

import pytest

from pember_peak import figures, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = [ROOT / "cells/cml_stage.spice"]
QUANTITIES = ("gm", "gds", "ids", "cgg", "cgd", "cgsol", "cgdol")

pytestmark = pytest.mark.slow


def tt():
    return ngspice.load_corners(ROOT / "signoff/cml_la.limits.toml")["tt"]


def pair_units(side: str) -> list:
    text = (ROOT / "cells/cml_stage.spice").read_text()
    return [name.lower() for name in re.findall(rf"^(XM{side}\d+) ", text, re.MULTILINE)]


def ac_deck(extra_netlist: str = "", before_sweep: str = "") -> str:
    deck = ngspice.bench_deck(ROOT / "benches/stage_ac.sp", tt(), CELLS)
    if extra_netlist:
        deck = deck.replace("\n.control\n", f"\n{extra_netlist}\n.control\n", 1)
    if before_sweep:
        deck = re.sub(r"^(ac dec )", lambda match: f"{before_sweep}\n{match.group(1)}", deck, count=1,
                      flags=re.MULTILINE)
    return deck


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """The ac bench at tt, with ngspice's own operating values of the inp-side pair units printed before the sweep."""
    lines = ["op", "let out_level = v(outn)", "let top_level = v(vdd)", "print out_level top_level"]
    for unit in pair_units("A"):
        for quantity in QUANTITIES:
            lines.append(f"let {unit}_{quantity} = @n.xdut.{unit}.nsg13_lv_nmos[{quantity}]")
            lines.append(f"print {unit}_{quantity}")
    run = ngspice.run(ac_deck(before_sweep="\n".join(lines)), folder=tmp_path_factory.mktemp("ac") / "run")
    bench = figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))
    return run.values, bench


def side_sum(values: dict, quantity: str) -> float:
    return sum(values[f"{unit}_{quantity}"] for unit in pair_units("A"))


def hand_gain(values: dict) -> float:
    load = (values["top_level"] - values["out_level"]) / side_sum(values, "ids")
    return side_sum(values, "gm") / (1.0 / load + side_sum(values, "gds"))


def test_schematic_simulates_at_tt(tmp_path):
    run = ngspice.run(ngspice.bench_deck(ROOT / "benches/stage_op.sp", tt(), CELLS),
                      expect=["out_cm", "tail_vds", "idd_ma", "tail_vds_ctle_lo", "tail_vds_ctle_hi",
                              "idd_ma_ctle_lo", "idd_ma_ctle_hi"], folder=tmp_path / "run")
    values = run.values
    assert 0.8 < values["out_cm"] < 1.2
    assert values["tail_vds_ctle_lo"] < values["tail_vds"]
    assert 0.1 < values["tail_vds_ctle_lo"] < values["tail_vds_ctle_hi"]
    assert 1.0 < values["idd_ma"] < 3.6


def test_pair_has_units_on_both_sides():
    assert len(pair_units("A")) == len(pair_units("B")) > 0


def test_hand_gain_agrees_with_ac_bench(operating_point):
    values, bench = operating_point
    hand_db = 20.0 * math.log10(hand_gain(values))
    assert hand_db == pytest.approx(bench["gain_db"], rel=0.05)


def test_hand_input_capacitance_agrees_with_ac_bench(operating_point):
    values, bench = operating_point
    gain = hand_gain(values)
    # the drain moves by -gain times the gate, so the gate-drain terms count 1 + gain times
    total = sum(
        values[f"{unit}_cgg"] + values[f"{unit}_cgsol"] + values[f"{unit}_cgdol"]
        + gain * (values[f"{unit}_cgd"] + values[f"{unit}_cgdol"])
        for unit in pair_units("A"))
    assert total * 1e15 == pytest.approx(bench["cin_ff"], rel=0.05)


def test_tied_outputs_give_low_gain_and_no_error(tmp_path):
    run = ngspice.run(ac_deck(extra_netlist="vtie outp outn 0"), folder=tmp_path / "run")
    result = figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))
    assert result["gain_db"] < -200.0
    assert math.isnan(result["bw_ghz"])
    assert result["cin_ff"] > 0.0


def test_transient_bench_settles_at_tt(tmp_path):
    run = ngspice.run(ngspice.bench_deck(ROOT / "benches/stage_tran.sp", tt(), CELLS), folder=tmp_path / "run")
    transient = figures.read_transient(run.folder / figures.TRAN_FILE)
    assert sorted({int(value) for value in transient.window if value == int(value)} - {0}) == list(range(1, 8))
    assert 0.2 < transient.vdiff.max() < 1.0
    assert figures.ring_mv(transient) < 1.0


def test_transient_bench_catches_an_oscillating_output(tmp_path):
    # a cross-coupled pair with a 2 nH tank across the outputs outweighs the 484 ohm of the loads
    oscillator = "\n".join([
        "ltank outp outn 2n",
        "xcrossp outp outn xtail 0 sg13_lv_nmos w=20u l=0.13u ng=4",
        "xcrossn outn outp xtail 0 sg13_lv_nmos w=20u l=0.13u ng=4",
        "itank xtail 0 3m",
    ])
    deck = ngspice.bench_deck(ROOT / "benches/stage_tran.sp", tt(), CELLS)
    deck = deck.replace("\n.control\n", f"\n{oscillator}\n.control\n", 1)
    run = ngspice.run(deck, folder=tmp_path / "run")
    assert figures.ring_mv(figures.read_transient(run.folder / figures.TRAN_FILE)) > 1.0
