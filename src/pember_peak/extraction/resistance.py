import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import extract, wiring
from ..cells import stage
from ..inputs import tech
from ..inputs.kit import InputError

COIL_MODEL = "inductor2"
SUPPLY = "vdd"
TAIL = "tail"
BIAS = "vtail"
GROUND = "vss"

# a solve whose conductance matrix is worse conditioned than this is taken as singular
CONDITION_MAX = 1e12


@dataclass(frozen=True)
class Side:
    """One half of the stage, named by the nets that the half circuit runs through."""

    input: str
    output: str
    top: str


# inp drives the units whose drains are outn, and outn's load hangs from topn
SIDES = tuple(Side(inp, out, stage.TOP_NETS[out]) for inp, out in (("inp", "outn"), ("inn", "outp")))


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    width_um: float


@dataclass(frozen=True)
class Network:
    """Magic's wire resistors of one netlist, each within one net, and its devices."""

    resistors: tuple
    devices: tuple
    source: str

    def on(self, net: str) -> list:
        return [resistor for resistor in self.resistors if wiring.net_name(resistor[1]) == net]

    def nodes(self) -> set:
        found = {node for _, first, second, _ in self.resistors for node in (first, second)}
        for device in self.devices:
            found.update(device.nodes)
        return found


@dataclass(frozen=True)
class SideResistance:
    """One side's reduced wire resistance in ohm.

    The output net is a T of three arms from one inner node: r_drain to the drains, r_load to the load's
    output terminal and r_out to the output pin. The shorted forms are two-point resistances with every
    terminal of a set tied together; the others draw equal current per um of device width at each terminal.
    """

    r_gate: float
    r_gate_shorted: float
    r_drain: float
    r_load: float
    r_out: float
    r_drain_shorted: float
    r_out_shorted: float
    r_top: float
    r_vdd: float


@dataclass(frozen=True)
class Reduction:
    """The reduced wire resistance of a stage: each side's, the tail net's between the sides and to the tail, and the
    ground net's from the tail devices' sources to the vss pin."""

    case: str
    sides: dict
    r_source: float
    r_source_shorted: float
    r_tail: float
    r_vss: float

    def figures(self) -> dict:
        """Every figure as the mean of the two sides, and the largest difference between the sides in ohm."""
        means, apart = {}, 0.0
        for field in fields(SideResistance):
            first, second = (getattr(self.sides[side.input], field.name) for side in SIDES)
            means[field.name] = (first + second) / 2
            apart = max(apart, abs(first - second))
        means.update(r_source=self.r_source, r_source_shorted=self.r_source_shorted, r_tail=self.r_tail,
                     r_vss=self.r_vss)
        return {"figures": means, "side_mismatch_ohm": apart}


# netlist

def read(path) -> Network:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such extracted netlist") from None
    return parse(text, str(path))


def parse(text: str, source: str) -> Network:
    """The wire resistors and devices of a flat netlist that Magic wrote, or that the own extraction made of it.

    A resistor within one net is Magic's wire resistance. The only resistors across nets that are passed over are
    the elements of a coil's 2-pi network, named after its inductor2.
    """
    lines = extract.body_lines(text)
    coils = set()
    devices = []
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        nodes = extract.terminals(words)
        model = words[len(nodes) + 1]
        if model == COIL_MODEL:
            coils.add(words[0])
        width = next((word.split("=", 1)[1] for word in words if word.lower().startswith("w=")), None)
        if model in (tech.NMOS, tech.RPPD):
            if width is None:
                raise InputError(f"{source}: the {model} {words[0]} has no width")
            devices.append(Device(words[0], model, tuple(nodes), tech.spice_number(width, source, "w") * 1e6))
        elif model == COIL_MODEL:
            devices.append(Device(words[0], model, tuple(nodes), 0.0))
        else:
            raise InputError(f"{source}: the device {words[0]} is a {model}, which the reduction does not read")

    resistors = []
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "R":
            continue
        if len(words) < 4:
            raise InputError(f"{source}: the resistor {words[0]} has no value")
        name, first, second = words[:3]
        if wiring.net_name(first) != wiring.net_name(second):
            if any(name in (f"R{coil}_a", f"R{coil}_b") for coil in coils):
                continue
            raise InputError(f"{source}: the resistor {name} joins {first} and {second}, two nets, and is no "
                             "coil's element")
        value = tech.spice_number(words[3], source, name)
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"{source}: the resistor {name} has {words[3]} ohm")
        resistors.append((name, first, second, value))
    if not resistors:
        raise InputError(f"{source}: no wire resistors, so no resistance was extracted")
    return Network(tuple(resistors), tuple(devices), source)


