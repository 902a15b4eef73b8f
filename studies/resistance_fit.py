#!/usr/bin/env python3
import argparse
import dataclasses
import multiprocessing
import shutil
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import fields
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))

import stage_range  # noqa: E402
import wiring_fit as wiring_study  # noqa: E402
from pember_peak.cells import stage_layout  # noqa: E402
from pember_peak.extraction import extract, resistance, resistance_fit  # noqa: E402
from pember_peak.inputs import kit, sizes, spec, tech  # noqa: E402
from pember_peak.inputs.kit import InputError  # noqa: E402
from pember_peak.simulation.ngspice import SimulationError  # noqa: E402
from pember_peak.spirals import layout as spiral_layout  # noqa: E402

POINTS = ROOT / "data/wiring/resistance_points.csv"
FIT = ROOT / "data/wiring/resistance_fit.csv"
INCLUDE = ROOT / "doc/resistance_fit.inc"
COMMAND = "make resistance-fit"
JOBS = 2
DIGITS = 4

# the own extraction's netlist and the study's own run of the typical style must give the same network
SAME_OHM = 1e-6

# ngspice's solve of the landed stage's networks against numpy's
SPICE_TOLERANCE = 0.01
SPICE_FLOOR_OHM = 1e-6

# the two widths and lengths at which the load's heads are read, to find their constants and check that they hold
LOAD_SIZES = ((1.0, 0.505), (4.0, 5.9))

# each cut count of the fit's terms, by the branch of the drawn layout that holds it
CUT_BRANCHES = {
    "contacts": ("load head contact",),
    "head_via1": ("load head Via1", "top head Via1", "vdd head Via1"),
    "head_via2": ("load head Via2",),
    "drop_topvia1": ("top drop TopVia1", "vdd drop TopVia1"),
    "drop_via4": ("top drop Via4", "vdd drop Via4"),
    "drop_via3": ("top drop Via3", "vdd drop Via3"),
    "drop_via2": ("top drop Via2", "vdd drop Via2"),
}

FIGURES = tuple(field.name for field in fields(resistance.SideResistance)) + (
    "r_source", "r_source_shorted", "r_tail", "r_vss")


def load_constants(root, rules: dict) -> dict:
    """The rppd head's width and height and its contact bar's length against the load's width, from the kit's PCell."""
    kit.pcell_library(root)
    found = {"head_offset_um": [], "head_height_um": [], "bar_offset_um": []}
    landed = spec.load(ROOT / "specs/cml_la.toml").stages[0].sizes
    for width, length in LOAD_SIZES:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        drawn = dataclasses.replace(landed, load_w=width, load_l=length)
        load = stage_layout.read_load(layout, drawn, stage_layout.Rules(rules))
        bars = stage_layout.pcell_boxes(layout, load.cell, "Cont")
        found["head_offset_um"].append(load.high.width() - width)
        found["head_height_um"].append(load.high.height())
        found["bar_offset_um"].append(min(bar.width() for bar in bars) - width)

    # the terms take each of these as fixed, which the PCell must bear out
    grid = kit.rule(rules, "grid")
    for name, values in found.items():
        if max(values) - min(values) > grid / 2:
            raise InputError(f"the rppd's {name} comes to {values[0]:g} um at {LOAD_SIZES[0][0]:g} by "
                             f"{LOAD_SIZES[0][1]:g} um and {values[1]:g} um at {LOAD_SIZES[1][0]:g} by "
                             f"{LOAD_SIZES[1][1]:g} um, where the fit takes it as fixed")
    return {name: round(values[0], 4) for name, values in found.items()}


def fit_constants(root, rules: dict) -> tuple:
    """The layout's constants and the kit's rules that the fit's terms need."""
    layout = wiring_study.constants(root, rules)
    fixed = {name: layout[name] for name in ("unit_pitch_um", "light_unit_ma")}
    fixed.update(load_constants(root, rules))
    return fixed, {name: kit.rule(rules, name) for name in resistance_fit.RULES}


