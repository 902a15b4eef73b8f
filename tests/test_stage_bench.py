import math
import re
from pathlib import Path

import numpy as np
import pytest

from pember_peak import cli
from pember_peak.extraction import extract
from pember_peak.inputs import spec
from pember_peak.simulation import decks as benches, figures, ngspice
from pember_peak.inputs.kit import read_toml

ROOT = Path(__file__).resolve().parents[1]
STAGES = ("cml_stage1", "cml_stage2", "cml_stage3")
CELLS = [*(ROOT / f"cells/{cell}.spice" for cell in STAGES), ROOT / "models/inductor2.spice"]
QUANTITIES = ("gm", "gds", "ids", "cgg", "cgd", "cgsol", "cgdol")
MARGINS = ("tail_margin", "tail_margin_ctle_lo", "tail_margin_ctle_hi")
LAST = 3

pytestmark = pytest.mark.slow


def corner(name: str = "tt"):
    return ngspice.load_corners(ROOT / "signoff/cml_la.limits.toml")[name]


def tt():
    return corner("tt")


def edited(deck: str, old: str, new: str) -> str:
    assert deck.count(old) == 1, f"the deck does not hold {old!r} once"
    return deck.replace(old, new)


def softened(deck: str, units: int) -> str:
    """The deck with every stage's reference cut from eight tail units to the given number, at the same density."""
    deck, count = re.subn(r"^(iref\d+ \S+ \S+) \{8\*iunit\}$", rf"\1 {{{units}*iunit}}", deck, flags=re.MULTILINE)
    assert count == len(STAGES), "the deck does not feed each stage's reference with 8*iunit"
    deck, count = re.subn(r"^(xref\d+ .* ng=2) m=8$", rf"\1 m={units}", deck, flags=re.MULTILINE)
    assert count == len(STAGES), "the deck does not hold each stage's reference as eight tail units"
    return deck


def pair_units(side: str) -> list:
    text = (ROOT / f"cells/cml_stage{LAST}.spice").read_text()
    return [name.lower() for name in re.findall(rf"^(XM{side}\d+) ", text, re.MULTILINE)]


def bench_param(deck: str, name: str) -> float:
    """A .param of the deck given in milli-units, in base units."""
    match = re.search(rf"^\.param .*\b{name}=([0-9.]+)m\b", deck, re.MULTILINE)
    assert match, f"the deck sets no {name} in milli-units"
    return float(match.group(1)) * 1e-3


def ac_deck(extra_netlist: str = "", before_sweep: str = "", bench: str = "stage1_ac") -> str:
    deck = ngspice.bench_deck(ROOT / f"benches/{bench}.sp", tt(), CELLS)
    if extra_netlist:
        deck = deck.replace("\n.control\n", f"\n{extra_netlist}\n.control\n", 1)
    if before_sweep:
        deck = re.sub(r"^(ac dec )", lambda match: f"{before_sweep}\n{match.group(1)}", deck, count=1,
                      flags=re.MULTILINE)
    return deck


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """The last stage's ac bench at tt, with ngspice's own operating values of its inp-side pair units printed
    before the sweep.

    The hand checks run into cload alone, where the output pole lies far enough above 1 GHz that the Miller
    term takes the gain at 10 MHz.
    """
    lines = ["op", f"let out_level = v(out{LAST}n)", f"let top_level = v(vdd{LAST})", "print out_level top_level"]
    for unit in pair_units("A"):
        for quantity in QUANTITIES:
            lines.append(f"let {unit}_{quantity} = @n.xstage{LAST}.{unit}.nsg13_lv_nmos[{quantity}]")
            lines.append(f"print {unit}_{quantity}")
    deck = ac_deck(before_sweep="\n".join(lines), bench=f"stage{LAST}_ac")
    run = ngspice.run(deck, folder=tmp_path_factory.mktemp("ac") / "run")
    bench = figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))
    return run.values, bench


@pytest.fixture(scope="module")
def like_loaded(tmp_path_factory):
    run = ngspice.run(ac_deck(), folder=tmp_path_factory.mktemp("ac_like") / "run")
    return figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))


@pytest.fixture(scope="module")
def cload_loaded(tmp_path_factory):
    """Stage 1's ac bench with stage 1 driving cload alone.

    Stage 2 still takes stage 1's outputs through ideal unity buffers, so that every operating point of the
    chain stays as it was.
    """
    deck = ac_deck()
    for side in "pn":
        deck = edited(deck, f"vsense2{side} out1{side} in2{side} 0\n",
                      f"ebuffer{side} buffer{side} 0 out1{side} 0 1\nvsense2{side} buffer{side} in2{side} 0\n"
                      f"cnext{side} out1{side} 0 {{cload}}\n")
    run = ngspice.run(deck, folder=tmp_path_factory.mktemp("ac_cload") / "run")
    return figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))


