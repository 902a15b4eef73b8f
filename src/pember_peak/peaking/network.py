import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..simulation import ngspice
from ..simulation.ngspice import SimulationError
from . import fit, zt

START_HZ = 10e6
STOP_HZ = 200e9
POINTS_PER_DECADE = 100
# each resonance is swept again over its natural frequency plus and minus this many half-bandwidths
REFINE_HALF_WIDTHS = 8
REFINE_POINTS = 401
BOUND = 0.01

_POLE_ZERO = re.compile(r"^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+?),\s*(\S+)\s*$")
# ngspice's pole-zero search prints this when it stops short, and then returns fewer roots than there are
_PZ_GAVE_UP = re.compile(r"iteration limit|giving up|pz.*(fail|not converge)", re.IGNORECASE)


@dataclass(frozen=True)
class Agreement:
    """How a simulated response meets Z_T: the largest magnitude ratio error and phase error (rad), and where."""

    magnitude: float
    magnitude_hz: float
    phase: float
    phase_hz: float

    def holds(self, bound: float = BOUND) -> bool:
        return self.magnitude <= bound and self.phase <= bound


def elements(stage: zt.Stage, drain: str = "d", gate: str = "g", load: str = "r", ground: str = "0",
             name: str = "") -> list:
    """The peaking network, the capacitances and the load as SPICE lines; a zero inductance joins its two nodes.

    ngspice takes a mutual inductance of K sqrt(L1 L2) with both currents entering the first-named nodes. L_P is
    written from the drain to the next gate and L_S from the next gate to the load, the senses in which zt counts
    -k sqrt(L_P L_S), so K is -k.
    """
    lines = []
    top = gate if stage.l_p > 0 else drain
    far = load if stage.l_s > 0 else top
    if stage.l_p > 0:
        lines.append(f"lp{name} {drain} {gate} {stage.l_p:.12g}")
    if stage.l_s > 0:
        lines.append(f"ls{name} {top} {load} {stage.l_s:.12g}")
    if stage.k != 0.0:
        lines.append(f"k{name} lp{name} ls{name} {-stage.k:.12g}")
    lines.append(f"rl{name} {far} {ground} {stage.r:.12g}")
    lines.append(f"cd{name} {drain} {ground} {stage.c_d:.12g}")
    lines.append(f"cg{name} {top} {ground} {stage.c_g:.12g}")
    if stage.g_o > 0:
        lines.append(f"ro{name} {drain} {ground} {1.0 / stage.g_o:.12g}")
    return lines


def output_node(stage: zt.Stage) -> str:
    return "g" if stage.l_p > 0 else "d"


def sweeps(stage: zt.Stage) -> list:
    """The decade sweep, then a linear sweep over each predicted resonance, as (kind, points, start, stop)."""
    found = [("dec", POINTS_PER_DECADE, START_HZ, STOP_HZ)]
    for natural, damping in zt.resonances(stage):
        half = max(natural * damping, natural * 1e-4) * REFINE_HALF_WIDTHS
        low, high = max(START_HZ, natural - half), min(STOP_HZ, natural + half)
        if low < high:
            found.append(("lin", REFINE_POINTS, low, high))
    return found


