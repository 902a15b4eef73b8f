import math
from dataclasses import dataclass

import klayout.db as db

from . import geometry as spiral
from .geometry import CELL, INSTANCE, Spiral
from ..inputs import kit
from ..inputs.kit import InputError

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "TEXT": (63, 0),
    "PWell.block": (46, 21),
}
NO_FILL = ((1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23))

# the marker reaches this far past the winding, so that fill and other metal keep clear of its field
MARKER_MARGIN_UM = 10.0
# each lead runs this far out of the marker, where the level above joins it
LEAD_OUT_UM = 2.0
# the IND pin straddles the marker's edge by this much on each side, as the kit's own inductors do
PIN_REACH_UM = 1.0
TAP_UM = 1.0
TAP_PSD_MARGIN_UM = 0.05

ROOT2 = math.sqrt(2.0)


@dataclass(frozen=True)
class CoilRules:
    """The kit's rules that the coil is drawn to, in nm."""

    grid: int
    tm1_width: int
    tm1_space: int
    tm2_width: int
    tm2_space: int
    via_size: int
    via_space: int
    via_tm1_enclosure: int
    via_tm2_enclosure: int
    contact_size: int
    contact_space: int
    contact_enclosure: int


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


def coil_rules(technology, values: dict) -> CoilRules:
    """Widths and spacings of the top metals from the technology record, cuts from the kit's rule values."""
    top = technology.top_metal_rules
    return CoilRules(
        grid=nm(kit.rule(values, "grid")),
        tm1_width=nm(top.topmetal1_width_um),
        tm1_space=nm(top.topmetal1_space_um),
        tm2_width=nm(top.topmetal2_width_um),
        tm2_space=nm(top.topmetal2_space_um),
        via_size=nm(kit.rule(values, "TV2_a")),
        via_space=nm(kit.rule(values, "TV2_b")),
        via_tm1_enclosure=nm(kit.rule(values, "TV2_c")),
        via_tm2_enclosure=nm(kit.rule(values, "TV2_d")),
        contact_size=nm(kit.rule(values, "Cnt_a")),
        contact_space=nm(kit.rule(values, "Cnt_b1")),
        contact_enclosure=nm(kit.rule(values, "Cnt_c")),
    )


def up(value: float, grid: int) -> int:
    return int(math.ceil(value / grid - 1e-9)) * grid


def near(value: float, grid: int) -> int:
    return int(round(value / grid)) * grid


