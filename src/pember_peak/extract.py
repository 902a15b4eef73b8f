import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, spiral_model, tech, wiring
from .kit import InputError
from .spiral import Spiral

# the coil body: what the kit's deck reads as the inductor2 inside its IND marker
BODY_LAYERS = ((134, 0), (133, 0), (126, 0))
TOPMETAL2_TEXT = (134, 25)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)

MAGIC_RC = "libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_TIMEOUT_S = 600

_INSTANCE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor2\b(.*)$", re.IGNORECASE)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


@dataclass(frozen=True)
class Coil:
    """One inductor2 of a schematic, with the nets on its three terminals."""

    name: str
    la: str
    lb: str
    sub: str
    coil: Spiral


def schematic(text: str, cell: str) -> tuple:
    """The ports of the cell's subcircuit and its inductor2 instances, read from its SPICE view."""
    ports, coils, inside = None, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        match = _SUBCKT.match(stripped)
        if match and match.group(1) == cell:
            ports, inside = match.group(2).split(), True
            continue
        if inside and stripped.lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        found = _INSTANCE.match(stripped)
        if found:
            name, la, lb, sub, parameters = found.groups()
            try:
                coil = spiral_model.parse_geometry(parameters.strip())
            except InputError as exc:
                raise InputError(f"the schematic of {cell}, line {number}: {exc}") from None
            coils.append(Coil(name, la, lb, sub, coil))
    if ports is None:
        raise InputError(f"the schematic holds no subcircuit {cell}")
    return ports, coils


def region(layout: db.Layout, cell: db.Cell, layer) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout: db.Layout, cell: db.Cell, layer) -> list:
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.position()))
        shapes.next()
    return found


def cut(gds: Path, cell: str, coils: list, out: Path) -> dict:
    """Copy the layout with each coil's body cut out, and label each lead's stub with its schematic net.

    Returns the stub label of each coil's two leads as {instance: {"LA": (net, point), "LB": ...}}.
    """
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except (RuntimeError, OSError) as exc:
        raise InputError(f"{gds}: cannot be read as GDS ({exc})") from None
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"{gds}: has no cell {cell}")

    markers = list(region(layout, top, IND).each_merged())
    names = texts(layout, top, TEXT)
    placed = {}
    for marker in markers:
        inside = [name for name, point in names if marker.inside(point)]
        if "inductor2" not in inside:
            continue
        for coil in coils:
            if coil.name in inside:
                if coil.name in placed:
                    raise InputError(f"{gds}: two IND markers carry the instance {coil.name}")
                placed[coil.name] = marker
    missing = [coil.name for coil in coils if coil.name not in placed]
    if missing:
        raise InputError(f"{gds}: no IND marker with the texts inductor2 and {missing[0]}")
    extra = len([marker for marker in markers if marker not in placed.values()])
    if extra:
        raise InputError(f"{gds}: {extra} IND marker(s) that the schematic has no inductor2 for")

    # the coils are drawn in the top cell; Magic reads the rest with its hierarchy, as signoff gives it
    bodies = db.Region()
    for marker in placed.values():
        bodies.insert(marker)
    for layer in BODY_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        own = db.Region(top.shapes(index))
        if not ((region(layout, top, layer) - own) & bodies).is_empty():
            raise InputError(f"{gds}: a subcell of {cell} draws layer {layer[0]}/{layer[1]} inside a spiral's marker")
        top.shapes(index).clear()
        top.shapes(index).insert(own - bodies)

    # each IND pin straddles its marker's edge; the part outside lies on the lead's stub
    pins = region(layout, top, IND_PIN)
    pin_names = texts(layout, top, IND_TEXT)
    metal = region(layout, top, (134, 0))
    label_index = layout.layer(*TOPMETAL2_TEXT)
    stubs = {}
    for coil in coils:
        marker = db.Region(placed[coil.name])
        stubs[coil.name] = {}
        for port, net in (("LA", coil.la), ("LB", coil.lb)):
            pin = [polygon for polygon in pins.each_merged()
                   if db.Region(polygon).interacting(marker).is_empty() is False
                   and any(name == port and polygon.inside(point) for name, point in pin_names)]
            if len(pin) != 1:
                raise InputError(f"{gds}: {coil.name} has {len(pin)} IND pins named {port}, not one")
            outside = (db.Region(pin[0]) - marker) & metal
            if outside.is_empty():
                raise InputError(f"{gds}: the {port} lead of {coil.name} leaves no TopMetal2 stub outside its marker")
            point = outside.bbox().center()
            top.shapes(label_index).insert(db.Text(net, db.Trans(point)))
            stubs[coil.name][port] = (net, point)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return stubs