def check_cuts(point, fixed: dict, rules: dict) -> None:
    """The fit's count of every cut on the load's path against the layout that the generator draws."""
    root = kit.kit_root()
    kit_rules = kit.drc_rules(root)
    coil_rules = spiral_layout.coil_rules(tech.load(), kit_rules)
    _, branches = stage_layout.draw(point.sizes, root, kit_rules, point.coil, coil_rules)
    drawn = {branch.name: branch.size for branch in branches}
    counted = resistance_fit.cuts(point.sizes, point.coil, fixed, stage_layout.Rules(rules))
    for name, names in CUT_BRANCHES.items():
        present = [branch for branch in names if branch in drawn]
        if not present and (point.coil is not None or not name.startswith("drop_")):
            raise InputError(f"{point.name}: the drawn layout has no branch {names[0]}")
        for branch in present:
            if drawn[branch] != counted[name]:
                raise InputError(f"{point.name}: the fit counts {counted[name]} cuts of {name}, where the layout "
                                 f"draws {drawn[branch]:g} in its {branch}")


def reduce_path(path: Path) -> resistance.Reduction:
    return resistance.reduce(resistance.read(path))


def styles_folder(folder: Path) -> Path:
    return folder / "styles"


def measure(point, folder: Path, fixed: dict, rules: dict) -> dict:
    """Each style's reduced figures of one point, from the own extraction's netlist at typical and from a Magic run
    of the wire resistance at each style."""
    netlist = wiring_study.extract(point, folder)
    check_cuts(point, fixed, rules)
    typical = reduce_path(netlist)
    texts = extract.resistance_styles(sizes.CELL, folder / f"build/gds/{sizes.CELL}.gds",
                                      folder / f"cells/{sizes.CELL}.spice", styles_folder(folder))
    found = {}
    for style, text in texts.items():
        path = styles_folder(folder) / "magic" / extract.netlist_name(sizes.CELL, f"{style}.{extract.RESISTANCE}")
        found[style] = resistance.reduce(resistance.parse(text, str(path)))

    # the styles' run repeats the own extraction at typical, which must give the same network
    own, again = typical.figures()["figures"], found["typical"].figures()["figures"]
    for name in FIGURES:
        if abs(own[name] - again[name]) > SAME_OHM * max(1.0, abs(own[name])):
            raise InputError(f"{point.name}: the own extraction's netlist gives {name} {own[name]:.6g} ohm and the "
                             f"run of the three styles {again[name]:.6g} ohm at typical")
    found["typical"] = typical
    measured = {}
    for style in resistance_fit.STYLES:
        figures = found[style].figures()
        figures["figures"] = {name: round(value, DIGITS) + 0.0 for name, value in figures["figures"].items()}
        measured[style] = figures | {"case": found[style].case}
    return measured


def spice_check(folder: Path, scratch: Path) -> float:
    """Every reduction of one point at every style solved again by ngspice; returns the largest difference in %."""
    paths = {"typical": folder / f"build/own/{sizes.CELL}.spice"}
    for style in ("worst", "best"):
        paths[style] = styles_folder(folder) / "magic" / extract.netlist_name(sizes.CELL,
                                                                              f"{style}.{extract.RESISTANCE}")
    worst = 0.0
    for style, path in paths.items():
        network = resistance.read(path)
        solver = resistance.SpiceSolver(scratch / style)
        by_spice = resistance.reduce(network, solver=solver).figures()["figures"]
        by_numpy = resistance.reduce(network).figures()["figures"]
        for name in FIGURES:
            a, b = by_spice[name], by_numpy[name]
            if abs(a - b) > SPICE_TOLERANCE * max(abs(a), abs(b)) + SPICE_FLOOR_OHM:
                raise InputError(f"{path}: ngspice finds {name} {a:.6g} ohm at the {style} style, where the reduction "
                                 f"finds {b:.6g} ohm")
            if max(abs(a), abs(b)) > SPICE_FLOOR_OHM:
                worst = max(worst, abs(a - b) / max(abs(a), abs(b)) * 100)
    return worst


