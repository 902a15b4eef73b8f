import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit, ratings, spiral_layout, stage
from .ratings import Branch
from .spiral import Spiral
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
    "Rppd": (128, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# from a spiral's lead down to the Metal2 under it: each metal with the cut layer beneath it
DROP = (("TopMetal2", "TopVia2"), ("TopMetal1", "TopVia1"), ("Metal5", "Via4"), ("Metal4", "Via3"),
        ("Metal3", "Via2"))

# spacings chosen above the kit's minimum where a wider one costs nothing
UNIT_GAP = 0.42
RAIL_GAP = 0.42
TAP_WIDTH = 0.62
SHIELD_WIDTH = 0.4
OUTPUT_GAP = 0.5
PLANE_MARGIN = 0.5
HOLE_MARGIN = 0.3
STRAP_CLEARANCE = 1.5
# each spiral's stubs reach the stage's edge, so that nothing of the stage lies nearer its marker than this
LEAD_OUT_UM = spiral_layout.LEAD_OUT_UM


@dataclass
class Unit:
    """Positions read from one instance of the kit's nmos PCell, in its own frame."""

    cell: db.Cell
    active: db.DBox
    stripes: list
    gates: list
    contacts: list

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


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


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

    def cuts(self, layer: str, area: db.DBox, size: float, space: float) -> int:
        """Fill an area with as many square cuts as fit, centred, and return their number."""
        columns = max(1, int((area.width() + space + 1e-9) // (size + space)))
        rows = max(1, int((area.height() + space + 1e-9) // (size + space)))
        return self.array(layer, area.center(), columns, rows, size, space)

    def via1(self, x_center: float, y1: float, y2: float):
        """Via1 cuts between a vertical Metal1 stripe and a Metal2 rail spanning y1..y2."""
        r = self.rules
        size, space, cap = r.V1_a, r.V1_b, r.V1_c1
        pad_w = size + 2 * cap
        self.box("Metal1", x_center - pad_w / 2, y1, x_center + pad_w / 2, y2)
        self.cuts("Via1", db.DBox(x_center - size / 2, y1 + cap, x_center + size / 2, y2 - cap), size, space)

    def via2(self, x1: float, x2: float, y1: float, y2: float) -> int:
        r = self.rules
        size, space, cap = r.Vn_a, r.Vn_b, r.Vn_c1
        self.box("Metal2", x1, y1, x2, y2)
        self.box("Metal3", x1, y1, x2, y2)
        return self.cuts("Via2", db.DBox(x1 + cap, y1 + cap, x2 - cap, y2 - cap), size, space)

    def stack(self, x_center: float, y1: float, y2: float) -> tuple:
        """Metal1 to Metal3 through one column of Via1 and Via2 cuts; returns both cut counts."""
        r = self.rules
        size, cap = r.V1_a, r.V1_c1
        half = size / 2 + cap
        area = db.DBox(x_center - size / 2, y1 + cap, x_center + size / 2, y2 - cap)
        self.box("Metal1", x_center - half, y1, x_center + half, y2)
        self.box("Metal2", x_center - half, y1, x_center + half, y2)
        self.box("Metal3", x_center - half, y1, x_center + half, y2)
        return self.cuts("Via1", area, size, r.V1_b), self.cuts("Via2", area, r.Vn_a, r.Vn_b)

    def put(self, layer: str, box: db.DBox):
        return self.box(layer, box.left, box.bottom, box.right, box.top)

    def array(self, layer: str, centre: db.DPoint, columns: int, rows: int, size: float, space: float) -> int:
        x0 = snap(centre.x - (columns * size + (columns - 1) * space) / 2)
        y0 = snap(centre.y - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def drop(self, area: db.DBox, arrays: dict) -> dict:
        """Pads from TopMetal1 down to Metal3 over area, and every cut array from TopVia2 to Via2; returns the cuts."""
        counts = {}
        for metal, cut in DROP:
            if metal != "TopMetal2":
                self.box(metal, area.left, area.bottom, area.right, area.top)
            columns, rows = arrays[cut]
            size, space, _ = cut_rules(self.rules, cut, columns, rows)
            counts[cut] = self.array(cut, area.center(), columns, rows, size, space)
        return counts

    def region(self, layer: str, region: db.Region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer: str, name: str, box: db.DBox):
        self.cell.shapes(self.index[f"{layer}.pin"]).insert(box)
        self.name(layer, name, box)

    def name(self, layer: str, name: str, box: db.DBox):
        """A text without a pin, which names an inner net for extraction and for probes."""
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.index[f"{layer}.text"]).insert(text)


def cut_rules(rules: Rules, cut: str, columns: int, rows: int) -> tuple:
    """Size, space and the enclosure that the metals on both sides need, of one cut array."""
    if cut == "TopVia2":
        return rules.TV2_a, rules.TV2_b, max(rules.TV2_c, rules.TV2_d)
    if cut == "TopVia1":
        return rules.TV1_a, rules.TV1_b, max(rules.TV1_c, rules.TV1_d)
    crowded = min(columns, rows) > rules.Vn_b1_nr
    return rules.Vn_a, rules.Vn_b1 if crowded else rules.Vn_b, rules.Vn_c1


def drop_plan(rules: Rules, rated: float, least: float) -> tuple:
    """The side of a square drop at least least wide, and the columns and rows of its cut arrays, for the rated current."""
    side = max(least, rules.TM1_a, rules.TM2_a, ratings.width_for_ma("Metal2", rated, rules.grid))
    arrays = {}
    for metal, cut in DROP:
        count = ratings.cuts_for_ma(cut, rated)
        columns = math.ceil(math.sqrt(count) - 1e-9)
        rows = math.ceil(count / columns - 1e-9)
        size, space, enclosure = cut_rules(rules, cut, columns, rows)
        arrays[cut] = (columns, rows)
        span = max(columns, rows) * size + (max(columns, rows) - 1) * space
        side = max(side, span + 2 * enclosure, ratings.width_for_ma(metal, rated, rules.grid))
    return round(math.ceil(side / (2 * rules.grid) - 1e-9) * 2 * rules.grid, 4), arrays


def pcell_boxes(layout: db.Layout, cell: db.Cell, layer: str) -> list:
    """The bounding boxes of a PCell's shapes on one layer, in the PCell's frame."""
    index = layout.layer(*LAYERS[layer])
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def read_unit(layout: db.Layout, width: float, length: float) -> Unit:
    cell = layout.create_cell("nmos", "SG13_dev", {"w": fmt(width), "l": fmt(length), "ng": 2})
    if cell is None:
        raise kit.InputError("the kit's PCell nmos could not be made")

    def boxes(layer):
        return pcell_boxes(layout, cell, layer)

    active = db.DBox()
    for box in boxes("Activ"):
        active += box
    stripes = sorted(boxes("Metal1"), key=lambda b: b.left)
    gates = sorted(boxes("GatPoly"), key=lambda b: b.left)
    if len(stripes) != 3 or len(gates) != 2:
        raise kit.InputError("the kit's nmos PCell did not draw two fingers as expected")
    contacts = [sum(1 for cut in boxes("Cont") if stripe.contains(cut.center())) for stripe in stripes]
    if min(contacts) < 1:
        raise kit.InputError("the kit's nmos PCell drew a stripe with no contacts")
    return Unit(cell, active, stripes, gates, contacts)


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




@dataclass
class Load:
    """One rppd load of the kit's PCell, with its heads and their contact bars in the PCell's frame."""

    cell: db.Cell
    low: db.DBox
    high: db.DBox
    contact_cuts: int
    bbox: db.DBox


def read_load(layout: db.Layout, sizes: StageSizes, rules) -> Load:
    cell = layout.create_cell("rppd", "SG13_dev", {"w": fmt(sizes.load_w), "l": fmt(sizes.load_l)})
    if cell is None:
        raise kit.InputError("the kit's PCell rppd could not be made")

    def boxes(layer):
        return sorted(pcell_boxes(layout, cell, layer), key=lambda box: box.bottom)

    heads = boxes("Metal1")
    bars = boxes("Cont")
    if len(heads) != 2 or len(bars) != 2:
        raise kit.InputError("the kit's rppd PCell did not draw two contacted heads as expected")

    # the PCell contacts each head with one bar; it is rated as the minimum cuts that fit along it
    length = min(bar.width() for bar in bars)
    cuts = int((length + rules.Cnt_b + 1e-9) // (rules.Cnt_a + rules.Cnt_b))
    return Load(cell, heads[0], heads[1], cuts, cell.dbbox())


def draw(sizes: StageSizes, root: Path, rules_values: dict, coil: Spiral | None = None,
         coil_rules: spiral_layout.CoilRules | None = None):
    """The stage's layout, and every branch of its current path with the share of the rated current it carries.

    With a coil, the stage is drawn as case B: a shunt spiral beside each side, between vdd and the load's top head.
    """
    if coil is not None and coil_rules is None:
        raise kit.InputError("spiral: the shunt spirals need the kit's top-metal rules to be drawn")
    kit.pcell_library(root)
    rules = Rules(rules_values)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(stage.CELL)
    d = Drawing(layout, top, rules)
    rated = sizes.rated_current
    side_units = sizes.pair_units
    branches = []

    pair_unit = read_unit(layout, 2 * sizes.pair_finger_w, sizes.pair_l)
    tail_unit = read_unit(layout, 2 * sizes.tail_finger_w, sizes.tail_l)
    load = read_load(layout, sizes, rules)
    pair_roles = ["D"] + list(stage.pair_pattern(sizes.pair_units)) + ["D"]
    tail_roles = ["D"] + ["T"] * sizes.tail_units + ["D"]

    pair_pitch = snap(pair_unit.width + UNIT_GAP)
    tail_pitch = snap(tail_unit.width + UNIT_GAP)
    pair_span = (len(pair_roles) - 1) * pair_pitch + pair_unit.width
    tail_span = (len(tail_roles) - 1) * tail_pitch + tail_unit.width
    span = max(pair_span, tail_span)

    # rated widths of the shared conductors
    bus_h = ratings.width_for_ma("Metal1", rated, rules.grid)
    bar_h = ratings.width_for_ma("Metal1", rated, rules.grid)
    out_h = max(ratings.width_for_ma("Metal3", rated, rules.grid), 0.6)
    vdd_h = max(ratings.width_for_ma("Metal2", rated, rules.grid), 1.0)
    strap_w = snap(load.low.width())

    # vertical plan, bottom up
    ring_margin = 1.0
    rail = 0.6
    bar_depth = rules.Gat_c + rules.Cnt_a + 2 * (rules.Cnt_d + 0.01)
    y = 0.0
    ring_bottom = (y, y + TAP_WIDTH)
    y += TAP_WIDTH + RAIL_GAP
    vss_bus = (y, snap(y + bus_h))
    y = vss_bus[1] + RAIL_GAP
    vtail_rail = (y, y + rail)
    y += rail + RAIL_GAP + bar_depth + 0.3
    tail_y0 = snap(y)
    y = tail_y0 + tail_unit.active.height() + rules.Gat_c + RAIL_GAP
    tail_bar = (snap(y), snap(y + bar_h))
    y = tail_bar[1] + RAIL_GAP
    shield_low = (y, y + SHIELD_WIDTH)
    y += SHIELD_WIDTH + RAIL_GAP
    inn_rail = (y, y + rail)
    y += rail + RAIL_GAP
    inp_rail = (y, y + rail)
    y += rail + RAIL_GAP
    shield_high = (y, y + SHIELD_WIDTH)
    y += SHIELD_WIDTH + RAIL_GAP + bar_depth + 0.3
    pair_y0 = snap(y)
    y = pair_y0 + pair_unit.active.height() + 0.35 + RAIL_GAP
    plane = [snap(y), None]
    y = plane[0] + PLANE_MARGIN
    outn_rail = (snap(y), snap(y + out_h))
    y = outn_rail[1] + OUTPUT_GAP
    shield_out = (snap(y), snap(y + rail))
    y = shield_out[1] + OUTPUT_GAP
    outp_rail = (snap(y), snap(y + out_h))
    plane[1] = snap(outp_rail[1] + PLANE_MARGIN)
    y = plane[1] + ring_margin
    ring_top = (snap(y), snap(y + TAP_WIDTH))

    # horizontal plan: a strap bay on each side of the rows for the loads' straps
    bay = snap(strap_w + 2 * STRAP_CLEARANCE)
    x_left = 0.0
    inner_left = snap(x_left + TAP_WIDTH + ring_margin + bay)
    inner_right = snap(inner_left + span)
    x_right = snap(inner_right + bay + ring_margin + TAP_WIDTH)

    pair = Row(d, pair_unit, pair_roles, snap(inner_left + (span - pair_span) / 2), pair_y0)
    tail = Row(d, tail_unit, tail_roles, snap(inner_left + (span - tail_span) / 2), tail_y0)
    rows_left = snap(min(pair.left, tail.left) - 0.5)
    rows_right = snap(max(pair.right, tail.right) + 0.5)

    # substrate ring, which carries no current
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

    # vss bus, joined to the ring at one end only so that the ring carries no current
    bus = d.box("Metal1", rows_left, vss_bus[0], rows_right, vss_bus[1])
    d.label("Metal1", "vss", bus)
    d.box("Metal1", rows_left, ring_bottom[1] - 0.01, rows_left + 1.0, vss_bus[0] + 0.01)
    branches.append(Branch("vss bus", "Metal1", bus_h, 1.0))

    # input rails between vss shields, so that inp and inn see like neighbours
    for span_y, name in ((vtail_rail, "vtail"), (inn_rail, "inn"), (inp_rail, "inp")):
        d.label("Metal2", name, d.box("Metal2", rows_left, span_y[0], rows_right, span_y[1]))
    for span_y in (shield_low, shield_high):
        d.box("Metal2", x_left, span_y[0], x_right, span_y[1])
        for side in (ring[2], ring[3]):
            d.box("Metal1", side.left, span_y[0], side.right, span_y[1])
            d.cuts("Via1", db.DBox(side.left + 0.05, span_y[0] + 0.05, side.right - 0.05, span_y[1] - 0.05),
                   rules.V1_a, rules.V1_b)

    # tail bar joining the pair's sources to the tail's drains
    d.name("Metal1", "tail", d.box("Metal1", rows_left, tail_bar[0], rows_right, tail_bar[1]))
    branches.append(Branch("tail bar", "Metal1", bar_h, 1.0))

    draw_pair(d, pair, pair_roles, inn_rail, inp_rail, tail_bar, outn_rail, outp_rail, x_left, x_right, branches,
              side_units)
    draw_fingers(d, pair, pair_roles, plane, shield_out)
    draw_tail(d, tail, tail_roles, vtail_rail, vss_bus, tail_bar, x_left, x_right, branches, sizes.tail_units)

    # vdd plane under both output rails, holed around each drain's stack
    holes = db.Region()
    for k, role in enumerate(pair_roles):
        if role == "D":
            continue
        rail_y = outn_rail if role == "A" else outp_rail
        x = pair.stripe_x(k, 1)
        half = rules.V1_a / 2 + rules.V1_c1 + HOLE_MARGIN
        holes.insert(db.Box(db.DBox(x - half, rail_y[0] - HOLE_MARGIN, x + half, rail_y[1] + HOLE_MARGIN)
                            .to_itype(layout.dbu)))
    plane_box = db.DBox(rows_left, plane[0], rows_right, plane[1])
    d.region("Metal2", db.Region(plane_box.to_itype(layout.dbu)) - holes)

    # output rails on Metal3 with a vdd line between; each reaches its own strap bay
    outn_x = (snap(inner_left - bay + STRAP_CLEARANCE), rows_right)
    outp_x = (rows_left, snap(inner_right + bay - STRAP_CLEARANCE))
    d.label("Metal3", "outn", d.box("Metal3", outn_x[0], outn_rail[0], outn_x[1], outn_rail[1]))
    d.label("Metal3", "outp", d.box("Metal3", outp_x[0], outp_rail[0], outp_x[1], outp_rail[1]))
    branches.append(Branch("outn rail", "Metal3", out_h, 1.0))
    branches.append(Branch("outp rail", "Metal3", out_h, 1.0))
    d.box("Metal3", rows_left, shield_out[0], rows_right, shield_out[1])
    d.cuts("Via2", db.DBox(rows_left + 0.05, shield_out[0] + 0.05, rows_right - 0.05, shield_out[1] - 0.05),
           rules.Vn_a, rules.Vn_b)

    highs, top_cuts = draw_loads(d, load, sizes, (outn_x[0], outn_rail[0]), (outp_x[1] - strap_w, outp_rail[0]),
                                 ring_top[1], branches)
    if coil is None:
        draw_rail(d, highs, top_cuts, plane[1], vdd_h, branches)
    else:
        draw_shunt(d, coil, coil_rules, highs, top_cuts, plane[1], rated, branches)
    return layout, branches


def draw_pair(d: Drawing, pair: Row, roles, inn_rail, inp_rail, tail_bar, outn_rail, outp_rail, x_left, x_right,
              branches, side_units):
    rules = d.rules
    unit = pair.unit
    stripe_w = unit.stripes[1].width()
    half = stripe_w / 2
    drain_cuts = None
    for k, role in enumerate(roles):
        stripes = [pair.stripe_x(k, i) for i in range(3)]
        pad = pair.gate_bar(k)
        if role == "D":
            tie_dummy(d, pair, k, pad, x_left, x_right, stripes, half)
            continue

        # every gate line crosses both input rails, so that each input sees the other's lines equally
        gate_rail = inp_rail if role == "A" else inn_rail
        d.box("Metal1", pad.left, inn_rail[0], pad.right, pad.top)
        d.via1(stripes[1], gate_rail[0], gate_rail[1])

        # every drain line runs under both output rails; it rises to its own rail through a stack
        out_rail = outn_rail if role == "A" else outp_rail
        d.box("Metal1", stripes[1] - half, pair.top - 0.01, stripes[1] + half, outp_rail[1])
        cuts = d.stack(stripes[1], out_rail[0], out_rail[1])
        drain_cuts = cuts if drain_cuts is None else tuple(min(a, b) for a, b in zip(drain_cuts, cuts))

        for sx in (stripes[0], stripes[2]):
            d.box("Metal1", sx - half, tail_bar[0], sx + half, pair.y0 + 0.01)

    share = 1.0 / side_units
    branches += [
        Branch("pair drain stripe", "Metal1", stripe_w, share),
        Branch("pair drain contacts", "Cont", unit.contacts[1], share),
        Branch("pair source stripe", "Metal1", unit.stripes[0].width(), share / 2),
        Branch("pair source contacts", "Cont", min(unit.contacts[0], unit.contacts[2]), share / 2),
        Branch("pair drain Via1", "Via1", drain_cuts[0], share),
        Branch("pair drain Via2", "Via2", drain_cuts[1], share),
    ]


def draw_fingers(d: Drawing, pair: Row, roles, plane, shield_out):
    """A vdd line between every two neighbouring drain lines, so that outp and outn never face each other."""
    rules = d.rules
    width = rules.M1_a
    for k in range(len(roles) - 1):
        x = snap(pair.x(k) + pair.unit.active.right + (pair.pitch - pair.unit.width) / 2)
        d.box("Metal1", x - width / 2, pair.top + 0.2, x + width / 2, plane[1] - 0.1)
        half = rules.V1_a / 2 + rules.V1_c1
        d.box("Metal1", x - half, shield_out[0], x + half, shield_out[1])
        d.cuts("Via1", db.DBox(x - rules.V1_a / 2, shield_out[0] + rules.V1_c1, x + rules.V1_a / 2,
                               shield_out[1] - rules.V1_c1), rules.V1_a, rules.V1_b)


def draw_tail(d: Drawing, tail: Row, roles, vtail_rail, vss_bus, tail_bar, x_left, x_right, branches, units):
    unit = tail.unit
    half = unit.stripes[1].width() / 2
    for k, role in enumerate(roles):
        stripes = [tail.stripe_x(k, i) for i in range(3)]
        pad = tail.gate_bar(k)
        if role == "D":
            tie_dummy(d, tail, k, pad, x_left, x_right, stripes, half)
            continue
        d.box("Metal1", pad.left, vtail_rail[0], pad.right, pad.top)
        d.via1(stripes[1], vtail_rail[0], vtail_rail[1])
        d.box("Metal1", stripes[1] - half, tail.top - 0.01, stripes[1] + half, tail_bar[0] + 0.01)
        for sx in (stripes[0], stripes[2]):
            d.box("Metal1", sx - half, vss_bus[1] - 0.01, sx + half, tail.y0 + 0.01)

    share = 1.0 / units
    branches += [
        Branch("tail drain stripe", "Metal1", unit.stripes[1].width(), share),
        Branch("tail drain contacts", "Cont", unit.contacts[1], share),
        Branch("tail source stripe", "Metal1", unit.stripes[0].width(), share / 2),
        Branch("tail source contacts", "Cont", min(unit.contacts[0], unit.contacts[2]), share / 2),
    ]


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


def draw_loads(d: Drawing, load: Load, sizes: StageSizes, outn_foot, outp_foot, ring_top: float, branches) -> tuple:
    """Each load above the ring over its strap bay, its strap down to its output rail on Metal3.

    Returns the top heads, outn's first, and the fewest Via1 cuts on either of them.
    """
    rules = d.rules
    y0 = snap(ring_top + 1.5 - load.bbox.bottom + 0.6)
    highs = []
    head_cuts = []
    for foot_x, foot_y in (outn_foot, outp_foot):
        x = snap(foot_x - load.low.left)
        d.cell.insert(db.DCellInstArray(load.cell.cell_index(), db.DTrans(db.DVector(x, y0))))
        low = load.low.moved(db.DVector(x, y0))
        high = load.high.moved(db.DVector(x, y0))

        via1 = d.cuts("Via1", low.enlarged(-0.06, -0.05), rules.V1_a, rules.V1_b)
        via2 = d.via2(low.left, low.right, low.bottom, low.top)
        d.box("Metal3", low.left, foot_y, low.right, low.top)
        top_via1 = d.cuts("Via1", high.enlarged(-0.06, -0.05), rules.V1_a, rules.V1_b)
        head_cuts.append((via1, via2, top_via1))
        highs.append(high)

    branches += [
        Branch("load strap", "Metal3", snap(load.low.width()), 1.0),
        Branch("load head Via1", "Via1", min(cuts[0] for cuts in head_cuts), 1.0),
        Branch("load head Via2", "Via2", min(cuts[1] for cuts in head_cuts), 1.0),
        Branch("load head contact", "Cont", load.contact_cuts, 1.0),
        Branch("rppd body", "rppd", sizes.load_w, 1.0),
    ]
    return highs, min(cuts[2] for cuts in head_cuts)


def draw_rail(d: Drawing, highs, top_cuts: int, plane_top: float, vdd_h: float, branches):
    """A vdd rail on Metal2 over both top heads."""
    high = highs[0]
    vdd_y = (high.bottom, snap(high.bottom + max(vdd_h, high.height() + 1.0)))
    box = d.box("Metal2", highs[0].left, vdd_y[0], highs[1].right, vdd_y[1])
    d.label("Metal2", "vdd", box)

    # the plane under the output rails reaches vdd between the loads
    centre = (highs[0].left + highs[1].right) / 2
    d.box("Metal2", centre - 0.5, plane_top - 0.01, centre + 0.5, vdd_y[0] + 0.01)

    branches += [
        Branch("vdd head Via1", "Via1", top_cuts, 1.0),
        Branch("vdd rail", "Metal2", vdd_y[1] - vdd_y[0], 1.0),
    ]


def mirrored(box: db.DBox, axis: float) -> db.DBox:
    return db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def draw_shunt(d: Drawing, coil: Spiral, coil_rules: spiral_layout.CoilRules, highs, top_cuts: int,
               plane_top: float, rated: float, branches):
    """A shunt spiral beside each side of the stage, its LA lead on the vdd rail and its LB lead on the load's top head.

    The right side is the mirror image of the left, coil included, so that outp and outn see the same wiring.
    """
    rules = d.rules
    geometry = spiral_layout.Geometry(coil, coil_rules)
    width = geometry.w / 1000
    port_gap = geometry.port_gap / 1000
    marker = geometry.marker / 1000
    side, arrays = drop_plan(rules, rated, width)
    axis = (highs[0].left + highs[1].right) / 2
    stage_box = d.cell.dbbox()
    half = max(axis - stage_box.left, stage_box.right - axis)

    # each top head takes its drop at its inner end, and the vdd drop sits above the head, further out
    head = highs[0]
    top_drop = db.DBox(head.right - side, head.bottom, head.right, head.bottom + side)
    apart = max(rules.TM2_b, rules.TM1_b)
    vdd_drop = db.DBox(top_drop.left - apart - side, top_drop.top + RAIL_GAP, top_drop.left - apart,
                       top_drop.top + RAIL_GAP + side)
    if vdd_drop.left < axis - half:
        raise kit.InputError(f"stage.rated_current: the drops of {rated:g} mA from the spirals' leads do not fit "
                             "beside the loads' top heads")
    top_pad = db.DBox(min(head.left, top_drop.left), head.bottom, head.right, top_drop.top)

    # LA lies level with the vdd drop, and both stubs end at the stage's edge
    centre_x = snap(axis - half - LEAD_OUT_UM - marker)
    centre_y = snap(vdd_drop.center().y + port_gap + width / 2)
    edge = centre_x + marker + LEAD_OUT_UM
    la = (centre_y - port_gap - width, centre_y - port_gap)
    lb = (centre_y + port_gap, centre_y + port_gap + width)

    # the left coil is turned a quarter so that its leads point at the stage, LA below LB, and the right one is its
    # mirror image; the kit's deck takes the lower port as LA whatever its text says
    placements = {
        "outn": db.Trans(1, False, nm(centre_x), nm(centre_y)),
        "outp": db.Trans(1, True, nm(2 * axis - centre_x), nm(centre_y)),
    }

    counts = []
    for output, flip in (("outn", False), ("outp", True)):
        def own(box):
            return mirrored(box, axis) if flip else box

        spiral_layout.place(d.cell, coil, coil_rules, placements[output], stage.SHUNT[output],
                            {"LA": "vdd", "LB": stage.TOP_NETS[output]})

        # LA runs on to the vdd drop; LB passes over it and turns down to the top head
        d.put("TopMetal2", own(db.DBox(edge, la[0], vdd_drop.right, la[1])))
        d.put("TopMetal2", own(db.DBox(edge, lb[0], top_drop.right, lb[1])))
        d.put("TopMetal2", own(db.DBox(top_drop.left, top_drop.bottom, top_drop.right, lb[1])))
        counts.append((d.drop(own(vdd_drop), arrays), d.drop(own(top_drop), arrays)))
        d.put("Metal2", own(top_pad))

    rail = d.box("Metal2", vdd_drop.left, vdd_drop.bottom, mirrored(vdd_drop, axis).right, vdd_drop.top)
    d.label("Metal2", "vdd", rail)

    # the plane under the output rails reaches vdd between the loads
    d.box("Metal2", axis - 0.5, plane_top - 0.01, axis + 0.5, vdd_drop.bottom + 0.01)

    # branches in the order that the current takes, from the vdd rail to the top head
    def drop_branches(which: int, name: str) -> list:
        found = []
        for metal, cut in DROP:
            fewest = min(pair[which][cut] for pair in counts)
            if metal != "TopMetal2":
                found.append(Branch(f"{name} {metal}", metal, side, 1.0))
            found.append(Branch(f"{name} {cut}", cut, fewest, 1.0))
        return found

    branches.append(Branch("vdd rail", "Metal2", side, 1.0))
    branches += drop_branches(0, "vdd drop")[::-1]
    branches += [
        Branch("vdd lead", "TopMetal2", width, 1.0),
        Branch("spiral track", "TopMetal2", width, 1.0),
        Branch("spiral underpass", "TopMetal1", width, 1.0),
        Branch("spiral TopVia2", "TopVia2", geometry.vias ** 2, 1.0),
        Branch("top lead", "TopMetal2", min(width, side), 1.0),
    ]
    branches += drop_branches(1, "top drop")
    branches += [
        Branch("top head pad", "Metal2", min(top_pad.width(), top_pad.height()), 1.0),
        Branch("top head Via1", "Via1", top_cuts, 1.0),
    ]
