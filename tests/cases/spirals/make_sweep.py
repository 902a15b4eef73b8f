import sys
import tomllib
from pathlib import Path

from pember_peak.inputs import kit, tech
from pember_peak.spirals import geometry as spiral, layout as spiral_layout
from pember_peak.spirals.geometry import Spiral

HERE = Path(__file__).resolve().parent
ME = "tests/cases/spirals/make_sweep.py"


def coils(path: Path = HERE / "sweep.toml") -> dict:
    table = tomllib.loads(path.read_text())
    return {entry["name"]: Spiral(entry["w"], entry["s"], entry["d"], entry["turns"]) for entry in table["coil"]}


def write(project: Path) -> list:
    """A scratch project that holds one cell for each coil of the sweep and a signoff configuration naming them."""
    rules = spiral_layout.coil_rules(tech.load(), kit.drc_rules(kit.kit_root()))
    names = []
    for name, coil in coils().items():
        cell = f"spiral_{name}"
        drawn = spiral_layout.draw(coil, rules, name=cell)
        (project / "build/gds").mkdir(parents=True, exist_ok=True)
        (project / "cells").mkdir(parents=True, exist_ok=True)
        drawn.layout.write(str(project / "build/gds" / f"{cell}.gds"))
        (project / "cells" / f"{cell}.spice").write_text(spiral.spice(coil, ME, cell=cell))
        names.append(cell)

    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', "", "[library]",
             "cells = [" + ", ".join(f'"{cell}"' for cell in names) + "]",
             'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}.spice"']
    for cell in names:
        lines += ["", "[[cell]]", f'name = "{cell}"', 'ports = "LA LB sub"']
    (project / "signoff").mkdir(parents=True, exist_ok=True)
    (project / "signoff/spiral_sweep.toml").write_text("\n".join(lines) + "\n")
    return names


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python {ME} FOLDER")
    for cell in write(Path(sys.argv[1])):
        print(f"wrote {cell}")