def magic(gds: Path, cell: str, folder: Path, root: Path, parasitics: str = "c") -> str:
    """Magic's netlist of the cut layout with capacitance, and with wire resistance where parasitics is rc."""
    if parasitics not in ("c", "rc"):
        raise InputError(f"parasitics {parasitics!r}: use c or rc")
    rc = root / MAGIC_RC
    if not rc.is_file():
        raise InputError(f"the kit's Magic start-up file is missing: {rc}")
    if shutil.which("magic") is None:
        raise InputError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, folder / "cut.gds")
    resistance = [
        "ext2sim labels on",
        "ext2sim",
        "extresist tolerance 10",
        "extresist all",
        "ext2spice extresist on",
    ] if parasitics == "rc" else []
    (folder / "extract.tcl").write_text("\n".join([
        "gds read cut.gds",
        f"load {cell}",
        "select top cell",
        "extract all",
        *resistance,
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        f"ext2spice -o {cell}.magic.spice",
        "quit -noprompt",
        "",
    ]))
    environ = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name)
    with open(folder / "magic.log", "w") as log:
        try:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                           env=environ, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                           timeout=MAGIC_TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            raise InputError(f"Magic timed out after {MAGIC_TIMEOUT_S} s extracting {cell} in {folder}") from None
    written = folder / f"{cell}.magic.spice"
    if not written.is_file():
        raise InputError(f"Magic wrote no netlist for {cell}; see {folder / 'magic.log'}")
    return written.read_text()


def element_lines(coil: Coil, values) -> list:
    """The coil as an inductor2 with its written L and R, and its capacitances and substrate as elements.

    signoff matches the inductor2 to the schematic's and counts only written capacitors as wiring,
    so the instance carries L and R at the three corners, and the capacitances stand beside it.
    """
    corners = {corner: spiral_model.elements(coil.coil, values, corner) for corner in spiral_model.CORNERS}
    typical = corners["typical"]
    geometry = coil.coil
    tag = coil.name
    end_a, end_b = f"{tag}_enda", f"{tag}_endb"
    return [
        f"* {tag}: its body cut from the layout, its elements written from the 2-pi model",
        f"{tag} {coil.la} {coil.lb} {coil.sub} inductor2 w={geometry.w:g}u s={geometry.s:g}u d={geometry.d:g}u "
        f"nr_r={geometry.turns} written_l={typical.inductance:.6g} written_r={typical.resistance:.6g} "
        f"written_r_best={corners['best'].resistance:.6g} written_r_worst={corners['worst'].resistance:.6g} "
        "caps_inside=0",
        f"C{tag}_across {coil.la} {coil.lb} {typical.across:.6g}",
        f"C{tag}_a {coil.la} {end_a} {typical.to_substrate / 2:.6g}",
        f"C{tag}_b {coil.lb} {end_b} {typical.to_substrate / 2:.6g}",
        f"R{tag}_a {end_a} {coil.sub} {typical.substrate:.6g}",
        f"R{tag}_b {end_b} {coil.sub} {typical.substrate:.6g}",
        f"C{tag}_si_a {end_a} {coil.sub} {typical.silicon:.6g}",
        f"C{tag}_si_b {end_b} {coil.sub} {typical.silicon:.6g}",
    ]


def terminals(fields: list) -> list:
    """The nodes of one element line: two for R, L and C, and for a subcircuit those before its model."""
    kind = fields[0][0].upper()
    if kind in "RLC":
        return fields[1:3]
    if kind == "X":
        words = []
        for field in fields[1:]:
            if "=" in field:
                break
            words.append(field)
        if len(words) >= 2:
            return words[:-1]
    raise InputError(f"an element that the extraction does not read: {' '.join(fields)[:60]!r}")


