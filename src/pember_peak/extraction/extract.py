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

from . import wiring
from ..inputs import kit, tech
from ..inputs.kit import InputError
from ..spirals import model as spiral_model
from ..spirals.geometry import Spiral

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


# each capacitance pass, by the extraction corner whose variant of the kit's style it runs
PASSES = ("typical", "worst", "best")
RESISTANCE = "rc"
CIRCUIT = "ext"
# the kit's rppd drops the part of its own body capacitance that an extraction counts when postsim is set
RESISTOR_MODELS = ("rppd",)
POSTSIM = "postsim=1"
NEGLIGIBLE_F = 1e-20

# Magic exits 0 after a script error, so its log is read for these
_MAGIC_FAILURES = re.compile(r"^Error|error parsing|^Cannot open|couldn't be read|^Segmentation|^Aborted",
                             re.IGNORECASE)


def style_name(extraction: tech.Extraction, corner: str) -> str:
    variant = getattr(extraction, corner).variant
    return f"{extraction.style}({variant})"


def netlist_name(cell: str, which: str) -> str:
    return f"{cell}.{which}.spice"


def magic_script(cell: str, extraction: tech.Extraction, parasitics: str) -> str:
    """One Magic run on the flattened layout: the capacitance of each style, and the resistance of the typical one.

    Every pass reads the same flattened cell. The resistance pass comes from the typical extraction, which is
    why it sits between the typical capacitance pass and the other styles.
    """
    flat = f"{cell}_flat"
    lines = [
        "gds read cut.gds",
        f"load {cell}",
        f"flatten {flat}",
        f"load {flat}",
        "select top cell",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
    ]
    for corner in PASSES:
        lines += [
            f"extract style {style_name(extraction, corner)}",
            "extract all",
            "ext2spice extresist off",
            f"ext2spice -o {netlist_name(cell, corner)}",
        ]
        if corner == "typical" and parasitics == "rc":
            lines += [
                "ext2sim labels on",
                "ext2sim",
                "extresist tolerance 10",
                "extresist all",
                "ext2spice extresist on",
                f"ext2spice -o {netlist_name(cell, RESISTANCE)}",
            ]
    lines += ["quit -noprompt", ""]
    return "\n".join(lines)


def run_magic(gds: Path, cell: str, folder: Path, root: Path, script: str, names: list) -> dict:
    """Run one Magic script on the cut layout and return the netlists it was to write, by name.

    A run that exits non-zero, reports an error in its log or leaves a netlist unwritten fails with the
    log's path; every netlist of an earlier run is removed first, so none can pass as this run's.
    """
    rc = root / MAGIC_RC
    if not rc.is_file():
        raise InputError(f"the kit's Magic start-up file is missing: {rc}")
    if shutil.which("magic") is None:
        raise InputError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.spice"):
        old.unlink()
    for old in folder.glob("*.ext"):
        old.unlink()
    shutil.copyfile(gds, folder / "cut.gds")
    (folder / "extract.tcl").write_text(script)

    log_path = folder / "magic.log"
    environ = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name)
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                                  env=environ, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=MAGIC_TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            raise InputError(f"Magic timed out after {MAGIC_TIMEOUT_S} s extracting {cell}; see {log_path}") from None
    if done.returncode != 0:
        raise InputError(f"Magic exited with {done.returncode} extracting {cell}; see {log_path}")
    reported = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
                if _MAGIC_FAILURES.search(line.strip())]
    if reported:
        raise InputError(f"Magic reported an error extracting {cell} ({reported[0][:80]}); see {log_path}")

    texts = {}
    for which in names:
        written = folder / netlist_name(cell, which)
        if not written.is_file():
            raise InputError(f"Magic wrote no {which} netlist of {cell}; see {log_path}")
        texts[which] = written.read_text()
    return texts


