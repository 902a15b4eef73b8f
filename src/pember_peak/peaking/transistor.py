import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..simulation import ngspice
from ..simulation.figures import read_table
from ..simulation.ngspice import SimulationError
from . import cases, device, fit, zt

CASES = tuple(cases.CHECK_VALUES)
BOUND = 0.01

START_HZ = 10e6
STOP_HZ = 200e9
POINTS_PER_DECADE = 100
REFINED_POINTS = 201
# each refinement spans this many damping widths either side of its resonance, at most half its frequency
SPAN_WIDTHS = 5.0
SPAN_LIMIT = 0.5

# beyond the reference's figures: the forward transcapacitance, the intrinsic C_gd and the gate resistance
EXTRA = ("cdg", "cgd", "rg")
OP_FIGURES = (*device.FIGURES, *EXTRA, "source_v")
COLUMNS = ("frequency", "gain", "gain", "drain", "drain")
TITLE = "* transistor check: an sg13_lv_nmos pair, each drain through one peaking case's ideal network"


@dataclass(frozen=True)
class Pair:
    """The operating point of the pair's device on one side, with the source node's voltage."""

    device: device.Device
    cdg: float
    cgd: float
    rg: float
    source_v: float

    @property
    def forward_capacitance(self) -> float:
        """C_f, through which the gate drives the drain besides g_m: PSP's cdg (-dQd/dVg) and the drain overlap."""
        return self.cdg + self.device.cgdol

    @property
    def gate_capacitance(self) -> float:
        """All capacitance on the intrinsic gate, with drain and source at AC ground."""
        return self.device.cgg + self.device.cgsol + self.device.cgdol

    @property
    def gate_drain_capacitance(self) -> float:
        return self.cgd + self.device.cgdol


@dataclass(frozen=True)
class Roots:
    zeros: np.ndarray
    poles: np.ndarray


@dataclass(frozen=True)
class Check:
    """One case's symbolic roots, from the pair's own operating point, and the two fits of its response.

    The applied fit takes the applied input as v_gs. The intrinsic fit takes v_gs behind the gate resistance.
    """

    case: str
    stage: zt.Stage
    pair: Pair
    symbolic: Roots
    applied: Roots
    intrinsic: Roots

    def errors(self, fitted: Roots) -> tuple:
        """The worst zero error and the worst pole error, relative."""
        return (fit.worst_mismatch(fitted.zeros, self.symbolic.zeros),
                fit.worst_mismatch(fitted.poles, self.symbolic.poles))


def sweeps(stage: zt.Stage) -> list:
    """The .ac sweeps: one logarithmic over the whole band and one linear around each predicted resonance."""
    found = [("dec", POINTS_PER_DECADE, START_HZ, STOP_HZ)]
    for natural, damping in zt.resonances(stage):
        half = min(SPAN_WIDTHS * damping, SPAN_LIMIT) * natural
        found.append(("lin", REFINED_POINTS, natural - half, natural + half))
    return found


def network(side: str, stage: zt.Stage) -> tuple:
    """One side's load, peaking network and next-gate capacitor, and the name of its next-gate node.

    A zero inductance joins its two nodes. L_S is written from the load's node to the next gate, against the
    sense in which zt.derivation takes i_S, so that the K element carries zt's signed k unchanged.
    """
    drain = f"d{side}"
    gate = f"g{side}" if stage.l_p else drain
    load = f"r{side}" if stage.l_s else gate
    lines = [f"rload{side} vdd {load} {stage.r:.9e}"]
    if stage.l_p:
        lines.append(f"lp{side} {drain} {gate} {stage.l_p:.9e}")
    if stage.l_s:
        lines.append(f"ls{side} {load} {gate} {stage.l_s:.9e}")
    if stage.k:
        lines.append(f"k{side} lp{side} ls{side} {stage.k:.9g}")
    lines.append(f"cg{side} {gate} 0 {stage.c_g:.9e}")
    return lines, gate


