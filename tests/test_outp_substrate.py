from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from pember_peak import cli
from pember_peak.extraction import extract, wiring
from pember_peak.inputs import tech
from pember_peak.cells.stage_layout import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELL = "cml_stage1"
NET = "outp"
SUBSTRATE = "vss"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
LABELLED = ("Metal1", "Metal2", "Metal3")
STACK = ("Activ", "GatPoly", *METALS)
# outp is drawn with the load's poly head and Metal1 to Metal3, so a trace that misses one has lost part of the net
OUTP_LAYERS = ("GatPoly", "Metal1", "Metal2", "Metal3")

# Magic takes fringe from the sum's edges where neighbours or lower shapes lie near, and adds fringe from edges
# the sum drops. Either can move much of the fringe, which is most of the sum, so the band is wide but short of 2.
FACTOR = 1.8


@dataclass(frozen=True)
class Part:
    layer: str
    area_um2: float
    edge_um: float
    capacitance_ff: float


def poly_rates(root: Path) -> tuple:
    """allpoly's area and perimeter capacitance to the substrate in the plain variant of the kit's Magic style."""
    path = tech.magic_include(tech.magic_tech_path(root), "ihp-sg13g2-extract")
    found, active, started = {}, False, False
    for raw in path.read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in ("style", "end") and started:
            break
        if words[0] == "style":
            started = active = True
        elif words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "()" in names or "*" in names
        elif active and words[0] in ("defaultareacap", "defaultperimeter") and words[1:3] == ["allpoly", "active"]:
            found[words[0]] = float(words[3])
    if len(found) != 2:
        pytest.fail(f"{path}: the plain variant has no defaultareacap and defaultperimeter for allpoly")
    return found["defaultareacap"], found["defaultperimeter"]


def rates(technology: tech.Technology) -> dict:
    typical = technology.extraction.typical
    found = {name: (typical.metal(name).area_af_um2, typical.metal(name).fringe_af_um) for name in METALS}
    found["GatPoly"] = poly_rates(technology.root)
    return found


def trace(layout: db.Layout, cell: db.Cell, net: str) -> dict:
    """The net's conductors by layer, merged, found from its label through contacts and vias."""
    cell.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
             for name in (*STACK, "Rppd", "Cont", *CUTS)}

    # the channel under a gate and the rppd body join nothing
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    poly = drawn["GatPoly"] - drawn["Rppd"]
    extractor.register(diffusion, "diffusion")
    extractor.register(poly, "poly")
    conductors = {"Activ": diffusion, "GatPoly": poly, **{name: drawn[name] for name in METALS}}

    # connectivity
    for layer in (*conductors.values(), drawn["Cont"], *(drawn[name] for name in CUTS)):
        extractor.connect(layer)
    for layer in (diffusion, poly, drawn["Metal1"]):
        extractor.connect(drawn["Cont"], layer)
    for lower, via, upper in zip(METALS, CUTS, METALS[1:]):
        extractor.connect(drawn[lower], drawn[via])
        extractor.connect(drawn[via], drawn[upper])
    for name in LABELLED:
        text = extractor.make_text_layer(layout.layer(*LAYERS[f"{name}.text"]), f"{name}.text")
        extractor.connect(drawn[name], text)
    extractor.extract_netlist()

    found = extractor.netlist().circuit_by_name(cell.name).net_by_name(net)
    if found is None:
        pytest.fail(f"{cell.name} has no net {net} of its own: its label is missing or the net carries another")
    return {name: db.Region(list(extractor.shapes_of_net(found, layer, True).each())).merged()
            for name, layer in conductors.items()}


def substrate_parts(layout: db.Layout, cell: db.Cell, net: str, rates: dict) -> list:
    """The hand sum of a net's capacitance to the substrate, one part for each layer that the net is drawn on.

    A part is the area over field at the layer's area capacitance, and the outer edge over field at its perimeter
    (fringe) capacitance, from the plain variant of the kit's Magic style. Where a conductor lies above active, poly
    or a lower metal of any net, Magic gives that area and the fringe of edges there to the layer below, and so
    does the sum. The sum leaves out the fringe of an edge over field that a neighbour or a lower shape within
    Magic's halo takes from the substrate, which lowers Magic's figure, and the fringe that an edge over a lower
    shape still sends past that shape to the substrate, which raises it. It has no coupling to conductors tied to
    the substrate net, and no diffusion, to which the kit's style gives no area capacitance.
    """
    own = trace(layout, cell, net)
    um = layout.dbu
    every = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in STACK}
    every["GatPoly"] += db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Rppd"])))

    parts = []
    for level, name in enumerate(STACK):
        if name not in rates or own[name].is_empty():
            continue
        under = db.Region()
        for lower in STACK[:level]:
            under += every[lower]
        area = (own[name] - under).area() * um * um

        # each edge is probed one database unit outside the conductor, where its fringe goes
        probes = db.Edges([edge.shifted(1) for edge in own[name].edges().each()])
        beside = (under + (every[name] - own[name])).merged()
        edge = probes.outside_part(beside).length() * um

        area_rate, fringe_rate = rates[name]
        parts.append(Part(name, area, edge, (area * area_rate + edge * fringe_rate) / 1000))
    return parts


def magic_coupling(path: Path, first: str, second: str) -> float:
    """The capacitance between two nets in one of Magic's raw netlists, in fF."""
    if not path.is_file():
        pytest.fail(f"Magic wrote no netlist {path}")
    found = wiring.read(path)
    key = tuple(sorted((first, second)))
    if key not in found.between:
        pytest.fail(f"{path}: no capacitance between {first} and {second}")
    return found.between[key]


def drawn(boxes: dict, labels: list) -> tuple:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name, found in boxes.items():
        for box in found:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    for name, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[f"{name}.text"])).insert(db.DText(text, db.DTrans(x, y)))
    return layout, cell