def side_sum(values: dict, quantity: str) -> float:
    return sum(values[f"{unit}_{quantity}"] for unit in pair_units("A"))


def hand_gain(values: dict) -> float:
    load = (values["top_level"] - values["out_level"]) / side_sum(values, "ids")
    return side_sum(values, "gm") / (1.0 / load + side_sum(values, "gds"))


def test_schematic_simulates_at_tt(tmp_path):
    deck = ngspice.bench_deck(ROOT / "benches/stage1_op.sp", tt(), CELLS)
    deck = edited(deck, "print in_cm out_cm tail_vds tail_margin\n",
                  f"print in_cm out_cm tail_vds tail_margin\nlet chain_cm = (v(out{LAST}p)+v(out{LAST}n))/2\n"
                  "print chain_cm\n")
    run = ngspice.run(deck, expect=["in_cm", "out_cm", "chain_cm", "tail_vds", "idd_ma", "tail_vds_ctle_lo",
                                    "tail_vds_ctle_hi", "idd_ma_ctle_lo", "idd_ma_ctle_hi", *MARGINS],
                      folder=tmp_path / "run")
    values = run.values
    assert 0.8 < values["out_cm"] < 1.2
    # the stages are tapered, so stage 1's input sits at the last stage's output level, not at its own
    assert values["in_cm"] == pytest.approx(values["chain_cm"], abs=1e-4)
    assert values["tail_vds_ctle_lo"] < values["tail_vds"]
    assert 0.1 < values["tail_vds_ctle_lo"] < values["tail_vds_ctle_hi"]
    assert 1.0 < values["idd_ma"] < 3.6
    assert all(values[name] > 0 for name in MARGINS)
    assert values["tail_margin_ctle_lo"] < values["tail_margin"]


def tail_unit() -> str:
    return benches.tail_unit(spec.load(ROOT / "specs/cml_la.toml").stages[0].sizes)


def knee(vds: np.ndarray, ids: np.ndarray) -> float:
    """Lowest Vds at which gds has fallen to a tenth of its value at Vds = 0, interpolated between samples.

    Over tail gate voltages of 0.40 to 0.47 V at tt, slow and fast this lies within 11 mV of the model's vdss,
    and within 3 mV at the tail's bias at tt, while the saturated gds of the 0.2 um tail stays at 4 to 7 % of
    its value at Vds = 0.
    """
    gds = np.gradient(ids, vds)
    level = 0.1 * gds[0]
    below = np.nonzero(gds <= level)[0]
    assert below.size and below[0] > 0, "gds never falls to a tenth of its value at Vds = 0"
    upper = below[0]
    lower = upper - 1
    fraction = (gds[lower] - level) / (gds[lower] - gds[upper])
    return float(vds[lower] + fraction * (vds[upper] - vds[lower]))


def test_tail_margin_agrees_with_the_unit_knee(tmp_path):
    op_deck = ngspice.bench_deck(ROOT / "benches/stage1_op.sp", tt(), CELLS)
    op_deck = edited(op_deck, "print in_cm out_cm tail_vds tail_margin\n",
                     "print in_cm out_cm tail_vds tail_margin\nlet tail_gate = v(ref1)\nprint tail_gate\n")
    bias = ngspice.run(op_deck, expect=["tail_vds", "tail_margin", "tail_gate"], folder=tmp_path / "op").values

    sweep = "\n".join([
        "* one tail unit's output characteristic",
        ngspice.header(tt()).rstrip(),
        f"vgate gate 0 {bias['tail_gate']!r}",
        "vdrain drain 0 0",
        f"xunit drain gate 0 0 {tail_unit()}",
        ".control",
        "dc vdrain 0 0.6 1m",
        "let ids = -i(vdrain)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata unit_ids.txt ids",
        ".endc",
        ".end",
    ]) + "\n"
    run = ngspice.run(sweep, folder=tmp_path / "unit")
    table = np.loadtxt(run.folder / "unit_ids.txt", skiprows=1)
    assert table.shape == (601, 2)

    # 15 mV holds the knee's 11 mV spread about vdss; a swapped sign moves the margin by 0.4 V, and the
    # stage's net nearest the tail, the tail's gate, sits 86 mV above it at tt
    expected = bias["tail_vds"] - knee(table[:, 0], table[:, 1])
    assert bias["tail_margin"] == pytest.approx(expected, abs=0.015)


