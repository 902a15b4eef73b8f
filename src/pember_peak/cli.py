import argparse
import sys
from pathlib import Path

from . import kit, ratings, spec, stage, tech
from .kit import InputError

DEFAULT_SPEC = "specs/cml_la.toml"


def build(spec_path: Path, out: Path, views: Path | None = None) -> list[Path]:
    """Check every input, then write the stage's schematic and layout."""
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    # the record is read whole on every build, so that a kit that lacks a value stops it here
    tech.load()
    chosen = spec.load(spec_path)
    if chosen.peaking.case != "A":
        raise InputError(f"peaking.case: case {chosen.peaking.case} ({chosen.peaking.name}) is not drawn yet; "
                         "the stage generator draws case A (none) only")
    sizes = chosen.stage
    stage.check_sizes(sizes, rules)

    from . import stage_layout

    netlist = stage.spice(sizes, spec_path.as_posix())
    layout, branches = stage_layout.draw(sizes, root, rules)
    over = ratings.over_rating(branches, sizes.rated_current)
    if over:
        worst = over[0]
        raise InputError(
            f"stage: the {worst.name} ({worst.layer}, {worst.size:g}) would carry "
            f"{worst.carried_ma(sizes.rated_current):.3g} mA at stage.rated_current, "
            f"over its rating of {worst.capacity_ma:.3g} mA")

    spice_path = (views or out / "cells") / f"{stage.CELL}.spice"
    gds_path = out / "build" / "gds" / f"{stage.CELL}.gds"
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text(netlist)
    layout.write(str(gds_path))
    return [spice_path, gds_path]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pember-peak", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write every view of the stage from a specification")
    build_parser.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    build_parser.add_argument("--out", default=".", help="project folder to write cells/ and build/ into")
    build_parser.add_argument("--views", help="folder for the SPICE views instead of OUT/cells")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            views = Path(args.views) if args.views else None
            for path in build(Path(args.spec), Path(args.out), views):
                print(f"wrote {path}")
    except InputError as exc:
        print(f"pember-peak: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