def magic(gds: Path, cell: str, folder: Path, root: Path, extraction: tech.Extraction,
          parasitics: str = "c") -> dict:
    """Magic's netlists of the cut layout, by pass: one per capacitance style, and rc where parasitics is rc."""
    if parasitics not in ("c", "rc"):
        raise InputError(f"parasitics {parasitics!r}: use c or rc")
    passes = list(PASSES) + ([RESISTANCE] if parasitics == "rc" else [])
    texts = run_magic(gds, cell, folder, root, magic_script(cell, extraction, parasitics), passes)
    circuit = folder / f"{cell}_flat.ext"
    if not circuit.is_file():
        raise InputError(f"Magic wrote no extracted circuit {circuit.name}; see {folder / 'magic.log'}")
    texts[CIRCUIT] = circuit.read_text()
    return texts


def resistance_script(cell: str, extraction: tech.Extraction) -> str:
    """One Magic run on the flattened layout: the wire resistance at each extraction style."""
    flat = f"{cell}_flat"
    lines = ["gds read cut.gds", f"load {cell}", f"flatten {flat}", f"load {flat}", "select top cell",
             "ext2spice hierarchy off", "ext2spice cthresh 0"]
    for corner in PASSES:
        lines += [
            f"extract style {style_name(extraction, corner)}",
            "extract all",
            "ext2sim labels on",
            "ext2sim",
            "extresist tolerance 10",
            "extresist all",
            "ext2spice extresist on",
            f"ext2spice -o {netlist_name(cell, f'{corner}.{RESISTANCE}')}",
        ]
    lines += ["quit -noprompt", ""]
    return "\n".join(lines)


def read_inputs(schematic_path, gds, cell: str) -> tuple:
    """The cell's ports and coils from its schematic, once both the schematic and the layout are found."""
    try:
        text = Path(schematic_path).read_text()
    except FileNotFoundError:
        raise InputError(f"{schematic_path}: no such schematic") from None
    found = schematic(text, cell)
    if not Path(gds).is_file():
        raise InputError(f"{gds}: no such layout")
    return found


def resistance_styles(cell: str, gds: Path, schematic_path: Path, folder: Path) -> dict:
    """Magic's netlists with wire resistance of the cell at each extraction style, by style.

    The netlist that extract writes carries the typical style's resistance alone; these serve the studies that
    need the others. Each coil is cut out and its stubs labelled as extract does it.
    """
    _, coils = read_inputs(schematic_path, gds, cell)
    root = kit.kit_root()
    technology = tech.load()
    folder = Path(folder)
    cut(Path(gds), cell, coils, folder / "cut.gds")
    names = [f"{corner}.{RESISTANCE}" for corner in PASSES]
    texts = run_magic(folder / "cut.gds", cell, folder / "magic", root,
                      resistance_script(cell, technology.extraction), names)
    return {corner: texts[f"{corner}.{RESISTANCE}"] for corner in PASSES}


# the factor that takes a capacitor from its typical value to the corner's; exact at the kit's three values
SCALE_FUNCTION = "cap_style"


def scale_definition(cap_cpara) -> str:
    typical, worst, best = cap_cpara["typical"], cap_cpara["worst"], cap_cpara["best"]
    return (f".func {SCALE_FUNCTION}(worst, best) {{cap_cpara >= {typical:g} ? "
            f"1 + (cap_cpara - {typical:g}) / {worst - typical:g} * (worst - 1) : "
            f"1 + ({typical:g} - cap_cpara) / {typical - best:g} * (best - 1)}}")


def scale_text(worst: float, best: float) -> str:
    return f"scale={{{SCALE_FUNCTION}({worst:.6g},{best:.6g})}}"


def capacitor_line(name: str, first: str, second: str, typical: float, worst: float, best: float) -> str:
    """A capacitor at its typical value, which cap_cpara scales to the worst or best style's."""
    if typical <= 0:
        raise InputError(f"the capacitor {name} between {first} and {second} has no typical value")
    return f"{name} {first} {second} {typical:.6g} {scale_text(worst / typical, best / typical)}"


