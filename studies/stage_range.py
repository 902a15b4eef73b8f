#!/usr/bin/env python3
import argparse
import dataclasses
import json
import math
import multiprocessing
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from pember_peak.cells import stage, stage_layout  # noqa: E402
from pember_peak.inputs import kit, peaking, ratings, sizes, spec, tech  # noqa: E402
from pember_peak.spirals import layout as spiral_layout, model as spiral_model  # noqa: E402
from pember_peak.inputs.kit import InputError  # noqa: E402
from pember_peak.spirals.geometry import Spiral  # noqa: E402

OUTPUT = ROOT / "doc/stage_range.inc"
LIMITS = ROOT / "signoff/cml_la.limits.toml"
CONFIG = "signoff/stage_range.toml"
COMMAND = "make range-sweep"

COIL_W = 2.0
COIL_S = 2.1
MIDDLE_L_NH = 2.45
L_TOLERANCE = 0.01

# a unit of two fingers carries at most 1 mA, and no finger is over 10 um
UNIT_MA = 1.0
FINGER_MOST_UM = 10.0

EXTRACT_TIMEOUT_S = 1800
SIGNOFF_TIMEOUT_S = 1800


@dataclass(frozen=True)
class Point:
    name: str
    sizes: sizes.StageSizes
    choice: peaking.Peaking
    coil: Spiral | None


@dataclass(frozen=True)
class Outcome:
    drc: str
    drc_items: tuple
    lvs: str
    lvs_items: tuple
    seconds: float

    @property
    def passed(self) -> bool:
        return self.drc == "pass" and self.lvs == "pass"


def fingers(width: float, units: int, grid: float) -> int:
    count = 2 * max(units, math.ceil(width / FINGER_MOST_UM / 2))
    while not sizes.on_grid(width / count, grid):
        count += 2
    return count


def load_length(technology, width: float, ohms: float, grid: float) -> float:
    rppd = technology.rppd
    body = ohms - rppd.heads_ohm(width)
    length = body * (width + rppd.width_offset_um) / rppd.typical.rppd_sheet_ohm_sq
    return round(round(length / grid) * grid, 4)


def coil_choice(turns: int, d: float, values) -> tuple:
    coil = Spiral(w=COIL_W, s=COIL_S, d=d, turns=turns)
    return peaking.choose("B", 0.0, spiral_model.inductance(coil, values), 0.0), coil


def nearest_coil(l_nh: float, turns: int, values, step: float = 0.5) -> Spiral:
    """The coil of the range at this many turns whose model inductance is nearest l_nh, d in steps of 0.5 um."""
    diameters = [20.0 + step * index for index in range(int((150.0 - 20.0) / step) + 1)]
    return min((Spiral(w=COIL_W, s=COIL_S, d=d, turns=turns) for d in diameters),
               key=lambda coil: abs(spiral_model.inductance(coil, values) * 1e9 - l_nh))


def covering_set(root, rules, technology) -> list:
    grid = kit.rule(rules, "grid")
    values = spiral_model.coefficients(technology)
    coil_rules = spiral_layout.coil_rules(technology, rules)
    landed = spec.load(ROOT / "specs/cml_la.toml").stages[0]
    least_d = {turns: spiral_layout.minimum_d(Spiral(COIL_W, COIL_S, 60.0, turns), coil_rules)
               for turns in range(1, 7)}

    def sized(pair, tail, load):
        width, ohms = load
        drawn = dataclasses.replace(landed.sizes, load_w=width, load_l=load_length(technology, width, ohms, grid))
        rated = stage_layout.fixed_rating_ma(drawn, root, rules)
        units = math.ceil(rated / UNIT_MA - 1e-9)
        return dataclasses.replace(
            drawn, pair_w=pair[0], pair_l=pair[1], pair_fingers=fingers(pair[0], units, grid),
            tail_w=tail[0], tail_l=tail[1], tail_fingers=fingers(tail[0], units, grid), rated_current=rated)

    def point(name, pair, tail, load, coil):
        drawn = sized(pair, tail, load)
        if coil is None:
            return Point(name, drawn, stage.UNPEAKED, None)
        return Point(name, drawn, *coil_choice(*coil, values))

    # planning middle stage
    middle = sizes.StageSizes(pair_w=23.2, pair_l=0.13, pair_fingers=4, tail_w=241.8, tail_l=0.26, tail_fingers=26,
                              load_w=1.265, load_l=1.23, rated_current=0.0)
    middle = dataclasses.replace(middle, rated_current=stage_layout.fixed_rating_ma(middle, root, rules))
    middle_coil = nearest_coil(MIDDLE_L_NH, 4, values)

    return [
        Point("landed", landed.sizes, landed.peaking, landed.coil),
        Point("middle of the plan", middle, *coil_choice(middle_coil.turns, middle_coil.d, values)),
        point("least pair, greatest tail", (10.0, 0.13), (500.0, 0.13), (4.0, 100.0), (4, 56.0)),
        point("greatest pair, least tail", (120.0, 0.13), (40.0, 0.13), (4.0, 100.0), (1, 20.0)),
        point("most turns at least d, most current", (120.0, 0.13), (500.0, 0.13), (4.0, 100.0), (6, least_d[6])),
        point("narrowest load at its most current", (10.0, 0.13), (40.0, 0.13), (1.0, 200.0), (6, least_d[6])),
        point("narrowest load, longest devices", (120.0, 0.5), (500.0, 0.5), (1.0, 400.0), (1, 150.0)),
        point("longest and widest, largest coil", (120.0, 0.5), (500.0, 0.5), (4.0, 400.0), (6, 150.0)),
        point("two turns at least d, long narrow devices", (10.0, 0.5), (40.0, 0.5), (1.5, 150.0), (2, least_d[2])),
        point("long narrow pair, short wide tail", (10.0, 0.5), (500.0, 0.13), (2.0, 400.0), (3, 100.0)),
        point("short wide pair, long narrow tail", (120.0, 0.13), (40.0, 0.5), (3.0, 300.0), (5, 60.0)),
        point("narrowest load, one turn at least d", (60.0, 0.2), (250.0, 0.35), (1.0, 300.0), (1, 20.0)),
        point("shortest load at 2 um", (40.0, 0.16), (150.0, 0.26), (2.0, 100.0), (2, 60.0)),
        point("case A, least sizes", (10.0, 0.13), (40.0, 0.13), (1.0, 200.0), None),
        point("case A, greatest sizes and current", (120.0, 0.5), (500.0, 0.5), (4.0, 100.0), None),
    ]


