from dataclasses import dataclass
from pathlib import Path

import pytest

from pember_peak import cli
from pember_peak.extraction import extract
from pember_peak.simulation import ngspice
from pember_peak.simulation.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CELL = "cml_stage1"
SCHEMATIC = ROOT / f"cells/{CELL}.spice"
# the stages after the first, on their schematics
LOADS = [ROOT / "cells/cml_stage2.spice", ROOT / "cells/cml_stage3.spice"]
SPIRALS = ROOT / "models/inductor2.spice"
SIDES = ("outp", "outn")
DEVICE = "sg13_lv_nmos"
QUANTITIES = ("sdint", "cjd", "cjs")
PROBE_AFTER = "print in_cm out_cm tail_vds tail_margin\n"
SIDE_BOUND = 0.03
SCHEMATIC_BOUND = 0.10


@dataclass(frozen=True)
class Junction:
    device: str
    terminal: str
    side: str


def output_junctions(text: str, cell: str = CELL) -> list:
    """The drain and source terminals of the cell's sg13_lv_nmos devices that sit on a piece of outp or outn."""
    found, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1:2] == [cell]:
            inside = True
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or len(fields) < 6 or fields[5].lower() != DEVICE:
            continue
        for terminal, node in (("d", fields[1]), ("s", fields[3])):
            net = node.lower().split(".", 1)[0]
            if net in SIDES:
                found.append(Junction(fields[0].lower(), terminal, net))
    return found


def printed_names(junctions: list) -> list:
    return [f"{device}_{quantity}" for device in sorted({item.device for item in junctions})
            for quantity in QUANTITIES]


def printed(values: dict, name: str) -> float:
    if name not in values:
        raise SimulationError(f"ngspice printed no {name}")
    return values[name]


def terminal_junction(values: dict, item: Junction) -> float:
    # PSP reports cjd and cjs with its drain on whichever terminal sits higher; sdint = -1 says it has swapped
    # the instance's drain and source, which Magic does on every other finger of the pair
    orientation = printed(values, f"{item.device}_sdint")
    if orientation not in (1.0, -1.0):
        raise SimulationError(f"{item.device} has sdint = {orientation}, neither +1 nor -1")
    own = "cjd" if item.terminal == "d" else "cjs"
    other = "cjs" if item.terminal == "d" else "cjd"
    return printed(values, f"{item.device}_{own if orientation > 0 else other}")


def side_sums(values: dict, junctions: list) -> dict:
    sums = {side: 0.0 for side in SIDES}
    for item in junctions:
        sums[item.side] += terminal_junction(values, item)
    return sums


def spread(first: float, second: float) -> float:
    if not (first > 0 and second > 0):
        raise ValueError(f"junction sums must be positive, not {first} and {second}")
    return abs(first - second) / min(first, second)


def agree(first: float, second: float, bound: float) -> bool:
    return spread(first, second) <= bound


def junction_deck(cells: list, junctions: list) -> str:
    deck = ngspice.bench_deck(ROOT / "benches/stage1_op.sp", ngspice.load_corners(
        ROOT / "signoff/cml_la.limits.toml")["slow"], cells)
    assert deck.count(PROBE_AFTER) == 1, f"the bench does not print {PROBE_AFTER.strip()!r} once"

    # Probe right after the operating point at the output common mode and drop the supply and ctle sweeps,
    # which move the inputs elsewhere.
    head, _, _ = deck.partition(PROBE_AFTER)
    lines = []
    for name in printed_names(junctions):
        device, quantity = name.rsplit("_", 1)
        lines.append(f"let {name} = @n.xstage1.{device}.n{DEVICE}[{quantity}]")
        lines.append(f"print {name}")
    return head + PROBE_AFTER + "\n".join(lines) + "\n.endc\n.end\n"


def junction_sums(netlist: Path, folder: Path) -> tuple:
    junctions = output_junctions(netlist.read_text())
    run = ngspice.run(junction_deck([netlist, *LOADS, SPIRALS], junctions), folder=folder,
                      expect=["out_cm", *printed_names(junctions)])
    return junctions, side_sums(run.values, junctions)


def femto(value: float) -> str:
    return f"{value * 1e15:.2f} fF"