class Geometry:
    """Positions of one coil in nm, centred on the origin.

    Ring j (0 innermost) has its inner flats at +-inner[j] and its outer flats at +-outer[j]. Its 45-degree sides lie
    on |x| + |y| = inner_diagonal[j] and outer_diagonal[j], rounded up to the grid so that no side is narrower than w
    or closer than s.
    """

    def __init__(self, coil: Spiral, rules: CoilRules):
        g = rules.grid
        self.rules = rules
        self.w = nm(coil.w)
        self.s = nm(coil.s)
        self.pitch = self.w + self.s
        self.turns = coil.turns
        half_d = nm(coil.d) // 2
        self.inner = [half_d + j * self.pitch for j in range(self.turns)]
        self.outer = [h + self.w for h in self.inner]

        diagonal_width = up(self.w * ROOT2, g)
        diagonal_space = up(self.s * ROOT2, g)
        self.inner_diagonal, self.outer_diagonal = [], []
        corner = up(half_d * ROOT2, g)
        for _ in range(self.turns):
            self.inner_diagonal.append(corner)
            self.outer_diagonal.append(corner + diagonal_width)
            corner += diagonal_width + diagonal_space
        self.band = diagonal_width

        # via arrays on the ends that a crossing joins through TopMetal1
        enclosure = max(rules.via_tm1_enclosure, rules.via_tm2_enclosure)
        self.vias = max(1, (self.w - 2 * enclosure + rules.via_space) // (rules.via_size + rules.via_space))
        self.via_span = self.vias * rules.via_size + (self.vias - 1) * rules.via_space
        self.pad = self.via_span + 2 * enclosure

        # crossing offsets from the inner ring's flat, on the top side
        self.band_low = near(self.pitch / 2 + self.w / 2 - self.band / 2, g)
        self.band_high = self.band_low + self.band
        self.cut_end = up(self.w + self.s * ROOT2 - self.band_low, g)
        # the TopMetal1 pads run at least as far as the band, which outreaches the vias on a wide track
        self.reach = max(self.cut_end + self.pad, self.band_high)

        self.port_gap = up(self.s / 2, g)
        self.marker = self.outer[-1] + nm(MARKER_MARGIN_UM)
        self.marker_diagonal = near(self.marker * ROOT2, g)

    def leads(self) -> dict:
        """Each lead from the bottom flat of the outermost turn to its end past the marker."""
        end = -self.marker - nm(LEAD_OUT_UM)
        top = -self.outer[-1] + self.w
        return {"LA": box(-self.port_gap - self.w, end, -self.port_gap, top),
                "LB": box(self.port_gap, end, self.port_gap + self.w, top)}

    def stubs(self) -> dict:
        """The part of each lead outside the marker, where the level above joins it."""
        return {port: box(lead.left, lead.bottom, lead.right, -self.marker) for port, lead in self.leads().items()}

    def flat(self, j: int) -> int:
        """Half the length of ring j's straight inner edge on a flat."""
        return self.inner_diagonal[j] - self.inner[j]

    def crossing_side(self, j: int) -> int:
        """+1 where rings j and j + 1 cross on the top flats and -1 on the bottom, the ports taking the outer bottom."""
        return 1 if (self.turns - 2 - j) % 2 == 0 else -1

    def shortfall(self) -> int:
        """How much the innermost flat lacks for the crossings or the port gap, in nm; zero where all fit."""
        needed = self.reach if self.turns > 1 else self.port_gap
        lacking = needed - self.flat(0)
        outer_flat = self.outer_diagonal[-1] - self.outer[-1]
        lacking = max(lacking, self.port_gap + self.w - outer_flat)
        return max(0, lacking)


def check(coil: Spiral, rules: CoilRules, where: str = "spiral") -> None:
    """Refuse a coil that breaks a kit rule, lies off the grid or has no room for its crossings, naming the field."""
    spiral.check(coil, rules.tm2_width / 1000, rules.tm2_space / 1000, where)
    spiral.check_grid(coil, rules.grid / 1000, where)

    # the crossings run w wide and s apart on TopMetal1, and carry a TopVia2 across each track
    enclosure = max(rules.via_tm1_enclosure, rules.via_tm2_enclosure)
    least = max(rules.tm1_width, rules.via_size + 2 * enclosure)
    if nm(coil.w) < least:
        raise InputError(f"{where}.w: {coil.w:g} um is under the {least / 1000:g} um that the kit's TM1.a and a "
                         "TopVia2 with its enclosures need in a crossing")
    if nm(coil.s) < rules.tm1_space:
        raise InputError(f"{where}.s: {coil.s:g} um is under the kit's rule TM1.b ({rules.tm1_space / 1000:g} um)")

    if Geometry(coil, rules).shortfall():
        what = "crossings" if coil.turns > 1 else "port gap"
        raise InputError(f"{where}.d: {coil.d:g} um has no room for the {what} of a {coil.turns}-turn coil at "
                         f"w {coil.w:g} um and s {coil.s:g} um; it needs at least {minimum_d(coil, rules):g} um")


def minimum_d(coil: Spiral, rules: CoilRules) -> float:
    """The least inner diameter, in steps of two grid points, at which the crossings and the port gap fit."""
    step = 2 * rules.grid

    def lacking(d):
        return Geometry(Spiral(coil.w, coil.s, d / 1000, coil.turns), rules).shortfall()

    # the straight part of a flat grows by about 0.41 of the half diameter
    d = step
    while short := lacking(d):
        d += max(step, up(2 * short / (ROOT2 - 1), step))
    while d > step and not lacking(d - step):
        d -= step
    return round(d / 1000, 4)


def octagon(flat: int, diagonal: int) -> db.Polygon:
    corner = diagonal - flat
    points = [(flat, corner), (corner, flat), (-corner, flat), (-flat, corner),
              (-flat, -corner), (-corner, -flat), (corner, -flat), (flat, -corner)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def box(x1: int, y1: int, x2: int, y2: int) -> db.Box:
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def crossing(geometry: Geometry, j: int):
    """TopMetal2 to cut and to add, TopMetal1 and TopVia2 of the crossing between rings j and j + 1.

    Drawn on the top flats and mirrored for the bottom. TopMetal2 joins ring j's left half to ring j + 1's right half
    along a 45-degree band, and TopMetal1 joins ring j's right half to ring j + 1's left half under it.
    """
    r, w, s, p = geometry.rules, geometry.w, geometry.s, geometry.pitch
    low, high, end, reach = geometry.band_low, geometry.band_high, geometry.cut_end, geometry.reach
    a = geometry.inner[j]
    top = a + p + w

    def band(sign):
        return db.Polygon([db.Point(sign * x, y) for x, y in
                           ((-low, a), (top - a - low, top), (top - a - high, top), (-high, a))])

    cut = db.Region()
    cut.insert(box(-low, a - s // 2, end, a + w + s // 2))
    cut.insert(box(-end, a + p - s // 2, top - a - high, top + s // 2))

    metal2 = db.Region(band(1))

    metal1 = db.Region(band(-1))
    metal1.insert(box(0, a, reach, a + w))
    metal1.insert(box(-reach, a + p, 0, top))
    metal1.merge()

    vias = db.Region()
    enclosure = max(r.via_tm1_enclosure, r.via_tm2_enclosure)
    for x0, y0 in ((end + enclosure, a + (w - geometry.via_span) // 2),
                   (-end - geometry.pad + enclosure, a + p + (w - geometry.via_span) // 2)):
        x0, y0 = near(x0, r.grid), near(y0, r.grid)
        for i in range(geometry.vias):
            for k in range(geometry.vias):
                x = x0 + i * (r.via_size + r.via_space)
                y = y0 + k * (r.via_size + r.via_space)
                vias.insert(box(x, y, x + r.via_size, y + r.via_size))

    if geometry.crossing_side(j) < 0:
        flip = db.Trans(db.Trans.M0)
        cut, metal2, metal1, vias = (region.transformed(flip) for region in (cut, metal2, metal1, vias))
    return cut, metal2, metal1, vias


@dataclass
class Drawn:
    layout: db.Layout
    cell: db.Cell
    geometry: Geometry


def draw(coil: Spiral, rules: CoilRules, name: str = CELL, instance: str = INSTANCE) -> Drawn:
    """The coil with its marker and substrate tie, drawn as the cell name in a new layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    geometry = place(cell, coil, rules, db.Trans(), instance)
    index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
    substrate_tie(cell, index, rules, -geometry.marker, -geometry.marker)
    return Drawn(layout, cell, geometry)


def place(cell: db.Cell, coil: Spiral, rules: CoilRules, placement: db.Trans, instance: str = INSTANCE,
          names: dict | None = None) -> Geometry:
    """The coil and its marker drawn into cell through placement, each stub labelled with names[port] on TopMetal2.

    The IND pins keep the texts LA and LB whatever the stubs are called, because the kit's deck finds the ports by
    those texts.
    """
    check(coil, rules)
    geometry = Geometry(coil, rules)
    layout = cell.layout()
    index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
    names = names or {"LA": "LA", "LB": "LB"}
    g = geometry

    def insert(layer, shape):
        cell.shapes(index[layer]).insert(shape.transformed(placement))

    # rings
    metal2 = db.Region()
    for j in range(g.turns):
        ring = db.Region(octagon(g.outer[j], g.outer_diagonal[j]))
        metal2 += ring - db.Region(octagon(g.inner[j], g.inner_diagonal[j]))

    # crossings
    metal1, vias, joins = db.Region(), db.Region(), db.Region()
    for j in range(g.turns - 1):
        cut, band, under, cuts = crossing(g, j)
        metal2 -= cut
        joins += band
        metal1 += under
        vias += cuts
    metal2 += joins

    # port gap and leads
    metal2 -= db.Region(box(-g.port_gap, -g.outer[-1] - 1, g.port_gap, -g.inner[-1] + 1))
    leads = g.leads()
    for lead in leads.values():
        metal2.insert(lead)
    metal2.merge()

    insert("TopMetal2", metal2)
    insert("TopMetal1", metal1)
    insert("TopVia2", vias)

    # pins on the marker's edge and on the stubs outside it
    reach = nm(PIN_REACH_UM)
    for port, stub in g.stubs().items():
        insert("IND.pin", box(stub.left, -g.marker - reach, stub.right, -g.marker + reach))
        insert("IND.text", db.Text(port, stub.center().x, -g.marker))
        insert("TopMetal2.pin", stub)
        insert("TopMetal2.text", db.Text(names[port], stub.center().x, stub.center().y))

    # marker, its name and the layers kept free of fill
    marker = octagon(g.marker, g.marker_diagonal)
    insert("IND", marker)
    insert("PWell.block", marker)
    for spec in NO_FILL:
        cell.shapes(layout.layer(*spec)).insert(marker.transformed(placement))
    insert("TEXT", db.Text("inductor2", 0, 0))
    insert("TEXT", db.Text(instance, 0, -2 * g.w))
    return geometry


def substrate_tie(cell: db.Cell, index: dict, rules: CoilRules, x0: int, y0: int) -> None:
    """A p+ tap in the corner that the octagonal marker leaves free, labelled sub."""
    size = nm(TAP_UM)
    active = box(x0, y0, x0 + size, y0 + size)
    margin = nm(TAP_PSD_MARGIN_UM)
    cell.shapes(index["Activ"]).insert(active)
    cell.shapes(index["pSD"]).insert(active.enlarged(margin, margin))
    cell.shapes(index["Metal1"]).insert(active)
    cell.shapes(index["Metal1.pin"]).insert(active)
    cell.shapes(index["Metal1.text"]).insert(db.Text("sub", active.center().x, active.center().y))

    inner = size - 2 * rules.contact_enclosure
    count = max(1, (inner + rules.contact_space) // (rules.contact_size + rules.contact_space))
    span = count * rules.contact_size + (count - 1) * rules.contact_space
    start = near(x0 + (size - span) / 2, rules.grid), near(y0 + (size - span) / 2, rules.grid)
    for i in range(count):
        for k in range(count):
            x = start[0] + i * (rules.contact_size + rules.contact_space)
            y = start[1] + k * (rules.contact_size + rules.contact_space)
            cell.shapes(index["Cont"]).insert(box(x, y, x + rules.contact_size, y + rules.contact_size))
