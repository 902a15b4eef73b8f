import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from ..inputs.kit import InputError
from ..simulation import figures, ngspice
from ..spirals import geometry, layout, model
from ..spirals.geometry import Spiral
from . import device as reference, zt

CASES = "ABCDEF"
# the paper's ordering of the bandwidths, narrowest first
ORDER = "ABCEDF"
STAGES = 5
RIPPLE_DB = 1.0
OUT_OF_BAND_DB = 1.0
START_HZ = 10e6
STOP_HZ = 200e9
POINTS_PER_DECADE = 200
LEAST_POINTS_PER_DECADE = 100
RESPONSE_FILE = "chain_response.txt"
RESPONSE_COLUMNS = ("frequency", "gain", "gain")
STAGE_FILE = "stage_response.txt"
STAGE_COLUMNS = ("frequency", "zt", "zt")
# every gate of the chain and the sixth drain must sit this close to the level at DC
LEVEL_TOLERANCE_V = 1e-3

# search, inductances in units of R^2 (C_d + C_g) of the stage
SEED = 1
GENERATIONS = 200
POPULATION = 20
INDUCTANCE_BOUNDS = (0.01, 2.0)
COUPLING_BOUNDS = (0.01, 0.95)
BOUNDS = {
    "A": [],
    "B": [INDUCTANCE_BOUNDS],
    "C": [INDUCTANCE_BOUNDS, INDUCTANCE_BOUNDS],
    "D": [INDUCTANCE_BOUNDS, COUPLING_BOUNDS],
    "E": [INDUCTANCE_BOUNDS, INDUCTANCE_BOUNDS, COUPLING_BOUNDS],
    "F": [INDUCTANCE_BOUNDS, INDUCTANCE_BOUNDS, COUPLING_BOUNDS],
}
# a point over a bound or without a crossing costs more than the widest admissible one
REFUSED = 1e3

# coils drawn for the ideal inductors, within the generator's range
COIL_W = 2.0
COIL_S = 2.1
COIL_TURNS = range(1, 7)
COIL_D_MOST = 150.0
COIL_TOLERANCE = 0.01


class OrderError(RuntimeError):
    """A search, chain run or response that gives no admissible figure."""


@dataclass(frozen=True)
class Figures:
    gain_db: float
    bw_ghz: float
    ripple_db: float
    oob_peak_db: float

    def admissible(self, out_of_band: bool = False) -> bool:
        """Within the ripple bound, and with out_of_band also within the out-of-band bound."""
        if not (math.isfinite(self.bw_ghz) and self.ripple_db <= RIPPLE_DB):
            return False
        return not out_of_band or self.oob_peak_db <= OUT_OF_BAND_DB


@dataclass(frozen=True)
class Choice:
    case: str
    stage: zt.Stage
    figures: Figures
    evaluations: int

    def at_bound(self) -> list:
        """The searched values that sit on a bound of the search, by name."""
        unit = inductance_unit(self.stage)
        found = []
        values = {"L_P": self.stage.l_p / unit, "L_S": self.stage.l_s / unit, "|k|": abs(self.stage.k)}
        for name, value in values.items():
            low, high = COUPLING_BOUNDS if name == "|k|" else INDUCTANCE_BOUNDS
            if value and (abs(value - low) <= 1e-3 * high or abs(value - high) <= 1e-3 * high):
                found.append(name)
        return found


def sweep() -> np.ndarray:
    decades = math.log10(STOP_HZ / START_HZ)
    return np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), round(decades * POINTS_PER_DECADE) + 1)


def chain_figures(frequency, gain, source: str = "") -> Figures:
    """gain_db at the first point, the first -3 dB crossing, the ripple below it and the highest gain past it to the
    sweep's end; bw_ghz and the rest nan without a crossing."""
    frequency = np.asarray(frequency, dtype=float)
    level = figures.magnitude_db(np.asarray(gain, dtype=complex))
    if abs(frequency[0] / START_HZ - 1.0) > figures.SWEEP_TOLERANCE:
        raise figures.refusal(source, f"the sweep starts at {frequency[0]:g} Hz, not at {START_HZ:g} Hz")
    gain_db = float(level[0])
    bandwidth = figures.first_crossing(frequency, level, gain_db - figures.DROP_DB)
    if bandwidth is None:
        return Figures(gain_db, math.nan, math.nan, math.nan)
    return Figures(gain_db, float(bandwidth) / 1e9, figures.ripple_db(frequency, level, gain_db, bandwidth),
                   float(np.max(level[frequency > bandwidth])) - gain_db)


