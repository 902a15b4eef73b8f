import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..inputs.kit import InputError

# the kit's routing metals, each with its drawing, pin and text layers, and the cuts that join them
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
CUTS = {
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# direction and use of every port that a drawn cell has
PORTS = {
    "inp": ("INPUT", "SIGNAL"),
    "inn": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "SIGNAL"),
    "outn": ("OUTPUT", "SIGNAL"),
    "vtail": ("INPUT", "ANALOG"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "LA": ("INOUT", "ANALOG"),
    "LB": ("INOUT", "ANALOG"),
    "sub": ("INOUT", "GROUND"),
}


@dataclass
class Label:
    port: str
    metal: str
    at: db.DPoint

    def where(self) -> str:
        return f"{self.metal} at ({self.at.x:.3f}, {self.at.y:.3f})"


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)


@dataclass
class Abstract:
    cell: str
    box: db.DBox
    pins: list
    obstructions: dict


def flat_region(cell: db.Cell, spec: tuple) -> db.Region:
    layout = cell.layout()
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def labels(cell: db.Cell, ports) -> list:
    """The texts of the top cell that name a port, on the text or pin layer of a routing metal."""
    layout = cell.layout()
    found = []
    for metal, (number, _) in METALS.items():
        for purpose in (TEXT_PURPOSE, PIN_PURPOSE):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.dtext
                if text.string in ports:
                    found.append(Label(text.string, metal, db.DPoint(text.x, text.y)))
    return found


def nets(layout: db.Layout, cell: db.Cell) -> tuple:
    """The metal stack's connectivity, and the netlist layer of each metal, for probing a point's net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, spec in {**METALS, **CUTS}.items():
        index = layout.find_layer(*spec)
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    for name in stack:
        extractor.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def abstract(layout: db.Layout, name: str, ports) -> Abstract:
    """The cell's outline, one pin per port at its labels, and every other piece of metal as an obstruction.

    A label must sit on its metal and inside a pin shape of that metal, and every label of one port must lie on
    connected metal, because a router joins a pin's shapes as one net.
    """
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"the layout has no cell {name}")
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise InputError(f"{name}: no direction and use are known for the port {unknown[0]}")

    metal = {key: flat_region(cell, spec) for key, spec in METALS.items()}
    pin_shapes = {}
    for key, (number, _) in METALS.items():
        index = layout.find_layer(number, PIN_PURPOSE)
        pin_shapes[key] = db.Region(cell.shapes(index)) if index is not None else db.Region()
    dbu = layout.dbu
    found = labels(cell, ports)
    extractor, net_layers = nets(layout, cell)

    pins = []
    for port in ports:
        mine = [label for label in found if label.port == port]
        if not mine:
            raise InputError(f"{name}: the port {port} has no label on any metal of the top cell")
        shapes = {}
        first_net = None
        for label in mine:
            probe = db.Region(db.DBox(label.at, label.at).enlarged(dbu, dbu).to_itype(dbu))
            under = metal[label.metal] & probe
            if under.is_empty():
                raise InputError(f"{name}: the label {port} on {label.where()} lies on no {label.metal}")
            shape = pin_shapes[label.metal].interacting(probe) & metal[label.metal]
            if shape.is_empty():
                raise InputError(f"{name}: the label {port} on {label.where()} has no pin shape on its metal")
            net = extractor.probe_net(net_layers[label.metal], label.at)
            if net is None:
                raise InputError(f"{name}: no net was found under the label {port} on {label.where()}")
            if first_net is None:
                first_net, first = net, label
            elif net.cluster_id != first_net.cluster_id:
                raise InputError(f"{name}: the labels of {port} on {first.where()} and on {label.where()} lie on "
                                 f"metal that is not connected")
            shapes[label.metal] = shapes.get(label.metal, db.Region()) + shape
        direction, use = PORTS[port]
        pins.append(Pin(port, direction, use, {key: region.merged() for key, region in shapes.items()}))

    obstructions = {}
    for key, region in metal.items():
        for pin in pins:
            if key in pin.shapes:
                region = region - pin.shapes[key]
        if not region.is_empty():
            obstructions[key] = region
    return Abstract(name, cell.dbbox(), pins, obstructions)


def _shapes(region: db.Region, dbu: float) -> list:
    """RECT and POLYGON statements of a region, in trapezoids so that no polygon has a hole."""
    lines = []
    pieces = region.decompose_trapezoids_to_region(db.Region.TD_simple) if hasattr(db.Region, "TD_simple") \
        else region.decompose_trapezoids_to_region()
    for polygon in sorted(pieces.each(), key=lambda one: (one.bbox().bottom, one.bbox().left, one.bbox().top,
                                                           one.bbox().right)):
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} "
                         f"{box.top * dbu:.3f} ;")
        else:
            points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in polygon.each_point_hull())
            lines.append(f"        POLYGON {points} ;")
    return lines


def text(cell: Abstract, dbu: float, source: str) -> str:
    box = cell.box
    lines = [
        f"# generated by pember-peak build from {source}; edit the sizes there, not this file",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.cell}",
        "    CLASS BLOCK ;",
        f"    ORIGIN {-box.left:.3f} {-box.bottom:.3f} ;",
        f"    FOREIGN {cell.cell} ;",
        f"    SIZE {box.width():.3f} BY {box.height():.3f} ;",
    ]
    for pin in cell.pins:
        lines += [f"    PIN {pin.name}", f"        DIRECTION {pin.direction} ;", f"        USE {pin.use} ;"]
        for key in METALS:
            if key in pin.shapes:
                lines += ["        PORT", f"        LAYER {key} ;"]
                lines += ["    " + line for line in _shapes(pin.shapes[key], dbu)]
                lines.append("        END")
        lines.append(f"    END {pin.name}")
    lines.append("    OBS")
    for key in METALS:
        if key in cell.obstructions:
            lines.append(f"        LAYER {key} ;")
            lines += _shapes(cell.obstructions[key], dbu)
    lines += ["    END", f"END {cell.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout: db.Layout, name: str, ports, source: str, path: Path) -> Path:
    abstract_text = text(abstract(layout, name, ports), layout.dbu, source)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(abstract_text)
    return path


def main(argv=None) -> int:
    """Write one cell's LEF from its GDS: python -m pember_peak.outputs.lef GDS CELL 'PORTS' LEF."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m pember_peak.outputs.lef GDS CELL 'PORT ...' LEF", file=sys.stderr)
        return 2
    gds, name, ports, out = argv
    if not Path(gds).is_file():
        print(f"lef: {gds} does not exist", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(gds)
    try:
        write(layout, name, ports.split(), gds, Path(out))
    except InputError as exc:
        print(f"lef: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