@pytest.fixture(scope="module")
def kit_rates():
    return rates(tech.load())


def expected(layer: str, area: float, edge: float, kit_rates: dict) -> Part:
    area_rate, fringe_rate = kit_rates[layer]
    return Part(layer, area, edge, (area * area_rate + edge * fringe_rate) / 1000)


def assert_parts(found: list, wanted: list):
    assert [part.layer for part in found] == [part.layer for part in wanted]
    for part, want in zip(found, wanted):
        assert part.area_um2 == pytest.approx(want.area_um2, abs=1e-6), part.layer
        assert part.edge_um == pytest.approx(want.edge_um, abs=1e-6), part.layer
        assert part.capacitance_ff == pytest.approx(want.capacitance_ff, rel=1e-9), part.layer


def test_lone_metal1_rectangle_is_its_area_and_perimeter(kit_rates):
    layout, cell = drawn({"Metal1": [(0, 0, 10, 2)]}, [("Metal1", "a", 5, 1)])
    assert_parts(substrate_parts(layout, cell, "a", kit_rates), [expected("Metal1", 20, 24, kit_rates)])


def test_plate_over_half_shields_only_itself(kit_rates):
    boxes = {"Metal1": [(0, 0, 10, 2)], "Metal2": [(-1, -1, 5, 3)]}
    labels = [("Metal1", "a", 8, 1), ("Metal2", "b", -0.5, 1)]

    # the plate above leaves the rectangle's substrate capacitance as it was
    layout, cell = drawn(boxes, labels)
    assert_parts(substrate_parts(layout, cell, "a", kit_rates), [expected("Metal1", 20, 24, kit_rates)])

    # the plate loses its area over the rectangle and the 2 um of its edge that lies over it
    layout, cell = drawn(boxes, labels)
    assert_parts(substrate_parts(layout, cell, "b", kit_rates), [expected("Metal2", 24 - 10, 20 - 2, kit_rates)])


def test_rppd_head_stops_at_the_body(kit_rates):
    boxes = {
        "GatPoly": [(0, -0.5, 4, 0), (0, 3, 4, 3.5)],
        "Rppd": [(0, 0, 4, 3)],
        "Cont": [(1.92, -0.33, 2.08, -0.17), (1.92, 3.17, 2.08, 3.33)],
        "Metal1": [(1.5, -0.45, 2.5, -0.05), (1.5, 3.05, 2.5, 3.45)],
    }
    layout, cell = drawn(boxes, [("Metal1", "a", 2, -0.25), ("Metal1", "b", 2, 3.25)])

    # the head's edge on the body carries no fringe, and its pad lies wholly over the head
    assert_parts(substrate_parts(layout, cell, "a", kit_rates),
                 [expected("GatPoly", 2, 5, kit_rates), expected("Metal1", 0, 0, kit_rates)])


def test_own_lower_metal_takes_the_plate_area(kit_rates):
    boxes = {"Metal1": [(0, 0, 10, 2)], "Via1": [(2, 0.9, 2.19, 1.09)], "Metal2": [(0, 0, 5, 2)]}
    layout, cell = drawn(boxes, [("Metal2", "a", 4, 1)])

    # the plate's edges on the rectangle's outline keep their fringe, its edge across the rectangle has none
    assert_parts(substrate_parts(layout, cell, "a", kit_rates),
                 [expected("Metal1", 20, 24, kit_rates), expected("Metal2", 0, 12, kit_rates)])


@pytest.mark.parametrize("labels", [[], [("Metal1", "a", 2, 1), ("Metal1", "b", 8, 1)]],
                         ids=["no label", "two labels"])
def test_trace_without_a_net_of_its_own_fails(labels, kit_rates):
    layout, cell = drawn({"Metal1": [(0, 0, 10, 2)]}, labels)
    with pytest.raises(pytest.fail.Exception, match="no net a of its own"):
        substrate_parts(layout, cell, "a", kit_rates)


@pytest.mark.slow
def test_outp_hand_sum_agrees_with_magic(tmp_path, kit_rates):
    project = tmp_path / "project"
    cli.build(ROOT / "specs/cml_la.toml", project)
    gds = project / "build/gds" / f"{CELL}.gds"
    scratch = tmp_path / "scratch"
    extract.extract(CELL, gds, project / "cells" / f"{CELL}.spice", tmp_path / "own" / f"{CELL}.spice", scratch,
                    parasitics="rc")

    # hand sum
    layout = db.Layout()
    layout.read(str(gds))
    parts = substrate_parts(layout, layout.cell(CELL), NET, kit_rates)
    missing = [name for name in OUTP_LAYERS if name not in [part.layer for part in parts]]
    assert not missing, f"the trace of {NET} finds nothing on {', '.join(missing)}"
    total = sum(part.capacitance_ff for part in parts)

    # magic's figure
    raw = scratch / "magic" / extract.netlist_name(CELL, "typical")
    magic = magic_coupling(raw, NET, SUBSTRATE)

    print(f"\n{NET} to the substrate from the kit's Magic rules, parts over field")
    for part in parts:
        print(f"  {part.layer:<9} {part.area_um2:8.3f} um2 {part.edge_um:8.2f} um edge {part.capacitance_ff:7.3f} fF")
    print(f"  hand sum {total:.3f} fF, Magic {NET} to {SUBSTRATE} {magic:.3f} fF, "
          f"sum over Magic {total / magic:.3f} (within {FACTOR:g} either way)")
    assert total / FACTOR < magic < total * FACTOR, (
        f"Magic gives {NET} {magic:.3f} fF to {SUBSTRATE}, the hand sum {total:.3f} fF, "
        f"not within a factor of {FACTOR:g}")