def cost(found: Figures, out_of_band: bool = False) -> float:
    if not math.isfinite(found.bw_ghz):
        return 2 * REFUSED
    if not found.admissible(out_of_band):
        return REFUSED + max(found.ripple_db - RIPPLE_DB, found.oob_peak_db - OUT_OF_BAND_DB if out_of_band else 0.0)
    return -found.bw_ghz


def symbolic(stage: zt.Stage, frequency=None) -> Figures:
    """The figures of five like stages in cascade from zt.gain."""
    frequency = sweep() if frequency is None else frequency
    return chain_figures(frequency, zt.gain(stage, frequency) ** STAGES)


def inductance_unit(stage: zt.Stage) -> float:
    return stage.r * zt.time_constant(stage)


def network(case: str, values) -> tuple:
    """L_P and L_S in search units and the signed k of one point of the case's search."""
    values = list(values)
    if case == "A":
        return 0.0, 0.0, 0.0
    if case == "B":
        return 0.0, values[0], 0.0
    if case == "C":
        return values[0], values[1], 0.0
    if case == "D":
        return values[0], values[0], values[1]
    if case == "E":
        return values[0], values[1], -values[2]
    if case == "F":
        return values[0], values[1], values[2]
    raise InputError(f"case {case!r} is not one of {', '.join(CASES)}")


def search(base: zt.Stage, case: str, out_of_band: bool = False) -> Choice:
    """The case's network with the widest first crossing under the ripple bound, from a seeded search.

    With out_of_band, the gain past the crossing is also held within OUT_OF_BAND_DB of the gain at 10 MHz.
    """
    unit = inductance_unit(base)
    frequency = sweep()
    count = 0

    def evaluate(values) -> float:
        nonlocal count
        count += 1
        l_p, l_s, coupling = network(case, values)
        return cost(symbolic(replace(base, l_p=l_p * unit, l_s=l_s * unit, k=coupling), frequency), out_of_band)

    values = []
    if BOUNDS[case]:
        result = differential_evolution(evaluate, BOUNDS[case], seed=SEED, maxiter=GENERATIONS,
                                        popsize=POPULATION, tol=0, polish=False)
        values = result.x
    l_p, l_s, coupling = network(case, values)
    stage = zt.case_stage(base, case, l_p * unit, l_s * unit, coupling)
    found = symbolic(stage, frequency)
    if not found.admissible(out_of_band):
        raise OrderError(f"case {case}: the search found no admissible network (best {found.bw_ghz:.4g} GHz with "
                         f"{found.ripple_db:.3g} dB of ripple and an out-of-band peak of {found.oob_peak_db:.3g} dB)")
    return Choice(case, stage, found, count)


def holds(bandwidths: dict) -> bool:
    """Whether the bandwidths rise strictly in the paper's order."""
    return all(bandwidths[narrow] < bandwidths[wide] for narrow, wide in zip(ORDER, ORDER[1:]))


# ngspice

def coupling_line(name: str, first: str, second: str, coupling: float) -> str:
    """The K element of L_P (drain to next gate) and L_S (next gate to load), each named in that sense.

    zt takes the mutual inductance as -k sqrt(L_P L_S) for currents in those senses, and ngspice takes
    K sqrt(L1 L2) for currents from each inductor's first node, so K is -k.
    """
    return f"{name} {first} {second} {-coupling:.12g}"


