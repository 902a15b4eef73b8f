#!/usr/bin/env python3
import argparse
import math
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))

import stage_range  # noqa: E402
from pember_peak.inputs import kit, spec, tech  # noqa: E402
from pember_peak.inputs.kit import InputError  # noqa: E402
from pember_peak.inputs.sizes import fmt  # noqa: E402
from pember_peak.simulation import decks, ngspice, stage_points  # noqa: E402

GENERATOR = "studies/stage_points.py"
COMMAND = "make stage-points"
OUTPUT = ROOT / "doc/stage_points.inc"
SCREEN_OUTPUT = ROOT / "doc/stage_points_screen.inc"
SPEC = ROOT / "specs/cml_la.toml"
MAIN_CONFIG = ROOT / "signoff/cml_la.toml"
CONFIG = "signoff/stage_points.toml"
FIGURE_SCRIPT = "benches/figures.py"

# the points by their file names, and their names in stage_range's covering set
CHOSEN = {
    "landed": "landed",
    "middle": "middle of the plan",
    "six_turns": "most turns at least d, most current",
    "one_turn": "narrowest load, one turn at least d",
}
SPEC_TABLES = ("supply", "temperature", "interface", "targets", "peaking")

BUILD_TIMEOUT_S = 600
SIM_TIMEOUT_S = 600

# what the extra points of the covering set must give to be worth a model's comparison
LEAST_GAIN_DB = 3.0
LEAST_TAIL_VDS = 0.1
PLANNED = ("landed", "middle")


@dataclass
class Outcome:
    point: str
    seconds: float = 0.0
    layout: dict = field(default_factory=dict)
    schematic: dict = field(default_factory=dict)
    failure: str = ""


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise InputError(f"no TOML form for {value!r}")


def table_lines(header: str, table: dict) -> list:
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def spec_text(point: stage_range.Point, first_line: str) -> str:
    """The specification of a chain of three like stages of the point, its other tables those of cml_la."""
    with open(SPEC, "rb") as stream:
        landed = tomllib.load(stream)
    with open(SPEC.parent / landed["sizes"], "rb") as stream:
        landed["peaking"] = tomllib.load(stream)["peaking"]
    drawn, coil = point.sizes, point.coil
    stage_table = {
        "pair_w": fmt(drawn.pair_w), "pair_l": fmt(drawn.pair_l), "pair_fingers": drawn.pair_fingers,
        "tail_w": fmt(drawn.tail_w), "tail_l": fmt(drawn.tail_l), "tail_fingers": drawn.tail_fingers,
        "load_w": fmt(drawn.load_w), "load_l": fmt(drawn.load_l),
        "rated_current": f"{round(drawn.rated_current, 9):g}m",
        "l_s": f"{point.choice.l_s * 1e9:.6g} nH",
    }
    coil_table = {"w": f"{coil.w:g} um", "s": f"{coil.s:g} um", "d": f"{coil.d:g} um", "nr_r": coil.turns}

    lines = [f"# {first_line}", ""]
    for name in SPEC_TABLES:
        lines += table_lines(f"[{name}]", landed[name])
    for position in stage_points.STAGES:
        lines += [f"# stage {position}"] + table_lines("[[stage]]", stage_table)
        lines += table_lines("[stage.spiral]", coil_table)
    return "\n".join(lines).rstrip() + "\n"


def check_spec(point: stage_range.Point, text: str, where: str) -> spec.Spec:
    """The specification read back, each stage's sizes, coil and l_s those of the point."""
    chosen = spec.from_data(tomllib.loads(text), where)
    if point.choice.case != "B" or chosen.stages[0].peaking.case != "B":
        raise InputError(f"{where}: the study takes case B points only, and {point.name!r} is case "
                         f"{point.choice.case}")
    for one in chosen.stages:
        for name, value in vars(point.sizes).items():
            if not math.isclose(getattr(one.sizes, name), value, rel_tol=1e-9):
                raise InputError(f"{where}: {one.where}.{name} reads {getattr(one.sizes, name)!r}, the point's is "
                                 f"{value!r}")
        if one.coil != point.coil:
            raise InputError(f"{where}: {one.where}.spiral reads {one.coil}, the point's is {point.coil}")
        if not math.isclose(one.peaking.l_s, point.choice.l_s, rel_tol=1e-5):
            raise InputError(f"{where}: {one.where}.l_s reads {one.peaking.l_s!r}, the point's is "
                             f"{point.choice.l_s!r}")
    return chosen