def element_lines(coil: Coil, values, extraction: tech.Extraction) -> list:
    """The coil as an inductor2 with its written L and R, and its capacitances and substrate as elements.

    signoff matches the inductor2 to the schematic's and counts only written capacitors as wiring,
    so the instance carries L and R at the three corners, and the capacitances stand beside it. The coil's
    capacitances follow the styles by TopMetal2's area capacitance.
    """
    corners = {corner: spiral_model.elements(coil.coil, values, corner) for corner in spiral_model.CORNERS}
    typical = corners["typical"]
    top = extraction.typical.metal("TopMetal2").area_af_um2
    worst = extraction.worst.metal("TopMetal2").area_af_um2 / top
    best = extraction.best.metal("TopMetal2").area_af_um2 / top
    geometry = coil.coil
    tag = coil.name
    end_a, end_b = f"{tag}_enda", f"{tag}_endb"
    half = typical.to_substrate / 2
    # one turn has neither a crossing nor a gap between turns, so nothing lies across it
    across = [capacitor_line(f"C{tag}_across", coil.la, coil.lb, typical.across, typical.across * worst,
                             typical.across * best)] if typical.across > 0 else []
    return [
        f"* {tag}: its body cut from the layout, its elements written from the 2-pi model",
        f"{tag} {coil.la} {coil.lb} {coil.sub} inductor2 w={geometry.w:g}u s={geometry.s:g}u d={geometry.d:g}u "
        f"nr_r={geometry.turns} written_l={typical.inductance:.6g} written_r={typical.resistance:.6g} "
        f"written_r_best={corners['best'].resistance:.6g} written_r_worst={corners['worst'].resistance:.6g} "
        "caps_inside=0",
        *across,
        capacitor_line(f"C{tag}_a", coil.la, end_a, half, half * worst, half * best),
        capacitor_line(f"C{tag}_b", coil.lb, end_b, half, half * worst, half * best),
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


def body_lines(magic_text: str) -> list:
    """Magic's element lines, with continuations joined and its trailing notes removed."""
    lines = []
    for line in magic_text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"a continuation with no line before it: {stripped[:60]!r}")
            lines[-1] += " " + stripped[1:].strip()
            continue
        if stripped.lower().startswith((".subckt", ".ends", ".end")):
            continue
        # Magic notes some capacitors to the substrate with a trailing **FLOATING, which is no SPICE
        lines.append(re.sub(r"\s+\*\*.*$", "", stripped))
    return lines


def elements(lines: list) -> list:
    return [line for line in lines if line.split()[0][0].upper() != "C"]


def capacitors(lines: list, which: str) -> dict:
    """Every capacitor of one pass, summed by the pair of nodes it joins."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0][0].upper() != "C":
            continue
        if len(fields) != 4:
            raise InputError(f"the {which} pass has a capacitor that the extraction does not read: {line[:60]!r}")
        try:
            value = wiring.farads(fields[3])
        except ValueError:
            raise InputError(f"the {which} pass has a capacitor value that is not a number: {line[:60]!r}") from None
        if fields[1] == fields[2]:
            continue
        key = tuple(sorted(fields[1:3]))
        found[key] = found.get(key, 0.0) + value
    return found


def reached(body: list, ports) -> set:
    """The nodes that devices and resistors join to the ports."""
    joined = {}
    for fields in (line.split() for line in body):
        if fields[0][0].upper() == "C":
            continue
        nodes = terminals(fields)
        for node in nodes:
            joined.setdefault(node, set()).update(nodes)
    found, stack = set(ports), list(ports)
    while stack:
        for other in joined.get(stack.pop(), ()):
            if other not in found:
                found.add(other)
                stack.append(other)
    return found


def resistor_bodies(circuit: str) -> dict:
    """The body node of each resistor in Magic's extracted circuit, with the nets of its two ends."""
    bodies = {}
    for line in circuit.splitlines():
        words = line.split()
        if len(words) < 3 or words[:2] != ["device", "rsubckt"] or words[2] not in RESISTOR_MODELS:
            continue
        names = re.findall(r'"([^"]*)"', line)
        if len(names) != 4:
            raise InputError(f"a resistor that the extraction does not read in Magic's circuit: {line[:80]!r}")
        _, body, first, second = names
        bodies[body] = (first, second)
    return bodies