def report_items(check: dict) -> tuple:
    return tuple(f"{item.get('name', '?')}: {item.get('text', '')}" for item in check.get("items", [])
                 if item.get("status") != "pass")


def config_text() -> str:
    ports = " ".join(stage.PORTS)
    return f"""include = "signoff/cml_la.limits.toml"

[library]
cells = ["{sizes.CELL}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"

[[cell]]
name = "{sizes.CELL}"
ports = "{ports}"
parasitics = "rc"
extracted = "build/own/{{cell}}.spice"

[spice]
include = ["models/{spiral_model.SUBCKT}.spice"]
"""


def private_temp(scratch: Path) -> None:
    # The kit's PCell library writes each preprocessed module to the same name in the temp folder and removes it
    # after loading, so workers that share one folder pull it from under each other and the library exits.
    folder = scratch / f"tmp{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(folder)
    tempfile.tempdir = None


def command(words: list, folder: Path, timeout: float, env: dict | None = None) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(words, cwd=folder, capture_output=True, text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        shown = ["python"] + words[1:] if words[0] == sys.executable else words
        raise InputError(f"{' '.join(shown)} timed out after {timeout:g} s") from None


def build(point: Point, folder: Path) -> None:
    """Write the point's schematic, layout, model library and own extraction, after the generator's own checks."""
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    technology = tech.load()
    coil_rules = spiral_layout.coil_rules(technology, rules)

    # generator's own checks
    stage.check_peaking(point.choice, point.coil)
    sizes.check_sizes(point.sizes, rules)
    if point.coil is not None:
        spiral_layout.check(point.coil, coil_rules)
        drawn = spiral_model.inductance(point.coil, spiral_model.coefficients(technology))
        if abs(point.choice.l_s / drawn - 1.0) > L_TOLERANCE:
            raise InputError(f"peaking.l_s: {point.choice.l_s * 1e9:.4g} nH against the coil's {drawn * 1e9:.4g} nH")

    # schematic, layout and model library
    (folder / "cells").mkdir(parents=True)
    (folder / "build/gds").mkdir(parents=True)
    (folder / "signoff").mkdir()
    (folder / f"cells/{sizes.CELL}.spice").write_text(
        stage.spice(point.sizes, "studies/stage_range.py", point.choice, point.coil))
    layout, branches = stage_layout.draw(point.sizes, root, rules, point.coil, coil_rules)
    over = ratings.over_rating(branches, point.sizes.rated_current)
    if over:
        worst = over[0]
        raise InputError(f"the {worst.name} ({worst.layer}, {worst.size:g}) would carry "
                         f"{worst.carried_ma(point.sizes.rated_current):.3g} mA, over its {worst.capacity_ma:.3g} mA")
    layout.write(str(folder / f"build/gds/{sizes.CELL}.gds"))
    spiral_model.write_library(folder / f"models/{spiral_model.SUBCKT}.spice", technology)

    # own extraction
    extraction = command([sys.executable, "-m", "pember_peak.extraction.extract", sizes.CELL, "--parasitics", "rc"],
                         folder, EXTRACT_TIMEOUT_S)
    if extraction.returncode != 0:
        tail = (extraction.stderr or extraction.stdout).strip().splitlines()[-3:]
        raise InputError(f"own extraction exited {extraction.returncode}: {' / '.join(tail)}")

    # signoff configuration
    shutil.copy(LIMITS, folder / "signoff" / LIMITS.name)
    (folder / CONFIG).write_text(config_text())


def run(point: Point, folder: Path) -> Outcome:
    start = time.monotonic()

    # anything that stops a point before signoff has judged it counts against both checks
    try:
        build(point, folder)
        finished = command(["signoff", "run", CONFIG, "--only", "drc,lvs"], folder, SIGNOFF_TIMEOUT_S)
    except InputError as exc:
        reason = (f"not run: {exc}",)
        return Outcome("fail", reason, "fail", reason, time.monotonic() - start)
    except SystemExit as exc:
        reason = (f"not run: the kit's code exited with {exc.code}",)
        return Outcome("fail", reason, "fail", reason, time.monotonic() - start)
    except Exception as exc:
        reason = (f"not run: {type(exc).__name__}: {exc}",)
        return Outcome("fail", reason, "fail", reason, time.monotonic() - start)

    # drc and lvs from the report
    report = folder / "build/signoff" / Path(CONFIG).stem / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError):
        last = finished.stdout.strip().splitlines()[-1:] or finished.stderr.strip().splitlines()[-1:]
        reason = (f"no report from signoff (exit {finished.returncode}): {' '.join(last)}",)
        return Outcome("fail", reason, "fail", reason, time.monotonic() - start)

    found = {}
    for name in ("drc", "lvs"):
        check = checks.get(name)
        if check is None:
            found[name] = ("fail", ("not in the report",))
        elif check.get("status") == "pass":
            found[name] = ("pass", ())
        else:
            found[name] = (check.get("status", "fail"), report_items(check) or (f"status {check.get('status')}",))
    return Outcome(*found["drc"], *found["lvs"], time.monotonic() - start)