def margin_rows() -> dict:
    rows = read_toml(ROOT / "signoff/cml_la.toml")["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows
            if row["figure"].startswith("stage1_op.tail_margin")}


def test_margin_rows_fail_a_tail_in_triode(tmp_path):
    rows = margin_rows()
    assert set(rows) == set(MARGINS)

    # at slow, twice the bench's current into each reference pulls the tail under its vdss
    deck = ngspice.bench_deck(ROOT / "benches/stage1_op.sp", corner("slow"), CELLS)
    unit = bench_param(deck, "iunit")
    deck = edited(deck, f".param iunit={unit * 1e3:g}m\n", f".param iunit={2 * unit * 1e3:g}m\n")
    values = ngspice.run(deck, expect=["tail_vds", *MARGINS], folder=tmp_path / "run").values

    assert values["tail_margin"] < 0
    assert values["tail_margin_ctle_lo"] < 0
    failing = {rows[name]["name"] for name in MARGINS if values[name] < rows[name]["min"]}
    assert {"stage1_tail_margin", "stage1_tail_margin_ctle_lo"} <= failing
    # the old Vds floor alone passes this tail
    assert values["tail_vds"] > 0.1


def test_pair_has_units_on_both_sides():
    assert len(pair_units("A")) == len(pair_units("B")) > 0


def test_hand_gain_agrees_with_ac_bench(operating_point):
    values, bench = operating_point
    hand_db = 20.0 * math.log10(hand_gain(values))
    assert hand_db == pytest.approx(bench["gain_db"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="stage 2's input narrows stage 1's bandwidth at tt only from 10.22 GHz "
                   "(stage 1 driving cload alone) to 8.36 GHz, 0.82 of it, above the 0.8 that this case asks")
def test_like_stage_loads_only_at_high_frequency(like_loaded, cload_loaded):
    print(f"stage 1 at tt driving stage 2: {like_loaded['gain_db']:.4f} dB, {like_loaded['bw_ghz']:.2f} GHz; "
          f"driving cload alone: {cload_loaded['gain_db']:.4f} dB, {cload_loaded['bw_ghz']:.2f} GHz")
    assert like_loaded["gain_db"] == pytest.approx(cload_loaded["gain_db"], abs=0.01)
    assert like_loaded["bw_ghz"] < 0.8 * cload_loaded["bw_ghz"]


def test_input_conductance_stays_positive_at_tt(operating_point, like_loaded):
    _, last = operating_point
    assert like_loaded["gin_min_ms"] >= 0
    assert last["gin_min_ms"] >= 0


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
    run = ngspice.run(ac_deck(extra_netlist="vtie out1p out1n 0"), folder=tmp_path / "run")
    result = figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))
    assert result["gain_db"] < -200.0
    assert math.isnan(result["bw_ghz"])
    assert result["cin_ff"] > 0.0


@pytest.fixture(scope="module")
def transient_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tran") / "run"
    run = ngspice.run(ngspice.bench_deck(ROOT / "benches/stage1_tran.sp", tt(), CELLS), folder=folder)
    return figures.read_transient(run.folder / figures.TRAN_FILE)


def test_transient_bench_shows_every_step_at_tt(transient_tt, like_loaded):
    windows = {int(value) for value in transient_tt.window if value == int(value)} - {0}
    assert sorted(windows) == list(figures.WINDOWS)
    assert transient_tt.time[-1] == pytest.approx(8 * 3e-9)
    assert 0.2 < transient_tt.vdiff.max() < 1.0

    # the small step times stage 1's gain on its ac bench, in the bounds that 20 and 30 mV set about 26.5 mV
    step = bench_param((ROOT / "benches/stage1_tran.sp").read_text(), "smallstep")
    expected = step * 10.0 ** (like_loaded["gain_db"] / 20.0)
    final = transient_tt.vdiff[transient_tt.time > 23e-9]
    assert 0.02 / 0.0265 < final.mean() / expected < 0.03 / 0.0265


def test_transient_stop_follows_hold(tmp_path):
    deck = ngspice.bench_deck(ROOT / "benches/stage1_tran.sp", tt(), CELLS)
    deck = edited(deck, ".param hold=3n ", ".param hold=2n ")
    run = ngspice.run(deck, folder=tmp_path / "run")
    transient = figures.read_transient(run.folder / figures.TRAN_FILE)
    assert transient.time[-1] == pytest.approx(8 * 2e-9)
    assert sorted({int(value) for value in transient.window if value == int(value)} - {0}) == list(figures.WINDOWS)