@pytest.mark.slow
def test_extracted_output_junctions_match_each_other_and_the_schematic(tmp_path):
    project = tmp_path / "project"
    cli.build(ROOT / "specs/cml_la.toml", project)
    netlist = extract.extract(CELL, project / f"build/gds/{CELL}.gds", project / f"cells/{CELL}.spice",
                              project / f"build/own/{CELL}.spice", tmp_path / "scratch", parasitics="rc")

    extracted_junctions, extracted = junction_sums(netlist, tmp_path / "extracted")
    schematic_junctions, schematic = junction_sums(SCHEMATIC, tmp_path / "schematic")

    for side in SIDES:
        print(f"slow, {side}: extracted {femto(extracted[side])}, schematic {femto(schematic[side])}")

    # one terminal per finger
    units = {side: sum(1 for item in schematic_junctions if item.side == side) for side in SIDES}
    fingers = {side: sum(1 for item in extracted_junctions if item.side == side) for side in SIDES}
    assert units["outp"] == units["outn"] > 0
    assert all(item.terminal == "d" for item in schematic_junctions)
    assert fingers == {side: 2 * units[side] for side in SIDES}

    assert agree(extracted["outp"], extracted["outn"], SIDE_BOUND), (
        f"extracted outp {femto(extracted['outp'])} and outn {femto(extracted['outn'])} differ by "
        f"{spread(extracted['outp'], extracted['outn']):.1%}")
    for side in SIDES:
        assert agree(extracted[side], schematic[side], SCHEMATIC_BOUND), (
            f"{side}: extracted {femto(extracted[side])} against schematic {femto(schematic[side])}, "
            f"{spread(extracted[side], schematic[side]):.1%} apart")


def test_sides_just_past_the_bound_disagree():
    base = 40e-15
    past = base * (1 + SIDE_BOUND * 1.01)
    inside = base * (1 + SIDE_BOUND * 0.99)
    assert not agree(past, base, SIDE_BOUND)
    assert not agree(base, past, SIDE_BOUND)
    assert agree(inside, base, SIDE_BOUND)
    assert agree(base, inside, SIDE_BOUND)


def test_empty_side_does_not_agree():
    with pytest.raises(ValueError):
        agree(0.0, 40e-15, SIDE_BOUND)


def test_missing_operating_value_is_not_zero():
    junctions = [Junction("x0", "s", "outp"), Junction("x2", "d", "outp"), Junction("x9", "d", "outn")]
    values = {"x0_sdint": -1.0, "x0_cjd": 0.9e-15, "x0_cjs": 1.5e-15,
              "x2_sdint": 1.0, "x2_cjd": 0.9e-15, "x2_cjs": 1.5e-15,
              "x9_sdint": 1.0, "x9_cjs": 1.5e-15}
    with pytest.raises(SimulationError, match="x9_cjd"):
        side_sums(values, junctions)

    values["x9_cjd"] = 0.9e-15
    assert side_sums(values, junctions) == pytest.approx({"outp": 1.8e-15, "outn": 0.9e-15})


def test_swapped_finger_takes_the_other_junction():
    text = "\n".join([
        ".subckt cml_stage1 inp inn outp outn vtail vdd vss",
        "X0 tail.t9 inn.t5 outp.t4 vss.t9 sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u",
        "X2 outp.t6 inn.t7 tail.t4 vss.t4 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u",
        "X7 topn.t0 outn.t10 vss.t145 rppd l=3.465u w=4u postsim=1",
        "X9 outn inp.t6 tail.t26 vss.t50 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u",
        "X24 outpx vss.t26 vss.t28 vss.t27 sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=0.13u",
        ".ends cml_stage1",
        "X99 outp g s b sg13_lv_nmos w=4u l=0.13u",
    ])
    junctions = output_junctions(text)
    assert junctions == [Junction("x0", "s", "outp"), Junction("x2", "d", "outp"), Junction("x9", "d", "outn")]

    # in x0 the terminal on outp is the netlist's source, which PSP reports as its drain once swapped
    values = {"x0_sdint": -1.0, "x0_cjd": 0.9e-15, "x0_cjs": 1.5e-15}
    assert terminal_junction(values, junctions[0]) == pytest.approx(0.9e-15)
    values["x0_sdint"] = 0.0
    with pytest.raises(SimulationError, match="sdint"):
        terminal_junction(values, junctions[0])
