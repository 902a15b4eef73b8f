import re
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from pember_peak import cli
from pember_peak.cells import stage
from pember_peak.extraction import extract, wiring
from pember_peak.inputs import kit, sizes, tech
from pember_peak.cells.stage_layout import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
LANDED = ROOT / "data/stage_points/landed.toml"
CELL = sizes.cell_name(1)
OUTPUTS = ("outp", "outn")
PAIR_GATES = ("inp", "inn")
BOUND = 0.2

# Magic reads Cont over Activ as a diffusion contact and Cont over GatPoly as a poly contact
DRAIN_CONTACT = "alldiffcont"
HEAD_CONTACT = "pc"
CUT_RULES = {"Cont": ("Cnt_a", "Cnt_b"), "Via1": ("V1_a", "V1_b"), "Via2": ("Vn_a", "Vn_b")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_OHMS = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?:ohm)?$", re.IGNORECASE)


# netlist

def element_lines(text: str) -> list:
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation with no line before it: {stripped[:60]!r}")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith(("*", ".")):
            lines.append(stripped)
    return lines


def ohms(text: str) -> float:
    match = _OHMS.match(text)
    if not match:
        raise ValueError(f"not a resistance: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def resistors(lines: list) -> list:
    """Every resistor as (name, node, node, ohms); one of zero or less fails by its name."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0][0].upper() != "R":
            continue
        if len(fields) < 4:
            raise ValueError(f"a resistor without a value: {line[:60]!r}")
        value = ohms(fields[3])
        if not value > 0:
            raise ValueError(f"the resistor {fields[0]} has {fields[3]} ohm")
        found.append((fields[0], fields[1], fields[2], value))
    return found


def subcircuits(lines: list, model: str) -> list:
    """The instances of one model as (name, nodes, parameters)."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0][0].upper() != "X":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if not nodes or nodes[-1] != model:
            continue
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        found.append((fields[0], nodes[:-1], parameters))
    return found


def pair_drains(lines: list) -> dict:
    """Each pair device's terminal on an output net, by device name; a device with none or two fails."""
    drains = {}
    for name, nodes, _ in subcircuits(lines, tech.NMOS):
        if wiring.net_name(nodes[1]) not in PAIR_GATES:
            continue
        on_output = [node for node in (nodes[0], nodes[2]) if wiring.net_name(node) in OUTPUTS]
        if len(on_output) != 1:
            raise ValueError(f"the pair device {name} has {len(on_output)} terminals on an output net, not one")
        drains[name] = on_output[0]
    return drains


def load_terminal(lines: list, output: str) -> str:
    found = [nodes[1] for _, nodes, _ in subcircuits(lines, tech.RPPD) if wiring.net_name(nodes[1]) == output]
    if len(found) != 1:
        raise ValueError(f"{len(found)} loads have their lower head on {output}, not one")
    return found[0]


# solver

def reach(network: list, start: str) -> set:
    """The nodes that resistors alone join to start."""
    return extract.reached([f"R{index} {first} {second} {ohm}" for index, (_, first, second, ohm)
                            in enumerate(network)], [start])


def resistance(network: list, start: str, end: str) -> float:
    """The DC resistance between two nodes, by a nodal solve with end grounded and 1 A into start."""
    touched = {node for _, first, second, _ in network for node in (first, second)}
    for node in (start, end):
        if node not in touched:
            raise ValueError(f"no resistor touches {node}")
    if start == end:
        raise ValueError(f"both ends are {start}")
    joined = reach(network, start)
    if end not in joined:
        raise ValueError(f"{end} is not reached from {start} through resistors")

    index = {node: i for i, node in enumerate(sorted(joined - {end}))}
    conductance = np.zeros((len(index), len(index)))
    for _, first, second, value in network:
        if first not in joined or first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1.0 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1.0 / value
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[start]])


# hand sum

@dataclass(frozen=True)
class Part:
    name: str
    ohms: float
    detail: str


def metal_part(name: str, sheet: float, squares: float, detail: str) -> Part:
    if not squares > 0 or not sheet > 0:
        raise ValueError(f"{name}: {squares:g} squares at {sheet:g} ohm/sq")
    return Part(name, sheet * squares, f"{detail}, {squares:.3g} sq x {sheet:g} ohm/sq")