def eliminate_floating(body: list, ports: list) -> tuple:
    """Remove each node that only capacitors reach, by the star-mesh transform of its capacitors.

    Magic leaves the body of an rppd as such a node, which gives ngspice no operating point. For a node
    joined only by capacitors C_k, the mesh C_i C_j / sum(C) between each two of its neighbours is exact.
    """
    joined = {}
    for fields in (line.split() for line in body):
        if fields[0][0].upper() == "C":
            continue
        nodes = terminals(fields)
        for node in nodes:
            joined.setdefault(node, set()).update(nodes)
    reached, stack = set(ports), list(ports)
    while stack:
        for other in joined.get(stack.pop(), ()):
            if other not in reached:
                reached.add(other)
                stack.append(other)

    star = {}
    kept = []
    for line in body:
        fields = line.split()
        if fields[0][0].upper() != "C":
            kept.append(line)
            continue
        value = wiring.farads(fields[3])
        floating = [node for node in fields[1:3] if node not in reached]
        if not floating:
            kept.append(line)
            continue
        if len(floating) == 2:
            continue
        star.setdefault(floating[0], []).append((fields[1] if fields[2] == floating[0] else fields[2], value))

    mesh = []
    for node, arms in sorted(star.items()):
        total = sum(value for _, value in arms)
        if total <= 0:
            continue
        for first in range(len(arms)):
            for second in range(first + 1, len(arms)):
                (a, ca), (b, cb) = arms[first], arms[second]
                value = ca * cb / total
                if a != b and value > 0:
                    mesh.append(f"C{node.replace('/', '_').replace('#', '')}_{first}_{second} {a} {b} {value:.6g}")
    return kept + mesh, sorted(star)


def netlist(magic_text: str, cell: str, ports: list, coils: list, values) -> str:
    """Magic's elements in a subcircuit with the schematic's ports, and each coil's 2-pi network."""
    body = []
    for line in magic_text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith((".subckt", ".ends", ".end")):
            continue
        # Magic notes some capacitors to the substrate with a trailing **FLOATING, which is no SPICE
        body.append(re.sub(r"\s+\*\*.*$", "", stripped))
    body, removed = eliminate_floating(body, ports + [node for coil in coils for node in (coil.la, coil.lb, coil.sub)])
    lines = [
        f"* {cell}, generated by pember_peak.extract: Magic's capacitance of the layout with each spiral "
        "cut out, and each spiral's 2-pi network",
        f".subckt {cell} {' '.join(ports)}",
        *body,
    ]
    if removed:
        lines.insert(1, f"* nodes that only capacitors reach, replaced by their star-mesh: {' '.join(removed)}")
    for coil in coils:
        lines += element_lines(coil, values)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def extract(cell: str, gds: Path, schematic_path: Path, out: Path, folder: Path | None = None,
            parasitics: str = "c") -> Path:
    try:
        text = Path(schematic_path).read_text()
    except FileNotFoundError:
        raise InputError(f"{schematic_path}: no such schematic") from None
    ports, coils = schematic(text, cell)
    if not Path(gds).is_file():
        raise InputError(f"{gds}: no such layout")
    root = kit.kit_root()
    values = spiral_model.coefficients(tech.load())

    scratch = Path(folder) if folder else Path(tempfile.mkdtemp(prefix=f"pember-extract-{cell}-"))
    cut(Path(gds), cell, coils, scratch / "cut.gds")
    magic_text = magic(scratch / "cut.gds", cell, scratch / "magic", root, parasitics)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(magic_text, cell, ports, coils, values))
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pember_peak.extract",
                                     description="the netlist with parasitics of a cell that holds spirals")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default cells/CELL.spice")
    parser.add_argument("--out", help="default build/own/CELL.spice")
    parser.add_argument("--parasitics", choices=("c", "rc"), default="c")
    args = parser.parse_args(argv)
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    schematic_path = Path(args.schematic or f"cells/{args.cell}.spice")
    out = Path(args.out or f"build/own/{args.cell}.spice")
    try:
        print(f"wrote {extract(args.cell, gds, schematic_path, out, parasitics=args.parasitics)}")
    except InputError as exc:
        print(f"extract: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