def ac_deck(stage: zt.Stage) -> str:
    out = output_node(stage)
    lines = ["* small-signal network of one peaked stage", "vin in 0 dc 0 ac 1", f"gm d 0 in 0 {stage.gm:.12g}"]
    lines += elements(stage)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (kind, points, low, high) in enumerate(sweeps(stage)):
        lines += [f"ac {kind} {points} {low:.12g} {high:.12g}", f"wrdata sweep{index}.txt v({out})"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pz_deck(stage: zt.Stage) -> str:
    lines = ["* pole-zero search on one peaked stage", "vin in 0 dc 0 ac 1", f"gm d 0 in 0 {stage.gm:.12g}"]
    lines += elements(stage)
    zeros, poles = zt.order(stage)
    lines += [".control", f"pz in 0 {output_node(stage)} 0 vol pz"]
    # one print each, because print all writes a lone vector as all = ...
    lines += [f"print pole({index})" for index in range(1, poles + 1)]
    lines += [f"print zero({index})" for index in range(1, zeros + 1)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path: Path) -> tuple:
    """Frequency and the complex node voltage from a wrdata file of one ac sweep."""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name} in {path.parent}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        parts = line.split()
        if number == 1 and parts and not _is_number(parts[0]):
            continue
        if len(parts) != 3 or not all(_is_number(part) for part in parts):
            raise SimulationError(f"{path}: line {number} is not a frequency and a complex value: {line!r}")
        rows.append([float(part) for part in parts])
    if len(rows) < 2:
        raise SimulationError(f"{path}: holds {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _is_number(text: str) -> bool:
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def simulate(stage: zt.Stage, folder: Path) -> tuple:
    """The network's Z_T over every sweep, sorted by frequency: v_out / (-g_m v_in) with v_in of 1."""
    run = ngspice.run(ac_deck(stage), folder=folder)
    frequency, response = [], []
    for index in range(len(sweeps(stage))):
        f, v = read_sweep(run.folder / f"sweep{index}.txt")
        frequency.append(f)
        response.append(v)
    frequency = np.concatenate(frequency)
    response = np.concatenate(response)
    order = np.argsort(frequency, kind="stable")
    return frequency[order], -response[order] / stage.gm


def agreement(stage: zt.Stage, frequency, response) -> Agreement:
    """The worst magnitude ratio and phase differences between a response and the stage's Z_T at every point."""
    expected = zt.transimpedance(stage, frequency)
    ratio = np.abs(np.abs(response) / np.abs(expected) - 1.0)
    phase = np.abs(np.angle(response / expected))
    worst_magnitude, worst_phase = int(np.argmax(ratio)), int(np.argmax(phase))
    return Agreement(float(ratio[worst_magnitude]), float(frequency[worst_magnitude]),
                     float(phase[worst_phase]), float(frequency[worst_phase]))


def fitted_errors(stage: zt.Stage, frequency, response) -> tuple:
    """The worst relative error of the fitted zeros and of the fitted poles against the symbolic ones."""
    found = fit.rational(frequency, response, *zt.order(stage), zt.time_constant(stage))
    zeros, poles = zt.roots(stage)
    return fit.worst_mismatch(found.zeros(), zeros), fit.worst_mismatch(found.poles(), poles)


def read_pz(log: str) -> tuple:
    """Zeros and poles (rad/s) that ngspice's pz printed; a search that gave up is a failure."""
    for line in log.splitlines():
        if _PZ_GAVE_UP.search(line):
            raise SimulationError(f"ngspice's pole-zero search stopped short: {line.strip()}")
    found = {"pole": {}, "zero": {}}
    for line in log.splitlines():
        match = _POLE_ZERO.match(line)
        if match:
            kind, index, real, imaginary = match.groups()
            try:
                found[kind][int(index)] = complex(float(real), float(imaginary))
            except ValueError:
                raise SimulationError(f"ngspice printed a {kind} that is not a number: {line.strip()}") from None
    if not found["pole"]:
        raise SimulationError("ngspice's pole-zero search printed no pole")
    return (np.array([found["zero"][i] for i in sorted(found["zero"])], dtype=complex),
            np.array([found["pole"][i] for i in sorted(found["pole"])], dtype=complex))


def pz_errors(stage: zt.Stage, folder: Path) -> tuple:
    try:
        log = ngspice.run(pz_deck(stage), folder=folder).log
    except SimulationError:
        # a search that gave up leaves too few vectors to print; its own warning says why
        log_path = Path(folder) / "run.log"
        if log_path.is_file():
            read_pz(log_path.read_text(errors="replace"))
        raise
    zeros, poles = read_pz(log)
    expected_zeros, expected_poles = zt.roots(stage)
    return fit.worst_mismatch(zeros, expected_zeros), fit.worst_mismatch(poles, expected_poles)


def check_all(folder: Path, base: zt.Stage, case_list="ABCDEF") -> list:
    """Each case's agreement, fitted errors and pz errors (or the pz failure), in a folder per run."""
    from . import cases

    rows = []
    for case in case_list:
        stage = cases.check_stage(base, case)
        frequency, response = simulate(stage, folder / case)
        try:
            searched = pz_errors(stage, folder / f"pz_{case}")
        except SimulationError as exc:
            searched = str(exc)
        rows.append((case, stage, frequency.size, agreement(stage, frequency, response),
                     fitted_errors(stage, frequency, response), searched))
    return rows


def main(argv=None) -> int:
    import argparse
    import sys
    from dataclasses import replace

    from . import device

    parser = argparse.ArgumentParser(prog="python -m pember_peak.peaking.network",
                                     description="the network check of Z_T for cases A to F at tt")
    parser.add_argument("folder", help="a folder that does not exist yet, for the runs")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True)
    base = replace(device.stage(device.operating_point(folder=folder / "op")), g_o=0.0)
    print(f"gm {base.gm * 1e3:.4g} mS, R {base.r:.4g} ohm, C_d {base.c_d * 1e15:.4g} fF, C_g {base.c_g * 1e15:.4g} fF")
    rows = check_all(folder, base)
    for case, stage, points, met, (zero_error, pole_error), searched in rows:
        pz = f"pz failed ({searched})" if isinstance(searched, str) else f"pz {max(searched):.2e}"
        print(f"{case}: L_P {stage.l_p * 1e9:.4g} nH, L_S {stage.l_s * 1e9:.4g} nH, k {stage.k:g}, {points} points, "
              f"magnitude {met.magnitude:.2e} at {met.magnitude_hz / 1e9:.4g} GHz, phase {met.phase:.2e} rad at "
              f"{met.phase_hz / 1e9:.4g} GHz, fitted zero {zero_error:.2e}, poles {pole_error:.2e}, {pz}")
    held = all(row[3].holds() and max(row[4]) <= BOUND for row in rows)
    return 0 if held else 1


if __name__ == "__main__":
    raise SystemExit(main())
