import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from pember_peak import cli
from pember_peak.cells import stage, stage_layout
from pember_peak.extraction import extract
from pember_peak.inputs import kit, ratings, spec, tech
from pember_peak.spirals import layout as spiral_layout, model as spiral_model
from pember_peak.inputs.kit import InputError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
SIZES = ROOT / "specs/cml_la.sizes.toml"
SHUNT = 'case = "B"\nl_p = "0 nH"\nk = 0.0\n'

IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

# what the coil draws over its own marker, and the body that the kit's deck reads inside it
MARKING = {IND, IND_PIN, IND_TEXT, TEXT, (46, 21)} | {spec_ for spec_ in spiral_layout.NO_FILL}
BODY = {stage_layout.LAYERS[name] for name in ("TopMetal2", "TopVia2", "TopMetal1")}
METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
          "TopVia2", "TopMetal2")
SHUNT_LAYERS = ("Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def spec_with(folder: Path, peaking: str) -> Path:
    """The specification in folder, beside its sizes file with the [peaking] table's case, l_p and k replaced, and
    every stage's l_s too when peaking gives one."""
    text = SIZES.read_text()
    fields = dict(line.split(" = ", 1) for line in peaking.splitlines())
    found = re.search(r'^case = .*\nl_p = .*\nk = .*\n', text, re.MULTILINE)
    assert found, "the sizes file's [peaking] table no longer reads case, l_p and k in that order"
    text = text.replace(found.group(0), f"case = {fields['case']}\nl_p = {fields['l_p']}\nk = {fields['k']}\n")
    assert len(re.findall(r"^l_s = .*$", text, re.MULTILINE)) == 3, "the sizes file no longer gives three l_s"
    folder.mkdir(parents=True, exist_ok=True)
    if "l_s" in fields:
        text = re.sub(r"^l_s = .*$", f"l_s = {fields['l_s']}", text, flags=re.MULTILINE)
    (folder / SIZES.name).write_text(text)
    path = folder / SPEC.name
    path.write_text(SPEC.read_text())
    return path


@pytest.fixture(scope="module")
def peaked(tmp_path_factory):
    return spec.load(spec_with(tmp_path_factory.mktemp("peaked"), SHUNT)).stages[0]


@pytest.fixture(scope="module")
def coil_rules():
    return spiral_layout.coil_rules(tech.load(), kit.drc_rules(kit.kit_root()))


@pytest.fixture(scope="module")
def drawn(peaked, coil_rules):
    root = kit.kit_root()
    return stage_layout.draw(peaked.sizes, root, kit.drc_rules(root), peaked.coil, coil_rules)


def region(layout: db.Layout, layer) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def texts(layout: db.Layout, layer) -> list:
    return extract.texts(layout, layout.top_cell(), layer)


def coils(layout: db.Layout, coil, coil_rules) -> dict:
    """Each drawn coil by its instance name: its marker, its placement and its two stubs, found from the GDS alone."""
    geometry = spiral_layout.Geometry(coil, coil_rules)
    names = texts(layout, TEXT)
    ports = texts(layout, IND_TEXT)
    pins = region(layout, IND_PIN)
    metal = region(layout, stage_layout.LAYERS["TopMetal2"])
    found = {}
    for marker in region(layout, IND).each_merged():
        inside = [name for name, point in names if marker.inside(point)]
        assert "inductor2" in inside
        (name,) = [text for text in inside if text != "inductor2"]
        near = marker.bbox().enlarged(10, 10)
        point = {port: position for port, position in ports if near.contains(position)}
        assert sorted(point) == ["LA", "LB"]

        # in the coil's own frame LA's text sits at (-a, -m) and LB's at (a, -m)
        a = geometry.port_gap + geometry.w // 2
        m = geometry.marker
        centre = marker.bbox().center()
        placement = [trans for trans in (db.Trans(code % 4, code >= 4, centre.x, centre.y) for code in range(8))
                     if trans * db.Point(-a, -m) == point["LA"] and trans * db.Point(a, -m) == point["LB"]]
        assert len(placement) == 1, f"{name}: no placement of the coil puts LA and LB where the GDS has them"

        stubs = {}
        for port in ("LA", "LB"):
            pin = [polygon for polygon in pins.each_merged() if polygon.inside(point[port])]
            assert len(pin) == 1
            stubs[port] = (db.Region(pin[0]) - db.Region(marker)) & metal
        found[name] = {"marker": marker, "placement": placement[0], "stubs": stubs}
    return found


def alone(coil, coil_rules, placement: db.Trans) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    spiral_layout.place(layout.create_cell("coil"), coil, coil_rules, placement)
    return layout


def schematic_coils(text: str) -> dict:
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[4] == "inductor2":
            found[words[0]] = tuple(words[1:4])
    return found


def test_schematic_puts_each_spiral_between_vdd_and_its_load(peaked):
    text = stage.spice(peaked.sizes, "test", peaked.peaking, peaked.coil)
    lines = text.splitlines()
    coil = peaked.coil
    parameters = f"w={coil.w:g}u s={coil.s:g}u d={coil.d:g}u nr_r={coil.turns}"
    load = f"w={peaked.sizes.load_w:g}u l={peaked.sizes.load_l:g}u"
    assert f"XLSA vdd topn vss inductor2 {parameters}" in lines
    assert f"XLSB vdd topp vss inductor2 {parameters}" in lines
    assert f"XRA topn outn vss rppd {load}" in lines
    assert f"XRB topp outp vss rppd {load}" in lines
    assert not [line for line in lines if line.startswith("XR") and " vdd " in line]


def test_schematic_of_case_b_without_its_coil_is_refused(peaked):
    with pytest.raises(InputError, match=r"^spiral: case B \(shunt\) needs the stage's coil"):
        stage.spice(peaked.sizes, "test", peaked.peaking, None)


def test_every_branch_is_within_its_rating_and_past_the_tightest_fails(drawn, peaked):
    _, branches = drawn
    rated = peaked.sizes.rated_current
    names = {branch.name for branch in branches}
    path = ["vdd rail", "vdd lead", "spiral track", "spiral underpass", "spiral TopVia2", "top lead", "top head pad",
            "top head Via1", "load head contact", "rppd body"]
    path += [f"{drop} {layer}" for drop in ("vdd drop", "top drop") for pair in stage_layout.DROP for layer in pair
             if layer != "TopMetal2"]
    assert sorted(set(path) - names) == []
    assert "vdd head Via1" not in names

    assert ratings.over_rating(branches, rated) == []
    tightest = ratings.headroom(branches, rated)
    past = tightest.capacity_ma / tightest.share * 1.001
    assert ratings.over_rating(branches, past)[0] == tightest

    # the spiral's own path, from the vdd rail to the top head, past its tightest branch
    own = [branch for branch in branches if branch.name in path]
    nearest = ratings.headroom(own, rated)
    past = nearest.capacity_ma / nearest.share * 1.001
    assert ratings.over_rating(own, past)[0] == nearest
    print(f"tightest {tightest.name} {tightest.capacity_ma:.2f} mA; on the spiral's path {nearest.name} "
          f"{nearest.capacity_ma:.2f} mA, at {rated:g} mA rated")


@pytest.mark.parametrize("current", [0.5, 3.0, 5.0, 12.0])
def test_drops_carry_the_current_they_are_planned_for(current):
    rules = stage_layout.Rules(kit.drc_rules(kit.kit_root()))
    side, arrays = stage_layout.drop_plan(rules, current, 2.0)
    for metal, cut in stage_layout.DROP:
        columns, rows = arrays[cut]
        size, space, enclosure = stage_layout.cut_rules(rules, cut, columns, rows)
        assert ratings.capacity_ma(cut, columns * rows) >= current
        assert max(columns, rows) * size + (max(columns, rows) - 1) * space + 2 * enclosure <= side + 1e-9
        assert ratings.capacity_ma(metal, side) >= current
    assert ratings.capacity_ma("Metal2", side) >= current


def test_markers_are_clear_of_every_shape_but_their_own_coil(drawn, peaked, coil_rules):
    layout, _ = drawn
    found = coils(layout, peaked.coil, coil_rules)
    assert sorted(found) == ["XLSA", "XLSB"]
    markers = region(layout, IND)
    assert markers.merged().count() == 2

    for one in found.values():
        marker = db.Region(one["marker"])
        own = alone(peaked.coil, coil_rules, one["placement"])
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            if key in MARKING:
                continue
            inside = db.Region(layout.top_cell().begin_shapes_rec(index)) & marker
            if key in BODY:
                expected = region(own, key) & marker
                assert (inside ^ expected).is_empty(), f"{key} inside a marker differs from the coil drawn alone"
            else:
                assert inside.is_empty(), f"{key} has shapes inside a marker"


def test_lead_stubs_carry_the_schematic_nets(drawn, peaked, coil_rules):
    layout, _ = drawn
    nets = schematic_coils(stage.spice(peaked.sizes, "test", peaked.peaking, peaked.coil))
    assert nets == {"XLSA": ("vdd", "topn", "vss"), "XLSB": ("vdd", "topp", "vss")}
    labels = texts(layout, TOPMETAL2_TEXT)
    pins = region(layout, TOPMETAL2_PIN)
    for name, one in coils(layout, peaked.coil, coil_rules).items():
        for port, net in zip(("LA", "LB"), nets[name]):
            stub = one["stubs"][port]
            assert not stub.is_empty(), f"{name} {port} leaves no stub outside its marker"
            on_stub = [text for text, point in labels if stub.bbox().contains(point)]
            assert on_stub == [net], f"{name} {port}: labels {on_stub}, the schematic has {net}"
            assert (stub - pins).is_empty(), f"{name} {port}: the stub is not wholly on TopMetal2's pin layer"


def test_la_leads_reach_vdd_and_lb_leads_their_own_top_heads(drawn, peaked, coil_rules):
    layout, _ = drawn
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    markers = db.Region(top.begin_shapes_rec(layout.layer(*IND)))

    # the coil bodies are cut out as the kit's deck does, so that LA and LB are not joined through the turns
    layers = []
    for name in METALS:
        shapes = l2n.make_layer(layout.layer(*stage_layout.LAYERS[name]), name)
        if stage_layout.LAYERS[name] in BODY:
            shapes = shapes - markers
            l2n.register(shapes, f"{name}_outside")
        layers.append(shapes)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(layers[-1])
    l2n.extract_netlist()

    def net(layer_name, point: db.DPoint):
        found = l2n.probe_net(layers[METALS.index(layer_name)], point)
        assert found is not None, f"nothing on {layer_name} at {point}"
        return found.cluster_id

    (vdd_point,) = [point for text, point in texts(layout, stage_layout.LAYERS["Metal2.text"]) if text == "vdd"]
    vdd = net("Metal2", vdd_point.to_dtype(layout.dbu))

    heads = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("rppd"):
            boxes = stage_layout.pcell_boxes(layout, instance.cell, "Metal1")
            high = max(boxes, key=lambda box: box.top).transformed(instance.dcplx_trans)
            heads[instance.dbbox().center().x] = net("Metal1", high.center())
    outn_head, outp_head = (heads[x] for x in sorted(heads))

    found = coils(layout, peaked.coil, coil_rules)
    for name, head in (("XLSA", outn_head), ("XLSB", outp_head)):
        stubs = found[name]["stubs"]
        la = net("TopMetal2", stubs["LA"].bbox().center().to_dtype(layout.dbu))
        lb = net("TopMetal2", stubs["LB"].bbox().center().to_dtype(layout.dbu))
        assert la == vdd, f"{name} LA is not on vdd"
        assert lb == head, f"{name} LB is not on its load's top head"
        assert lb != vdd
    assert outn_head != outp_head


def test_coupling_between_the_spirals_is_under_two_percent(drawn, peaked, coil_rules):
    layout, _ = drawn
    values = spiral_model.coefficients(tech.load())
    line = spiral_model.centre_line(peaked.coil, values)

    def placed(trans: db.Trans) -> list:
        moved = []
        for segment in line:
            ends = []
            for x, y, z in (segment.start, segment.end):
                point = trans.to_dtype(layout.dbu) * db.DPoint(x, y)
                ends.append((point.x, point.y, z))
            moved.append(spiral_model.Segment(ends[0], ends[1], segment.width, segment.thickness))
        return moved

    found = coils(layout, peaked.coil, coil_rules)
    first, second = (placed(found[name]["placement"]) for name in ("XLSA", "XLSB"))
    own = spiral_model.filament_inductance(first)
    other = spiral_model.filament_inductance(second)
    assert own == pytest.approx(other, rel=1e-6)
    mutual = (spiral_model.filament_inductance(first + second) - own - other) / 2
    coupling = mutual / math.sqrt(own * other)
    print(f"L {own * 1e9:.3f} nH each, M {mutual * 1e12:.2f} pH, k {coupling:+.4f}")
    assert abs(coupling) < 0.02


def test_the_two_sides_mirror_each_other(drawn, peaked, coil_rules):
    layout, _ = drawn
    found = coils(layout, peaked.coil, coil_rules)
    left, right = (found[name]["marker"].bbox().center() for name in ("XLSA", "XLSB"))
    assert left.y == right.y
    mirror = db.Trans(2, True, left.x + right.x, 0)
    for name in SHUNT_LAYERS:
        shapes = region(layout, stage_layout.LAYERS[name])
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), f"{name} differs between the two sides"


