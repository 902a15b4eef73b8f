import math
import re
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..extraction import wiring_fit
from ..inputs import kit, tech
from ..inputs.kit import InputError
from ..simulation import figures
from ..simulation.figures import Response
from ..spirals import model as spiral_model
from . import op
from .op import Conditions

FREQUENCY = np.logspace(7, 11, 801)
CTLE_OHM = 250.0
CTLE_NODE_F = 20e-15
CLOAD_F = 50e-15
# a wire that the fit gives as no resistance at all is written as this, so that its nodes stay apart
SHORT_OHM = 1e-3
TWO_PI = 2.0 * math.pi


@dataclass(frozen=True)
class Rppd:
    """The rppd model's end capacitance in the form that the own extraction writes it (postsim=1).

    There the model leaves out the area and perimeter that Magic extracts as wiring: area_um of width from the
    area term, scaled by 1 - 1 / (1.5 l + 1), and perimeter_um from the perimeter term.
    """

    area_f_um2: float
    perimeter_f_um: float
    head_um: float
    area_um: float
    perimeter_um: float

    def end_capacitance(self, w_um: float, l_um: float) -> float:
        area = max(0.5 * (l_um + self.head_um) * w_um - w_um * self.area_um * (1.0 - 1.0 / (1.5 * l_um + 1.0)), 0.0)
        perimeter = max(l_um + self.head_um + w_um - self.perimeter_um, 0.0)
        return area * self.area_f_um2 + perimeter * self.perimeter_f_um