def deck(stage: zt.Stage, reference: device.Device, corner: ngspice.Corner, plan: list) -> str:
    """The pair deck: its operating point printed, then each sweep's differential response written to a file."""
    size = f"w={device.WIDTH_UM:g}u l={device.LENGTH_UM:g}u ng={device.FINGERS}"
    lines = [
        TITLE,
        ngspice.header(corner).rstrip("\n"),
        "vdd vdd 0 {vdd}",
        f"vinp inp 0 dc {reference.level:g} ac 0.5",
        f"vinn inn 0 dc {reference.level:g} ac 0.5 180",
        f"xmp dp inp tail 0 sg13_lv_nmos {size}",
        f"xmn dn inn tail 0 sg13_lv_nmos {size}",
        f"itail tail 0 dc {2.0 * reference.ids:.9e}",
    ]
    outputs = []
    for side in "pn":
        elements, gate = network(side, stage)
        lines += elements
        outputs.append(gate)

    lines += [".control", "op"]
    for name in (*device.FIGURES, *EXTRA):
        lines += [f"let {name} = @n.xmp.nsg13_lv_nmos[{name}]", f'echo "{name} = $&{name}"']
    lines += ["let source_v = v(tail)", 'echo "source_v = $&source_v"', "set wr_singlescale", "set wr_vecnames"]

    for index, (kind, points, start, stop) in enumerate(plan):
        lines += [
            f"ac {kind} {points} {start:.9e} {stop:.9e}",
            f"let gain = (v({outputs[0]}) - v({outputs[1]})) / (v(inp) - v(inn))",
            "let drain = (v(dp) - v(dn)) / (v(inp) - v(inn))",
            f"wrdata {sweep_file(index)} gain drain",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_file(index: int) -> str:
    return f"sweep{index}.txt"


def read_sweeps(folder: Path, count: int) -> tuple:
    """Frequency, differential gain and differential drain gain of every sweep, merged in rising frequency."""
    tables = [read_table(Path(folder) / sweep_file(index), COLUMNS) for index in range(count)]
    table = np.concatenate(tables)
    table = table[np.argsort(table[:, 0], kind="stable")]
    table = table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def pair_point(values: dict, reference: device.Device) -> Pair:
    missing = [name for name in OP_FIGURES if name not in values]
    if missing:
        raise SimulationError(f"the pair's operating point lacks {', '.join(missing)}")
    measured = device.Device(**{name: values[name] for name in device.FIGURES}, vdd=reference.vdd,
                             level=reference.level)
    return Pair(measured, *(values[name] for name in EXTRA), source_v=values["source_v"])


def intrinsic_gate(frequency, drain, pair: Pair, gate_resistance: float) -> np.ndarray:
    """v_gs over the applied input, behind the gate resistance that feeds both the gate's own capacitance and the
    drain's swing through C_gd."""
    point = 2j * math.pi * np.asarray(frequency)
    driven = 1.0 + point * gate_resistance * pair.gate_drain_capacitance * drain
    return driven / (1.0 + point * gate_resistance * pair.gate_capacitance)


def transimpedance(frequency, gain, drain, pair: Pair, gate_resistance: float) -> np.ndarray:
    """Z_T = v_out / (-(g_m - s C_f) v_gs) from the differential response."""
    point = 2j * math.pi * np.asarray(frequency)
    current = (pair.device.gm - point * pair.forward_capacitance) * intrinsic_gate(frequency, drain, pair,
                                                                                    gate_resistance)
    return -gain / current


def fitted(frequency, response, stage: zt.Stage) -> Roots:
    found = fit.rational(frequency, response, *zt.order(stage), zt.time_constant(stage))
    return Roots(found.zeros(), found.poles())


def check(case: str, reference: device.Device, corner: ngspice.Corner, folder: Path) -> Check:
    """Run one case's pair and compare its fitted roots with the symbolic ones."""
    predicted = cases.check_stage(device.stage(reference), case)
    plan = sweeps(predicted)
    run = ngspice.run(deck(predicted, reference, corner, plan), expect=OP_FIGURES, folder=folder)
    pair = pair_point(run.values, reference)
    frequency, gain, drain = read_sweeps(run.folder, len(plan))

    # the deck's own element values, with the device's from the pair's operating point
    stage = replace(predicted, gm=pair.device.gm, c_d=pair.device.drain_capacitance, g_o=pair.device.gds)
    zeros, poles = zt.roots(stage)
    applied = fitted(frequency, transimpedance(frequency, gain, drain, pair, 0.0), stage)
    intrinsic = fitted(frequency, transimpedance(frequency, gain, drain, pair, pair.rg), stage)
    return Check(case, stage, pair, Roots(zeros, poles), applied, intrinsic)


def check_all(corner_name: str, folder: Path, root: Path = Path(".")) -> list:
    corner = ngspice.load_corners(root / device.LIMITS)[corner_name]
    reference = device.operating_point(corner_name, folder=folder / "reference", root=root)
    return [check(case, reference, corner, folder / case) for case in CASES]


def hertz(roots) -> str:
    """Roots in GHz, as s / 2 pi, a conjugate pair written once."""
    parts = []
    for root in sorted(np.asarray(roots) / (2e9 * math.pi), key=lambda value: (abs(value), value.imag)):
        if root.imag < 0:
            continue
        if root.imag > 0:
            parts.append(f"{root.real:.4g} ± {root.imag:.4g}j")
        else:
            parts.append(f"{root.real:.4g}")
    return ", ".join(parts) or "none"


def percent(value: float) -> str:
    scaled = 100.0 * value
    return f"{scaled:.0f} %" if scaled >= 10.0 else f"{scaled:.2g} %"


def table(checks: list, command: str, commit: str) -> str:
    lines = [
        f".. generated by {command} at commit {commit}; run it again to renew",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Symbolic zero (GHz)",
        "     - Symbolic poles (GHz)",
        "     - Fitted zero (GHz)",
        "     - Fitted poles (GHz)",
        "     - Worst zero error",
        "     - Worst pole error",
        "     - Worst zero error, applied input",
        "     - Worst pole error, applied input",
    ]
    for one in checks:
        zero, pole = one.errors(one.intrinsic)
        applied_zero, applied_pole = one.errors(one.applied)
        lines += [
            f"   * - {one.case}",
            f"     - {hertz(one.symbolic.zeros)}",
            f"     - {hertz(one.symbolic.poles)}",
            f"     - {hertz(one.intrinsic.zeros)}",
            f"     - {hertz(one.intrinsic.poles)}",
            f"     - {percent(zero)}",
            f"     - {percent(pole)}",
            f"     - {percent(applied_zero)}",
            f"     - {percent(applied_pole)}",
        ]
    return "\n".join(lines) + "\n"


def commit_name(root: Path) -> str:
    def git(*arguments) -> str:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True).stdout.strip()

    name = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        name += " with uncommitted changes"
    return name


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pember_peak.peaking.transistor",
                                     description="the transistor check of Z_T(s) for cases A to F")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="run folder, which must not exist yet")
    parser.add_argument("--table", type=Path, help="write the table for the manual here")
    args = parser.parse_args(argv)

    folder = args.folder or Path(tempfile.mkdtemp(prefix="pember-transistor-"))
    checks = check_all(args.corner, folder)
    command = "python -m pember_peak.peaking.transistor" + (f" --corner {args.corner}" if args.corner != "tt"
                                                             else "")
    if args.table:
        command += f" --table {args.table.as_posix()}"
    text = table(checks, command, commit_name(Path(".")))
    if args.table:
        args.table.write_text(text)
    sys.stdout.write(text)
    print(f"runs in {folder}")
    worst = max(one.errors(one.intrinsic)[1] for one in checks)
    print(f"largest pole error behind the gate resistance {percent(worst)}, applied input "
          f"{percent(max(one.errors(one.applied)[1] for one in checks))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
