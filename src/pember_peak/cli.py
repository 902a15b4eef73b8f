import argparse
import sys
from pathlib import Path

from . import kit, ratings, spec, spiral, stage, tech
from .kit import InputError

DEFAULT_SPEC = "specs/cml_la.toml"
L_TOLERANCE = 0.01


def build(spec_path: Path, out: Path, views: Path | None = None, models: Path | None = None) -> list[Path]:
    """Check every input, then write the schematic and layout of the stage and of the spiral, and the spiral's model.

    The stage is drawn as the specification's peaking case, A (none) or B (shunt).
    """
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    # the record is read whole on every build, so that a kit that lacks a value stops it here
    technology = tech.load()
    chosen = spec.load(spec_path)
    stage.check_peaking(chosen.peaking, chosen.spiral)
    sizes = chosen.stage
    stage.check_sizes(sizes, rules)

    from . import spiral_layout, spiral_model, stage_layout

    coil_rules = spiral_layout.coil_rules(technology, rules)
    spiral_layout.check(chosen.spiral, coil_rules)
    if chosen.peaking.case == "B":
        drawn = spiral_model.elements(chosen.spiral, spiral_model.coefficients(technology)).inductance
        if abs(chosen.peaking.l_s / drawn - 1.0) > L_TOLERANCE:
            raise InputError(f"peaking.l_s: {chosen.peaking.l_s * 1e9:.4g} nH, but the coil of [spiral] has "
                             f"{drawn * 1e9:.4g} nH by its model (they must agree within {L_TOLERANCE * 100:g} %)")

    shunt = chosen.spiral if chosen.peaking.case == "B" else None
    netlist = stage.spice(sizes, spec_path.as_posix(), chosen.peaking, shunt)
    layout, branches = stage_layout.draw(sizes, root, rules, shunt, coil_rules)
    over = ratings.over_rating(branches, sizes.rated_current)
    if over:
        worst = over[0]
        raise InputError(
            f"stage: the {worst.name} ({worst.layer}, {worst.size:g}) would carry "
            f"{worst.carried_ma(sizes.rated_current):.3g} mA at stage.rated_current, "
            f"over its rating of {worst.capacity_ma:.3g} mA")

    coil_netlist = spiral.spice(chosen.spiral, spec_path.as_posix())
    coil = spiral_layout.draw(chosen.spiral, coil_rules)
    library = spiral_model.library_text(technology)

    written = []
    for cell, text, drawing in ((stage.CELL, netlist, layout), (spiral.CELL, coil_netlist, coil.layout)):
        spice_path = (views or out / "cells") / f"{cell}.spice"
        gds_path = out / "build" / "gds" / f"{cell}.gds"
        spice_path.parent.mkdir(parents=True, exist_ok=True)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        spice_path.write_text(text)
        drawing.write(str(gds_path))
        written += [spice_path, gds_path]

    library_path = (models or out / "models") / f"{spiral_model.SUBCKT}.spice"
    library_path.parent.mkdir(parents=True, exist_ok=True)
    library_path.write_text(library)
    written.append(library_path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pember-peak", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build",
                                       help="write every view of the stage and the spiral from a specification")
    build_parser.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    build_parser.add_argument("--out", default=".", help="project folder to write cells/ and build/ into")
    build_parser.add_argument("--views", help="folder for the SPICE views instead of OUT/cells")
    build_parser.add_argument("--models", help="folder for the model library instead of OUT/models")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            views = Path(args.views) if args.views else None
            models = Path(args.models) if args.models else None
            for path in build(Path(args.spec), Path(args.out), views, models):
                print(f"wrote {path}")
    except InputError as exc:
        print(f"pember-peak: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