def leading_number(text: str, path: Path, name: str) -> float:
    """The constant that starts a parameter's expression, such as 175e-18 in 175e-18*(1-...)/cax."""
    match = re.match(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", text)
    if not match:
        raise InputError(f"{path}: the rppd subcircuit's {name} = {text!r} does not start with a number")
    return float(match.group(1))


@lru_cache(maxsize=None)
def rppd() -> Rppd:
    path = kit.models_dir(op.technology().root) / "resistors_mod.lib"
    lines = tech.read_subckt(path, tech.RPPD)
    if lines is None:
        raise InputError(f"{path}: no subcircuit {tech.RPPD}")
    params = tech.subckt_params(lines)
    for name in ("cax", "cpx", "lhead", "ax", "px"):
        if name not in params:
            raise InputError(f"{path}: subcircuit {tech.RPPD} has no {name}")
    area = tech.spice_number(params["cax"], path, "cax")
    perimeter = tech.spice_number(params["cpx"], path, "cpx")
    return Rppd(area_f_um2=area, perimeter_f_um=perimeter,
                head_um=tech.spice_number(params["lhead"], path, "lhead") * 1e6,
                area_um=leading_number(params["ax"], path, "ax") / area,
                perimeter_um=leading_number(params["px"], path, "px") / perimeter)


@lru_cache(maxsize=None)
def wiring() -> wiring_fit.Fit:
    return wiring_fit.load()


@lru_cache(maxsize=4096)
def stage_wiring(drawn, coil, style: str) -> wiring_fit.StageWiring:
    return wiring().stage(drawn, coil, style)


class Network:
    """Nodal admittances of the differential half circuit, each a constant, a capacitance or an inductance."""

    def __init__(self):
        self.names = ["gnd"]
        self.conductance = {}
        self.capacitance = {}
        self.inductance = []
        self.transconductance = []
        self.crossings = []

    def node(self, name: str) -> int:
        self.names.append(name)
        return len(self.names) - 1

    def _add(self, table, first, second, value):
        if first == second:
            return
        key = (min(first, second), max(first, second))
        table[key] = table.get(key, 0.0) + value

    def resistor(self, first, second, ohms):
        if not ohms > 0:
            raise InputError(f"a resistor of {ohms:g} ohm between {self.names[first]} and {self.names[second]}")
        self._add(self.conductance, first, second, 1.0 / ohms)

    def capacitor(self, first, second, farads):
        if farads < 0:
            raise InputError(f"a capacitance of {farads:g} F between {self.names[first]} and {self.names[second]}")
        self._add(self.capacitance, first, second, farads)

    def coil(self, first, second, henries):
        self.inductance.append((first, second, henries))

    def gm(self, drain, gate, siemens, source=0):
        """A current siemens (v(gate) - v(source)) drawn out of drain into source."""
        self.transconductance.append((drain, gate, source, siemens))

    def crossed(self, first, second, farads):
        """A capacitance from first to the other side's copy of second, which carries -v(second)."""
        if farads < 0:
            raise InputError(f"a capacitance of {farads:g} F between {self.names[first]} and {self.names[second]}")
        self.crossings.append((first, second, farads))

    def spice(self, driven: int) -> list:
        """The network as SPICE element lines, the driven node held by an ac source of 1 V, ground as 0."""
        def name(index):
            return "0" if index == 0 else self.names[index]

        lines = [f"vdrive {name(driven)} 0 dc 0 ac 1"]
        for number, ((first, second), value) in enumerate(sorted(self.conductance.items())):
            lines.append(f"r{number} {name(first)} {name(second)} {1.0 / value:.12g}")
        for number, ((first, second), value) in enumerate(sorted(self.capacitance.items())):
            lines.append(f"c{number} {name(first)} {name(second)} {value:.12g}")
        for number, (first, second, value) in enumerate(self.inductance):
            lines.append(f"l{number} {name(first)} {name(second)} {value:.12g}")
        for number, (drain, gate, source, value) in enumerate(self.transconductance):
            lines.append(f"g{number} {name(drain)} {name(source)} {name(gate)} {name(source)} {value:.12g}")
        # a capacitance to the other side's copy of a node: its current follows v(first) + v(second)
        for number, (first, second, value) in enumerate(self.crossings):
            lines += [f"ecross{number}a mirror{number}a 0 0 {name(second)} 1",
                      f"ccross{number}a {name(first)} mirror{number}a {value:.12g}",
                      f"ecross{number}b mirror{number}b 0 0 {name(first)} 1",
                      f"ccross{number}b {name(second)} mirror{number}b {value:.12g}"]
        return lines

    def matrices(self, frequency: np.ndarray) -> np.ndarray:
        size = len(self.names)
        omega = TWO_PI * frequency
        matrix = np.zeros((frequency.size, size, size), dtype=complex)

        def stamp(first, second, admittance):
            matrix[:, first, first] += admittance
            matrix[:, second, second] += admittance
            matrix[:, first, second] -= admittance
            matrix[:, second, first] -= admittance

        for (first, second), value in self.conductance.items():
            stamp(first, second, value)
        for (first, second), value in self.capacitance.items():
            stamp(first, second, 1j * omega * value)
        for first, second, value in self.inductance:
            stamp(first, second, 1.0 / (1j * omega * value))
        for drain, gate, source, value in self.transconductance:
            for row, column, sign in ((drain, gate, 1), (drain, source, -1), (source, gate, -1), (source, source, 1)):
                matrix[:, row, column] += sign * value
        for first, second, value in self.crossings:
            admittance = 1j * omega * value
            for row, column in ((first, first), (first, second), (second, second), (second, first)):
                matrix[:, row, column] += admittance
        return matrix


@dataclass
class Half:
    """The half circuit of the chain, its nodes in signal order and the elements on each stage's input."""

    network: Network
    inputs: list
    outputs: list
    loads: list = field(default_factory=list)


def add_stage(network: Network, stage, point: op.StageOp, where: Conditions, port: int, shorted: bool) -> tuple:
    """One stage's pair, wires, load, coil and wiring on the half circuit, from its input pin at port.

    Returns its output pin and the elements on its input pin, each (kind, other node, value), from which its
    input admittance is taken.
    """
    drawn = stage.sizes
    k = stage.position
    device = point.pair
    coil = stage.coil if stage.peaking.case != "A" else None
    laid = stage_wiring(drawn, coil, where.cap)
    wires = op.wire(stage, where)

    # input pin to the gates, and the sources that half the tail's wire degenerates
    gate = network.node(f"gate{k}")
    network.resistor(port, gate, wires.r_gate)
    source = 0
    if wires.r_source > 0:
        source = network.node(f"source{k}")
        network.resistor(source, 0, wires.r_source / 2)
    loads = [("resistor", gate, wires.r_gate)]

    # output net: a T from the drains, the load's head and the output pin
    drain = network.node(f"drain{k}")
    inner = network.node(f"inner{k}")
    head = network.node(f"head{k}")
    output = network.node(f"out{k}")
    network.resistor(drain, inner, wires.r_drain)
    network.resistor(inner, head, wires.r_load)
    network.resistor(inner, output, wires.r_out)

    # pair
    network.gm(drain, gate, device.gm, source)
    network.resistor(drain, source, 1.0 / device.gds)
    network.capacitor(gate, drain, device.cgd)
    network.capacitor(gate, source, device.cgs)
    network.capacitor(gate, 0, device.cgg - device.cgd - device.cgs)
    network.capacitor(drain, 0, device.cdd - device.cgd)

    # wiring of the stage's own nets: the stripes at the fingers, the rest at the pins and the T
    network.capacitor(gate, 0, laid.in_stripe)
    network.capacitor(drain, 0, laid.out_stripe)
    network.capacitor(port, 0, laid.in_ground + 2.0 * laid.in_across)
    network.capacitor(inner, 0, laid.out_ground + 2.0 * laid.out_across)
    network.capacitor(gate, drain, laid.miller)
    network.crossed(gate, drain, laid.cross)
    loads.append(("capacitor", 0, laid.in_ground + 2.0 * laid.in_across))

    # load, coil and the supply's wire
    end = rppd().end_capacitance(drawn.load_w, drawn.load_l)
    network.capacitor(head, 0, end)
    top = network.node(f"top{k}")
    network.resistor(head, top, point.load_ohm)
    network.capacitor(top, 0, end)
    if coil is None or shorted:
        network.resistor(top, 0, wires.r_vdd + (0.0 if coil is None else wires.r_top) or SHORT_OHM)
        return output, loads
    lead = network.node(f"lead{k}")
    network.resistor(top, lead, wires.r_top or SHORT_OHM)
    elements = spiral_model.elements(coil, op.coefficients(), where.res)
    style = op.technology().extraction
    scale = getattr(style, where.cap).metal("TopMetal2").area_af_um2 / style.typical.metal("TopMetal2").area_af_um2
    middle = network.node(f"mid{k}")
    substrate = network.node(f"endb{k}")
    supply = network.node(f"supply{k}")
    network.resistor(supply, 0, wires.r_vdd or SHORT_OHM)
    network.coil(supply, middle, elements.inductance)
    network.resistor(middle, lead, elements.resistance)
    network.capacitor(lead, supply, elements.across * scale)
    network.capacitor(lead, substrate, elements.to_substrate / 2 * scale)
    network.resistor(substrate, 0, elements.substrate)
    network.capacitor(substrate, 0, elements.silicon)
    return output, loads


def half_circuit(stages, points, where: Conditions, shorted: bool = False, ctle_coil_h: float | None = None) -> Half:
    network = Network()
    source = network.node("source")
    gate = source
    if ctle_coil_h is not None:
        between = network.node("ctle_r")
        gate = network.node("ctle")
        network.resistor(source, between, CTLE_OHM)
        network.coil(between, gate, ctle_coil_h)
        network.capacitor(gate, 0, CTLE_NODE_F)
    half = Half(network, [], [])
    for stage, point in zip(stages, points):
        half.inputs.append(gate)
        gate, loads = add_stage(network, stage, point, where, gate, shorted)
        half.outputs.append(gate)
        half.loads.append(loads)
    network.capacitor(gate, 0, CLOAD_F)
    return half


def solve(network: Network, frequency: np.ndarray, driven: int) -> np.ndarray:
    """Node voltages with the driven node at 1 V and ground at 0, by frequency."""
    matrix = network.matrices(frequency)
    free = [index for index in range(1, len(network.names)) if index != driven]
    voltages = np.zeros((frequency.size, len(network.names)), dtype=complex)
    voltages[:, driven] = 1.0
    right = -matrix[:, free, driven]
    try:
        voltages[:, free] = np.linalg.solve(matrix[:, free][:, :, free], right[..., None])[..., 0]
    except np.linalg.LinAlgError:
        voltages[:, free] = np.nan
    if not np.all(np.isfinite(voltages)):
        raise InputError("the half circuit has no finite solution (a floating node or a zero element)")
    return voltages


def input_admittance(loads, voltages: np.ndarray, port: int, omega: np.ndarray) -> np.ndarray:
    """The stage's own input admittance, from the current that its elements on the input pin draw."""
    current = np.zeros(voltages.shape[0], dtype=complex)
    for kind, other, value in loads:
        across = voltages[:, port] - voltages[:, other]
        if kind == "capacitor":
            current += 1j * omega * value * across
        elif kind == "resistor":
            current += across / value
        else:
            raise InputError(f"no admittance for an element of kind {kind!r}")
    return current / voltages[:, port]


@dataclass
class Evaluation:
    """The chain's figures at one corner and one input level."""

    where: str
    level: float
    points: list
    stages: list
    chain: dict
    ctle: dict | None
    seconds: float


def stage_responses(half: Half, voltages: np.ndarray, frequency: np.ndarray) -> list:
    omega = TWO_PI * frequency
    responses = []
    for position, (gate, output) in enumerate(zip(half.inputs, half.outputs), start=1):
        gain = voltages[:, output] / voltages[:, gate]
        admittance = input_admittance(half.loads[position - 1], voltages, gate, omega)
        responses.append(Response(frequency, gain, admittance, f"model stage {position}"))
    return responses


# the chain's own responses carry no input admittance, so the figures taken from it are left out
INPUT_FIGURES = ("cin_ff", "gin_min_ms")


def output_figures(found: dict) -> dict:
    return {name: value for name, value in found.items() if name not in INPUT_FIGURES}


def peak_db(response: Response) -> float:
    """The most that the gain rises over its 10 MHz value anywhere in the sweep, in dB."""
    level = figures.magnitude_db(response.gain)
    return float(np.max(level) - level[0])


def evaluate(stages, where: Conditions, vin: float | None = None, ctle_coil_h: float | None = None,
             frequency: np.ndarray = FREQUENCY) -> Evaluation:
    """Every stage's figures in the chain and the chain's own, with stage 1's input at vin or the chain's level."""
    start = time.perf_counter()
    points = op.chain_op(stages, where, vin)

    peaked = half_circuit(stages, points, where)
    voltages = solve(peaked.network, frequency, peaked.inputs[0])
    plain = half_circuit(stages, points, where, shorted=True)
    plain_voltages = solve(plain.network, frequency, plain.inputs[0])

    stage_figures = []
    for response, flat in zip(stage_responses(peaked, voltages, frequency),
                              stage_responses(plain, plain_voltages, frequency)):
        stage_figures.append(figures.peaked_figures(response, flat) | {"peak_db": peak_db(response)})

    whole = Response(frequency, voltages[:, peaked.outputs[-1]], np.ones(frequency.size, dtype=complex), "model chain")
    flat = Response(frequency, plain_voltages[:, plain.outputs[-1]], np.ones(frequency.size, dtype=complex),
                    "model chain, spirals shorted")
    chain = output_figures(figures.peaked_figures(whole, flat)) | {"peak_db": peak_db(whole)}

    ctle = None
    if ctle_coil_h is not None:
        driven = half_circuit(stages, points, where, ctle_coil_h=ctle_coil_h)
        response = solve(driven.network, frequency, driven.network.names.index("source"))
        ctle = output_figures(figures.ac_figures(Response(frequency, response[:, driven.outputs[-1]],
                                                          np.ones(frequency.size, dtype=complex),
                                                          "model chain behind a CTLE")))
    return Evaluation(where.name, points[0].vin, points, stage_figures, chain, ctle, time.perf_counter() - start)
