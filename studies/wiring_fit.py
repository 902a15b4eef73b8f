#!/usr/bin/env python3
import argparse
import csv
import io
import multiprocessing
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))

import stage_range  # noqa: E402
from pember_peak.cells import stage_layout  # noqa: E402
from pember_peak.extraction import wiring, wiring_fit  # noqa: E402
from pember_peak.inputs import kit, ratings, tech  # noqa: E402
from pember_peak.inputs.kit import InputError  # noqa: E402

POINTS = ROOT / "data/wiring/points.csv"
FIT = ROOT / "data/wiring/fit.csv"
INCLUDE = ROOT / "doc/wiring_fit.inc"
COMMAND = "make wiring-fit"
JOBS = 2

# the terms of each quantity, chosen for the structures that carry it
TERMS = {
    "out_ground": ("pair_w", "strapped", "strapped*units", "load_w", "load_w*load_l"),
    "in_ground": ("pair_w*pair_l", "units", "strapped*units", "tail_strapped*units", "row"),
    "out_stripe": ("pair_w/gap", "strapped*pair_w", "strapped*pair_w/pair_l"),
    "in_stripe": ("one", "pair_w*pair_l", "units", "strapped*units", "tail_strapped*units"),
    "out_across": ("one", "strapped", "strapped*finger_w/gap", "pair_l", "case_a"),
    "in_across": ("one", "strapped", "pair_l"),
    "miller": ("strapped*pair_w", "pair_w*pair_l", "units", "strapped*units", "strapped*pair_w/gap"),
    "cross": ("strapped*finger_w", "strapped*finger_w/gap"),
}
SPARE = 2

SIZE_COLUMNS = ("pair_w", "pair_l", "pair_fingers", "tail_w", "tail_l", "tail_fingers", "load_w", "load_l",
                "rated_current")
SPIRAL_COLUMNS = ("spiral_w", "spiral_s", "spiral_d", "spiral_nr_r")
DIGITS = 4

# the two lengths at which the pair unit's geometry is read, to find its constants and check that they hold
LENGTHS = (0.13, 0.5)
UNIT_W = 2.0


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "src", "studies", "Makefile"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"{head}-dirty" if changed else head


def constants(root, rules: dict) -> dict:
    """The stripe gap and unit pitch at zero gate length, and the unstrapped unit's current, from the kit's PCell."""
    kit.pcell_library(root)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    gaps, pitches, light = [], [], []
    for length in LENGTHS:
        unit = stage_layout.read_unit(layout, UNIT_W, length)
        gaps.append(unit.stripes[1].left - unit.stripes[0].right - length)
        pitches.append(unit.width + stage_layout.UNIT_GAP - 2 * length)
        light.append(ratings.capacity_ma("Metal1", unit.stripes[1].width()))

    # the terms take the gap and the pitch as straight in the gate length, which the PCell must bear out
    grid = kit.rule(rules, "grid")
    for name, found in (("stripe gap", gaps), ("unit pitch", pitches), ("unstrapped current", light)):
        if max(found) - min(found) > grid / 2:
            raise InputError(f"the pair unit's {name} comes to {found[0]:g} at L = {LENGTHS[0]:g} um and "
                             f"{found[1]:g} at L = {LENGTHS[1]:g} um, where the fit takes it as fixed")
    return {"stripe_gap_um": round(gaps[0], 4), "unit_pitch_um": round(pitches[0], 4), "light_unit_ma": light[0]}


def extract(point, folder: Path) -> Path:
    return stage_range.build(point, folder)


def size_values(point) -> dict:
    values = {name: getattr(point.sizes, name) for name in SIZE_COLUMNS}
    coil = point.coil
    values.update(dict(zip(SPIRAL_COLUMNS, (coil.w, coil.s, coil.d, coil.turns) if coil else ("",) * 4)))
    return values


def measure(netlist: Path) -> dict:
    """Each style's quantities in fF, the mean of the two sides, and the sides' larger mismatch in %."""
    found = {}
    for style in wiring_fit.STYLES:
        sides = wiring_fit.split(wiring.read(netlist, style))
        means = {quantity: round((p + n) / 2, DIGITS) for quantity, (p, n) in sides.items()}
        apart = [abs(p - n) / ((p + n) / 2) * 100 for p, n in sides.values() if p + n > 0]
        found[style] = (means, max(apart, default=0.0))
    return found