# solve

def solve(network: Network, net: str, injection: dict, reference: str, merged: dict | None = None) -> dict:
    """The node voltages of one net's resistor network with reference grounded and the injected currents in.

    merged maps nodes onto one node that stands for them all, tied together. Every node of the net must be
    joined to the reference through wire resistors.
    """
    merged = merged or {}
    alias = lambda node: merged.get(node, node)  # noqa: E731
    resistors = [(alias(first), alias(second), value) for _, first, second, value in network.on(net)]
    nodes = {alias(reference)} | {alias(node) for node in injection}
    nodes |= {node for first, second, _ in resistors for node in (first, second)}
    if abs(sum(injection.values())) > 1e-9:
        raise InputError(f"the currents injected into {net} do not sum to zero")

    # pieces of the net that resistors join
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in resistors:
        parent[root(first)] = root(second)
    apart = sorted(node for node in nodes if root(node) != root(alias(reference)))
    if apart:
        lone = [node for node in apart if alias(node) in {alias(key) for key in injection}]
        shown = lone[0] if lone else apart[0]
        raise InputError(f"{network.source}: {shown} is not joined to {reference} by the wire resistance of {net}")

    ground = alias(reference)
    order = sorted(nodes - {ground})
    asked = set(injection) | {reference} | set(merged)
    if not order:
        return {node: 0.0 for node in asked | nodes}
    index = {node: i for i, node in enumerate(order)}
    conductance = np.zeros((len(order), len(order)))
    for first, second, value in resistors:
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1.0 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1.0 / value
    current = np.zeros(len(order))
    for node, value in injection.items():
        if alias(node) in index:
            current[index[alias(node)]] += value
    if np.linalg.cond(conductance) > CONDITION_MAX:
        raise InputError(f"{network.source}: the resistor network of {net} is singular")
    voltage = np.linalg.solve(conductance, current)
    found = {node: float(voltage[index[node]]) for node in order}
    found[ground] = 0.0
    return found | {node: found[alias(node)] for node in asked}


def effective(network, net, injection, reference, merged=None, solver=solve) -> float:
    """The resistance that the injected currents see, their power over the square of the current drawn."""
    voltage = solver(network, net, injection, reference, merged)
    drawn = sum(value for value in injection.values() if value > 0)
    if drawn == 0:
        return 0.0
    return sum(value * voltage[node] for node, value in injection.items()) / drawn ** 2


def spread(terminals: dict, sign: float = 1.0) -> dict:
    """Currents in proportion to each terminal's device width, summing to sign."""
    total = sum(terminals.values())
    return {node: sign * width / total for node, width in terminals.items()}


def combine(*parts: dict) -> dict:
    found = {}
    for part in parts:
        for node, value in part.items():
            found[node] = found.get(node, 0.0) + value
    return found


def tied(terminals, name: str) -> dict:
    return {node: name for node in terminals}


# terminals

@dataclass
class Terminals:
    gates: dict
    drains: dict
    sources: dict
    load: str
    top: str


def net_node(network: Network, net: str, what: str) -> str:
    """The node of the net's own name, where Magic puts its pin and the own extraction each coil's stub."""
    if net not in network.nodes():
        raise InputError(f"{network.source}: no node {net}, the {what}")
    return net


def add(found: dict, node: str, width: float) -> None:
    found[node] = found.get(node, 0.0) + width


