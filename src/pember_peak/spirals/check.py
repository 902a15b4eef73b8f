import argparse
import fnmatch
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layout as spiral_layout
from .geometry import INSTANCE
from ..inputs import kit, spec
from ..inputs.kit import InputError

# w and s may differ from the model by this many grid steps, d by D_TOLERANCE_UM, and turns not at all
STEPS = 1
D_TOLERANCE_UM = 0.05
MARKER = spiral_layout.LAYERS["IND"]
TEXT = spiral_layout.LAYERS["TEXT"]
METAL = spiral_layout.LAYERS["TopMetal2"]
DEVICE_TEXT = "inductor2*"
# the kit's deck measures width and space only where two edges face each other over at least this many nm
MIN_PROJECTION_NM = 10


@dataclass(frozen=True)
class Measured:
    """One spiral as drawn, in um: TopMetal2 polygons inside its marker, and its tracks on the centre line."""

    name: str
    place: tuple
    turns: int
    tracks: tuple
    widths: tuple
    spaces: tuple
    d: float


def read(path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise InputError(f"{path}: not a readable GDS ({str(exc).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: holds {len(tops)} top cells; the check reads a layout with exactly one")
    return layout


def shapes(layout: db.Layout, spec_: tuple) -> db.Region:
    index = layout.find_layer(*spec_)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def texts(layout: db.Layout) -> list:
    index = layout.find_layer(*TEXT)
    if index is None:
        return []
    found = []
    iterator = layout.top_cell().begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return found


def measure(layout: db.Layout) -> list:
    """Every marker that carries the text inductor2, measured from the TopMetal2 inside it."""
    unit = layout.dbu
    markers = shapes(layout, MARKER).merged()
    metal = shapes(layout, METAL)
    labels = texts(layout)
    found = []
    for marker in markers.each():
        inside = [string for string, point in labels if marker.inside(point)]
        if not any(fnmatch.fnmatch(string.lower(), DEVICE_TEXT) for string in inside):
            continue
        names = [string for string in inside if not fnmatch.fnmatch(string.lower(), DEVICE_TEXT)]
        box = marker.bbox()
        place = (round(box.center().x * unit, 3), round(box.center().y * unit, 3))
        name = names[0] if len(names) == 1 else None

        coil = (metal & db.Region(marker)).merged()
        longest = max(edge.length() for edge in db.Region(marker).edges().each())
        narrowest = [pair.distance() for pair in
                     coil.width_check(longest, False, db.Metrics.Projection, None, MIN_PROJECTION_NM).each()
                     if pair.distance() > 0]
        closest = [pair.distance() for pair in coil.space_check(longest, False, db.Metrics.Projection).each()]

        # the centre line crosses every turn twice, on the flats that no crossing or lead touches
        centre = box.center()
        line = coil & db.Region(db.Box(box.left, centre.y, box.right, centre.y + 1))
        spans = sorted((piece.bbox().left, piece.bbox().right) for piece in line.merged().each())
        left = [span for span in spans if span[1] <= centre.x]
        right = [span for span in spans if span[0] >= centre.x]
        widths = [high - low for low, high in spans]
        spaces = [b[0] - a[1] for side in (left, right) for a, b in zip(side, side[1:])]
        d = (right[0][0] - left[-1][1]) * unit if left and right else 0.0

        if narrowest:
            widths.append(min(narrowest))
        if closest:
            spaces.append(min(closest))
        if name is None:
            name = f"at ({place[0]:g}, {place[1]:g})" + (f" named {' and '.join(names)}" if names else "")
        tracks = (len(left), len(right), len(spans) - len(left) - len(right))
        found.append(Measured(name, place, coil.count(), tracks, tuple(value * unit for value in widths),
                              tuple(value * unit for value in spaces), d))
    return found


def worst(values, model: float) -> float:
    return max(values, key=lambda value: abs(value - model))


def compare(found: list, expected: dict, grid_um: float) -> list:
    """Lines naming each spiral and parameter that differs from the model; empty when all agree."""
    tolerance = {"w": STEPS * grid_um, "s": STEPS * grid_um, "d": D_TOLERANCE_UM}
    lines = []
    by_name = {}
    for one in found:
        if one.name in by_name:
            lines.append(f"spiral {one.name}: drawn twice, at {by_name[one.name].place} and {one.place}")
        by_name.setdefault(one.name, one)
    for name in sorted(set(by_name) - set(expected)):
        lines.append(f"spiral {name}: in the GDS, but the model has no such spiral")

    for name, model in expected.items():
        one = by_name.get(name)
        if one is None:
            lines.append(f"spiral {name}: not in the GDS (no IND marker holding the texts inductor2 and {name})")
            continue
        if one.turns != model.turns:
            lines.append(f"spiral {name}: {one.turns} turns measured, the model has {model.turns}")
        left, right, across = one.tracks
        if (left, right, across) != (one.turns, one.turns, 0):
            lines.append(f"spiral {name}: its centre line crosses {left} tracks on the left, {right} on the right "
                         f"and {across} across the centre, where {one.turns} TopMetal2 polygons give "
                         f"{one.turns} on each side")
            continue
        for field, values in (("w", one.widths), ("s", one.spaces)):
            if not values:
                lines.append(f"spiral {name}: no TopMetal2 edges face each other, so {field} cannot be measured")
                continue
            value = worst(values, getattr(model, field))
            if abs(value - getattr(model, field)) > tolerance[field] + 1e-9:
                lines.append(f"spiral {name}: {field} {value:.6g} um measured, the model has "
                             f"{getattr(model, field):g} um (tolerance {tolerance[field]:g} um)")
        if abs(one.d - model.d) > tolerance["d"] + 1e-9:
            lines.append(f"spiral {name}: d {one.d:.6g} um measured, the model has {model.d:g} um "
                         f"(tolerance {tolerance['d']:g} um)")
    return lines


def check(gds, expected: dict, grid_um: float) -> list:
    return compare(measure(read(gds)), expected, grid_um)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pember_peak.spirals.check",
                                     description="Hold every spiral in a GDS to its model's turns, w, s and d.")
    parser.add_argument("gds")
    parser.add_argument("spec", help="the specification whose stage 1 coil is the model of spiral XL1")
    args = parser.parse_args(argv)
    try:
        grid = kit.rule(kit.drc_rules(kit.kit_root()), "grid")
        expected = {INSTANCE: spec.load(args.spec).stages[0].coil}
        lines = check(args.gds, expected, grid)
    except InputError as exc:
        print(f"spiral check: {exc}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if lines:
        return 1
    for name, model in expected.items():
        print(f"spiral {name}: {model.turns} turns, w {model.w:g} um, s {model.s:g} um and d {model.d:g} um "
              f"as the model, within {STEPS * grid:g} um on w and s and {D_TOLERANCE_UM:g} um on d")
    return 0


if __name__ == "__main__":
    sys.exit(main())