def test_build_draws_case_b_and_keeps_case_a(tmp_path):
    path = spec_with(tmp_path / "b", SHUNT)
    out = tmp_path / "peaked"
    assert cli.main(["build", str(path), "--out", str(out)]) == 0
    assert schematic_coils((out / "cells/cml_stage1.spice").read_text()) == {
        "XLSA": ("vdd", "topn", "vss"), "XLSB": ("vdd", "topp", "vss")}
    drawn = db.Layout()
    drawn.read(str(out / "build/gds/cml_stage1.gds"))
    assert region(drawn, IND).merged().count() == 2

    plain_spec = spec_with(tmp_path / "a", 'case = "A"\nl_p = "0 nH"\nl_s = "0 nH"\nk = 0.0\n')
    plain = tmp_path / "plain"
    assert cli.main(["build", str(plain_spec), "--out", str(plain)]) == 0
    assert schematic_coils((plain / "cells/cml_stage1.spice").read_text()) == {}
    drawn = db.Layout()
    drawn.read(str(plain / "build/gds/cml_stage1.gds"))
    assert region(drawn, IND).is_empty()


@pytest.mark.parametrize("peaking, case", [
    ('case = "C"\nl_p = "0.4 nH"\nl_s = "1.66 nH"\nk = 0.0\n', "case C (shunt-series)"),
    ('case = "D"\nl_p = "1 nH"\nl_s = "1 nH"\nk = 0.3\n', "case D (symmetric transformer)"),
])
def test_build_refuses_the_cases_it_does_not_draw(tmp_path, capsys, peaking, case):
    path = spec_with(tmp_path, peaking)
    out = tmp_path / "project"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert f"peaking.case: {case} is not drawn yet" in message
    assert "draws case A (none) and case B (shunt)" in message
    assert not out.exists()