def resistor_ends(body: list) -> dict:
    """The end nodes of every extracted resistor, by the pair of nets they lie on."""
    ends = {}
    for fields in (line.split() for line in body):
        if fields[0][0].upper() != "X":
            continue
        nodes = terminals(fields)
        model = fields[len(nodes) + 1]
        if model in RESISTOR_MODELS and len(nodes) == 3:
            key = tuple(sorted((wiring.net_name(nodes[0]), wiring.net_name(nodes[1]))))
            ends.setdefault(key, []).append((nodes[0], nodes[1]))
    return ends


def attach_floating(caps: dict, joined: set, bodies: dict, ends: dict) -> tuple:
    """The capacitors with every node outside joined attached where it belongs.

    A resistor's body is joined to its ends through the resistor itself, so each of its capacitors is split
    half to each end, as the kit's model places its own body capacitance. Any other node that only capacitors
    reach is an isolated conductor, replaced by the star-mesh of its capacitors: for C_k on one node, the mesh
    C_i C_j / sum(C) between each two of its neighbours is exact. Magic leaves every node floating that way.
    Returns the capacitors and the names of the attached and the meshed nodes.
    """
    kept, arms = {}, {}

    def add(first, second, value):
        if first == second or wiring.net_name(first) == wiring.net_name(second):
            return
        key = tuple(sorted((first, second)))
        kept[key] = kept.get(key, 0.0) + value

    # each body stands for half of its capacitance at each end of its own resistor
    halves, attached = {}, []
    claimed = {key: list(found) for key, found in ends.items()}
    for node in sorted({node for pair in caps for node in pair if node in bodies and node not in joined}):
        key = tuple(sorted(bodies[node]))
        if not claimed.get(key):
            raise InputError(f"the resistor body {node} lies between {key[0]} and {key[1]}, where the netlist "
                             "has no resistor left")
        end_a, end_b = claimed[key].pop(0)
        halves[node] = ((end_a, 0.5), (end_b, 0.5))
        attached.append(node)

    for (first, second), value in caps.items():
        for a, share_a in halves.get(first, ((first, 1.0),)):
            for b, share_b in halves.get(second, ((second, 1.0),)):
                part = value * share_a * share_b
                floating = [node for node in (a, b) if node not in joined]
                if not floating:
                    add(a, b, part)
                elif len(floating) == 1:
                    other = b if floating[0] == a else a
                    arms.setdefault(floating[0], []).append((other, part))
                else:
                    raise InputError(f"a capacitor joins two nodes that nothing else reaches: {a} and {b}")

    meshed = []
    for node, its in sorted(arms.items()):
        total = sum(value for _, value in its)
        for i in range(len(its)):
            for j in range(i + 1, len(its)):
                (a, ca), (b, cb) = its[i], its[j]
                if total > 0:
                    add(a, b, ca * cb / total)
        meshed.append(node)
    return kept, attached, meshed


def with_postsim(body: list) -> list:
    """Every resistor of the kit's models set to drop the body capacitance that the extraction counts."""
    marked = []
    for line in body:
        fields = line.split()
        if fields[0][0].upper() == "X":
            nodes = terminals(fields)
            if fields[len(nodes) + 1] in RESISTOR_MODELS and not any(field.startswith("postsim=") for field in fields):
                line = f"{line} {POSTSIM}"
        marked.append(line)
    return marked


