import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..inputs.kit import InputError

BALANCE = 0.05
COUPLING_MAX_FF = 0.5
SIDES = (("inp", "inn"), ("outp", "outn"))

# in the chain each output and the next stage's input of its side form one node
NODES = (("outp", "inp"), ("outn", "inn"))
NODE_BOUND_FF = 10.0
NODE_AIM_FF = 5.0
NODE_BALANCE = 0.02
# the pair's drain and gate stripes couple to its sources inside the fingers, which the device model counts with
# the device; that coupling is set apart from the node's wiring
STRIPE_NET = "tail"


@dataclass
class Wiring:
    """Wiring capacitance of each net of a flat extracted netlist, and between each two nets, in fF."""

    totals: dict
    between: dict

    def total(self, net: str) -> float:
        if net not in self.totals:
            raise InputError(f"the extracted netlist has no wiring capacitance on {net}")
        return self.totals[net]

    def coupling(self, first: str, second: str) -> float:
        return self.between.get(tuple(sorted((first, second))), 0.0)


CORNERS = ("typical", "worst", "best")
_SCALE = re.compile(r"^scale=\{cap_style\(([^,()]+),([^,()]+)\)\}$")

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def net_name(node: str) -> str:
    """The pieces of a net extracted with resistance (NET__label..., NET.t6) count as the net."""
    return node.split("__", 1)[0].split(".", 1)[0]


def farads(text: str) -> float:
    """A capacitor's value as signoff or Magic writes it (1.2e-15 or 1.2f), in F."""
    match = _VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def scale(text: str, corner: str) -> float:
    """The factor of the own extraction's scale={cap_style(worst,best)} at one extraction corner."""
    match = _SCALE.match(text)
    if not match:
        raise ValueError(text)
    worst, best = (float(value) for value in match.groups())
    return {"typical": 1.0, "worst": worst, "best": best}[corner]


def read(path, corner: str = "typical") -> Wiring:
    """The wiring of a netlist, with each capacitor of the own extraction taken at the corner's style."""
    if corner not in CORNERS:
        raise InputError(f"corner {corner!r}: use one of {', '.join(CORNERS)}")
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such extracted netlist") from None
    totals, between = {}, {}
    found = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1] or line[:1] not in "Cc":
            continue
        # Magic notes some capacitors to the substrate with a trailing **FLOATING
        fields = re.sub(r"\s+\*\*.*$", "", line).split()
        if len(fields) not in (4, 5):
            raise InputError(f"{path}:{number}: a capacitor line with {len(fields)} fields: {line.strip()[:60]!r}")
        try:
            value = farads(fields[3]) * 1e15
        except ValueError:
            raise InputError(f"{path}:{number}: not a capacitance: {fields[3]!r}") from None
        if len(fields) == 5:
            try:
                value *= scale(fields[4], corner)
            except ValueError:
                raise InputError(f"{path}:{number}: not a scale that the own extraction writes: {fields[4]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise InputError(f"{path}:{number}: capacitance {fields[3]} is not a finite positive value")
        found += 1
        first, second = net_name(fields[1]), net_name(fields[2])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
        key = tuple(sorted((first, second)))
        between[key] = between.get(key, 0.0) + value
    if not found:
        raise InputError(f"{path}: no capacitors, so no wiring was extracted")
    return Wiring(totals, between)


def mismatch(first: float, second: float) -> float:
    """The larger over the smaller, less one."""
    low, high = sorted((first, second))
    if low <= 0:
        return math.inf
    return high / low - 1.0


def faults(wiring: Wiring, balance: float = BALANCE, coupling_max_ff: float = COUPLING_MAX_FF) -> list:
    """What breaks the stage's wiring symmetry: unequal sides, and coupling across the outputs."""
    found = []
    for first, second in SIDES:
        a, b = wiring.total(first), wiring.total(second)
        if mismatch(a, b) > balance:
            found.append(f"{first} carries {a:.3f} fF of wiring and {second} {b:.3f} fF, "
                         f"{mismatch(a, b) * 100:.1f} % apart (at most {balance * 100:g} %)")
    across = wiring.coupling("outp", "outn")
    if across >= coupling_max_ff:
        found.append(f"outp and outn couple through {across:.3f} fF (under {coupling_max_ff:g} fF)")
    return found


def node_wiring(wiring: Wiring, output: str, input_: str) -> tuple:
    """The wiring of the node that output and the next stage's input form, in fF, and the stripe coupling left out."""
    stripes = wiring.coupling(output, STRIPE_NET) + wiring.coupling(input_, STRIPE_NET)
    return wiring.total(output) + wiring.total(input_) - stripes, stripes


def node_faults(wiring: Wiring, bound_ff: float = NODE_BOUND_FF, balance: float = NODE_BALANCE) -> list:
    """What breaks the bound on the wiring of a node between two stages, or the balance of its two sides."""
    found = []
    figures = {}
    for output, input_ in NODES:
        value, _ = node_wiring(wiring, output, input_)
        figures[output] = value
        if value > bound_ff:
            found.append(f"the node of {output} and {input_} carries {value:.3f} fF of wiring (at most {bound_ff:g} fF)")
    first, second = (figures[output] for output, _ in NODES)
    if mismatch(first, second) > balance:
        found.append(f"the nodes of outp and outn carry {first:.3f} and {second:.3f} fF, "
                     f"{mismatch(first, second) * 100:.1f} % apart (at most {balance * 100:g} %)")
    return found