def test_transient_bench_settles_at_tt(transient_tt):
    assert figures.ring_mv(transient_tt) < 1.0
    assert figures.settle_ns(transient_tt) < 1.0


def test_transient_bench_catches_an_oscillating_output(tmp_path):
    # a cross-coupled pair with a 2 nH tank across the outputs outweighs the 484 ohm of the loads
    oscillator = "\n".join([
        "ltank out1p out1n 2n",
        "xcrossp out1p out1n xtail 0 sg13_lv_nmos w=20u l=0.13u ng=4",
        "xcrossn out1n out1p xtail 0 sg13_lv_nmos w=20u l=0.13u ng=4",
        "itank xtail 0 3m",
    ])
    deck = ngspice.bench_deck(ROOT / "benches/stage1_tran.sp", tt(), CELLS)
    deck = deck.replace("\n.control\n", f"\n{oscillator}\n.control\n", 1)
    run = ngspice.run(deck, folder=tmp_path / "run")
    assert figures.ring_mv(figures.read_transient(run.folder / figures.TRAN_FILE)) > 1.0


def test_transient_bench_catches_a_soft_tail_reference(tmp_path):
    # one tail unit at iunit holds the same current as the bench's eight, at eight times the impedance; the
    # sized tails hold fewer units, so this reference is less soft than before and rings under the row at tt and
    # slow, and fast is run
    deck = softened(ngspice.bench_deck(ROOT / "benches/stage1_tran.sp", corner("fast"), CELLS), 1)
    run = ngspice.run(deck, folder=tmp_path / "run")
    ring = figures.ring_mv(figures.read_transient(run.folder / figures.TRAN_FILE))
    print(f"ring with one-unit references at fast: {ring:.2f} mV")
    assert ring > 1.0


@pytest.mark.xfail(strict=True, reason="with each stage on its own reference, four of its tail units leave 0.020 mV "
                   "at slow on the extracted chain; the 1.28 mV that this case found came from four units shared by "
                   "a stage and its load stage")
def test_four_unit_reference_fails_the_ring_row_on_the_extracted_stage(tmp_path):
    """The chain's own netlists at slow, with each stage's reference cut from eight tail units to four."""
    project = tmp_path / "project"
    cli.build(ROOT / "specs/cml_la.toml", project)
    netlists = [extract.extract(cell, project / f"build/gds/{cell}.gds", project / f"cells/{cell}.spice",
                                project / f"build/own/{cell}.spice", tmp_path / f"scratch_{cell}", parasitics="rc")
                for cell in STAGES]
    deck = ngspice.bench_deck(ROOT / "benches/stage1_tran.sp", corner("slow"),
                              [*netlists, ROOT / "models/inductor2.spice"])
    run = ngspice.run(softened(deck, 4), folder=tmp_path / "run")
    ring = figures.ring_mv(figures.read_transient(run.folder / figures.TRAN_FILE))
    print(f"ring with four-unit references at slow on the extracted chain: {ring:.3f} mV")
    assert ring > 1.0


def settle_row(position: int) -> dict:
    rows = read_toml(ROOT / "signoff/cml_la.toml")["spec"]
    return next(row for row in rows if row["figure"] == f"stage{position}_tran.settle_ns")


# capacitors from each of stage 2's inputs to the output on its own side turn its input conductance negative;
# 800 fF leaves stage 2 settling slowly after the small step, while its ring after the large steps stays under 1 mV
UNSTABLE = "cxp in2p out2p 800f\ncxn in2n out2n 800f"


def test_unstable_stage_fails_the_settle_row(tmp_path):
    row = settle_row(2)
    deck = ngspice.bench_deck(ROOT / "benches/stage2_tran.sp", tt(), CELLS)
    deck = edited(deck, "\n.control\n", f"\n{UNSTABLE}\n.control\n")
    run = ngspice.run(deck, folder=tmp_path / "run")
    transient = figures.read_transient(run.folder / figures.TRAN_FILE)
    settle = figures.settle_ns(transient)
    print(f"stage 2 with cross-coupled capacitors at tt: settle_ns {settle:.3f}, ring_mv "
          f"{figures.ring_mv(transient):.3f}")
    assert settle > row["max"]


def test_unstable_stage_shows_negative_input_conductance(tmp_path):
    run = ngspice.run(ac_deck(extra_netlist=UNSTABLE, bench="stage2_ac"), folder=tmp_path / "run")
    result = figures.ac_figures(figures.read_response(run.folder / figures.AC_FILE))
    print(f"stage 2 with cross-coupled capacitors at tt: gin_min_ms {result['gin_min_ms']:.3f}")
    assert result["gin_min_ms"] < 0