def terminals(network: Network) -> tuple:
    """Each side's terminals, the tail devices' drains and sources and the stage's peaking case.

    Magic writes a single-finger device with its drain and source in either order and names each terminal
    after a piece of its net (outp.t6), so a terminal is told by the net that wiring.net_name maps it to.
    """
    sides = {side.input: Terminals({}, {}, {}, "", "") for side in SIDES}
    by_input = {side.input: side for side in SIDES}
    tail_drains, tail_sources = {}, {}
    for device in network.devices:
        if device.model != tech.NMOS:
            continue
        if len(device.nodes) != 4:
            raise InputError(f"{network.source}: the {device.model} {device.name} has {len(device.nodes)} terminals")
        drain, gate, source, _ = device.nodes
        nets = [wiring.net_name(node) for node in device.nodes]
        if nets[1] in by_input:
            side = by_input[nets[1]]
            ends = {nets[0]: drain, nets[2]: source}
            if set(ends) != {side.output, TAIL}:
                raise InputError(f"{network.source}: the pair device {device.name} has its gate on {side.input} "
                                 f"and its channel on {nets[0]} and {nets[2]}, not on {side.output} and {TAIL}")
            add(sides[side.input].gates, gate, device.width_um)
            add(sides[side.input].drains, ends[side.output], device.width_um)
            add(sides[side.input].sources, ends[TAIL], device.width_um)
        elif nets[1] == BIAS:
            ends = {nets[0]: drain, nets[2]: source}
            if set(ends) != {TAIL, GROUND}:
                raise InputError(f"{network.source}: the tail device {device.name} has its channel on {nets[0]} "
                                 f"and {nets[2]}, not on {TAIL} and {GROUND}")
            add(tail_drains, ends[TAIL], device.width_um)
            add(tail_sources, ends[GROUND], device.width_um)

    cases = set()
    for side in SIDES:
        found = sides[side.input]
        for name, terminal in (("gates", found.gates), ("drains", found.drains)):
            if not terminal:
                raise InputError(f"{network.source}: no pair device has its gate on {side.input}, so the side has "
                                 f"no {name}")
        loads = [device for device in network.devices if device.model == tech.RPPD
                 and side.output in [wiring.net_name(node) for node in device.nodes[:2]]]
        if len(loads) != 1:
            raise InputError(f"{network.source}: {len(loads)} loads have a head on {side.output}, not one")
        first, second = loads[0].nodes[:2]
        load, top = (first, second) if wiring.net_name(first) == side.output else (second, first)
        if wiring.net_name(top) == side.top:
            cases.add("B")
        elif wiring.net_name(top) == SUPPLY:
            cases.add("A")
        else:
            raise InputError(f"{network.source}: the load {loads[0].name} of {side.output} hangs from "
                             f"{wiring.net_name(top)}, not from {side.top} or {SUPPLY}")
        found.load, found.top = load, top
    if not tail_drains:
        raise InputError(f"{network.source}: no tail device has its gate on {BIAS}")
    if len(cases) != 1:
        raise InputError(f"{network.source}: one load hangs from its coil and the other from {SUPPLY}")
    return sides, tail_drains, tail_sources, cases.pop()


def coil_ends(network: Network, side: Side) -> tuple:
    """The nodes of the coil's two stubs on the side: the supply's and the top net's.

    The own extraction writes each inductor2 on its stubs' nodes; Magic's own netlist names them after the labels
    that the extraction puts on them.
    """
    coils = [device for device in network.devices if device.model == COIL_MODEL]
    if not coils:
        return net_node(network, SUPPLY, "supply stub"), net_node(network, side.top, f"{side.top} stub")
    found = [coil for coil in coils if wiring.net_name(coil.nodes[1]) == side.top]
    if len(found) != 1:
        raise InputError(f"{network.source}: {len(found)} coils end on {side.top}, not one")
    return found[0].nodes[0], found[0].nodes[1]


# reduction

def gate(network: Network, net: str, gates: dict, solver=solve) -> tuple:
    """From the input pin to the gates that it drives: with equal current per um of gate width drawn at each, and
    with every gate tied to one node."""
    pin = net_node(network, net, "input pin")
    spread_out = effective(network, net, combine(spread(gates), {pin: -1.0}), pin, solver=solver)
    shorted = effective(network, net, {"gates": 1.0, pin: -1.0}, pin, tied(gates, "gates"), solver=solver)
    return spread_out, shorted


def ground(network: Network, sources: dict, solver=solve) -> float:
    """From the tail devices' sources, with equal current per um of width drawn at each, to the vss pin."""
    pin = net_node(network, GROUND, "ground pin")
    return effective(network, GROUND, combine(spread(sources), {pin: -1.0}), pin, solver=solver)