def rppd_ohm(technology, drawn: sizes.StageSizes) -> float:
    return technology.rppd.resistance_ohm(drawn.load_w, drawn.load_l)


def columns(point: Point, technology) -> list:
    drawn = point.sizes
    if point.coil is None:
        coil = "none (case A)"
    else:
        turns = f"{point.coil.turns} turn{'s' if point.coil.turns > 1 else ''}"
        coil = f"{turns}, d {point.coil.d:g} um, {point.choice.l_s * 1e9:.3f} nH"
    return [
        point.name,
        f"{drawn.pair_w:g}/{drawn.pair_l:g} um, {drawn.pair_fingers} fingers a side",
        f"{drawn.tail_w:g}/{drawn.tail_l:g} um, {drawn.tail_fingers} fingers",
        f"{drawn.load_w:g} by {drawn.load_l:g} um, {rppd_ohm(technology, drawn):.0f} ohm",
        coil,
        f"{drawn.rated_current:.3g} mA",
    ]


def verdict(status: str, items: tuple) -> str:
    return status if not items else f"{status}: " + "; ".join(items)


def table(points, outcomes, technology, commit: str) -> list:
    lines = [
        f".. generated by studies/stage_range.py ({COMMAND}) at commit {commit}; run it again to renew",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Point", "Pair", "Tail", "Load (rppd, typical)", "Shunt coil", "Rated current", "DRC", "LVS"]
    lines += [f"   {'*' if index == 0 else ' '} - {title}" for index, title in enumerate(header)]
    for point, outcome in zip(points, outcomes):
        cells = columns(point, technology) + [verdict(outcome.drc, outcome.drc_items),
                                              verdict(outcome.lvs, outcome.lvs_items)]
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="drc and lvs of the stage at a covering set of its sizing's range")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--scratch", help="folder for the points' projects, kept; by default a temporary one, "
                                          "kept only when a point fails")
    args = parser.parse_args(argv)

    # points and their folders
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    technology = tech.load()
    points = covering_set(root, rules, technology)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    scratch = Path(args.scratch or tempfile.mkdtemp(prefix="pember-range-")).resolve()
    folders = [scratch / f"point{index:02d}" for index in range(len(points))]
    for folder in folders:
        if folder.exists():
            shutil.rmtree(folder)

    # spawned workers, so that no child inherits the parent's KLayout state
    start = time.monotonic()
    context = multiprocessing.get_context("spawn")
    workers = max(1, min(args.jobs, len(points)))
    with ProcessPoolExecutor(max_workers=workers, mp_context=context,
                             initializer=private_temp, initargs=(scratch,)) as pool:
        outcomes = list(pool.map(run, points, folders))
    wall = time.monotonic() - start

    # table and summary
    lines = table(points, outcomes, technology, commit)
    OUTPUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print()
    for folder, point, outcome in zip(folders, points, outcomes):
        print(f"{folder.name}  {'pass' if outcome.passed else 'FAIL'}  {outcome.seconds:6.0f} s  {point.name}")
    failed = [point.name for point, outcome in zip(points, outcomes) if not outcome.passed]
    print(f"{len(points)} points, {len(failed)} failed, {wall:.0f} s wall time on {workers} workers")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    if failed:
        print(f"kept the points' projects in {scratch}")
        return 1
    if not args.scratch:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
