from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit, stage
from .stage import StageSizes, fmt

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
}

# spacings chosen above the kit's minimum where a wider one costs nothing
UNIT_GAP = 0.42
RAIL_GAP = 0.42
TAP_WIDTH = 0.62


@dataclass
class Unit:
    """Positions read from one instance of the kit's nmos PCell, in its own frame."""

    cell: db.Cell
    active: db.DBox
    stripes: list
    gates: list

    @property
    def width(self) -> float:
        return self.active.width()


@dataclass
class Rules:
    values: dict
    grid: float = field(init=False)

    def __post_init__(self):
        self.grid = kit.rule(self.values, "grid")

    def __getattr__(self, name):
        if name.startswith("_") or name == "values":
            raise AttributeError(name)
        return kit.rule(self.values, name)


def snap(value: float, grid: float = 0.005) -> float:
    return round(round(value / grid) * grid, 4)


class Drawing:
    def __init__(self, layout: db.Layout, cell: db.Cell, rules: Rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer: str, x1, y1, x2, y2):
        grid = self.rules.grid
        box = db.DBox(snap(min(x1, x2), grid), snap(min(y1, y2), grid), snap(max(x1, x2), grid),
                      snap(max(y1, y2), grid))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def cuts(self, layer: str, area: db.DBox, size: float, space: float):
        """Fill an area with as many square cuts as fit, centred."""
        columns = max(1, int((area.width() + space + 1e-9) // (size + space)))
        rows = max(1, int((area.height() + space + 1e-9) // (size + space)))
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        x0 = snap(area.center().x - span_x / 2)
        y0 = snap(area.center().y - span_y / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x_center: float, y1: float, y2: float):
        """Via1 cuts between a vertical Metal1 stripe and a Metal2 rail spanning y1..y2."""
        r = self.rules
        size, space, cap = r.V1_a, r.V1_b, r.V1_c1
        pad_w = size + 2 * cap
        self.box("Metal1", x_center - pad_w / 2, y1, x_center + pad_w / 2, y2)
        self.cuts("Via1", db.DBox(x_center - size / 2, y1 + cap, x_center + size / 2, y2 - cap), size, space)

    def via2(self, x1: float, x2: float, y1: float, y2: float):
        r = self.rules
        size, space, cap = r.Vn_a, r.Vn_b, r.Vn_c1
        self.box("Metal2", x1, y1, x2, y2)
        self.box("Metal3", x1, y1, x2, y2)
        self.cuts("Via2", db.DBox(x1 + cap, y1 + cap, x2 - cap, y2 - cap), size, space)

    def label(self, layer: str, name: str, box: db.DBox):
        self.cell.shapes(self.index[f"{layer}.pin"]).insert(box)
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.index[f"{layer}.text"]).insert(text)


def read_unit(layout: db.Layout, width: float, length: float) -> Unit:
    cell = layout.create_cell("nmos", "SG13_dev", {"w": fmt(width), "l": fmt(length), "ng": 2})
    if cell is None:
        raise kit.InputError("the kit's PCell nmos could not be made")

    def boxes(layer):
        index = layout.layer(*LAYERS[layer])
        found = []
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return found

    active = db.DBox()
    for box in boxes("Activ"):
        active += box
    stripes = sorted(boxes("Metal1"), key=lambda b: b.left)
    gates = sorted(boxes("GatPoly"), key=lambda b: b.left)
    if len(stripes) != 3 or len(gates) != 2:
        raise kit.InputError("the kit's nmos PCell did not draw two fingers as expected")
    return Unit(cell, active, stripes, gates)


class Row:
    """A row of two-finger units with a dummy at each end, gates contacted below."""

    def __init__(self, drawing: Drawing, unit: Unit, roles: list, x0: float, y0: float):
        self.drawing = drawing
        self.unit = unit
        self.roles = roles
        self.pitch = snap(unit.width + UNIT_GAP)
        self.x0 = x0
        self.y0 = y0
        for k in range(len(roles)):
            origin = db.DVector(self.x(k), y0)
            drawing.cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(origin)))

    def x(self, k: int) -> float:
        return snap(self.x0 + k * self.pitch - self.unit.active.left)

    @property
    def left(self) -> float:
        return self.x(0) + self.unit.active.left

    @property
    def right(self) -> float:
        return self.x(len(self.roles) - 1) + self.unit.active.right

    @property
    def top(self) -> float:
        return self.y0 + self.unit.active.top

    def stripe_x(self, k: int, which: int) -> float:
        return self.x(k) + self.unit.stripes[which].center().x

    def gate_bar(self, k: int) -> db.DBox:
        """Poly bar joining both fingers below the active, with its contact and a Metal1 pad."""
        d, r, u = self.drawing, self.drawing.rules, self.unit
        x = self.x(k)
        bottom_end = min(g.bottom for g in u.gates)
        bar_h = r.Cnt_a + 2 * (r.Cnt_d + 0.01)
        y_top = self.y0 + bottom_end
        d.box("GatPoly", x + u.gates[0].left, y_top - bar_h, x + u.gates[1].right, y_top + 0.001)
        cx = self.stripe_x(k, 1)
        cy = y_top - bar_h / 2
        half = r.Cnt_a / 2
        d.box("Cont", cx - half, cy - half, cx + half, cy + half)
        pad = half + r.M1_c1
        return d.box("Metal1", cx - pad, cy - pad, cx + pad, cy + pad)


def draw(sizes: StageSizes, root: Path, rules_values: dict) -> db.Layout:
    kit.pcell_library(root)
    rules = Rules(rules_values)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(stage.CELL)
    d = Drawing(layout, top, rules)

    pair_unit = read_unit(layout, 2 * sizes.pair_finger_w, sizes.pair_l)
    tail_unit = read_unit(layout, 2 * sizes.tail_finger_w, sizes.tail_l)
    pair_roles = ["D"] + list(stage.pair_pattern(sizes.pair_units)) + ["D"]
    tail_roles = ["D"] + ["T"] * sizes.tail_units + ["D"]

    pair_pitch = snap(pair_unit.width + UNIT_GAP)
    tail_pitch = snap(tail_unit.width + UNIT_GAP)
    pair_span = (len(pair_roles) - 1) * pair_pitch + pair_unit.width
    tail_span = (len(tail_roles) - 1) * tail_pitch + tail_unit.width
    span = max(pair_span, tail_span)

    # vertical plan, bottom up
    ring_margin = 1.0
    rail = 0.6
    bar_depth = rules.Gat_c + rules.Cnt_a + 2 * (rules.Cnt_d + 0.01)
    y = 0.0
    ring_bottom = (y, y + TAP_WIDTH)
    y += TAP_WIDTH + ring_margin
    vtail_rail = (y, y + rail)
    y += rail + RAIL_GAP + bar_depth + 0.3
    tail_y0 = y
    y += tail_unit.active.height() + rules.Gat_c + RAIL_GAP
    tail_rail = (y, y + 1.0)
    y += 1.0 + RAIL_GAP
    inn_rail = (y, y + rail)
    y += rail + RAIL_GAP
    inp_rail = (y, y + rail)
    y += rail + RAIL_GAP + bar_depth + 0.3
    pair_y0 = y
    y += pair_unit.active.height() + rules.Gat_c + RAIL_GAP
    outn_rail = (y, y + rail)
    y += rail + RAIL_GAP
    outp_rail = (y, y + rail)
    y += rail + ring_margin
    ring_top = (y, y + TAP_WIDTH)
    y += TAP_WIDTH

    x_left = 0.0
    inner_left = x_left + TAP_WIDTH + ring_margin
    inner_right = inner_left + span
    x_right = inner_right + ring_margin + TAP_WIDTH

    pair = Row(d, pair_unit, pair_roles, inner_left + (span - pair_span) / 2, pair_y0)
    tail = Row(d, tail_unit, tail_roles, inner_left + (span - tail_span) / 2, tail_y0)

    # substrate ring tied to vss
    ring = [
        db.DBox(x_left, ring_bottom[0], x_right, ring_bottom[1]),
        db.DBox(x_left, ring_top[0], x_right, ring_top[1]),
        db.DBox(x_left, ring_bottom[0], x_left + TAP_WIDTH, ring_top[1]),
        db.DBox(x_right - TAP_WIDTH, ring_bottom[0], x_right, ring_top[1]),
    ]
    enclosure = rules.pSD_c1 + 0.02
    for number, part in enumerate(ring):
        d.box("Activ", part.left, part.bottom, part.right, part.top)
        d.box("pSD", part.left - enclosure, part.bottom - enclosure, part.right + enclosure, part.top + enclosure)
        d.box("Metal1", part.left, part.bottom, part.right, part.top)
        inner = part.enlarged(-rules.Cnt_c, -rules.Cnt_c)

        # the sides take cuts only between the top and bottom, whose cuts fill the corners
        if number >= 2:
            inner = db.DBox(inner.left, ring_bottom[1] + rules.Cnt_b1, inner.right, ring_top[0] - rules.Cnt_b1)
        d.cuts("Cont", inner, rules.Cnt_a, rules.Cnt_b1)

    # port rails
    rails_x = (inner_left - 0.5, inner_right + 0.5)
    for span_y, name in ((vtail_rail, "vtail"), (inn_rail, "inn"), (inp_rail, "inp"), (outn_rail, "outn"),
                         (outp_rail, "outp")):
        d.label("Metal2", name, d.box("Metal2", rails_x[0], span_y[0], rails_x[1], span_y[1]))
    d.label("Metal1", "vss", ring[0])

    # the tail node is a Metal1 bar that both rows reach without a via
    d.box("Metal1", rails_x[0], tail_rail[0], rails_x[1], tail_rail[1])

    # pair row
    for k, role in enumerate(pair_roles):
        stripes = [pair.stripe_x(k, i) for i in range(3)]
        half = pair_unit.stripes[0].width() / 2
        pad = pair.gate_bar(k)
        if role == "D":
            tie_dummy(d, pair, k, pad, x_left, x_right, stripes, half)
            continue
        gate_rail = inp_rail if role == "A" else inn_rail
        d.box("Metal1", pad.left, gate_rail[0], pad.right, pad.top)
        d.via1(stripes[1], gate_rail[0], gate_rail[1])
        out_rail = outn_rail if role == "A" else outp_rail
        d.box("Metal1", stripes[1] - half, pair.top - 0.01, stripes[1] + half, out_rail[1])
        d.via1(stripes[1], out_rail[0], out_rail[1])
        for sx in (stripes[0], stripes[2]):
            d.box("Metal1", sx - half, tail_rail[0], sx + half, pair.y0 + 0.01)

    # tail row
    for k, role in enumerate(tail_roles):
        stripes = [tail.stripe_x(k, i) for i in range(3)]
        half = tail_unit.stripes[0].width() / 2
        pad = tail.gate_bar(k)
        if role == "D":
            tie_dummy(d, tail, k, pad, x_left, x_right, stripes, half)
            continue
        d.box("Metal1", pad.left, vtail_rail[0], pad.right, pad.top)
        d.via1(stripes[1], vtail_rail[0], vtail_rail[1])
        d.box("Metal1", stripes[1] - half, tail.top - 0.01, stripes[1] + half, tail_rail[1])
        for sx in (stripes[0], stripes[2]):
            d.box("Metal1", sx - half, ring_bottom[1] - 0.01, sx + half, tail.y0 + 0.01)

    draw_loads(d, sizes, rules, inner_left, span, ring_top[1], outn_rail, outp_rail, rails_x)
    return layout


def tie_dummy(d: Drawing, row: Row, k: int, pad: db.DBox, x_left: float, x_right: float, stripes, half):
    """Tie a dummy's gate, source and drain to the substrate ring beside it."""
    to_left = k == 0
    ring_edge = x_left + TAP_WIDTH if to_left else x_right - TAP_WIDTH
    top = row.top + 0.05
    for x in stripes:
        d.box("Metal1", x - half, row.y0, x + half, top + 0.3)
    strap_x = (ring_edge - 0.01, stripes[2] + half) if to_left else (stripes[0] - half, ring_edge + 0.01)
    d.box("Metal1", strap_x[0], top, strap_x[1], top + 0.3)
    low_x = (ring_edge - 0.01, pad.right) if to_left else (pad.left, ring_edge + 0.01)
    d.box("Metal1", low_x[0], pad.bottom, low_x[1], pad.top)


def draw_loads(d: Drawing, sizes: StageSizes, rules: Rules, inner_left: float, span: float, ring_top: float,
               outn_rail, outp_rail, rails_x):
    layout = d.layout
    load = layout.create_cell("rppd", "SG13_dev", {"w": fmt(sizes.load_w), "l": fmt(sizes.load_l)})
    if load is None:
        raise kit.InputError("the kit's PCell rppd could not be made")
    heads = []
    index = layout.layer(*LAYERS["Metal1"])
    shapes = load.begin_shapes_rec(index)
    while not shapes.at_end():
        heads.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    heads.sort(key=lambda b: b.bottom)
    if len(heads) != 2:
        raise kit.InputError("the kit's rppd PCell did not draw two heads as expected")
    low, high = heads
    bbox = load.dbbox()

    gap = 6.0
    centre = inner_left + span / 2
    y0 = snap(ring_top + 1.5 - bbox.bottom + 0.6)
    origins = {
        "outn": snap(centre - gap / 2 - bbox.right),
        "outp": snap(centre + gap / 2 - bbox.left),
    }
    vdd_y = None
    for net, x in origins.items():
        d.cell.insert(db.DCellInstArray(load.cell_index(), db.DTrans(db.DVector(x, y0))))
        low_head = low.moved(db.DVector(x, y0))
        high_head = high.moved(db.DVector(x, y0))

        # head to its output rail through Metal3, over the other rail
        rail = outn_rail if net == "outn" else outp_rail
        mx1, mx2 = low_head.left, low_head.right
        d.cuts("Via1", low_head.enlarged(-0.06, -0.05), rules.V1_a, rules.V1_b)
        d.via2(mx1, mx2, low_head.bottom, low_head.top)
        d.box("Metal3", mx1, rail[0], mx2, low_head.top)
        d.via2(mx1, mx2, rail[0], rail[1])

        # top head to the vdd rail
        vdd_y = (high_head.bottom, high_head.top + 1.0)
        d.cuts("Via1", high_head.enlarged(-0.06, -0.05), rules.V1_a, rules.V1_b)

    box = d.box("Metal2", rails_x[0], vdd_y[0], rails_x[1], vdd_y[1])
    d.label("Metal2", "vdd", box)