def fit(points, measured: dict, fixed: dict, rules: dict) -> dict:
    """Per style and quantity: coefficients by term, the worst residual in ohm and %, and the worst left-out error."""
    names = [point.name for point in points]
    available = [resistance_fit.terms(point.sizes, point.coil, fixed, stage_layout.Rules(rules)) for point in points]
    results = {}
    for style in resistance_fit.STYLES:
        for quantity, terms in resistance_fit.FIT_TERMS.items():
            design = np.array([[found[term] for term in terms] for found in available])
            values = np.array([measured[name][style]["figures"][quantity] for name in names])
            coefficients, residuals, left_out = wiring_study.solve(design, values)
            worst = int(np.argmax(np.abs(residuals)))
            relative = [(abs(residual) / value * 100, index) for index, (residual, value)
                        in enumerate(zip(residuals, values)) if value > 0]
            percent, at = max(relative)
            worst_left = int(np.argmax(np.abs(left_out)))
            results[style, quantity] = {
                "coefficients": dict(zip(terms, coefficients)),
                "fitted": design @ coefficients,
                "residual_ohm": (abs(residuals[worst]), names[worst]),
                "residual_percent": (percent, names[at]),
                "left_out_ohm": (abs(left_out[worst_left]), names[worst_left]),
            }
    return results


def header(text: str, stamp: str) -> str:
    return f"# generated by {resistance_fit.GENERATOR} ({COMMAND}) at commit {stamp}; {text}"


def points_csv(points, measured: dict, stamp: str) -> str:
    rows = [["point", "style", "case", *wiring_study.SIZE_COLUMNS, *wiring_study.SPIRAL_COLUMNS, *FIGURES,
             "side_mismatch_ohm"]]
    for point in points:
        values = wiring_study.size_values(point)
        for style in resistance_fit.STYLES:
            found = measured[point.name][style]
            rows.append([point.name, style, found["case"],
                         *(f"{value:g}" if value != "" else "" for value in values.values()),
                         *(f"{found['figures'][name]:.{DIGITS}f}" for name in FIGURES),
                         f"{found['side_mismatch_ohm']:.{DIGITS}f}"])
    return wiring_study.rows_text(header("sizes in um and mA, resistance in ohm, per side but for r_source, "
                                         "r_source_shorted, r_tail and r_vss", stamp), rows)


def fit_csv(results: dict, bounds: dict, fixed: dict, rules: dict, count: int, stamp: str) -> str:
    rows = [resistance_fit.COLUMNS]
    rows += [["constant", "", "", name, f"{value:.6g}"] for name, value in fixed.items()]
    rows += [["rule", "", "", name, f"{value:.6g}"] for name, value in rules.items()]
    for name in resistance_fit.RANGES:
        least, greatest = bounds[name]
        rows += [["least", "", "", name, f"{least:.6g}"], ["greatest", "", "", name, f"{greatest:.6g}"]]
    for (style, quantity), result in results.items():
        rows += [["coefficient", style, quantity, term, f"{coefficient:.8g}"]
                 for term, coefficient in result["coefficients"].items()]
        for kind in resistance_fit.RESIDUALS:
            value, where = result[kind]
            rows.append([kind, style, quantity, where, f"{value:.{2 if kind == 'residual_percent' else DIGITS}f}"])
    return wiring_study.rows_text(
        header(f"least squares over {count} points, coefficients in ohm per unit of their term", stamp), rows)