def solve(design: np.ndarray, measured: np.ndarray) -> tuple:
    """Least-squares coefficients, each point's residual, and each point's error when left out of its own fit."""
    points, count = design.shape
    if points - count < SPARE:
        raise InputError(f"{count} terms over {points} points leave fewer than {SPARE} points to spare")
    if np.linalg.matrix_rank(design) < count:
        raise InputError(f"the points do not tell the terms apart (rank {np.linalg.matrix_rank(design)} of {count})")
    coefficients, *_ = np.linalg.lstsq(design, measured, rcond=None)
    residuals = design @ coefficients - measured
    left_out = np.empty(points)
    for index in range(points):
        kept = np.arange(points) != index
        alone, *_ = np.linalg.lstsq(design[kept], measured[kept], rcond=None)
        left_out[index] = design[index] @ alone - measured[index]
    return coefficients, residuals, left_out


def fit(points, measured: dict, fixed: dict) -> dict:
    """Per style and quantity: coefficients by term, the worst residual in fF and %, and the worst left-out error."""
    names = [point.name for point in points]
    available = [wiring_fit.terms(point.sizes, point.coil, fixed) for point in points]
    results = {}
    for style in wiring_fit.STYLES:
        for quantity, terms in TERMS.items():
            design = np.array([[found[term] for term in terms] for found in available])
            values = np.array([measured[name][style][0][quantity] for name in names])
            coefficients, residuals, left_out = solve(design, values)
            worst = int(np.argmax(np.abs(residuals)))
            relative = [(abs(residual) / value * 100, index) for index, (residual, value)
                        in enumerate(zip(residuals, values)) if value > 0]
            percent, at = max(relative)
            worst_left = int(np.argmax(np.abs(left_out)))
            results[style, quantity] = {
                "coefficients": dict(zip(terms, coefficients)),
                "fitted": design @ coefficients,
                "residual_ff": (abs(residuals[worst]), names[worst]),
                "residual_percent": (percent, names[at]),
                "left_out_ff": (abs(left_out[worst_left]), names[worst_left]),
            }
    return results


def ranges(points) -> dict:
    found = {}
    for point in points:
        for name, value in wiring_fit.range_values(point.sizes, point.coil).items():
            least, greatest = found.get(name, (value, value))
            found[name] = (min(least, value), max(greatest, value))
    return found


def header(text: str, stamp: str) -> str:
    return f"# generated by {wiring_fit.GENERATOR} ({COMMAND}) at commit {stamp}; {text}"


def rows_text(first: str, rows: list) -> str:
    text = io.StringIO()
    text.write(first + "\n")
    csv.writer(text, lineterminator="\n").writerows(rows)
    return text.getvalue()


def points_csv(points, measured: dict, stamp: str) -> str:
    rows = [["point", "style", *SIZE_COLUMNS, *SPIRAL_COLUMNS, *wiring_fit.QUANTITIES, "side_mismatch_percent"]]
    for point in points:
        sizes = size_values(point)
        for style in wiring_fit.STYLES:
            means, apart = measured[point.name][style]
            rows.append([point.name, style, *(f"{value:g}" if value != "" else "" for value in sizes.values()),
                         *(f"{means[quantity]:.{DIGITS}f}" for quantity in wiring_fit.QUANTITIES), f"{apart:.3f}"])
    return rows_text(header("sizes in um and mA, wiring per side in fF", stamp), rows)


def fit_csv(results: dict, bounds: dict, fixed: dict, count: int, stamp: str) -> str:
    rows = [wiring_fit.COLUMNS]
    rows += [["constant", "", "", name, f"{value:.6g}"] for name, value in fixed.items()]
    for name in wiring_fit.RANGES:
        least, greatest = bounds[name]
        rows += [["least", "", "", name, f"{least:.6g}"], ["greatest", "", "", name, f"{greatest:.6g}"]]
    for (style, quantity), result in results.items():
        rows += [["coefficient", style, quantity, term, f"{coefficient:.8g}"]
                 for term, coefficient in result["coefficients"].items()]
        for kind in wiring_fit.RESIDUALS:
            value, where = result[kind]
            rows.append([kind, style, quantity, where, f"{value:.{2 if kind == 'residual_percent' else DIGITS}f}"])
    return rows_text(header(f"least squares over {count} points, coefficients in fF per unit of their term", stamp),
                     rows)


def table(header_cells: list, rows: list) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header_cells] + rows:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return lines + [""]


