import argparse
import sys
from pathlib import Path

from .cells import stage
from .inputs import kit, ratings, sizes, spec, tech
from .inputs.kit import InputError
from .spirals import geometry as spiral

DEFAULT_SPEC = "specs/cml_la.toml"
L_TOLERANCE = 0.01


def build(spec_path: Path, out: Path, views: Path | None = None, models: Path | None = None,
          bench_folder: Path | None = None, lef_folder: Path | None = None,
          veriloga_folder: Path | None = None, with_veriloga: bool = True) -> list[Path]:
    """Check every input, then write the schematic, layout and abstract of each stage and of the spiral, the
    spiral's model, the benches and each cell's Verilog-A model.

    Each stage is drawn as the specification's peaking case, A (none) or B (shunt), and the spiral cell holds
    stage 1's coil. A stage's Verilog-A model needs its characterised figures, which a specification built for
    the first time has not got yet; with_veriloga=False leaves every Verilog-A model out.
    """
    root = kit.kit_root()
    rules = kit.drc_rules(root)
    # the record is read whole on every build, so that a kit that lacks a value stops it here
    technology = tech.load()
    chosen = spec.load(spec_path)
    source = spec_path.as_posix()

    from .cells import stage_layout
    from .outputs import lef, veriloga
    from .simulation import decks as benches
    from .spirals import layout as spiral_layout, model as spiral_model

    coil_rules = spiral_layout.coil_rules(technology, rules)
    values = spiral_model.coefficients(technology)
    for one in chosen.stages:
        stage.check_peaking(one.peaking, one.coil)
        sizes.check_sizes(one.sizes, rules, one.where)
        spiral_layout.check(one.coil, coil_rules, f"{one.where}.spiral")
        if one.peaking.case == "B":
            drawn = spiral_model.elements(one.coil, values).inductance
            if abs(one.peaking.l_s / drawn - 1.0) > L_TOLERANCE:
                raise InputError(f"{one.where}.l_s: {one.peaking.l_s * 1e9:.4g} nH, but the coil of "
                                 f"{one.where}.spiral has {drawn * 1e9:.4g} nH by its model (they must agree "
                                 f"within {L_TOLERANCE * 100:g} %)")

    cells = []
    for one in chosen.stages:
        shunt = one.coil if one.peaking.case == "B" else None
        netlist = stage.spice(one.sizes, source, one.peaking, shunt, one.cell)
        layout, branches = stage_layout.draw(one.sizes, root, rules, shunt, coil_rules, one.cell)
        over = ratings.over_rating(branches, one.sizes.rated_current)
        if over:
            worst = over[0]
            raise InputError(
                f"{one.where}: the {worst.name} ({worst.layer}, {worst.size:g}) would carry "
                f"{worst.carried_ma(one.sizes.rated_current):.3g} mA at {one.where}.rated_current, "
                f"over its rating of {worst.capacity_ma:.3g} mA")
        cells.append((one.cell, netlist, layout, stage.PORTS))

    first = chosen.stages[0].coil
    cells.append((spiral.CELL, spiral.spice(first, source), spiral_layout.draw(first, coil_rules).layout,
                  spiral.PORTS))
    abstracts = {cell: lef.text(lef.abstract(drawing, cell, ports), drawing.dbu, source)
                 for cell, _, drawing, ports in cells}
    library = spiral_model.library_text(technology)
    decks = benches.decks(chosen, source)
    models_va = veriloga.views(chosen, technology, source) if with_veriloga else {}

    written = []
    for cell, text, drawing, _ in cells:
        spice_path = (views or out / "cells") / f"{cell}.spice"
        gds_path = out / "build" / "gds" / f"{cell}.gds"
        lef_path = (lef_folder or out / "lef") / f"{cell}.lef"
        for path in (spice_path, gds_path, lef_path):
            path.parent.mkdir(parents=True, exist_ok=True)
        spice_path.write_text(text)
        drawing.write(str(gds_path))
        lef_path.write_text(abstracts[cell])
        written += [spice_path, gds_path, lef_path]

    library_path = (models or out / "models") / f"{spiral_model.SUBCKT}.spice"
    library_path.parent.mkdir(parents=True, exist_ok=True)
    library_path.write_text(library)
    written.append(library_path)

    folder = bench_folder or out / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (folder / name).write_text(text)
        written.append(folder / name)

    folder = veriloga_folder or out / veriloga.FOLDER
    if models_va:
        folder.mkdir(parents=True, exist_ok=True)
    for name, text in models_va.items():
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pember-peak", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser(
        "build", help="write every view of the stages and the spiral, and their benches, from a specification")
    build_parser.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    build_parser.add_argument("--out", default=".", help="project folder to write cells/, benches/ and build/ into")
    build_parser.add_argument("--views", help="folder for the SPICE views instead of OUT/cells")
    build_parser.add_argument("--models", help="folder for the model library instead of OUT/models")
    build_parser.add_argument("--benches", help="folder for the benches instead of OUT/benches")
    build_parser.add_argument("--lef", help="folder for the abstracts instead of OUT/lef")
    build_parser.add_argument("--veriloga", help="folder for the Verilog-A models instead of OUT/veriloga")
    build_parser.add_argument("--no-veriloga", action="store_true",
                              help="write no Verilog-A models, for stages whose figures are not characterised yet")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            views = Path(args.views) if args.views else None
            models = Path(args.models) if args.models else None
            bench_folder = Path(args.benches) if args.benches else None
            lef_folder = Path(args.lef) if args.lef else None
            veriloga_folder = Path(args.veriloga) if args.veriloga else None
            for path in build(Path(args.spec), Path(args.out), views, models, bench_folder, lef_folder=lef_folder,
                              veriloga_folder=veriloga_folder, with_veriloga=not args.no_veriloga):
                print(f"wrote {path}")
    except InputError as exc:
        print(f"pember-peak: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