def netlist(texts: dict, cell: str, ports: list, coils: list, values, technology: tech.Technology) -> str:
    """Magic's devices (and resistors) and each style's capacitors in a subcircuit with the schematic's ports,
    and each coil's 2-pi network.

    Every capacitor comes from a capacitance-only pass: Magic's resistance pass adds each coupling capacitor
    of a net to the net's own capacitance as well, and would count it twice. Each sits on the net's own node,
    which the resistance pass keeps as one piece of the net.
    """
    resistance = RESISTANCE in texts
    body = elements(body_lines(texts[RESISTANCE] if resistance else texts["typical"]))
    coil_nodes = [node for coil in coils for node in (coil.la, coil.lb, coil.sub)]
    joined = reached(body, ports + coil_nodes)

    typical_lines = body_lines(texts["typical"])
    on_devices = reached(elements(typical_lines), ports + coil_nodes)
    bodies = resistor_bodies(texts[CIRCUIT])
    ends = resistor_ends(body)
    styles, removed = {}, None
    for corner in PASSES:
        caps = capacitors(body_lines(texts[corner]) if corner != "typical" else typical_lines, corner)
        missing = sorted({node for pair in caps for node in pair if node in on_devices and node not in joined})
        if missing:
            raise InputError(f"the {corner} capacitance pass puts {missing[0]} on a device, but the resistance pass "
                             "has no such node")
        styles[corner], attached, meshed = attach_floating(caps, joined, bodies, ends)
        if removed is not None and (attached, meshed) != removed:
            raise InputError(f"the {corner} capacitance pass leaves other nodes floating than the typical pass")
        removed = (attached, meshed)
    # Magic writes a capacitor under its print resolution as 0, which may differ between styles
    pairs = set()
    for pair in set().union(*styles.values()):
        found = [styles[corner].get(pair, 0.0) for corner in PASSES]
        if max(found) < NEGLIGIBLE_F:
            continue
        if min(found) <= 0:
            corner = PASSES[found.index(min(found))]
            raise InputError(f"the {corner} capacitance pass has no capacitor between {pair[0]} and {pair[1]}, "
                             "which another pass has")
        pairs.add(pair)

    parts = "devices and wire resistance" if resistance else "devices"
    lines = [
        f"* {cell}, generated by pember_peak.extraction.extract: Magic's {parts} of the flattened layout with each spiral "
        "cut out, its capacitance at three extraction styles that cap_cpara selects, and each spiral's 2-pi network",
        f".subckt {cell} {' '.join(ports)}",
        scale_definition(technology.cap_cpara),
        *with_postsim(body),
    ]
    attached, meshed = removed
    if meshed:
        lines.insert(1, f"* nodes that only capacitors reach, replaced by their star-mesh: {' '.join(meshed)}")
    if attached:
        lines.insert(1, f"* resistor bodies, their capacitance split between the resistor's ends: {' '.join(attached)}")
    for number, (first, second) in enumerate(sorted(pairs)):
        lines.append(capacitor_line(f"Cw{number}", first, second, *(styles[corner][(first, second)]
                                                                      for corner in PASSES)))
    for coil in coils:
        lines += element_lines(coil, values, technology.extraction)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def extract(cell: str, gds: Path, schematic_path: Path, out: Path, folder: Path | None = None,
            parasitics: str = "c") -> Path:
    """Write the cell's netlist with parasitics to out.

    The scratch folder is removed afterwards unless folder names one to keep.
    """
    out = Path(out)
    if out.exists():
        out.unlink()
    ports, coils = read_inputs(schematic_path, gds, cell)
    root = kit.kit_root()
    technology = tech.load()
    values = spiral_model.coefficients(technology)

    scratch = Path(folder) if folder else Path(tempfile.mkdtemp(prefix=f"pember-extract-{cell}-"))
    try:
        cut(Path(gds), cell, coils, scratch / "cut.gds")
        texts = magic(scratch / "cut.gds", cell, scratch / "magic", root, technology.extraction, parasitics)
        written = netlist(texts, cell, ports, coils, values, technology)
    finally:
        if folder is None:
            shutil.rmtree(scratch, ignore_errors=True)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pember_peak.extraction.extract",
                                     description="the netlist with parasitics of a cell that holds spirals")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default cells/CELL.spice")
    parser.add_argument("--out", help="default build/own/CELL.spice")
    parser.add_argument("--parasitics", choices=("c", "rc"), default="c")
    parser.add_argument("--scratch", help="a folder in which to keep Magic's files; by default they are removed")
    args = parser.parse_args(argv)
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    schematic_path = Path(args.schematic or f"cells/{args.cell}.spice")
    out = Path(args.out or f"build/own/{args.cell}.spice")
    scratch = Path(args.scratch) if args.scratch else None
    try:
        print(f"wrote {extract(args.cell, gds, schematic_path, out, scratch, parasitics=args.parasitics)}")
    except InputError as exc:
        print(f"extract: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
