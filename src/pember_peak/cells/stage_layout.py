import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import stage
from ..inputs import kit, ratings
from ..inputs.ratings import Branch
from ..inputs.sizes import CELL, fmt, StageSizes
from ..spirals import layout as spiral_layout
from ..spirals.geometry import Spiral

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
RING_MARGIN = 1.0
LOAD_GAP = 1.5
# a gate contact's Metal1 pad, square, with room for one Via1 and the kit's least Metal1 area
PAD = 0.3
# a load head pad's Via1 cuts keep this far inside its sides and its ends
HEAD_VIA1_MARGIN = (0.06, 0.05)
# the input rails and the vtail rail carry no current and take the pads' Via1
RAIL_WIDTH = 0.3
# how far above its active's bottom a strapped drain starts
STRAP_LIFT = 0.2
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
        columns, rows = fill(area.width(), area.height(), size, space)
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

    def twin(self, layer: str, x1, y1, x2, y2) -> db.DBox:
        """A box on the left and its mirror image about x = 0."""
        box = self.box(layer, x1, y1, x2, y2)
        self.put(layer, mirror(box))
        return box

    def twin_cuts(self, layer: str, area: db.DBox, size: float, space: float) -> int:
        count = self.cuts(layer, area, size, space)
        self.cuts(layer, mirror(area), size, space)
        return count

    def twin_label(self, layer: str, names: tuple, box: db.DBox):
        """The left box's net name on it, and the right one's on its mirror image."""
        self.label(layer, names[0], box)
        self.label(layer, names[1], mirror(box))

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