def stage_deck(stage: zt.Stage) -> str:
    """One stage of ideal elements driven by a current into the drain, for holding the K sense to zt."""
    if not (stage.l_p and stage.l_s):
        raise InputError("the stage deck needs both L_P and L_S above 0")
    lines = [
        "* one stage of ideal elements for the K sense, written by pember_peak.peaking.order",
        "iin 0 d dc 0 ac 1",
        f"cd d 0 {stage.c_d:.12g}",
        f"cg g 0 {stage.c_g:.12g}",
        f"rl r 0 {stage.r:.12g}",
    ]
    if stage.g_o:
        lines.append(f"ro d 0 {1.0 / stage.g_o:.12g}")
    lines += [f"lp d g {stage.l_p:.12g}", f"ls g r {stage.l_s:.12g}", coupling_line("kc", "lp", "ls", stage.k)]
    lines += [
        ".control",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let zt = v(g)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {STAGE_FILE} zt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stage_mismatch(stage: zt.Stage, folder: Path) -> float:
    """The largest relative distance of ngspice's v(g) from zt.transimpedance over the sweep."""
    run = ngspice.run(stage_deck(stage), folder=folder)
    table = figures.read_table(run.folder / STAGE_FILE, STAGE_COLUMNS)
    check_sweep(table[:, 0], str(run.folder / STAGE_FILE))
    found = table[:, 1] + 1j * table[:, 2]
    expected = zt.transimpedance(stage, table[:, 0])
    return float(np.max(np.abs(found - expected) / np.abs(expected)))


def chain_deck(device: reference.Device, stage: zt.Stage, corner: ngspice.Corner, coils: dict | None = None,
               library: Path | None = None) -> str:
    """Five like stages of the reference device, the fifth loaded by a sixth like device on a plain load.

    coils maps "l_p" and "l_s" to a Spiral and its elements, and the coil then stands for the ideal inductor as the
    2-pi subcircuit of library. The K element then couples the two subcircuits' own inductances.
    """
    coils = coils or {}
    if coils and library is None:
        raise InputError("a chain of coils needs the library of their subcircuit")
    device_text = f"sg13_lv_nmos w={reference.WIDTH_UM:g}u l={reference.LENGTH_UM:g}u ng={reference.FINGERS}"
    cells = [library] if coils else []
    # The load gives up the shunt coil's resistance and is set for the current at the drain that the series coil's
    # drop lowers, so that every gate stays at the level. Otherwise each stage multiplies the offset by its gain.
    series = coils["l_p"][1].resistance if "l_p" in coils else 0.0
    shunt = coils["l_s"][1].resistance if "l_s" in coils else 0.0
    load_ohm = (device.vdd - device.level) * (1.0 + device.gds * series) / device.ids - shunt
    lines = [
        f"* five-stage common-source chain, L_P {stage.l_p * 1e12:.4g} pH, L_S {stage.l_s * 1e12:.4g} pH, "
        f"k {stage.k:.4g}, written by pember_peak.peaking.order",
        ngspice.header(corner, cells).rstrip("\n"),
        "vdd vdd 0 {vdd}",
        f"vin g1 0 dc {device.level:g} ac 1",
    ]
    for i in range(1, STAGES + 1):
        gate, following = f"g{i}", f"g{i + 1}"
        drain = f"d{i}" if stage.l_p else following
        load = f"r{i}" if stage.l_s else following
        lines += [f"xm{i} {drain} {gate} 0 0 {device_text}", f"rl{i} vdd {load} {load_ohm:.12g}"]
        inductors = []
        for key, name, first, second in (("l_p", "lp", drain, following), ("l_s", "ls", following, load)):
            value = getattr(stage, key)
            if not value:
                continue
            if key in coils:
                parameters = geometry.parameter_text(geometry.instance_parameters(coils[key][0]))
                lines.append(f"x{name}{i} {first} {second} 0 {model.SUBCKT} {parameters}")
                inductors.append(f"L.x{name}{i}.L1")
            else:
                lines.append(f"{name}{i} {first} {second} {value:.12g}")
                inductors.append(f"{name}{i}")
        if stage.k:
            lines.append(coupling_line(f"kc{i}", *inductors, stage.k))
    last = STAGES + 1
    lines += [f"xm{last} d{last} g{last} 0 0 {device_text}", f"rl{last} vdd d{last} {device.load_ohm:.12g}"]

    levels = [f"g{i}" for i in range(2, last + 1)] + [f"d{last}"]
    lines += [".control", "op"]
    for number, node in enumerate(levels, 1):
        lines += [f"let level{number} = v({node})", f'echo "level{number} = $&level{number}"']
    lines += [
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let gain = v(g{last})/v(g1)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {RESPONSE_FILE} gain",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def level_names() -> list:
    return [f"level{number}" for number in range(1, STAGES + 2)]


def check_sweep(frequency: np.ndarray, source: str) -> None:
    if abs(frequency[-1] / STOP_HZ - 1.0) > figures.SWEEP_TOLERANCE:
        raise figures.refusal(source, f"the sweep ends at {frequency[-1]:g} Hz, not at {STOP_HZ:g} Hz")
    density = (frequency.size - 1) / math.log10(frequency[-1] / frequency[0])
    if density < LEAST_POINTS_PER_DECADE - 1e-6:
        raise figures.refusal(source, f"the sweep has {density:.4g} points per decade, "
                              f"under {LEAST_POINTS_PER_DECADE}")


def response_figures(path: Path) -> Figures:
    """The chain's figures from its wrdata table, refusing a missing, garbled or short table and a missing crossing."""
    table = figures.read_table(path, RESPONSE_COLUMNS)
    check_sweep(table[:, 0], str(path))
    found = chain_figures(table[:, 0], table[:, 1] + 1j * table[:, 2], str(path))
    if not math.isfinite(found.bw_ghz):
        raise OrderError(f"{path}: the gain never falls {figures.DROP_DB:g} dB below {found.gain_db:.4g} dB "
                         f"by {STOP_HZ / 1e9:g} GHz")
    return found


def check_levels(values: dict, level: float, source: str) -> None:
    for name in level_names():
        if abs(values[name] - level) > LEVEL_TOLERANCE_V:
            raise OrderError(f"{source}: {name} sits at {values[name]:.4f} V, not within "
                             f"{LEVEL_TOLERANCE_V * 1e3:g} mV of {level:g} V")


def simulate(device: reference.Device, stage: zt.Stage, corner: ngspice.Corner, folder: Path,
             coils: dict | None = None, library: Path | None = None) -> Figures:
    run = ngspice.run(chain_deck(device, stage, corner, coils, library), expect=level_names(), folder=folder)
    check_levels(run.values, device.level, str(run.folder))
    return response_figures(run.folder / RESPONSE_FILE)


# coils

def capacitance(found: model.Elements) -> float:
    return found.to_substrate + found.across


def coil_for(inductance: float, values: model.Coefficients, rules: layout.CoilRules) -> tuple:
    """The drawable coil whose model inductance is within 1 % of inductance and whose capacitance is least.

    Returns the coil and its typical elements.
    """
    step = 2 * rules.grid / 1000
    candidates = []
    for turns in COIL_TURNS:
        least = layout.minimum_d(Spiral(COIL_W, COIL_S, COIL_D_MOST, turns), rules)
        low, high = math.ceil(least / step - 1e-9), math.floor(COIL_D_MOST / step + 1e-9)

        def drawn(steps):
            return Spiral(COIL_W, COIL_S, round(steps * step, 4), turns)

        if low > high or not model.inductance(drawn(low), values) <= inductance <= model.inductance(drawn(high),
                                                                                                    values):
            continue
        while high - low > 1:
            middle = (low + high) // 2
            if model.inductance(drawn(middle), values) < inductance:
                low = middle
            else:
                high = middle
        coil = min((drawn(low), drawn(high)), key=lambda one: abs(model.inductance(one, values) - inductance))
        if abs(model.inductance(coil, values) / inductance - 1.0) > COIL_TOLERANCE:
            continue
        layout.check(coil, rules)
        candidates.append((coil, model.elements(coil, values, "typical")))
    if not candidates:
        raise OrderError(f"no coil of {COIL_TURNS.start} to {COIL_TURNS.stop - 1} turns at w {COIL_W:g} um, "
                         f"s {COIL_S:g} um and d up to {COIL_D_MOST:g} um comes within "
                         f"{COIL_TOLERANCE:.0%} of {inductance * 1e9:.4g} nH")
    return least_capacitance(candidates)


def least_capacitance(candidates) -> tuple:
    return min(candidates, key=lambda candidate: capacitance(candidate[1]))


def coils_for(stage: zt.Stage, values: model.Coefficients, rules: layout.CoilRules) -> dict:
    return {key: coil_for(getattr(stage, key), values, rules) for key in ("l_p", "l_s") if getattr(stage, key)}