def config_text(chosen: spec.Spec) -> str:
    """cml_la's configuration cut to the stage cells and their op and ac benches, with their rows."""
    with open(MAIN_CONFIG, "rb") as stream:
        main = tomllib.load(stream)
    cells = [one.cell for one in chosen.stages]
    benches = [decks.deck_name(one.position, kind) for one in chosen.stages for kind in ("op", "ac")]
    found = {bench["name"]: bench for bench in main["bench"]}
    missing = [name for name in benches if name not in found]
    if missing:
        raise InputError(f"{MAIN_CONFIG.relative_to(ROOT)}: no [[bench]] {', '.join(missing)}")

    lines = [f"include = {toml_value(main['include'])}", ""]
    library = dict(main["library"], cells=cells)
    library.pop("lef", None)
    lines += table_lines("[library]", library)
    for cell in main["cell"]:
        if cell["name"] in cells:
            lines += table_lines("[[cell]]", cell)
    lines += table_lines("[spice]", main["spice"])

    # the figure script is the project's own, read from this tree, because the scratch project has no src
    script = str(ROOT / FIGURE_SCRIPT)
    for name in benches:
        bench = dict(found[name])
        if "post" in bench:
            words = shlex.split(bench["post"])
            bench["post"] = shlex.join([script if word == FIGURE_SCRIPT else word for word in words])
        lines += table_lines("[[bench]]", bench)
    for row in main["spec"]:
        if row["figure"].split(".")[0] in benches:
            lines += table_lines("[[spec]]", row)
    return "\n".join(lines).rstrip() + "\n"


def environment(folder: Path) -> dict:
    environ = dict(os.environ)
    environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), environ.get("PYTHONPATH")]))
    # the kit's PCell library reuses one temporary file name, so each point keeps its own temp folder
    temp = folder / "tmp"
    temp.mkdir(parents=True, exist_ok=True)
    environ["TMPDIR"] = str(temp)
    return environ


def step(words: list, folder: Path, timeout: float, what: str, passing=(0,)) -> subprocess.CompletedProcess:
    finished = stage_range.command(words, folder, timeout, env=environment(folder))
    if finished.returncode not in passing:
        tail = (finished.stderr or finished.stdout).strip().splitlines()[-3:]
        raise InputError(f"{what} exited {finished.returncode}: {' / '.join(tail)}")
    return finished