def include(points, measured: dict, results: dict, stamp: str, seconds: float) -> str:
    lines = [f".. generated by {wiring_fit.GENERATOR} ({COMMAND}) at commit {stamp}; run it again to renew", ""]

    # the points
    rows = []
    for point in points:
        sizes = point.sizes
        units = sizes.pair_fingers // 2
        coil = "none (case A)" if point.coil is None else f"{point.coil.turns} turns, d {point.coil.d:g} um"
        rows.append([point.name, f"{sizes.pair_w:g}/{sizes.pair_l:g} um, {units} units a side",
                     f"{sizes.rated_current / units:.3g} mA", f"{sizes.tail_w:g} um, {sizes.tail_fingers // 2} units",
                     f"{sizes.load_w:g} by {sizes.load_l:g} um", coil])
    lines += [f"The {len(points)} points took {seconds:.0f} s of wall time to build and extract.", ""]
    lines += table(["Point", "Pair", "Current per pair unit", "Tail", "Load", "Shunt coil"], rows)

    # the fit and its residuals
    rows = []
    for quantity in wiring_fit.QUANTITIES:
        typical = results["typical", quantity]
        terms = ", ".join(f"{coefficient:.4g} {term}" for term, coefficient in typical["coefficients"].items())
        cells = [quantity, terms]
        for style in wiring_fit.STYLES:
            result = results[style, quantity]
            cells.append(f"{result['residual_ff'][0]:.3f} fF, {result['residual_percent'][0]:.1f} %")
        cells.append(f"{typical['left_out_ff'][0]:.3f} fF ({typical['left_out_ff'][1]})")
        rows.append(cells)
    lines += table(["Quantity", "Terms at typical (fF)", "Worst residual, typical", "Worst residual, worst",
                    "Worst residual, best", "Worst error left out, typical"], rows)

    # the landed stage
    landed = points[0].name
    index = [point.name for point in points].index(landed)
    rows = []
    for quantity in wiring_fit.QUANTITIES:
        cells = [quantity]
        for style in wiring_fit.STYLES:
            value = measured[landed][style][0][quantity]
            cells.append(f"{value:.3f} / {results[style, quantity]['fitted'][index]:.3f}")
        rows.append(cells)
    lines += table(["Quantity (landed stage)", "Typical, measured / fitted (fF)", "Worst", "Best"], rows)
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="fit the stage generator's extracted wiring over a covering set")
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
    fixed = constants(root, rules)
    stamp = commit()
    scratch = Path(args.scratch or tempfile.mkdtemp(prefix="pember-wiring-")).resolve()
    folders = [scratch / f"point{index:02d}" for index in range(len(points))]
    for folder in folders:
        if folder.exists():
            shutil.rmtree(folder)

    # spawned workers, so that no child inherits the parent's KLayout state
    context = multiprocessing.get_context("spawn")
    workers = max(1, min(args.jobs, len(points)))
    try:
        with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=stage_range.private_temp,
                                 initargs=(scratch,)) as pool:
            netlists = list(pool.map(extract, points, folders))
        measured = {point.name: measure(netlist) for point, netlist in zip(points, netlists)}
        results = fit(points, measured, fixed)
    except InputError as exc:
        print(f"wiring-fit: {exc}", file=sys.stderr)
        print(f"kept the points' projects in {scratch}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    # files
    POINTS.parent.mkdir(parents=True, exist_ok=True)
    POINTS.write_text(points_csv(points, measured, stamp))
    FIT.write_text(fit_csv(results, ranges(points), fixed, len(points), stamp))
    INCLUDE.write_text(include(points, measured, results, stamp, wall))
    wiring_fit.load(FIT)

    # summary
    for quantity in wiring_fit.QUANTITIES:
        parts = []
        for style in wiring_fit.STYLES:
            result = results[style, quantity]
            parts.append(f"{style} {result['residual_ff'][0]:.3f} fF ({result['residual_ff'][1]}), "
                         f"{result['residual_percent'][0]:.1f} % ({result['residual_percent'][1]})")
        print(f"{quantity:11s} worst residual: {'; '.join(parts)}")
    for path in (POINTS, FIT, INCLUDE):
        print(f"wrote {path.relative_to(ROOT)}")
    print(f"{len(points)} points, {wall:.0f} s wall time on {workers} workers, at commit {stamp}")
    if not args.scratch:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