def cut_part(name: str, per_cut: float, count: int) -> Part:
    if count < 1 or not per_cut > 0:
        raise ValueError(f"{name}: {count} cuts at {per_cut:g} ohm")
    return Part(name, per_cut / count, f"{count} x {per_cut:g} ohm in parallel")


def hand_sum(parts: list) -> float:
    if not parts:
        raise ValueError("a hand sum without parts")
    return sum(part.ohms for part in parts)


def agrees(solved: float, parts: list, bound: float = BOUND) -> bool:
    return abs(solved / hand_sum(parts) - 1.0) <= bound


def cut_ohms(root: Path) -> dict:
    """Magic's typical resistance per cut of each contact type, from the plain variant of the kit's extract style."""
    path = tech.magic_include(tech.magic_tech_path(root), "ihp-sg13g2-extract")
    found, plain, inside = {}, False, False
    for raw in path.read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "extract":
            inside = True
        elif inside and words[0] == "end":
            break
        elif inside and words[0] == "variants":
            names = "".join(words[1:])
            plain = names == "*" or "" in [name.strip("()") for name in names.split(",")]
        elif inside and plain and words[0] == "contact" and len(words) >= 3:
            found[words[1]] = float(words[2]) / 1000.0
    return found


# layout

def squares(region: db.Region, axis: str, start: int, end: int) -> tuple:
    """The squares of a conductor between two cross lines, slab by slab, and its narrowest width in dbu."""
    if end <= start:
        raise ValueError(f"a conductor from {start} to {end} has no length")
    box = region.bbox()
    cross = {point.y if axis == "y" else point.x for polygon in region.each() for point in polygon.each_point_hull()}
    marks = sorted({start, end} | {mark for mark in cross if start < mark < end})
    total, narrowest = 0.0, None
    for low, high in zip(marks, marks[1:]):
        window = (db.Box(box.left, low, box.right, high) if axis == "y" else
                  db.Box(low, box.bottom, high, box.top))
        width = (region & db.Region(window)).area() / (high - low)
        if width <= 0:
            raise ValueError(f"the conductor is broken between {low} and {high}")
        total += (high - low) / width
        narrowest = width if narrowest is None else min(narrowest, width)
    return total, narrowest


@dataclass
class Drain:
    output: str
    x: int
    metal1: db.Region
    contacts: int
    stripe: tuple
    stripe_length: int
    via1: int
    strap: tuple
    strap_length: int
    via2: int
    bus: tuple | None
    bus_length: int


@dataclass
class Head:
    strap: tuple
    strap_length: int
    via2: int
    via1: int
    contacts: int
    poly: db.Box


@dataclass
class Bus:
    pin: db.Box
    metal3: db.Region
    strap: db.Region
    foot: db.Box