def bench_figures(spec_folder: Path, chosen: spec.Spec, netlist: str, benches=None) -> dict:
    """Each stage's figures at each corner from the logs of one spec run, held to the values signoff judged.

    A spec run leaves each bench's runs in spec/BENCH/CORNER/, with what the deck printed in run.log and what
    its figure script printed in post.log. benches maps a bench to the folder of its run, by default one
    folder for all.
    """
    kinds = (("ac", stage_points.AC_FIGURES, "post.log"), ("op", stage_points.OP_FIGURES, "run.log"))
    folder_of = {decks.deck_name(one.position, kind): (benches or {}).get(decks.deck_name(one.position, kind),
                                                                          spec_folder)
                 for one in chosen.stages for kind, _, _ in kinds}

    # every figure first, so that a figure missing at one corner is named before the rows that need it
    printed_by = {}
    for one in chosen.stages:
        for corner in stage_points.CORNERS:
            for kind, names, log in kinds:
                bench = decks.deck_name(one.position, kind)
                printed_by[bench, corner] = stage_points.printed(folder_of[bench] / bench / corner / log, names)

    # every row on these figures must have been judged at the printed value, so the run counted
    with open(MAIN_CONFIG, "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    for bench, folder in folder_of.items():
        held = stage_points.judged(folder, netlist)
        for row in rows:
            owner, _, name = row["figure"].partition(".")
            if owner != bench:
                continue
            for corner in stage_points.CORNERS:
                found = printed_by[bench, corner]
                if name not in found:
                    continue
                if (row["name"], corner) not in held:
                    raise InputError(f"{folder / 'values.csv'}: row {row['name']} has no value at {corner}")
                if not math.isclose(held[row["name"], corner], found[name], rel_tol=1e-6, abs_tol=1e-12):
                    raise InputError(f"{folder / bench / corner}: {name} = {found[name]:.6g}, where signoff "
                                     f"judged {held[row['name'], corner]:.6g} for {row['name']}")

    figures = {}
    for one in chosen.stages:
        for corner in stage_points.CORNERS:
            figures[one.position, corner] = {
                name: value for kind, _, _ in kinds
                for name, value in printed_by[decks.deck_name(one.position, kind), corner].items()}
    return figures


def prepare(point: stage_range.Point, stem: str, folder: Path, first_line: str) -> spec.Spec:
    """The scratch project of a chain of three of the point's stage: its specification, views and benches."""
    text = spec_text(point, first_line)
    chosen = check_spec(point, text, f"{stem}.toml")
    (folder / "specs").mkdir(parents=True)
    (folder / "signoff").mkdir()
    spec_file = folder / "specs" / f"{stem}.toml"
    spec_file.write_text(text)
    shutil.copy(stage_range.LIMITS, folder / "signoff" / stage_range.LIMITS.name)
    (folder / CONFIG).write_text(config_text(chosen))
    step([sys.executable, "-m", "pember_peak", "build", f"specs/{stem}.toml", "--no-veriloga"], folder,
         BUILD_TIMEOUT_S, "pember-peak build")
    return chosen


def schematic_figures(chosen: spec.Spec, folder: Path) -> dict:
    """The same benches on the schematic cells with the spiral's model library, through signoff sim."""
    name = Path(CONFIG).stem
    benches = {}
    for one in chosen.stages:
        for kind in ("op", "ac"):
            bench = decks.deck_name(one.position, kind)
            # signoff sim exits 1 when a row is missed on the schematic, which many points of the range do
            step(["signoff", "sim", CONFIG, bench, "--schematic"], folder, SIM_TIMEOUT_S,
                 f"signoff sim {bench} --schematic", passing=(0, 1))
            benches[bench] = folder / "build/signoff" / f"{name}.sim.{bench}" / "spec"
    return bench_figures(folder, chosen, "schematic", benches)


def run(point: stage_range.Point, stem: str, folder: Path, first_line: str, extracted: bool = True) -> Outcome:
    """Build, extract and bench the point's chain after extraction, then bench its schematic; never raises."""
    start = time.monotonic()
    outcome = Outcome(stem)
    try:
        chosen = prepare(point, stem, folder, first_line)
        if extracted:
            for one in chosen.stages:
                step([sys.executable, "-m", "pember_peak.extraction.extract", one.cell, "--parasitics", "rc"],
                     folder, stage_range.EXTRACT_TIMEOUT_S, f"own extraction of {one.cell}")
            # the verdict is FAIL, because the chain's own rows have no bench here; only the figures are read
            step(["signoff", "run", CONFIG, "--only", "spec"], folder, stage_range.SIGNOFF_TIMEOUT_S,
                 "signoff run --only spec", passing=(0, 1))
            outcome.layout = bench_figures(folder / "build/signoff" / Path(CONFIG).stem / "spec", chosen, "layout")
        outcome.schematic = schematic_figures(chosen, folder)
    except InputError as exc:
        outcome.failure = str(exc)
    except Exception as exc:
        outcome.failure = f"{type(exc).__name__}: {exc}"
    outcome.failure = outcome.failure.replace(f"{folder}/", "")
    outcome.seconds = time.monotonic() - start
    return outcome


def commit_name() -> str:
    return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"


def check_corners() -> None:
    corners = tuple(ngspice.load_corners(stage_range.LIMITS))
    if corners != stage_points.CORNERS:
        raise InputError(f"{stage_range.LIMITS.relative_to(ROOT)}: corners {', '.join(corners)}, the figures "
                         f"files hold {', '.join(stage_points.CORNERS)}")


def selection_misses(outcome: Outcome) -> list:
    """What keeps an extra point's extracted chain from the model's comparison: a small gain or a starved tail."""
    misses = []
    for (stage, corner), values in outcome.layout.items():
        if values["gain_db"] <= LEAST_GAIN_DB:
            misses.append(f"stage {stage} at {corner} gives {values['gain_db']:.3g} dB")
        if values["tail_vds"] <= LEAST_TAIL_VDS:
            misses.append(f"stage {stage}'s tail at {corner} has {values['tail_vds']:.3g} V")
    return misses


def number(value: float) -> str:
    return f"{value:#.4g}"


def list_table(header: list, rows: list) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return lines


def doc_lines(points: dict, outcomes: list, technology, commit: str) -> list:
    lines = [f".. generated by {GENERATOR} ({COMMAND}) at commit {commit}; run it again to renew", ""]
    rows = []
    for outcome in outcomes:
        sizes = stage_range.columns(points[outcome.point], technology)
        rows.append([f"``{outcome.point}``", *sizes, f"{outcome.seconds:.0f} s",
                     f"failed: {outcome.failure}" if outcome.failure else "built and benched"])
    lines += list_table(["Point", "Covering set", "Pair", "Tail", "Load (rppd, typical)", "Shunt coil",
                         "Rated current", "Wall time", "Outcome"], rows)

    columns = [("gain_db", "Gain (dB)"), ("bw_ghz", "BW (GHz)"), ("bw_shorted_ghz", "BW shorted (GHz)"),
               ("ripple_db", "Ripple (dB)"), ("oob_peak_db", "Out-of-band peak (dB)"), ("cin_ff", "Cin (fF)"),
               ("tail_vds", "Tail Vds (V)"), ("out_cm", "Output CM (V)"), ("idd_ma", "Idd (mA)")]
    for outcome in outcomes:
        if outcome.failure:
            continue
        lines += ["", f"Point ``{outcome.point}``, extracted (schematic in parentheses for gain and bandwidths):", ""]
        rows = []
        for (stage, corner), values in outcome.layout.items():
            plain = outcome.schematic[stage, corner]
            cells = []
            for name, _ in columns:
                shown = number(values[name])
                if name in ("gain_db", "bw_ghz", "bw_shorted_ghz"):
                    shown += f" ({number(plain[name])})"
                cells.append(shown)
            rows.append([str(stage), corner, *cells])
        lines += list_table(["Stage", "Corner", *(title for _, title in columns)], rows)
    return lines


def screen(jobs: int, scratch: Path, keep: bool) -> int:
    """The schematic figures of every case B point of the covering set, from which the extra points are chosen."""
    root = kit.kit_root()
    technology = tech.load()
    points = [point for point in stage_range.covering_set(root, kit.drc_rules(root), technology)
              if point.choice.case == "B"]
    folders = [scratch / f"screen{index:02d}" for index in range(len(points))]
    commit = commit_name()
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(
            lambda point, folder: run(point, folder.name, folder, f"generated by {GENERATOR} --screen",
                                      extracted=False),
            points, folders))
    wall = time.monotonic() - start

    rows = []
    for point, outcome in zip(points, outcomes):
        chosen = next((f"``{stem}``" for stem, name in CHOSEN.items() if name == point.name), "")
        if outcome.failure:
            rows.append([point.name, chosen, "", "", "", f"no figures: {outcome.failure}"])
            continue
        least = {name: min(values[name] for values in outcome.schematic.values())
                 for name in ("gain_db", "tail_vds", "bw_ghz")}
        rows.append([point.name, chosen, *(number(least[name]) for name in ("gain_db", "tail_vds", "bw_ghz")),
                     "benched"])
    lines = [f".. generated by {GENERATOR} (python {GENERATOR} --screen) at commit {commit}; run it again to renew",
             ""]
    lines += list_table(["Point of the covering set", "Chosen as", "Least gain (dB)", "Least tail Vds (V)",
                         "Least BW (GHz)", "Outcome"], rows)
    SCREEN_OUTPUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"{len(points)} points in {wall:.0f} s; wrote {SCREEN_OUTPUT.relative_to(ROOT)}")
    if not keep:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the extracted and schematic figures of a three-stage chain of "
                                                 "each chosen point of the stage's range, at every corner")
    parser.add_argument("--jobs", type=int, default=3, help="points built and run at once (default 3)")
    parser.add_argument("--scratch", help="folder for the points' projects, kept; by default a temporary one, "
                                          "kept only when a point fails")
    parser.add_argument("--screen", action="store_true",
                        help="bench the schematic of every case B point of the covering set, and write only "
                             f"{SCREEN_OUTPUT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    check_corners()
    scratch = Path(args.scratch or tempfile.mkdtemp(prefix="pember-points-")).resolve()
    if args.screen:
        return screen(max(1, args.jobs), scratch, keep=bool(args.scratch))

    # the chosen points and their folders
    root = kit.kit_root()
    technology = tech.load()
    by_name = {point.name: point for point in stage_range.covering_set(root, kit.drc_rules(root), technology)}
    points = {stem: by_name[name] for stem, name in CHOSEN.items()}
    if tuple(points) != stage_points.POINTS:
        raise InputError(f"the study's points {', '.join(points)} are not the figures files' "
                         f"{', '.join(stage_points.POINTS)}")
    commit = commit_name()
    folders = {stem: scratch / stem for stem in points}
    for folder in folders.values():
        if folder.exists():
            shutil.rmtree(folder)

    # at most three points at once, each one Magic, signoff or pember-peak process at a time
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(
            lambda stem: run(points[stem], stem, folders[stem],
                             f"generated by {GENERATOR} ({COMMAND}) at commit {commit}: a chain of three like "
                             f"stages of the range's point {CHOSEN[stem]!r}"),
            points))
    wall = time.monotonic() - start

    for outcome in outcomes:
        if not outcome.failure and outcome.point not in PLANNED:
            misses = selection_misses(outcome)
            if misses:
                outcome.failure = "outside the extra points' selection: " + "; ".join(misses)

    # figures files, specifications and the document's tables
    out = ROOT / stage_points.FOLDER
    out.mkdir(parents=True, exist_ok=True)
    for stem in points:
        built = folders[stem] / "specs" / f"{stem}.toml"
        if built.is_file():
            shutil.copy(built, ROOT / stage_points.spec_path(stem))
        else:
            (ROOT / stage_points.spec_path(stem)).unlink(missing_ok=True)
    first = f"generated by {GENERATOR} ({COMMAND}) at commit {commit}"
    for path, netlist in ((stage_points.EXTRACTED, "layout"), (stage_points.SCHEMATIC, "schematic")):
        figures = {(outcome.point, stage, corner): values for outcome in outcomes if not outcome.failure
                   for (stage, corner), values in getattr(outcome, netlist).items()}
        (ROOT / path).write_text(stage_points.text(f"{first}, the {netlist} netlists of the stages", figures))
    lines = doc_lines(points, outcomes, technology, commit)
    OUTPUT.write_text("\n".join(lines) + "\n")

    # summary
    for outcome in outcomes:
        verdict = f"FAIL: {outcome.failure}" if outcome.failure else "done"
        print(f"{outcome.point}  {outcome.seconds:6.0f} s  {verdict}")
    failed = [outcome.point for outcome in outcomes if outcome.failure]
    print(f"{len(outcomes)} points, {len(failed)} failed, {wall:.0f} s wall time on {max(1, args.jobs)} workers")
    print(f"wrote {stage_points.EXTRACTED}, {stage_points.SCHEMATIC}, the points' specifications in "
          f"{stage_points.FOLDER} and {OUTPUT.relative_to(ROOT)}")
    if failed:
        print(f"kept the points' projects in {scratch}")
        return 1
    if not args.scratch:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
