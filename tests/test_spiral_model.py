import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from pember_peak.inputs import tech
from pember_peak.simulation import ngspice
from pember_peak.spirals import field2d, model as spiral_model
from pember_peak.inputs.kit import InputError
from pember_peak.spirals.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
SPEC_COIL = Spiral(w=2.0, s=2.1, d=56.0, turns=4)
CORNER_PARAMETERS = ("rsh_tm2", "rsh_tm1", "rcut_tv2")


@pytest.fixture(scope="module")
def record():
    return tech.load()


@pytest.fixture(scope="module")
def values(record):
    return spiral_model.coefficients(record)


@pytest.fixture
def stack_copy(tmp_path, record):
    target = tmp_path / "stack.itf"
    shutil.copyfile(spiral_model.stack_path(record.root), target)
    return target


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{path.name} does not hold {old!r}"
    path.write_text(text.replace(old, new, 1))


# stack file

def test_stack_places_the_top_metals_on_the_dielectrics_below_them(values):
    # every dielectric listed after a conductor lies under it
    lines = [line.split() for line in values.stack.path.read_text().splitlines()
             if line.startswith(("DIELECTRIC", "CONDUCTOR"))]
    for name in ("TopMetal2", "TopMetal1"):
        after = lines[[words[1] for words in lines].index(name) + 1:]
        below = sum(float(words[2].split("=")[1]) for words in after if words[0] == "DIELECTRIC")
        assert values.stack.conductor(name).bottom == pytest.approx(below)
    assert values.height > values.gap > 0
    assert values.plate_permittivity > values.fringe_permittivity > 1


def test_missing_stack_file_fails_by_name(record, tmp_path):
    moved = dataclasses.replace(record, root=tmp_path)
    with pytest.raises(InputError, match=f"{tmp_path}/{spiral_model.STACK_FILE}: no such file"):
        spiral_model.coefficients(moved)


def test_garbled_stack_value_fails_by_line(stack_copy):
    edit(stack_copy, "THICKNESS=1.34   ER=4.1", "THICKNESS=1.34   ER=four")
    with pytest.raises(InputError, match=r"stack\.itf:\d+: ox5 ER = 'four' is not a number"):
        spiral_model.read_stack(stack_copy)


def test_garbled_stack_line_fails_by_line(stack_copy):
    edit(stack_copy, "CONDUCTOR TopMetal2         {", "CONDUCTOR TopMetal2         (")
    with pytest.raises(InputError, match=r"stack\.itf:\d+: .* is not a stack line"):
        spiral_model.read_stack(stack_copy)


def test_stack_without_topmetal2_fails_by_name(stack_copy):
    edit(stack_copy, "CONDUCTOR TopMetal2 ", "CONDUCTOR TopMetal9 ")
    stack = spiral_model.read_stack(stack_copy)
    with pytest.raises(InputError, match="stack.itf: has no CONDUCTOR TopMetal2"):
        stack.conductor("TopMetal2")


def test_stack_without_thickness_fails_by_line(stack_copy):
    edit(stack_copy, "{THICKNESS=4.8    ER=4.1 }", "{ER=4.1 }")
    with pytest.raises(InputError, match=r"stack\.itf:\d+: oxTopMetal1 has no THICKNESS"):
        spiral_model.read_stack(stack_copy)


# topvia2 values

EXTRACT = """\
extract
 style ngspice variants (),(high),(low)
variants ()
 contact via6 1100
{first}
{second}
variants *
 contact via5 2200
end
"""
HIGH = "variants (high)\n contact via6 2200"
LOW = "variants (low)\n contact via6 500"


@pytest.mark.parametrize("first, second", [(HIGH, LOW), (LOW, HIGH)])
def test_cut_resistance_follows_the_variant_in_either_order(tmp_path, first, second):
    path = tmp_path / "extract.tech"
    path.write_text(EXTRACT.format(first=first, second=second))
    assert spiral_model.read_cut_resistance(path, "via6") == {"": 1.1, "high": 2.2, "low": 0.5}