def include(points, measured: dict, results: dict, stamp: str, seconds: float, spice: float) -> str:
    table = wiring_study.table
    lines = [f".. generated by {resistance_fit.GENERATOR} ({COMMAND}) at commit {stamp}; run it again to renew", ""]
    lines += [f"The {len(points)} points took {seconds:.0f} s of wall time to build, extract and reduce. ngspice's "
              f"solve of every reduction of the landed stage, at every style, differs from the reduction's by at most "
              f"{spice:.2g} %.", ""]

    # the landed stage at every style
    landed = points[0].name
    rows = []
    for name in FIGURES:
        rows.append([name, *(f"{measured[landed][style]['figures'][name]:.3f}" for style in resistance_fit.STYLES)])
    lines += table(["Figure (landed stage, ohm)", "Typical", "Worst", "Best"], rows)

    # every point at typical
    short = ("r_gate", "r_drain", "r_load", "r_out", "r_top", "r_vdd", "r_source", "r_tail", "r_vss")
    rows = []
    for point in points:
        figures = measured[point.name]["typical"]["figures"]
        rows.append([point.name, *(f"{figures[name]:.3f}" for name in short),
                     f"{measured[point.name]['typical']['side_mismatch_ohm']:.3f}"])
    lines += table(["Point (typical, ohm)", *short, "Sides apart"], rows)

    # the fit and its residuals
    rows = []
    for quantity in resistance_fit.QUANTITIES:
        typical = results["typical", quantity]
        terms = ", ".join(f"{coefficient:.4g} {term}" for term, coefficient in typical["coefficients"].items())
        cells = [quantity, terms]
        for style in resistance_fit.STYLES:
            result = results[style, quantity]
            cells.append(f"{result['residual_ohm'][0]:.3f} ohm, {result['residual_percent'][0]:.1f} % "
                         f"({result['residual_percent'][1]})")
        cells.append(f"{typical['left_out_ohm'][0]:.3f} ohm ({typical['left_out_ohm'][1]})")
        rows.append(cells)
    lines += table(["Quantity", "Terms at typical (ohm)", "Worst residual, typical", "Worst residual, worst",
                    "Worst residual, best", "Worst error left out, typical"], rows)

    # the landed stage, measured against fitted
    index = [point.name for point in points].index(landed)
    rows = []
    for quantity in resistance_fit.QUANTITIES:
        cells = [quantity]
        for style in resistance_fit.STYLES:
            value = measured[landed][style]["figures"][quantity]
            cells.append(f"{value:.3f} / {results[style, quantity]['fitted'][index]:.3f}")
        rows.append(cells)
    lines += table(["Quantity (landed stage)", "Typical, measured / fitted (ohm)", "Worst", "Best"], rows)
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="fit the stage generator's extracted wire resistance over a "
                                                 "covering set")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--scratch", help="folder for the points' projects, kept; by default a temporary one, "
                                          "kept only when a point fails")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # points, their folders and the layout's constants
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    technology = tech.load()
    points = stage_range.covering_set(root, rules, technology)
    fixed, kit_rules = fit_constants(root, rules)
    stamp = wiring_study.commit()
    scratch = Path(args.scratch or tempfile.mkdtemp(prefix="pember-resistance-")).resolve()
    folders = [scratch / f"point{index:02d}" for index in range(len(points))]
    for folder in folders + [scratch / "spice"]:
        if folder.exists():
            shutil.rmtree(folder)

    # spawned workers, so that no child inherits the parent's KLayout state
    context = multiprocessing.get_context("spawn")
    workers = max(1, min(args.jobs, len(points)))
    try:
        with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=stage_range.private_temp,
                                 initargs=(scratch,)) as pool:
            found = list(pool.map(measure, points, folders, [fixed] * len(points), [kit_rules] * len(points)))
        measured = {point.name: figures for point, figures in zip(points, found)}
        spice = spice_check(folders[0], scratch / "spice")
        results = fit(points, measured, fixed, kit_rules)
    except (InputError, SimulationError) as exc:
        print(f"resistance-fit: {exc}", file=sys.stderr)
        print(f"kept the points' projects in {scratch}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    # files
    POINTS.parent.mkdir(parents=True, exist_ok=True)
    POINTS.write_text(points_csv(points, measured, stamp))
    FIT.write_text(fit_csv(results, wiring_study.ranges(points), fixed, kit_rules, len(points), stamp))
    INCLUDE.write_text(include(points, measured, results, stamp, wall, spice))
    resistance_fit.load(FIT)

    # summary
    for quantity in resistance_fit.QUANTITIES:
        parts = []
        for style in resistance_fit.STYLES:
            result = results[style, quantity]
            parts.append(f"{style} {result['residual_ohm'][0]:.3f} ohm ({result['residual_ohm'][1]}), "
                         f"{result['residual_percent'][0]:.1f} % ({result['residual_percent'][1]})")
        print(f"{quantity:9s} worst residual: {'; '.join(parts)}")
    print(f"ngspice against the reduction at {points[0].name}: at most {spice:.2g} % apart")
    for path in (POINTS, FIT, INCLUDE):
        print(f"wrote {path.relative_to(ROOT)}")
    print(f"{len(points)} points, {wall:.0f} s wall time on {workers} workers, at commit {stamp}")
    if not args.scratch:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