def reduce_side(network: Network, side: Side, found: Terminals, case: str, solver=solve) -> SideResistance:
    r_gate, r_gate_shorted = gate(network, side.input, found.gates, solver)

    # the T of the output net from the currents that the drains pass to the load
    out = net_node(network, side.output, "output pin")
    load = found.load
    drains = combine(spread(found.drains), {load: -1.0}, {out: 0.0})
    through = effective(network, side.output, drains, load, solver=solver)
    across = effective(network, side.output, {out: 1.0, load: -1.0}, load, solver=solver)
    voltage = solver(network, side.output, drains, load, None)
    r_load = voltage[out] - voltage[load]
    r_drain_shorted = effective(network, side.output, {"drains": 1.0, load: -1.0}, load,
                                tied(found.drains, "drains"), solver=solver)
    r_out_shorted = effective(network, side.output, {"drains": 1.0, out: -1.0}, out,
                              tied(found.drains, "drains"), solver=solver)

    # coil and supply, or the supply alone in case A
    if case == "B":
        supply, stub = coil_ends(network, side)
        r_top = effective(network, side.top, {stub: 1.0, found.top: -1.0}, found.top, solver=solver)
        r_vdd = effective(network, SUPPLY, combine({supply: 1.0}, {SUPPLY: -1.0}), SUPPLY, solver=solver)
    else:
        r_top = 0.0
        r_vdd = effective(network, SUPPLY, {found.top: 1.0, net_node(network, SUPPLY, "supply pin"): -1.0},
                          SUPPLY, solver=solver)
    return SideResistance(r_gate, r_gate_shorted, through - r_load, r_load, across - r_load, r_drain_shorted,
                          r_out_shorted, r_top, r_vdd)


def reduce(network: Network, solver=solve) -> Reduction:
    """Every reduced resistance of a stage's extracted netlist, in ohm."""
    sides, tail_drains, tail_sources, case = terminals(network)
    reduced = {side.input: reduce_side(network, side, sides[side.input], case, solver) for side in SIDES}

    # across the tail net between the sides, and from both sides' sources to the tail devices
    first, second = (sides[side.input].sources for side in SIDES)
    reference = next(iter(tail_drains))
    across = combine(spread(first), spread(second, -1.0))
    r_source = effective(network, TAIL, across, reference, solver=solver)
    r_source_shorted = effective(network, TAIL, {"first": 1.0, "second": -1.0}, reference,
                                 tied(first, "first") | tied(second, "second"), solver=solver)
    both = combine(first, second)
    r_tail = effective(network, TAIL, combine(spread(both), spread(tail_drains, -1.0)), reference, solver=solver)
    return Reduction(case, reduced, r_source, r_source_shorted, r_tail, ground(network, tail_sources, solver))


# the same solve in ngspice, to check the reduction

def spice_deck(network: Network, net: str, injection: dict, reference: str, merged: dict | None = None) -> tuple:
    """An operating-point deck of one net's resistor network with the reference grounded and the currents in.

    Returns the deck and the deck's name of each node; the nodes are renamed n1, n2 ... so that no extracted
    name can upset ngspice, and merged nodes share one name.
    """
    merged = merged or {}
    alias = lambda node: merged.get(node, node)  # noqa: E731
    ground = alias(reference)
    names = {ground: "0"}

    def name(node):
        node = alias(node)
        if node not in names:
            names[node] = f"n{len(names)}"
        return names[node]

    lines = [f"* resistance check: the wire resistance of {net} from {network.source}"]
    for label, first, second, value in network.on(net):
        if alias(first) != alias(second):
            lines.append(f"{label} {name(first)} {name(second)} {value!r}")
    for number, (node, value) in enumerate(sorted(injection.items())):
        spice = name(node)
        if value and spice != "0":
            lines.append(f"I{number} 0 {spice} dc {value!r}")
    lines += [".control", "op", *(f"print {spice}" for spice in names.values() if spice != "0"), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


class SpiceSolver:
    """solve, done by ngspice in a run folder of its own under folder for each call."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.runs = 0

    def __call__(self, network: Network, net: str, injection: dict, reference: str, merged: dict | None = None):
        from ..simulation import ngspice

        merged = merged or {}
        # the numpy solve first, for its checks of the network and for the nodes it names
        expected = solve(network, net, injection, reference, merged)
        deck, names = spice_deck(network, net, injection, reference, merged)
        if len(names) == 1:
            return expected
        self.runs += 1
        run = ngspice.run(deck, folder=self.folder / f"run{self.runs:03d}", expect=sorted(set(names.values()) - {"0"}))
        found = {node: (0.0 if spice == "0" else run.values[spice]) for node, spice in names.items()}
        return {node: found[merged.get(node, node)] for node in expected}