def test_cut_resistance_missing_in_a_variant_fails_by_name(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text(EXTRACT.format(first=HIGH, second=""))
    with pytest.raises(InputError, match=r"extract\.tech: no contact resistance for via6 in variant \(low\)"):
        spiral_model.read_cut_resistance(path, "via6")


def test_corner_values_follow_the_record(values):
    assert all(low < typical < high for low, typical, high in
               zip(values.corner("best"), values.corner("typical"), values.corner("worst")))
    with pytest.raises(InputError, match="no corner 'slow'"):
        values.corner("slow")


# geometry

def test_geometry_parses_instance_parameters():
    assert spiral_model.parse_geometry("w=2u s=2.1u d=56u nr_r=4") == SPEC_COIL


@pytest.mark.parametrize("text, message", [
    ("w=2u s=2.1u d=56x nr_r=4", "d = '56x' is not a number"),
    ("w=2u s=2.1u d=56u", "no nr_r"),
    ("w=2u s=2.1u d=56u nr_r=4.5", "nr_r = '4.5' is not a whole number"),
    ("w=2u s=2.1u d=56u nr_r=4 l=1n", "l is not one of w, s, d, nr_r"),
    ("w=2u w=3u s=2.1u d=56u nr_r=4", "w is given twice"),
    ("w=2u s=2.1u d 56u nr_r=4", "'d' is not name=value"),
    ("w=2u s=2.1u d=-5u nr_r=4", "coil d: -5 um; it must be more than zero"),
    ("w=2u s=2.1u d=56u nr_r=0", "at least one whole turn"),
])
def test_geometry_that_does_not_parse_fails(text, message):
    with pytest.raises(InputError, match=message):
        spiral_model.parse_geometry(text)


@pytest.mark.parametrize("coil", [SPEC_COIL, Spiral(w=3.0, s=2.1, d=120.0, turns=5)], ids=["spec", "wide"])
def test_across_capacitance_agrees_with_the_2d_solve(values, coil):
    model = spiral_model.across_capacitance(coil, values)
    solved = spiral_model.solved_across_capacitance(coil, values)
    print(f"\n{coil}: across {model * 1e15:.2f} fF, with the 2-D solve's couplings {solved * 1e15:.2f} fF "
          f"({model / solved - 1:+.1%})")
    assert model == pytest.approx(solved, rel=0.10)


def test_a_single_turn_has_no_capacitance_across(values):
    coil = Spiral(w=2.0, s=2.1, d=56.0, turns=1)
    assert spiral_model.across_capacitance(coil, values) == 0.0
    assert spiral_model.solved_across_capacitance(coil, values) == 0.0


def test_sidewall_fit_passes_through_both_solves(values, record):
    rules = record.top_metal_rules
    for space in (rules.topmetal2_space_um, 2 * rules.topmetal2_space_um):
        solved = spiral_model.line_coupling(values.stack, values.height, values.thickness,
                                            rules.topmetal2_width_um, space)
        assert values.sidewall_af / (space + values.sidewall_offset_um) == pytest.approx(solved, rel=1e-9)


# inductance against the filament sum

def test_filament_mutual_matches_grover_for_parallel_filaments():
    length, distance, size = 50.0, 4.1, 1e-3
    pair = [spiral_model.Segment((0, 0, 0), (length, 0, 0), size, size),
            spiral_model.Segment((0, distance, 0), (length, distance, 0), size, size)]
    alone = spiral_model.filament_inductance(pair[:1])
    ratio = length / distance
    grover = 2e-13 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert (spiral_model.filament_inductance(pair) - 2 * alone) / 2 == pytest.approx(grover, rel=1e-6)


@pytest.mark.parametrize("coil", spiral_model.SWEEP, ids=str)
def test_model_inductance_matches_the_filament_sum(values, coil):
    model = spiral_model.inductance(coil, values)
    filaments = spiral_model.filament_inductance(spiral_model.centre_line(coil, values))
    print(f"\n{coil}: model {model * 1e9:.3f} nH, filament sum {filaments * 1e9:.3f} nH, {model / filaments - 1:+.1%}")
    assert model == pytest.approx(filaments, rel=0.05)


@pytest.mark.parametrize("coil", spiral_model.SWEEP, ids=str)
def test_filament_sum_agrees_with_the_volume_sum(values, coil):
    segments = spiral_model.centre_line(coil, values)
    filaments = spiral_model.filament_inductance(segments)
    volume = spiral_model.volume_inductance(segments, across=2, through=3)
    print(f"\n{coil}: filament sum {filaments * 1e9:.3f} nH, volume sum {volume * 1e9:.3f} nH, "
          f"{filaments / volume - 1:+.1%}")
    assert filaments == pytest.approx(volume, rel=0.05)


def test_volume_sum_of_one_bar_is_its_self_inductance():
    bar = [spiral_model.Segment((0, 0, 0), (50.0, 0, 0), 2.0, 3.0)]
    size = 5.0
    ruehli = 2e-13 * 50.0 * (math.log(2 * 50.0 / size) + 0.5 + 0.2235 * size / 50.0)
    assert spiral_model.volume_inductance(bar, across=8, through=12) == pytest.approx(ruehli, rel=0.01)
    assert spiral_model.volume_inductance(bar) == pytest.approx(ruehli, rel=0.01)


def test_volume_sum_of_two_filaments_far_apart_is_grover():
    length, distance, size = 50.0, 4.1, 1e-3
    pair = [spiral_model.Segment((0, 0, 0), (length, 0, 0), size, size),
            spiral_model.Segment((0, distance, 0), (length, distance, 0), size, size)]
    alone = spiral_model.volume_inductance(pair[:1], across=1, through=1)
    ratio = length / distance
    grover = 2e-13 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert (spiral_model.volume_inductance(pair, across=1, through=1) - 2 * alone) / 2 == pytest.approx(
        grover, rel=1e-6)


def test_current_sheet_matches_the_filament_sum_of_flat_strips(values):
    flat = [dataclasses.replace(segment, thickness=0.01)
            for segment in spiral_model.centre_line(SPEC_COIL, values)]
    sheet = spiral_model.sheet_inductance(SPEC_COIL)
    filaments = spiral_model.filament_inductance(flat)
    print(f"\nspec coil as flat strips: sheet {sheet * 1e9:.3f} nH, filament sum {filaments * 1e9:.3f} nH")
    assert sheet == pytest.approx(filaments, rel=0.05)


# capacitance against the 2-d solve

def test_field_solve_converges(values):
    coarse = spiral_model.solved_bundle_capacitance(4, 2.0, 2.0, values)
    fine = spiral_model.solved_bundle_capacitance(4, 2.0, 2.0, values, field2d.Grid().halved())
    assert coarse == pytest.approx(fine, rel=0.01)


def test_field_solve_gives_the_plate_of_a_wide_conductor():
    layers = [field2d.Layer(0.0, 1.0, 4.0), field2d.Layer(1.0, 50.0, 4.0)]
    width = 400.0
    solved = field2d.capacitance(layers, [field2d.Box(0.0, width, 1.0, 1.5)])
    plate = field2d.EPSILON0_AF_UM * 4.0 * width / 1.0
    assert 1.0 < solved / plate < 1.05


@pytest.mark.parametrize("count", [1, 2, 4, 6])
def test_bundle_expression_matches_the_field_solve(values, count):
    width = count * 2.0 + (count - 1) * 2.0
    expression = spiral_model.bundle_capacitance(width, values) / count
    solved = spiral_model.solved_bundle_capacitance(count, 2.0, 2.0, values) / count
    print(f"\n{count} lines at w = s = 2 um: expression {expression:.1f}, solve {solved:.1f} aF/um per line")
    assert expression == pytest.approx(solved, rel=0.10)


@pytest.mark.parametrize("coil", spiral_model.SWEEP, ids=lambda coil: f"w{coil.w:g}-d{coil.d:g}-n{coil.turns}")
def test_coil_capacitance_matches_the_field_solve(values, coil):
    expression = spiral_model.substrate_capacitance(coil, values)
    solved = spiral_model.solved_substrate_capacitance(coil, values)
    assert expression == pytest.approx(solved, rel=0.10)


# the ngspice library

def resistor_corner(record, section: str = "res_typ") -> str:
    """The library picks a written coil's metal corner by the resistor corner's rsh_rppd, which every deck loads."""
    return f".lib {record.root / 'libs.tech/ngspice/models/cornerRES.lib'} {section}"


GEOMETRIES = spiral_model.SWEEP + (Spiral(w=2.0, s=2.1, d=25.84, turns=2),)


@pytest.mark.slow
def test_library_matches_the_python_model(record, values, tmp_path):
    library = tmp_path / "inductor2.spice"
    spiral_model.write_library(library, record)
    assert library.read_text().startswith("* generated by pember_peak.spirals.model")

    cases = [(coil, "typical") for coil in GEOMETRIES]
    cases += [(coil, corner) for coil in GEOMETRIES[5:8] for corner in ("best", "worst")]
    lines = [f"inductor2 against the python model\n{resistor_corner(record)}\n.include {library}"]
    readout = []
    for number, (coil, corner) in enumerate(cases):
        sheets = " ".join(f"{name}={value!r}" for name, value in zip(CORNER_PARAMETERS, values.corner(corner)))
        lines.append(f"X{number} 0 0 0 inductor2 w={coil.w}u s={coil.s}u d={coil.d}u nr_r={coil.turns} {sheets}")
        for name, element, quantity in (("l", "l.x{}.l1", "inductance"), ("r", "r.x{}.r1", "resistance"),
                                        ("across", "c.x{}.c1", "capacitance"), ("end", "c.x{}.c2", "capacitance"),
                                        ("sub", "r.x{}.r2", "resistance"), ("silicon", "c.x{}.c4", "capacitance")):
            readout += [f"let {name}_{number} = @{element.format(number)}[{quantity}]", f"print {name}_{number}"]
    deck = "\n".join(lines + [".control", "op", *readout, ".endc", ".end", ""])
    run = ngspice.run(deck, expect=[f"l_{number}" for number in range(len(cases))])

    for number, (coil, corner) in enumerate(cases):
        model = spiral_model.elements(coil, values, corner)
        found = {name: run.values[f"{name}_{number}"] for name in ("l", "r", "across", "end", "sub", "silicon")}
        assert found["l"] == pytest.approx(model.inductance, rel=1e-5)
        assert found["r"] == pytest.approx(model.resistance, rel=1e-5)
        assert found["across"] == pytest.approx(model.across, rel=1e-5, abs=1e-21)
        assert found["end"] == pytest.approx(model.to_substrate / 2, rel=1e-5)
        assert found["sub"] == pytest.approx(model.substrate, rel=1e-5)
        assert found["silicon"] == pytest.approx(model.silicon, rel=1e-5)


@pytest.mark.slow
def test_library_impedance_at_low_frequency(record, values, tmp_path):
    library = tmp_path / "inductor2.spice"
    spiral_model.write_library(library, record)
    deck = f"""inductor2 impedance
{resistor_corner(record)}
.include {library}
X1 a 0 0 inductor2 w=2u s=2.1u d=56u nr_r=4
I1 0 a dc 0 ac 1
.control
ac lin 1 1meg 1meg
let resistive = real(v(a))
let reactive = imag(v(a))
print resistive
print reactive
.endc
.end
"""
    run = ngspice.run(deck, expect=["resistive", "reactive"])

    # LB and sub grounded: the coil, the capacitance across it and LA's substrate branch in parallel
    model = spiral_model.elements(SPEC_COIL, values)
    omega = 2 * math.pi * 1e6
    admittance = (1 / (model.resistance + 1j * omega * model.inductance) + 1j * omega * model.across
                  + 1 / (1 / (1 / model.substrate + 1j * omega * model.silicon)
                         + 1 / (1j * omega * model.to_substrate / 2)))
    assert run.values["resistive"] == pytest.approx((1 / admittance).real, rel=1e-5)
    assert run.values["reactive"] == pytest.approx((1 / admittance).imag, rel=1e-5)


# the kit pcells' stated estimates

KIT_CELLS = ("inductor2", "inductor3")


@pytest.mark.xfail(strict=True, reason="the kit's stated lEstim is that of metal without thickness: the model, whose "
                   "3 um TopMetal2 lines 2 um wide the volume sum holds within 11 %, gives 24.6 pH against 33.3 pH "
                   "(inductor2) and 174 pH against 221.5 pH (inductor3)")
@pytest.mark.parametrize("cell", KIT_CELLS)
def test_model_inductance_agrees_with_the_kit_estimate(record, values, cell):
    coil, stated, _ = spiral_model.pcell_estimate(record.root, cell)
    model = spiral_model.inductance(coil, values)
    print(f"\n{cell} default {coil}: lEstim {stated * 1e12:.1f} pH, model {model * 1e12:.1f} pH "
          f"({model / stated - 1:+.1%})")
    assert model == pytest.approx(stated, rel=0.10)


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_inductance_estimate_is_that_of_metal_without_thickness(record, values, cell):
    coil, stated, _ = spiral_model.pcell_estimate(record.root, cell)
    segments = spiral_model.centre_line(coil, values)
    thick = spiral_model.volume_inductance(segments)
    thin = spiral_model.volume_inductance([dataclasses.replace(segment, thickness=0.01) for segment in segments],
                                          across=8, through=1)
    print(f"\n{cell} default: lEstim {stated * 1e12:.1f} pH, volume sum {thick * 1e12:.1f} pH with the metal's "
          f"thickness and {thin * 1e12:.1f} pH without, model {spiral_model.inductance(coil, values) * 1e12:.1f} pH")
    assert stated == pytest.approx(thin, rel=0.10)
    assert stated > 1.2 * thick


def drawn_region(layout, cell, layer) -> "db.Region":
    import klayout.db as db

    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_resistance_estimate_is_its_drawn_topmetal2(record, values, cell):
    import klayout.db as db

    from pember_peak.inputs import kit

    coil, _, stated = spiral_model.pcell_estimate(record.root, cell)
    kit.pcell_library(record.root)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell(cell, "SG13_dev", {})
    top, under, cut = values.corner("typical")
    squares = drawn_region(layout, pcell, (134, 0)).area() * 1e-6 / coil.w ** 2
    underpass = drawn_region(layout, pcell, (126, 0)).area() * 1e-6 / coil.w ** 2
    cuts = drawn_region(layout, pcell, (133, 0)).count()
    model = spiral_model.resistance(coil, values)
    print(f"\n{cell} default: rEstim {stated:.3f} ohm; drawn TopMetal2 {squares:.1f} sq, {squares * top:.3f} ohm; "
          f"TopMetal1 {underpass * under:.3f} ohm and {cuts} TopVia2 cuts {cuts * cut:.2f} ohm left out; "
          f"model {model:.3f} ohm for the coil between its ports")
    assert stated == pytest.approx(squares * top, rel=0.15)


def test_resistance_agrees_with_a_hand_sum_of_the_drawn_coil(record, values):
    from pember_peak.inputs import kit
    from pember_peak.spirals import layout as spiral_layout

    rules = spiral_layout.coil_rules(record, kit.drc_rules(record.root))
    drawn = spiral_layout.draw(SPEC_COIL, rules)
    layout = drawn.layout
    cell = layout.cell(spiral_layout.CELL)
    marker = drawn_region(layout, cell, spiral_layout.LAYERS["IND"])
    top, under, cut = values.corner("typical")
    width = SPEC_COIL.w
    track = (drawn_region(layout, cell, (134, 0)) & marker).area() * 1e-6 / width
    underpass = (drawn_region(layout, cell, (126, 0)) & marker).area() * 1e-6 / width
    cuts = drawn_region(layout, cell, (133, 0)).count()
    junctions = 2 * (SPEC_COIL.turns - 1)
    assert cuts % junctions == 0
    parts = {"TopMetal2": top * track / width, "TopMetal1": under * underpass / width,
             "TopVia2": junctions * cut / (cuts // junctions)}
    hand = sum(parts.values())
    model = spiral_model.resistance(SPEC_COIL, values)
    print(f"\nspec coil: {', '.join(f'{name} {ohm:.2f} ohm' for name, ohm in parts.items())}; hand sum {hand:.2f} ohm, "
          f"model {model:.2f} ohm ({model / hand - 1:+.1%})")
    assert model == pytest.approx(hand, rel=0.10)


# magic's value, recorded and not held

@pytest.mark.slow
def test_magic_extracts_the_plain_coil(values, tmp_path):
    extracted = spiral_model.magic_capacitance(SPEC_COIL, values, tmp_path / "magic")
    print(f"\nspec coil: Magic {extracted * 1e15:.2f} fF, model "
          f"{spiral_model.substrate_capacitance(SPEC_COIL, values) * 1e15:.2f} fF")
    assert extracted > 0


@pytest.mark.slow
@pytest.mark.parametrize("section, corner", [("res_bcs", "best"), ("res_typ", "typical"), ("res_wcs", "worst")])
def test_written_elements_follow_the_resistor_corner_and_short(record, values, section, corner, tmp_path):
    library = tmp_path / "inductor2.spice"
    spiral_model.write_library(library, record)
    found = {name: spiral_model.elements(SPEC_COIL, values, name) for name in spiral_model.CORNERS}
    written = (f"written_l={found['typical'].inductance!r} written_r={found['typical'].resistance!r} "
               f"written_r_best={found['best'].resistance!r} written_r_worst={found['worst'].resistance!r} caps_inside=0")
    deck = "\n".join([
        "inductor2 with written elements", resistor_corner(record, section), f".include {library}",
        f"X1 0 0 0 inductor2 w=2u s=2.1u d=56u nr_r=4 {written}",
        ".control", "op",
        "let l_open = @l.x1.l1[inductance]", "let r_open = @r.x1.r1[resistance]", "let c_open = @c.x1.c2[capacitance]",
        "print l_open r_open c_open",
        f"alterparam {spiral_model.SHORTED}=1", "reset", "op",
        "let l_shorted = @l.x1.l1[inductance]", "let r_shorted = @r.x1.r1[resistance]",
        "print l_shorted r_shorted",
        ".endc", ".end", ""])
    run = ngspice.run(deck, expect=["l_open", "r_open", "c_open", "l_shorted", "r_shorted"], folder=tmp_path / "run")
    assert run.values["l_open"] == pytest.approx(found["typical"].inductance, rel=1e-6)
    assert run.values["r_open"] == pytest.approx(found[corner].resistance, rel=1e-6)
    assert run.values["c_open"] == 0.0
    assert run.values["l_shorted"] <= 1e-18
    assert run.values["r_shorted"] <= 1e-6


def test_corner_thresholds_lie_between_the_kit_corners(record):
    low, high = spiral_model.corner_thresholds(record)
    rppd = record.rppd
    assert rppd.best.rppd_sheet_ohm_sq < low < rppd.typical.rppd_sheet_ohm_sq < high < rppd.worst.rppd_sheet_ohm_sq