class Drawn:
    """The built stage's layout, flattened layer by layer."""

    def __init__(self, gds: Path, rules: dict):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(CELL)
        if self.top is None:
            raise ValueError(f"{gds}: has no cell {CELL}")
        self.dbu = self.layout.dbu
        self.rules = rules
        self.regions = {}

    def __getitem__(self, name: str) -> db.Region:
        if name not in self.regions:
            found = extract.region(self.layout, self.top, LAYERS[name])
            if found.is_empty():
                raise ValueError(f"the layout draws nothing on {name}")
            self.regions[name] = found.merged()
        return self.regions[name]

    def um(self, value) -> float:
        return value * self.dbu

    def cut_count(self, layer: str, cuts: db.Region) -> int:
        """Cuts of the kit's size, counting a bar as the cuts that fit along it."""
        size, space = (kit.rule(self.rules, name) for name in CUT_RULES[layer])
        count = 0
        for polygon in cuts.each():
            box = polygon.bbox()
            if self.um(min(box.width(), box.height())) < size - 1e-6:
                raise ValueError(f"a {layer} cut at {box} is narrower than {size:g} um")
            count += int((self.um(max(box.width(), box.height())) + space + 1e-6) // (size + space))
        return count

    def one(self, layer: str, touching: db.Region, what: str) -> db.Region:
        found = self[layer].interacting(touching)
        if found.count() != 1:
            raise ValueError(f"{found.count()} {layer} shapes make {what}, not one")
        return found

    def pin(self, output: str) -> db.Box:
        points = [point for name, point in extract.texts(self.layout, self.top, LAYERS["Metal3.text"])
                  if name == output]
        pins = [polygon.bbox() for polygon in self["Metal3.pin"].each()
                if any(polygon.bbox().contains(point) for point in points)]
        if len(pins) != 1:
            raise ValueError(f"{len(pins)} Metal3 pins carry the text {output}, not one")
        pin = pins[0]
        if not (db.Region(pin) - self["Metal3"]).is_empty() or pin.width() <= pin.height():
            raise ValueError(f"the {output} pin {pin} does not lie on a horizontal Metal3 bus")
        return pin

    def bus(self, output: str) -> Bus:
        """The output's bus, taken as its Metal3 at the pin's height, and the one load strap that rises from it."""
        pin = self.pin(output)
        net = self["Metal3"].interacting(db.Region(pin))
        frame = net.bbox()
        metal3 = net & db.Region(db.Box(frame.left, pin.bottom, frame.right, pin.top))
        strap = net & db.Region(db.Box(frame.left, pin.top, frame.right, frame.top))
        if metal3.count() != 1:
            raise ValueError(f"the {output} bus is {metal3.count()} Metal3 pieces, not one")
        if strap.count() != 1:
            raise ValueError(f"the {output} bus has {strap.count()} Metal3 pieces above it, not one load strap")
        if not (net - metal3 - strap).is_empty():
            raise ValueError(f"the {output} bus has Metal3 below it")
        foot = (strap & db.Region(db.Box(frame.left, pin.top, frame.right, pin.top + 1))).bbox()
        if foot.empty():
            raise ValueError(f"the {output} load strap does not rise from its bus's upper edge")
        return Bus(pin, metal3, strap, foot)

    def head(self, output: str) -> Head:
        bus = self.bus(output)
        via2 = self["Via2"].inside(bus.strap)
        if via2.is_empty():
            raise ValueError(f"no Via2 cut under the {output} load strap")
        via1 = self["Via1"].inside(self.one("Metal2", via2, f"the {output} head's Metal2"))
        metal1 = self.one("Metal1", via1, f"the {output} head's Metal1")
        contacts = self["Cont"].inside(metal1)
        on_poly = (contacts - self["GatPoly"]).is_empty() and (contacts & self["Activ"]).is_empty()
        if contacts.is_empty() or not on_poly:
            raise ValueError(f"the {output} head's contacts do not all lie on poly")

        bottom = via2.bbox().bottom
        return Head(squares(bus.strap, "y", bus.pin.top, bottom), bottom - bus.pin.top,
                    self.cut_count("Via2", via2), self.cut_count("Via1", via1),
                    self.cut_count("Cont", contacts), self["GatPoly"].interacting(contacts).bbox())

    def drains(self, output: str) -> list:
        bus = self.bus(output)
        landings = self["Via2"] & bus.metal3
        found = []
        for polygon in self["Metal2"].interacting(landings).each():
            metal2 = db.Region(polygon)
            where = f"the {output} drain strap at {polygon.bbox()}"
            via2 = landings.inside(metal2)
            via1 = self["Via1"].inside(metal2)
            metal1 = self.one("Metal1", via1, f"the drain under {where}")
            contacts = self["Cont"].inside(metal1)
            if contacts.is_empty() or not (contacts - self["Activ"]).is_empty():
                raise ValueError(f"the drain under {where} has no contacts on Activ alone")

            # a drain strapped along its stripe has its Via1 among its contacts and fails here
            top = contacts.bbox().top
            low, high = via1.bbox(), via2.bbox()
            if not top < low.bottom < low.top < high.bottom:
                raise ValueError(f"{where} does not climb from its contacts through a pad's Via1 to the bus")

            # a drain under the load strap feeds it without running along the bus
            x = high.center().x
            if x < bus.foot.left:
                span = (x, bus.foot.left)
            elif x > bus.foot.right:
                span = (bus.foot.right, x)
            else:
                span = (x, x)
            found.append(Drain(output, x, metal1, self.cut_count("Cont", contacts),
                               squares(metal1, "y", top, low.bottom), low.bottom - top,
                               self.cut_count("Via1", via1),
                               squares(metal2, "y", low.top, high.bottom), high.bottom - low.top,
                               self.cut_count("Via2", via2),
                               squares(bus.metal3, "x", *span) if span[1] > span[0] else None, span[1] - span[0]))
        if not found:
            raise ValueError(f"no drain strap lands on the {output} bus")
        return sorted(found, key=lambda drain: drain.x)


def parts(drawn: Drawn, drain: Drain, head: Head, sheets: dict, cuts: dict) -> list:
    """The drain's path from its contacts to its load's poly head, in the order the current takes.

    The contacts count in parallel as one node, so the stripe starts at their top and the finger's own length of
    Metal1 is left out. Each conductor runs from the cuts that feed it to where the cuts that take its current
    begin; the bus runs from the strap's Via2 to the load strap's near edge, and the load strap from the bus's
    upper edge.
    """
    um = drawn.um
    found = [
        cut_part("drain contacts", cuts[DRAIN_CONTACT], drain.contacts),
        metal_part("Metal1 stripe", sheets["Metal1"], drain.stripe[0],
                   f"{um(drain.stripe_length):.3f} um, {um(drain.stripe[1]):.3f} um wide at least"),
        cut_part("pad Via1", cuts["via1"], drain.via1),
        metal_part("Metal2 strap", sheets["Metal2"], drain.strap[0],
                   f"{um(drain.strap_length):.3f} um, {um(drain.strap[1]):.3f} um wide at least"),
        cut_part("strap Via2", cuts["via2"], drain.via2),
    ]
    if drain.bus is not None:
        found.append(metal_part("Metal3 bus", sheets["Metal3"], drain.bus[0],
                                f"{um(drain.bus_length):.3f} um, {um(drain.bus[1]):.3f} um wide"))
    return found + [
        metal_part("Metal3 load strap", sheets["Metal3"], head.strap[0],
                   f"{um(head.strap_length):.3f} um, {um(head.strap[1]):.3f} um wide at least"),
        cut_part("head Via2", cuts["via2"], head.via2),
        cut_part("head Via1", cuts["via1"], head.via1),
        cut_part("head contacts", cuts[HEAD_CONTACT], head.contacts),
    ]


def terminal_points(path: Path) -> dict:
    """Where Magic's resistance pass put each node, in um, from its .res.ext."""
    if not path.is_file():
        raise ValueError(f"Magic's resistance pass left no {path}")
    lines = path.read_text().splitlines()
    scale = lines[0].split() if lines else []
    if len(scale) != 4 or scale[0] != "scale":
        raise ValueError(f"{path}: does not begin with its scale")
    step = float(scale[3]) / 100.0
    points = {}
    for line in lines:
        match = re.match(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) ', line)
        if match:
            points.setdefault(match.group(1), db.DPoint(int(match.group(2)) * step, int(match.group(3)) * step))
    return points


@dataclass
class Extracted:
    project: Path
    own: list
    network: list
    points: dict
    seconds: float


def build_and_extract(folder: Path, spec_path: Path) -> Extracted:
    project = folder / "project"
    began = time.monotonic()
    cli.build(spec_path, project)
    own = extract.extract(CELL, project / f"build/gds/{CELL}.gds", project / f"cells/{CELL}.spice",
                          folder / f"own/{CELL}.spice", folder / "scratch", parasitics="rc")
    lines = element_lines(own.read_text())
    points = terminal_points(folder / "scratch/magic" / f"{CELL}_flat.res.ext")
    return Extracted(project, lines, resistors(lines), points, time.monotonic() - began)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_and_extract(tmp_path_factory.mktemp("drain"), SPEC)


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    """The landed stage, whose pair drains climb to their bus from a pad above the gates, as the hand sum takes them."""
    return build_and_extract(tmp_path_factory.mktemp("landed"), LANDED)


def schematic(built: Extracted) -> list:
    return element_lines((built.project / f"cells/{CELL}.spice").read_text())


def placed(drawn: Drawn, drains: list, nodes: list, points: dict) -> dict:
    """Each drain's terminal, by the drain's x: the one node that Magic placed on the drain's Metal1."""
    found = {}
    for node in nodes:
        if node not in points:
            pytest.fail(f"Magic's resistance pass gives no place for {node}")
        point = points[node].to_itype(drawn.dbu)
        probe = db.Region(db.Box(point, point).enlarged(5, 5))
        under = [drain.x for drain in drains if not drain.metal1.interacting(probe).is_empty()]
        assert len(under) == 1, f"{node} lies on {len(under)} of the drawn drains, not one"
        assert under[0] not in found, f"{node} and {found.get(under[0])} lie on one drain"
        found[under[0]] = node
    assert len(found) == len(drains), f"{len(drains)} drawn drains for {len(found)} drain terminals"
    return found


# own solver and sum

def test_a_written_network_solves_to_its_stated_resistance():
    # 10 + 30 || 60 + 5 = 35 ohm, in parallel with 140 ohm: 28 ohm; the stub and the island carry nothing
    network = [
        ("R1", "a", "b", 10.0),
        ("R2", "b", "c", 30.0),
        ("R3", "b", "c", 60.0),
        ("R4", "c", "d", 5.0),
        ("R5", "a", "d", 140.0),
        ("R6", "d", "stub", 1000.0),
        ("R7", "island", "isle", 3.0),
    ]
    assert resistance(network, "a", "d") == pytest.approx(28.0, rel=1e-12)
    assert resistance(network, "d", "a") == pytest.approx(28.0, rel=1e-12)
    assert resistance(network, "b", "c") == pytest.approx(1.0 / (1 / 20.0 + 1 / 155.0), rel=1e-12)
    assert resistance(resistors(["R1 a b 1.5k", "R2 b c 500m"]), "a", "c") == pytest.approx(1500.5)


def test_a_node_without_a_resistor_fails_by_name():
    network = [("R1", "outp.n0", "outp.t10", 2.0), ("R2", "outp.t3", "outn.t1", 1.0)]
    with pytest.raises(ValueError, match=r"no resistor touches outp\.t99"):
        resistance(network, "outp.t99", "outp.t10")
    with pytest.raises(ValueError, match=r"outp\.t10 is not reached from outp\.t3"):
        resistance(network, "outp.t3", "outp.t10")
    with pytest.raises(ValueError, match="the resistor R9 has 0 ohm"):
        resistors(["R9 outp outp.n1 0"])


def test_a_doubled_hand_sum_fails_the_comparison():
    path = [cut_part("contacts", 17.0, 11), metal_part("stripe", 0.11, 28.0, "stripe"),
            cut_part("Via1", 9.0, 3), metal_part("bus", 0.088, 24.5, "bus")]
    network = [(f"R{i}", f"n{i}", f"n{i + 1}", part.ohms) for i, part in enumerate(path)]
    solved = resistance(network, "n0", f"n{len(path)}")
    assert solved == pytest.approx(hand_sum(path), rel=1e-12)
    assert agrees(solved, path)
    assert agrees(solved * 1.19, path) and not agrees(solved * 1.21, path)

    doubled = [Part(part.name, 2 * part.ohms, part.detail) for part in path]
    assert not agrees(solved, doubled)
    with pytest.raises(ValueError, match="Via2: 0 cuts"):
        cut_part("Via2", 9.0, 0)
    with pytest.raises(ValueError, match="without parts"):
        agrees(solved, [])


# the stage's own netlist

@pytest.mark.slow
def test_every_pair_drain_reaches_its_load_through_resistors(built):
    # every pair finger extracted
    drains = pair_drains(built.own)
    fingers = Counter()
    for _, nodes, parameters in subcircuits(schematic(built), tech.NMOS):
        if nodes[1] in PAIR_GATES:
            fingers[nodes[0]] += int(parameters.get("ng", 1))
    assert set(fingers) == set(OUTPUTS)
    assert Counter(wiring.net_name(node) for node in drains.values()) == fingers

    # reach through resistors
    touched = {node for _, first, second, _ in built.network for node in (first, second)}
    loads = {output: load_terminal(built.own, output) for output in OUTPUTS}
    assert not set(loads.values()) - touched, f"no resistor touches a load terminal of {loads}"
    joined = {output: reach(built.network, loads[output]) for output in OUTPUTS}
    bare = sorted({node for node in drains.values() if node not in touched})
    cut_off = sorted({node for node in drains.values() if node not in joined[wiring.net_name(node)]})
    assert not bare, f"no resistor touches the pair drains {', '.join(bare)}"
    assert not cut_off, f"resistors do not join the pair drains {', '.join(cut_off)} to their load"


# The sized stages strap each pair drain along its stripe on Metal2 and Metal3 into the bus from below, which this
# hand sum of one climb through a pad does not describe, so it is taken on the landed stage.
@pytest.mark.slow
def test_worst_drain_resistance_matches_its_hand_sum(landed):
    built = landed
    # kit values
    root = kit.kit_root()
    drawn = Drawn(built.project / f"build/gds/{CELL}.gds", kit.drc_rules(root))
    extraction = tech.load().extraction.typical
    sheets = {name: extraction.metal(name).sheet_ohm_sq for name in ("Metal1", "Metal2", "Metal3")}
    cuts = cut_ohms(root)
    missing = [name for name in (DRAIN_CONTACT, HEAD_CONTACT, "via1", "via2") if name not in cuts]
    assert not missing, f"the kit's extract style gives no typical resistance for {', '.join(missing)}"

    # every drain's path is summed; the cuts are alike on all, so the largest sum has the most metal in it
    heads = {output: drawn.head(output) for output in OUTPUTS}
    laid = {output: drawn.drains(output) for output in OUTPUTS}
    paths = [(drain, parts(drawn, drain, heads[output], sheets, cuts)) for output in OUTPUTS for drain in laid[output]]
    largest = max(hand_sum(path) for _, path in paths)

    # path ends
    drains = pair_drains(built.own)
    starts, ends = {}, {}
    for output in OUTPUTS:
        on_output = sorted({node for node in drains.values() if wiring.net_name(node) == output})
        starts[output] = placed(drawn, laid[output], on_output, built.points)
        ends[output] = load_terminal(built.own, output)
        if ends[output] not in built.points:
            pytest.fail(f"Magic's resistance pass gives no place for {ends[output]}")
        assert heads[output].poly.enlarged(5, 5).contains(built.points[ends[output]].to_itype(drawn.dbu)), \
            f"the load terminal {ends[output]} does not lie on the poly head whose contacts are summed"

    # drains as far from the load strap on either side tie on the sum; the one that solves highest is compared
    tied = [(resistance(built.network, starts[drain.output][drain.x], ends[drain.output]), drain, path)
            for drain, path in paths if hand_sum(path) > largest - 1e-6]
    solved, drain, chosen = max(tied, key=lambda each: each[0])
    start, end = starts[drain.output][drain.x], ends[drain.output]

    # report and compare
    total = hand_sum(chosen)
    fingers = sorted(name for name, node in drains.items() if node == start)
    units = [name for name, nodes, _ in subcircuits(schematic(built), tech.NMOS)
             if nodes[0] == drain.output and nodes[1] in PAIR_GATES]
    unit = units[[each.x for each in laid[drain.output]].index(drain.x)]
    others = ", ".join(f"{each.output} at {drawn.um(each.x):.3f} um {ohm:.3f} ohm" for ohm, each, _ in tied
                       if each is not drain)
    print(f"\n{drain.output} drain of {unit}, the units drawn left to right in the schematic's order: the largest "
          f"hand sum of {len(paths)} pair drains, and the highest solved of the {len(tied)} that share it")
    if others:
        print(f"  tied on the hand sum: {others}")
    print(f"  drain strap at x {drawn.um(drain.x):.3f} um, fingers {' and '.join(fingers)} on {start}, "
          f"load terminal {end}")
    for part in chosen:
        print(f"  {part.name:18s} {part.ohms:7.3f} ohm  {part.detail}")
    print(f"  {'hand sum':18s} {total:7.3f} ohm")
    print(f"  {'solved':18s} {solved:7.3f} ohm  ({100 * (solved / total - 1):+.1f} % of the hand sum)")
    print(f"  build and extraction took {built.seconds:.1f} s")
    assert agrees(solved, chosen), \
        f"{start} to {end}: {solved:.3f} ohm solved against a hand sum of {total:.3f} ohm, beyond {BOUND:.0%}"