def mirror(box: db.DBox) -> db.DBox:
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def fill(width: float, height: float, size: float, space: float) -> tuple:
    """The columns and rows of square cuts that fit in an area, at least one of each."""
    columns = max(1, int((width + space + 1e-9) // (size + space)))
    rows = max(1, int((height + space + 1e-9) // (size + space)))
    return columns, rows


def array_shape(count: int) -> tuple:
    """The columns and rows of the squarest array of at least count cuts."""
    columns = math.ceil(math.sqrt(count) - 1e-9)
    return columns, math.ceil(count / columns - 1e-9)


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
        columns, rows = array_shape(ratings.cuts_for_ma(cut, rated))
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


class HalfRow:
    """Two-finger units in two mirrored halves about x = 0, count in each half and a dummy at each end.

    With centre set, one more unit straddles the axis. Unit k of the left half counts outwards from the axis,
    and k = count is its dummy; the right half is the left's mirror image.
    """

    def __init__(self, drawing: Drawing, unit: Unit, count: int, centre: bool, y0: float):
        self.drawing = drawing
        self.unit = unit
        self.count = count
        self.centre = centre
        self.y0 = y0
        self.pitch = snap(unit.width + UNIT_GAP)
        index = unit.cell.cell_index()
        for k in range(count + 1):
            offset = self.origin(k)
            drawing.cell.insert(db.DCellInstArray(index, db.DTrans(db.DVector(offset, y0))))
            drawing.cell.insert(db.DCellInstArray(index, db.DTrans(db.DTrans.M90, db.DVector(-offset, y0))))
        if centre:
            drawing.cell.insert(db.DCellInstArray(index, db.DTrans(db.DVector(self.centre_origin, y0))))

    def origin(self, k: int) -> float:
        """The x of left unit k's own frame."""
        inner = self.unit.width / 2 + UNIT_GAP if self.centre else UNIT_GAP / 2
        return snap(-(inner + k * self.pitch + self.unit.width) - self.unit.active.left)

    @property
    def centre_origin(self) -> float:
        return snap(-self.unit.width / 2 - self.unit.active.left)

    def stripe_x(self, k: int, which: int) -> float:
        return self.origin(k) + self.unit.stripes[which].center().x

    @property
    def outer(self) -> float:
        """The x of the left dummy's outer edge."""
        return self.origin(self.count) + self.unit.active.left

    @property
    def bottom(self) -> float:
        return self.y0 + self.unit.active.bottom

    @property
    def top(self) -> float:
        return self.y0 + self.unit.active.top


def bar_depth(rules: Rules) -> float:
    """How far below its active a unit's gate bar and contact reach."""
    return rules.Gat_c + rules.Cnt_a + 2 * (rules.Cnt_d + 0.01)


def gate_bar(d: Drawing, unit: Unit, origin: float, y0: float, twin: bool = True) -> db.DBox:
    """Poly bar joining a unit's fingers below its active, with its contact and a Metal1 pad."""
    r = d.rules
    draw = d.twin if twin else d.box
    bottom_end = min(g.bottom for g in unit.gates)
    bar_h = r.Cnt_a + 2 * (r.Cnt_d + 0.01)
    y_top = y0 + bottom_end
    draw("GatPoly", origin + unit.gates[0].left, y_top - bar_h, origin + unit.gates[1].right, y_top + 0.001)
    cx = origin + unit.stripes[1].center().x
    cy = y_top - bar_h / 2
    half = r.Cnt_a / 2
    draw("Cont", cx - half, cy - half, cx + half, cy + half)
    return draw("Metal1", cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2)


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
    return Load(cell, heads[0], heads[1], contact_cuts(rules, length), cell.dbbox())


def contact_cuts(rules, length: float) -> int:
    return int((length + rules.Cnt_b + 1e-9) // (rules.Cnt_a + rules.Cnt_b))


def fixed_rating_ma(sizes: StageSizes, root: Path, rules_values: dict) -> float:
    """The most current that the kit PCells' fixed parts allow through one side: the rppd body and its heads' contacts.

    Every other conductor of the stage is drawn for whatever rated current it is given, so this bounds it.
    """
    kit.pcell_library(root)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    load = read_load(layout, sizes, Rules(rules_values))
    return min(ratings.capacity_ma("rppd", sizes.load_w), ratings.capacity_ma("Cont", load.contact_cuts))


def draw(sizes: StageSizes, root: Path, rules_values: dict, coil: Spiral | None = None,
         coil_rules: spiral_layout.CoilRules | None = None, name: str = CELL):
    """The stage's layout, and every branch of its current path with the share of the rated current it carries.

    The pair is drawn in two halves mirrored about x = 0: the units driven by inp, their drains on outn, on the
    left, and those driven by inn, on outp, on the right. Each half collects its drains on its own bus, with its
    load above the bus's middle, so that no output or input runs beside the other. With a coil, the stage is
    drawn as case B: a shunt spiral beside each side, between vdd and the load's top head.
    """
    if coil is not None and coil_rules is None:
        raise kit.InputError("spiral: the shunt spirals need the kit's top-metal rules to be drawn")
    kit.pcell_library(root)
    rules = Rules(rules_values)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    d = Drawing(layout, top, rules)
    rated = sizes.rated_current
    branches = []

    pair_unit = read_unit(layout, 2 * sizes.pair_finger_w, sizes.pair_l)
    tail_unit = read_unit(layout, 2 * sizes.tail_finger_w, sizes.tail_l)
    load = read_load(layout, sizes, rules)
    side_units = sizes.pair_units
    tail_units = sizes.tail_units

    # rated widths of the shared conductors
    bus_h = ratings.width_for_ma("Metal1", rated, rules.grid)
    bar_h = ratings.width_for_ma("Metal1", rated, rules.grid)
    depth = bar_depth(rules)

    # vertical plan, bottom up
    y = 0.0
    ring_bottom = (y, TAP_WIDTH)
    y += TAP_WIDTH + RAIL_GAP
    vss_bus = (y, snap(y + bus_h))
    tail_y0 = snap(vss_bus[1] + RAIL_GAP + depth + 0.1)
    tail = HalfRow(d, tail_unit, tail_units // 2, tail_units % 2 == 1, tail_y0)
    tail_straps = strap_plan(rules, tail_unit, rated / tail_units)
    pair_straps = strap_plan(rules, pair_unit, rated / side_units)
    above_tail = max(rules.Gat_c, tail_straps.reach if tail_straps.heavy else 0.0)
    tail_bar = (snap(tail.top + above_tail + RAIL_GAP), snap(tail.top + above_tail + RAIL_GAP + bar_h))
    pair_y0 = snap(tail_bar[1] + RAIL_GAP + depth + 0.1)
    pair = HalfRow(d, pair_unit, side_units, False, pair_y0)

    # horizontal plan: the dummies' outer edges, the ring beyond them
    x_rows = snap(max(-pair.outer, -tail.outer))
    x_ring = snap(x_rows + RING_MARGIN + TAP_WIDTH)

    draw_tail(d, tail, vss_bus, tail_bar, x_ring, tail_straps, branches)
    bus = draw_pair(d, pair, tail_bar, x_ring, rated, pair_straps, branches)
    ring_top = (snap(bus.top + RING_MARGIN), snap(bus.top + RING_MARGIN + TAP_WIDTH))

    # substrate ring, which carries no current
    ring = [
        db.DBox(-x_ring, ring_bottom[0], x_ring, ring_bottom[1]),
        db.DBox(-x_ring, ring_top[0], x_ring, ring_top[1]),
        db.DBox(-x_ring, ring_bottom[0], -x_ring + TAP_WIDTH, ring_top[1]),
        db.DBox(x_ring - TAP_WIDTH, ring_bottom[0], x_ring, ring_top[1]),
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
    inside = x_ring - TAP_WIDTH - 0.5
    bus_box = d.box("Metal1", -inside, vss_bus[0], inside, vss_bus[1])
    d.label("Metal1", "vss", bus_box)
    d.box("Metal1", -x_ring + TAP_WIDTH - 0.01, vss_bus[0], -inside + 0.01, vss_bus[1])
    if tail_straps.heavy:
        bar_layers(d, bus_box, ("Metal2",))
    branches.append(Branch("vss bus", "Metal1", bus_h, 1.0))

    # tail bar joining the pair's sources to the tail's drains, doubled where strapped units land on it
    bar_box = d.box("Metal1", -inside, tail_bar[0], inside, tail_bar[1])
    d.name("Metal1", "tail", bar_box)
    if tail_straps.heavy:
        bar_layers(d, bar_box, ("Metal2", "Metal3"))
    elif pair_straps.heavy:
        bar_layers(d, bar_box, ("Metal2",))
    branches.append(Branch("tail bar", "Metal1", bar_h, 1.0))

    # each load keeps clear of its mirror image, its salicide block included, and of the other side's drop
    # where a coil lands on it
    clear = max(load.high.width() / 2 + rules.Mn_b / 2,
                max(load.low.center().x - load.bbox.left, load.bbox.right - load.low.center().x) + rules.Sal_b / 2)
    if coil is not None:
        side, _ = drop_plan(rules, rated, spiral_layout.Geometry(coil, coil_rules).w / 1000)
        clear = max(clear, side / 2 + max(rules.TM1_b, rules.TM2_b) / 2 + rules.grid)
    highs, top_cuts = draw_loads(d, load, sizes, bus, ring_top[1], rated, snap(clear), pair, branches)
    if coil is None:
        draw_rail(d, highs, top_cuts, rated, branches)
    else:
        draw_shunt(d, coil, coil_rules, highs, top_cuts, rated, branches)
    return layout, branches


@dataclass(frozen=True)
class Straps:
    """How a row's units carry their current: on the stripes' Metal1 alone, or, heavy, strapped along the stripes.

    A heavy unit's drain runs on Metal1, Metal2 and Metal3 and each source on Metal1 and Metal2, with a column of
    cuts along each stripe; its gate rail then lies on Metal3, above the source straps.
    """

    heavy: bool
    width: float
    unit_ma: float
    # the drain's Via1 cuts on a pad above the gates' ends, which a short strapped finger needs as well
    above: int
    reach: float


def strap_plan(rules: Rules, unit: Unit, unit_ma: float) -> Straps:
    heavy = unit_ma > ratings.capacity_ma("Metal1", unit.stripes[1].width())
    pitch = unit.stripes[1].center().x - unit.stripes[0].center().x
    most = math.floor((pitch - rules.Mn_b) / rules.grid + 1e-9) * rules.grid
    least = snap(rules.V1_a + 2 * rules.Vn_c1)
    # a drain's Metal2 and Metal3 each carry half of the unit, and so does each source's Metal2
    width = max(least, min(round(most, 4), ratings.width_for_ma("Metal2", unit_ma / 2, rules.grid)))
    needed = ratings.cuts_for_ma("Via1", unit_ma)
    along = 0
    if heavy:
        span = unit.active.height() - STRAP_LIFT - 2 * rules.V1_c1
        along = max(0, int((span + rules.V1_b + 1e-9) // (rules.V1_a + rules.V1_b)))
    above = max(0, needed - along)
    reach = 0.0
    if above:
        reach = snap(rules.Gat_c + 0.05 + above * rules.V1_a + (above - 1) * rules.V1_b + 2 * rules.V1_c1)
    return Straps(heavy, width, unit_ma, above, reach)


def drain_pad(d: Drawing, unit: Unit, x: float, top: float, straps: Straps, draw, draw_cuts) -> int:
    """The drain's stripe carried above the gates' ends to a pad with the cuts that the strap plan puts there."""
    r = d.rules
    if not straps.above:
        return 0
    half = unit.stripes[1].width() / 2
    m1 = r.V1_a / 2 + r.V1_c
    pad_y = snap(top + r.Gat_c + 0.05)
    pad_top = snap(top + straps.reach)
    draw("Metal1", x - half, top - 0.01, x + half, pad_y + 0.01)
    draw("Metal1", x - m1, pad_y, x + m1, pad_top)
    return draw_cuts("Via1", db.DBox(x - r.V1_a / 2, pad_y + r.V1_c1, x + r.V1_a / 2, pad_top - r.V1_c1),
                     r.V1_a, r.V1_b)


def strap_branches(name: str, unit: Unit, straps: Straps, cuts: dict, share: float) -> list:
    if not straps.heavy:
        return [
            Branch(f"{name} drain stripe", "Metal1", unit.stripes[1].width(), share),
            Branch(f"{name} source stripe", "Metal1", unit.stripes[0].width(), share / 2),
        ]
    return [
        Branch(f"{name} drain Metal2 strap", "Metal2", straps.width, share / 2),
        Branch(f"{name} drain Metal3 strap", "Metal3", straps.width, share / 2),
        Branch(f"{name} drain Via1", "Via1", cuts["drain Via1"], share),
        Branch(f"{name} drain Via2", "Via2", cuts["drain Via2"], share / 2),
        Branch(f"{name} source Metal2 strap", "Metal2", straps.width, share / 2),
        Branch(f"{name} source Via1", "Via1", cuts["source Via1"], share / 2),
    ]


def strap_stripes(d: Drawing, unit: Unit, origin: float, y0: float, straps: Straps, drain_end: float,
                  source_end: float, twin: bool) -> dict:
    """A heavy unit's straps along its stripes, the drain's up to drain_end and the sources' down to source_end.

    Returns the fewest cuts on a drain or a source.
    """
    r = d.rules
    draw = d.twin if twin else d.box
    draw_cuts = d.twin_cuts if twin else d.cuts
    top = y0 + unit.active.top
    bottom = y0 + unit.active.bottom
    m1 = r.V1_a / 2 + r.V1_c
    half = straps.width / 2
    # the drain's straps start clear of the gate rail and its landings under the unit
    start = bottom + STRAP_LIFT
    found = {}
    for which, stripe in enumerate(unit.stripes):
        x = origin + stripe.center().x
        draw("Metal1", x - m1, bottom, x + m1, top)
        low = start if which == 1 else bottom
        along = db.DBox(x - r.V1_a / 2, low + r.V1_c1, x + r.V1_a / 2, top - r.V1_c1)
        via1 = draw_cuts("Via1", along, r.V1_a, r.V1_b)
        if which == 1:
            draw("Metal2", x - half, start, x + half, drain_end)
            draw("Metal3", x - half, start, x + half, drain_end)
            via2 = draw_cuts("Via2", db.DBox(x - r.Vn_a / 2, start + r.Vn_c1, x + r.Vn_a / 2, top - r.Vn_c1),
                             r.Vn_a, r.Vn_b)
            via1 += drain_pad(d, unit, x, top, straps, draw, draw_cuts)
            found["drain Via1"], found["drain Via2"] = via1, via2
        else:
            draw("Metal2", x - half, source_end, x + half, top)
            found["source Via1"] = min(found.get("source Via1", via1), via1)
    return found


def rail_stack(d: Drawing, pad: db.DBox, layer: str, twin: bool = True):
    """Join a gate pad to a rail over it on Metal2, or on Metal3 through a Metal2 landing."""
    r = d.rules
    draw = d.twin if twin else d.box
    draw_cuts = d.twin_cuts if twin else d.cuts
    centre = pad.center()
    draw_cuts("Via1", db.DBox(centre.x - r.V1_a / 2, centre.y - r.V1_a / 2, centre.x + r.V1_a / 2,
                              centre.y + r.V1_a / 2), r.V1_a, r.V1_b)
    if layer == "Metal3":
        # the landing is narrow to clear the source straps, and tall to meet the least Metal2 area
        width = snap(r.V1_a + 2 * r.Vn_c1)
        height = snap(max(width, r.Mn_d / width + r.grid))
        draw("Metal2", centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)
        draw_cuts("Via2", db.DBox(centre.x - r.Vn_a / 2, centre.y - r.Vn_a / 2, centre.x + r.Vn_a / 2,
                                  centre.y + r.Vn_a / 2), r.Vn_a, r.Vn_b)


def bar_layers(d: Drawing, box: db.DBox, layers) -> None:
    """The bar's Metal1 doubled on the layers given, joined to it by cut arrays along its length."""
    r = d.rules
    below = "Metal1"
    for layer in layers:
        d.put(layer, box)
        cut = "Via1" if below == "Metal1" else "Via2"
        d.cuts(cut, box.enlarged(-r.V1_c1, -r.V1_c1), r.Vn_a, r.Vn_b1)
        below = layer


def draw_tail(d: Drawing, tail: HalfRow, vss_bus, tail_bar, x_ring: float, straps: Straps, branches):
    """The tail's units with their gates on the vtail rail, sources down to the vss bus and drains up to the bar."""
    rules = d.rules
    unit = tail.unit
    half = unit.stripes[1].width() / 2
    rail_layer = "Metal3" if straps.heavy else "Metal2"
    pads, cuts = [], None

    def wire(origin: float, twin: bool):
        nonlocal cuts
        draw = d.twin if twin else d.box
        pads.append((gate_bar(d, unit, origin, tail.y0, twin), twin))
        stripes = [origin + stripe.center().x for stripe in unit.stripes]
        if straps.heavy:
            found = strap_stripes(d, unit, origin, tail.y0, straps, tail_bar[0] + 0.01, vss_bus[1] - 0.01, twin)
            cuts = found if cuts is None else {key: min(cuts[key], found[key]) for key in found}
            return
        draw("Metal1", stripes[1] - half, tail.top - 0.01, stripes[1] + half, tail_bar[0] + 0.01)
        for sx in (stripes[0], stripes[2]):
            draw("Metal1", sx - half, vss_bus[1] - 0.01, sx + half, tail.y0 + 0.01)

    for k in range(tail.count):
        wire(tail.origin(k), True)
    if tail.centre:
        wire(tail.centre_origin, False)
    tie_dummy(d, tail, x_ring)

    # the vtail rail lies on the gate pads
    pad = pads[0][0]
    reach = max(abs(box.left) for box, _ in pads)
    d.label(rail_layer, "vtail", d.box(rail_layer, -reach, pad.center().y - RAIL_WIDTH / 2, reach,
                                       pad.center().y + RAIL_WIDTH / 2))
    for box, twin in pads:
        rail_stack(d, box, rail_layer, twin)

    share = 1.0 / (2 * tail.count + (1 if tail.centre else 0))
    branches += strap_branches("tail", unit, straps, cuts, share)
    branches += [
        Branch("tail drain contacts", "Cont", unit.contacts[1], share),
        Branch("tail source contacts", "Cont", min(unit.contacts[0], unit.contacts[2]), share / 2),
    ]


def draw_pair(d: Drawing, pair: HalfRow, tail_bar, x_ring: float, rated: float, straps: Straps,
              branches) -> db.DBox:
    """The pair's units, inputs on a rail under their gate pads, drains strapped up to each half's output bus.

    Returns the left half's bus.
    """
    rules = d.rules
    unit = pair.unit
    half = unit.stripes[0].width() / 2
    share = 1.0 / pair.count
    rail_layer = "Metal3" if straps.heavy else "Metal2"

    # a light drain takes its Via1 on a pad above the gates' ends, so that no strap runs along the fingers
    # beside the gates
    unit_ma = straps.unit_ma
    drain_w = max(snap(rules.V1_a + 2 * rules.Vn_c1), ratings.width_for_ma("Metal2", unit_ma, rules.grid))
    pad_y = snap(pair.top + rules.Gat_c + 0.05)
    pad_top = snap(pair.top + straps.reach)
    bus_share = math.ceil(pair.count / 2) / pair.count
    bus_w = max(snap(rules.Vn_a + 2 * rules.Vn_c1), ratings.width_for_ma("Metal3", rated * bus_share, rules.grid))
    if pair.count == 1:
        bus_w = max(bus_w, ratings.width_for_ma("Metal3", rated, rules.grid))
    bus_y = snap(max(pad_top + rules.Vn_b, pair.top + rules.Gat_c + 0.3))
    bus = (bus_y, snap(bus_y + bus_w))

    pads, via1, via2, cuts = [], None, None, None
    for k in range(pair.count):
        origin = pair.origin(k)
        pads.append(gate_bar(d, unit, origin, pair.y0))
        stripes = [origin + stripe.center().x for stripe in unit.stripes]
        x = stripes[1]
        if straps.heavy:
            found = strap_stripes(d, unit, origin, pair.y0, straps, bus[1], tail_bar[1] - 0.01, True)
            cuts = found if cuts is None else {key: min(cuts[key], found[key]) for key in found}
            continue

        # sources down to the tail bar, past the gate pads and under the input rail
        for sx in (stripes[0], stripes[2]):
            d.twin("Metal1", sx - half, tail_bar[1] - 0.01, sx + half, pair.y0 + 0.01)

        # drain up to the bus on Metal2
        cuts1 = drain_pad(d, unit, x, pair.top, straps, d.twin, d.twin_cuts)
        d.twin("Metal2", x - drain_w / 2, pad_y, x + drain_w / 2, bus[1])
        cuts2 = d.twin_cuts("Via2", db.DBox(x - drain_w / 2 + rules.Vn_c1, bus[0] + rules.Vn_c1,
                                            x + drain_w / 2 - rules.Vn_c1, bus[1] - rules.Vn_c1), rules.Vn_a,
                            rules.Vn_b)
        via1 = cuts1 if via1 is None else min(via1, cuts1)
        via2 = cuts2 if via2 is None else min(via2, cuts2)
    tie_dummy(d, pair, x_ring)

    # the input rails lie on the gate pads, inp's on the left and inn's on the right
    inner_x = max(box.right for box in pads)
    reach = max(max(-box.left for box in pads), snap(rules.Mn_d / RAIL_WIDTH - inner_x + rules.grid))
    centre_y = pads[0].center().y
    rail = d.box(rail_layer, -reach, centre_y - RAIL_WIDTH / 2, inner_x, centre_y + RAIL_WIDTH / 2)
    d.put(rail_layer, mirror(rail))
    d.twin_label(rail_layer, ("inp", "inn"), rail)
    for box in pads:
        rail_stack(d, box, rail_layer)

    # each half's bus on Metal3 over its drains, outn's on the left and outp's on the right
    xs = [pair.stripe_x(k, 1) for k in range(pair.count)]
    reach_bus = max(drain_w, straps.width, rules.Mn_d / bus_w + rules.grid) / 2
    left = d.box("Metal3", min(xs) - reach_bus, bus[0], max(xs) + reach_bus, bus[1])
    d.put("Metal3", mirror(left))
    d.twin_label("Metal3", ("outn", "outp"), left)

    branches += strap_branches("pair", unit, straps, cuts, share)
    branches += [
        Branch("pair drain contacts", "Cont", unit.contacts[1], share),
        Branch("pair source contacts", "Cont", min(unit.contacts[0], unit.contacts[2]), share / 2),
    ]
    if not straps.heavy:
        branches += [
            Branch("pair drain strap", "Metal2", drain_w, share),
            Branch("pair drain Via1", "Via1", via1, share),
            Branch("pair drain Via2", "Via2", via2, share),
        ]
    return left


def tie_dummy(d: Drawing, row: HalfRow, x_ring: float):
    """Tie each end dummy's gate, source and drain to the substrate ring beside it."""
    unit = row.unit
    origin = row.origin(row.count)
    pad = gate_bar(d, unit, origin, row.y0)
    half = unit.stripes[0].width() / 2
    stripes = [origin + stripe.center().x for stripe in unit.stripes]
    ring_edge = -x_ring + TAP_WIDTH
    top = row.top + 0.05
    for x in stripes:
        d.twin("Metal1", x - half, row.y0, x + half, top + 0.3)
    d.twin("Metal1", ring_edge - 0.01, top, stripes[2] + half, top + 0.3)
    d.twin("Metal1", ring_edge - 0.01, pad.bottom, pad.right, pad.top)


def draw_loads(d: Drawing, load: Load, sizes: StageSizes, bus: db.DBox, ring_top: float, rated: float,
               clear: float, pair: HalfRow, branches) -> tuple:
    """Each load above the ring over the middle of its half's bus, a Metal3 strap from the bus up to its low head.

    A load whose middle would lie nearer the axis than clear moves out, and its bus reaches under it.
    Returns the top heads, outn's first, and the fewest Via1 cuts on either of them.
    """
    rules = d.rules
    tap = min(snap(bus.center().x), -clear)
    if tap < bus.left + rules.grid:
        extension = d.box("Metal3", tap - bus.height() / 2, bus.bottom, bus.left + 0.01, bus.top)
        d.put("Metal3", mirror(extension))
    x = snap(tap - load.low.center().x)
    y0 = snap(ring_top + LOAD_GAP - load.bbox.bottom)
    index = load.cell.cell_index()
    d.cell.insert(db.DCellInstArray(index, db.DTrans(db.DVector(x, y0))))
    d.cell.insert(db.DCellInstArray(index, db.DTrans(db.DTrans.M90, db.DVector(-x, y0))))
    low = load.low.moved(db.DVector(x, y0))
    high = load.high.moved(db.DVector(x, y0))

    # each head's pad grows away from the resistor by as many rows of cuts as the current needs
    low_pad, rows = head_pad(d, low, rated, downward=True)
    via1 = d.twin_cuts("Via1", low_pad.enlarged(*(-margin for margin in HEAD_VIA1_MARGIN)), rules.V1_a, rules.V1_b)
    d.twin("Metal2", low_pad.left, low_pad.bottom, low_pad.right, low_pad.top)
    d.twin("Metal3", low_pad.left, low_pad.bottom, low_pad.right, low_pad.top)
    via2 = d.twin_cuts("Via2", db.DBox(low_pad.left + rules.Vn_c1, low_pad.bottom + rules.Vn_c1,
                                       low_pad.right - rules.Vn_c1, low_pad.top - rules.Vn_c1), rules.Vn_a,
                       rules.Vn_b1 if rows > rules.Vn_b1_nr else rules.Vn_b)
    strap_w = ratings.width_for_ma("Metal3", rated, rules.grid)
    d.twin("Metal3", tap - strap_w / 2, bus.bottom, tap + strap_w / 2, low_pad.top)
    high_pad, _ = head_pad(d, high, rated, downward=False)
    top_via1 = d.twin_cuts("Via1", high_pad.enlarged(*(-margin for margin in HEAD_VIA1_MARGIN)), rules.V1_a,
                           rules.V1_b)

    # the bus carries, on each side of the tap, the current of the units beyond it
    drains = [pair.stripe_x(k, 1) for k in range(pair.count)]
    beyond = max(sum(1 for x_drain in drains if x_drain < tap), sum(1 for x_drain in drains if x_drain > tap))
    branches.append(Branch("output bus", "Metal3", bus.height(), beyond / pair.count))
    branches += [
        Branch("load strap", "Metal3", strap_w, 1.0),
        Branch("load head Via1", "Via1", via1, 1.0),
        Branch("load head Via2", "Via2", via2, 1.0),
        Branch("load head contact", "Cont", load.contact_cuts, 1.0),
        Branch("rppd body", "rppd", sizes.load_w, 1.0),
    ]
    return [high_pad, mirror(high_pad)], top_via1


def head_pad(d: Drawing, head: db.DBox, rated: float, downward: bool) -> tuple:
    """The head's Metal1, and beyond it on the side away from the resistor as many more rows as the cuts need.

    Returns the pad and its rows of cuts.
    """
    rows, grow = head_rows(d.rules, head.width(), rated)
    if not grow:
        return head, rows
    pad = db.DBox(head.left, head.bottom - grow, head.right, head.top) if downward else \
        db.DBox(head.left, head.bottom, head.right, head.top + grow)
    d.twin("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    return pad, rows


def head_rows(rules: Rules, width: float, rated: float) -> tuple:
    """The rows of Via1 cuts that a load head of this width needs for the rated current, and how far its pad grows."""
    pitch = rules.V1_a + rules.V1_b
    per_row = max(1, int((width - 2 * HEAD_VIA1_MARGIN[0] + rules.V1_b + 1e-9) // pitch))
    rows = math.ceil(ratings.cuts_for_ma("Via1", rated) / per_row - 1e-9)
    return rows, snap((rows - 1) * pitch)


def head_cuts(rules: Rules, width: float, height: float, rated: float) -> dict:
    """The Via1 and Via2 cuts on a load head's pad as draw_loads places them, from the head's size and the current."""
    rows, grow = head_rows(rules, width, rated)
    side, end = HEAD_VIA1_MARGIN
    via1 = fill(width - 2 * side, height + grow - 2 * end, rules.V1_a, rules.V1_b)
    space = rules.Vn_b1 if rows > rules.Vn_b1_nr else rules.Vn_b
    via2 = fill(width - 2 * rules.Vn_c1, height + grow - 2 * rules.Vn_c1, rules.Vn_a, space)
    return {"Via1": via1[0] * via1[1], "Via2": via2[0] * via2[1]}


def draw_rail(d: Drawing, highs, top_cuts: int, rated: float, branches):
    """A vdd rail on Metal2 over both top heads."""
    rules = d.rules
    high = highs[0]
    vdd_h = max(ratings.width_for_ma("Metal2", rated, rules.grid), high.height())
    box = d.box("Metal2", highs[0].left, high.bottom, highs[1].right, snap(high.bottom + vdd_h))
    d.label("Metal2", "vdd", box)
    branches += [
        Branch("vdd head Via1", "Via1", top_cuts, 1.0),
        Branch("vdd rail", "Metal2", box.height(), 1.0),
    ]


def mirrored(box: db.DBox, axis: float) -> db.DBox:
    return db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def draw_shunt(d: Drawing, coil: Spiral, coil_rules: spiral_layout.CoilRules, highs, top_cuts: int,
               rated: float, branches):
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

    # each top head takes its drop over its middle, and the vdd drop sits above the head, further out
    head = highs[0]
    middle = head.center().x
    top_drop = db.DBox(snap(middle - side / 2), head.bottom, snap(middle - side / 2) + side, head.bottom + side)
    apart = max(rules.TM2_b, rules.TM1_b)
    vdd_drop = db.DBox(top_drop.left - apart - side, top_drop.top + RAIL_GAP, top_drop.left - apart,
                       top_drop.top + RAIL_GAP + side)
    top_pad = db.DBox(min(head.left, top_drop.left), head.bottom, max(head.right, top_drop.right), top_drop.top)
    stage_box = d.cell.dbbox() + vdd_drop + mirrored(vdd_drop, axis)
    half = max(axis - stage_box.left, stage_box.right - axis)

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
