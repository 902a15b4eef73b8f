import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from pember_peak.inputs import sizes
from pember_peak.inputs.kit import InputError
from pember_peak.simulation import ngspice
from pember_peak.simulation.ngspice import SimulationError
from pember_peak.tables import gmid

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
GRID_BOUND = 0.01
FINGER_BOUND = 0.01
BETWEEN_BOUND = 0.02

OP = ("ide", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vdss", "vth")

# each finger's parameters as the own extraction wrote them, for the landed stage's 4 um pair fingers and for the
# middle of the plan of studies/stage_range.py (5.8 um pair and 9.3 um tail fingers)
EXTRACTED = {
    4.0: "w=4u ad=0.76p pd=4.38u as=1.36p ps=8.68u",
    5.8: "w=5.8u ad=1.102p pd=6.18u as=1.972p ps=12.28u",
    9.3: "w=9.3u ad=1.767p pd=9.68u as=3.162p ps=19.28u",
}

# a grid point in every axis (Vgs, Vds, Vsb, L, WF), and points halfway between grid points in every axis
GRID_POINT = (0.6, 0.4, 0.2, 0.16, 4.0)
BETWEEN = {
    "pair_tt27": ("tt27", 0.655, 0.45, 0.25, 0.18, 2.83),
    "pair_ss85": ("ss85", 0.755, 0.35, 0.15, 0.23, 5.8),
    "pair_fs-40": ("fs-40", 0.585, 0.55, 0.35, 0.145, 1.58),
    "knee_tt27": ("tt27", 0.475, 0.15, 0.55, 0.425, 7.75),
    "strong_tt27": ("tt27", 1.225, 0.9, 0.05, 0.23, 9.3),
}
# halfway between finger widths at the grid point of the other axes
FINGER_CASES = [(name, finger_um) for name in ("tt27", "ss-40", "ff85") for finger_um in gmid.MID_FINGERS_UM]

# errors from the run named in the manual, and their causes
BETWEEN_MISSES = {
    ("pair_ss85", "gds_id"): 0.0214,
    ("knee_tt27", "cgd_w"): 0.0515,
    ("knee_tt27", "cdd_w"): 0.0333,
    ("strong_tt27", "gds_id"): 0.0298,
}
PEAK = "gds_id peaks near l = 0.23 um, between the grid's 0.2 and 0.26 um"
KNEE = "the drain's capacitances turn at the knee between the grid's 0.1 and 0.2 V of Vds"
CAUSES = {"pair_ss85": PEAK, "strong_tt27": PEAK, "knee_tt27": KNEE}


def table(name: str) -> gmid.Table:
    try:
        return gmid.load(name, TABLES)
    except InputError as exc:
        refusal = str(exc)
    pytest.fail(f"the gm/ID tests need the built tables in {TABLES}: {refusal}", pytrace=False)


def drawn(finger_um: float) -> str:
    return gmid.read_diffusion().instance(finger_um)


def op_deck(name: str, vgs: float, vds: float, vsb: float, l_um: float, devices: tuple) -> str:
    """One .op with devices, each given as (instance name, node order, parameters), all on the same bias."""
    lines = [
        "* one operating point of sg13_lv_nmos for the gm/ID table tests",
        ngspice.header(gmid.corner(name)).rstrip("\n"),
        f"vsb s 0 dc {vsb:g}",
        f"vgs g s dc {vgs:g}",
        f"vds d s dc {vds:g}",
    ]
    lines += [f"{device} {nodes} 0 sg13_lv_nmos {parameters} l={l_um:g}u" for device, nodes, parameters in devices]
    lines += [".control", "op"]
    for device, _, _ in devices:
        for variable in OP:
            lines += [f"let {device}_{variable} = @n.{device}.nsg13_lv_nmos[{variable}]",
                      f'echo "{device}_{variable} = $&{device}_{variable}"']
    lines += ["let idrain = -i(vds)", 'echo "idrain = $&idrain"', ".endc", ".end", ""]
    return "\n".join(lines)


def expected(values: dict, width_um: float) -> dict:
    """The table's quantities from one .op, as the interface defines them."""
    ide = values["ide"]
    return {
        "id_w": ide / width_um,
        "gm_id": values["gm"] / ide,
        "gds_id": values["gds"] / ide,
        "cgg_w": (values["cgg"] + values["cgsol"] + values["cgdol"]) / width_um,
        "cgs_w": (values["cgs"] + values["cgsol"]) / width_um,
        "cgd_w": (values["cgd"] + values["cgdol"]) / width_um,
        "cdd_w": (values["cdd"] + values["cgdol"] + values["cjd"]) / width_um,
        "vdss": values["vdss"],
        "vth": values["vth"],
    }


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """The PSP variables of each device of a deck, summed over the devices except vdss and vth, and the drain
    source's current."""
    folder = tmp_path_factory.mktemp("gmid_op")
    done = {}

    def run(name: str, vgs: float, vds: float, vsb: float, l_um: float, devices: tuple) -> dict:
        key = (name, vgs, vds, vsb, l_um, devices)
        if key not in done:
            expect = [f"{device}_{variable}" for device, _, _ in devices for variable in OP] + ["idrain"]
            values = ngspice.run(op_deck(*key), expect=expect, folder=folder / f"run{len(done)}").values
            found = {variable: sum(values[f"{device}_{variable}"] for device, _, _ in devices) for variable in OP}
            found.update({variable: values[f"{devices[0][0]}_{variable}"] for variable in ("vdss", "vth")})
            found["idrain"] = values["idrain"]
            done[key] = found
        return done[key]

    return run


def finger_op(operating_point, name: str, vgs: float, vds: float, vsb: float, l_um: float, finger_um: float,
              count: int = 1) -> dict:
    """count single fingers in parallel, each drawn as one finger of a two-finger unit."""
    devices = tuple((f"x{index}", "d g s", drawn(finger_um)) for index in range(count))
    return operating_point(name, vgs, vds, vsb, l_um, devices)


def error(found: float, wanted: float) -> float:
    return abs(found / wanted - 1.0)


def lookup(one: gmid.Table, quantity: str, point: tuple) -> float:
    *bias, finger_um = point
    return one.at(quantity, *bias, finger_um=finger_um)


def between_cases():
    for case in BETWEEN:
        for quantity in gmid.QUANTITIES:
            miss = BETWEEN_MISSES.get((case, quantity))
            if miss is None:
                yield pytest.param(case, quantity, id=f"{case}-{quantity}")
            else:
                reason = (f"{quantity} is {100 * miss:.2f} % off the .op at {case} {BETWEEN[case][1:]}: "
                          f"{CAUSES[case]}")
                yield pytest.param(case, quantity, id=f"{case}-{quantity}",
                                   marks=pytest.mark.xfail(reason=reason, raises=AssertionError, strict=True))


# the drawn form of a finger

@pytest.mark.parametrize("finger_um", sorted(EXTRACTED))
def test_a_finger_is_drawn_as_the_own_extraction_writes_it(finger_um):
    assert drawn(finger_um) == EXTRACTED[finger_um]


def test_the_diffusion_lengths_are_the_kit_subcircuit_defaults():
    found = gmid.read_diffusion()
    assert (found.z1_um, found.z2_um) == (pytest.approx(0.34), pytest.approx(0.38))


def library_text(defaults: str) -> str:
    return ("* made up by tests/test_gmid.py\n.subckt sg13_lv_pmos d g s b\n+ z1=9e-6 z2=9e-6\n.ends\n"
            f".subckt sg13_lv_nmos d g s b\n+ w=0.35u l=0.34u ng=1\n+ {defaults}\n.ends\n")


@pytest.mark.parametrize("defaults, z1, z2", [
    ("as=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6", 0.34, 0.38),
    ("z2 = 0.4u z1 = 340n", 0.34, 0.4),
])
def test_the_diffusion_lengths_are_read_from_the_nmos_subcircuit(tmp_path, defaults, z1, z2):
    path = tmp_path / "sg13g2_moslv_mod.lib"
    path.write_text(library_text(defaults))
    found = gmid.read_diffusion(path)
    assert (found.z1_um, found.z2_um) == (pytest.approx(z1), pytest.approx(z2))


@pytest.mark.parametrize("text, message", [
    (library_text("z1=0.34e-6 wmin=0.15e-6"), "gives no z2"),
    (library_text("z1=0.34e-6 z2=wide"), "z2 = 'wide' is not a length"),
    (library_text("z1=-0.34e-6 z2=0.38e-6"), "z1 = '-0.34e-6' is not a diffusion length"),
    (library_text("z1=0.34e-6 z2=0.38e-6").replace(".subckt sg13_lv_nmos", ".subckt nokit_nmos"),
     "no .subckt sg13_lv_nmos"),
])
def test_a_garbled_model_library_is_refused_by_file(tmp_path, text, message):
    path = tmp_path / "sg13g2_moslv_mod.lib"
    path.write_text(text)
    with pytest.raises(InputError, match=rf"sg13g2_moslv_mod\.lib: .*{re.escape(message)}"):
        gmid.read_diffusion(path)


def test_a_missing_model_library_is_refused(tmp_path):
    with pytest.raises(InputError, match="the kit's MOS model library is missing"):
        gmid.read_diffusion(tmp_path / "sg13g2_moslv_mod.lib")


# the tables against ngspice

@pytest.mark.slow
@pytest.mark.parametrize("quantity", gmid.QUANTITIES)
@pytest.mark.parametrize("name", list(gmid.NAMES))
def test_each_quantity_at_a_grid_point_is_the_device_own_op(operating_point, name, quantity):
    *bias, finger_um = GRID_POINT
    wanted = expected(finger_op(operating_point, name, *GRID_POINT), finger_um)[quantity]
    found = lookup(table(name), quantity, GRID_POINT)
    assert error(found, wanted) <= GRID_BOUND, f"{name} {quantity}: table {found:.6g}, .op {wanted:.6g}"


@pytest.mark.slow
@pytest.mark.parametrize("name", list(gmid.NAMES))
def test_id_w_is_the_current_into_the_drain(operating_point, name):
    values = finger_op(operating_point, name, *GRID_POINT)
    found = lookup(table(name), "id_w", GRID_POINT) * GRID_POINT[-1]
    assert error(found, values["idrain"]) <= GRID_BOUND


@pytest.mark.slow
@pytest.mark.parametrize("case, quantity", list(between_cases()))
def test_each_quantity_between_grid_points_is_within_two_percent_of_the_op(operating_point, case, quantity):
    name, *point = BETWEEN[case]
    wanted = expected(finger_op(operating_point, name, *point), point[-1])[quantity]
    found = lookup(table(name), quantity, tuple(point))
    assert error(found, wanted) <= BETWEEN_BOUND, f"{case} {quantity}: table {found:.6g}, .op {wanted:.6g}"


@pytest.mark.slow
@pytest.mark.parametrize("name, finger_um", FINGER_CASES)
def test_between_finger_widths_every_quantity_is_within_one_percent_of_the_op(operating_point, name, finger_um):
    point = (*GRID_POINT[:-1], finger_um)
    wanted = expected(finger_op(operating_point, name, *point), finger_um)
    misses = {quantity: error(lookup(table(name), quantity, point), value) for quantity, value in wanted.items()}
    assert max(misses.values()) <= FINGER_BOUND, misses


def test_the_between_points_lie_between_grid_points_in_every_axis():
    points = [point for _, *point in BETWEEN.values()]
    points += [(*GRID_POINT[:-1], finger_um) for _, finger_um in FINGER_CASES]
    for point in points:
        for axis, value in zip(("vgs", "vds", "vsb", "l_um", "finger_um"), point):
            nodes = gmid.GRID[axis]
            assert nodes[0] <= value <= nodes[-1]
    for _, *point in BETWEEN.values():
        for axis, value in zip(("vgs", "vds", "vsb", "l_um", "finger_um"), point):
            assert min(abs(value - node) for node in gmid.GRID[axis]) > 1e-3


def device_figures(values: dict) -> dict:
    return {"ids": values["ide"], "gm": values["gm"], "gds": values["gds"],
            "cgg": values["cgg"] + values["cgsol"] + values["cgdol"], "cgs": values["cgs"] + values["cgsol"],
            "cgd": values["cgd"] + values["cgdol"], "cdd": values["cdd"] + values["cgdol"] + values["cjd"],
            "vdss": values["vdss"], "vth": values["vth"]}


@pytest.mark.slow
def test_ten_single_fingers_are_ten_times_the_table(operating_point):
    *bias, finger_um = GRID_POINT
    vgs, vds, vsb, l_um = bias
    wanted = device_figures(finger_op(operating_point, "tt27", *GRID_POINT, count=10))
    found = table("tt27").device(10 * finger_um, l_um, vgs, vds, vsb, finger_um=finger_um)
    misses = {name: error(getattr(found, name), value) for name, value in wanted.items()}
    assert max(misses.values()) <= GRID_BOUND, misses


@pytest.mark.slow
def test_a_finger_written_source_first_is_the_same_device(operating_point):
    # the own extraction writes half of the pair's fingers with the tail net on the drain pin
    *bias, finger_um = GRID_POINT
    forward = finger_op(operating_point, "tt27", *GRID_POINT)
    areas = gmid.read_diffusion().areas(finger_um)
    reverse = (f"w={finger_um:g}u ad={areas['as']:.6g}p pd={areas['ps']:.6g}u as={areas['ad']:.6g}p "
               f"ps={areas['pd']:.6g}u")
    backward = operating_point("tt27", *bias, (("xr", "s g d", reverse),))
    for variable in OP:
        assert backward[variable] == pytest.approx(forward[variable], rel=1e-6), variable


TEN_FINGER_MISS = ("the kit's own ten-finger form w=40u ng=10 at tt27 and the grid point is below the table's ten "
                   "single fingers of 4 um by 19.24 % in cgg, 15.07 % in cgs, 28.67 % in cgd and 22.24 % in cdd, "
                   "because the kit's overlap capacitances (cgsol, cgdol) fall with the finger count")


@pytest.mark.slow
@pytest.mark.xfail(reason=TEN_FINGER_MISS, raises=AssertionError, strict=True)
def test_the_kit_ten_finger_form_is_ten_times_the_table(operating_point):
    *bias, finger_um = GRID_POINT
    vgs, vds, vsb, l_um = bias
    wanted = device_figures(operating_point("tt27", *bias, (("xten", "d g s", "w=40u ng=10"),)))
    found = table("tt27").device(40.0, l_um, vgs, vds, vsb, finger_um=finger_um)
    misses = {name: error(getattr(found, name), value) for name, value in wanted.items()}
    assert max(misses.values()) <= GRID_BOUND, misses


# lookups on the built tables

@pytest.mark.parametrize("name, id_w, vds, vsb, l_um, finger_um", [
    ("tt27", 1e-5, 0.45, 0.25, 0.18, 4.0),
    ("tt27", 3e-8, 0.05, 0.0, 0.13, 1.25),
    ("ss85", 4e-5, 1.0, 0.6, 0.5, 10.0),
    ("ss-40", 2e-6, 0.7, 0.45, 0.145, 2.83),
    ("fs-40", 1e-4, 0.3, 0.1, 0.26, 7.75),
])
def test_vgs_for_gives_back_the_current_density(name, id_w, vds, vsb, l_um, finger_um):
    one = table(name)
    vgs = one.vgs_for(id_w, vds, vsb, l_um, finger_um=finger_um)
    assert 0.0 <= vgs <= gmid.VGS[-1]
    assert error(one.at("id_w", vgs, vds, vsb, l_um, finger_um=finger_um), id_w) < 1e-9


@pytest.mark.parametrize("vgs", [0.2, 0.455, 0.6, 1.26])
def test_vgs_for_inverts_the_lookup(vgs):
    one = table("tt27")
    id_w = one.at("id_w", vgs, 0.35, 0.15, 0.23, finger_um=5.8)
    assert one.vgs_for(id_w, 0.35, 0.15, 0.23, finger_um=5.8) == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize("scale", [0.999, 1.001])
def test_vgs_for_refuses_a_current_just_outside_the_table(scale):
    one = table("tt27")
    edge = one.at("id_w", gmid.VGS[0] if scale < 1 else gmid.VGS[-1], 0.45, 0.25, 0.18, finger_um=3.0)
    with pytest.raises(gmid.TableError, match="id_w = .* outside the table's range .* finger 3 um"):
        one.vgs_for(edge * scale, 0.45, 0.25, 0.18, finger_um=3.0)


def test_vgs_for_searches_only_where_the_current_rises_to_the_top():
    # at ss and -40 C with 0.6 V under the source, gate-drain tunnelling sets the drain current near Vgs = 0
    one = table("ss-40")
    level = [one.at("id_w", vgs, 1.0, 0.6, 0.13, finger_um=10.0) for vgs in gmid.VGS[:8]]
    assert level[1] < level[0]
    assert one.vgs_for(level[0], 1.0, 0.6, 0.13, finger_um=10.0) > gmid.VGS[1]
    with pytest.raises(gmid.TableError, match="outside the table's range"):
        one.vgs_for(min(level) * 0.99, 1.0, 0.6, 0.13, finger_um=10.0)


def test_a_wider_finger_has_a_lower_threshold():
    one = table("tt27")
    levels = [one.at("vth", *GRID_POINT[:-1], finger_um=finger_um) for finger_um in gmid.FINGERS_UM]
    assert levels == sorted(levels, reverse=True)


def test_the_lookup_is_fast_enough_for_a_chain_model():
    one = table("tt27")
    points = [(0.3 + 0.007 * k, 0.1 + 0.008 * k, 0.005 * k, 0.13 + 0.003 * k, 1.25 + 0.0875 * k) for k in range(100)]
    start = time.perf_counter()
    for point in points:
        one.device(24.0, point[3], *point[:3], finger_um=point[4])
    assert time.perf_counter() - start < 0.1


def test_a_table_names_its_generator_the_kit_model_file_and_the_drawn_form():
    one = table("tt27")
    assert one.generator == gmid.GENERATOR
    assert one.model_file.endswith("libs.tech/ngspice/models/cornerMOSlv.lib")
    assert (one.process, one.temp_c) == ("tt", 27.0)
    assert one.diffusion == gmid.read_diffusion()


def test_the_makefile_builds_every_corner():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^GMID_CORNERS := (.*)$", text, re.MULTILINE).group(1).split()
    assert listed == list(gmid.NAMES)


def test_the_finger_axis_reaches_the_widest_finger_of_the_model():
    assert gmid.FINGERS_UM[-1] == sizes.MODEL_FINGER_MAX_UM


# refusals of points outside the grid

@pytest.mark.parametrize("axis, value", [
    ("vgs", -0.001), ("vgs", 1.261), ("vds", 0.049), ("vds", 1.001), ("vsb", -0.001), ("vsb", 0.601),
    ("l_um", 0.129), ("l_um", 0.501), ("finger_um", 1.249), ("finger_um", 10.001),
])
def test_a_point_just_outside_an_axis_is_refused_by_name(axis, value):
    point = dict(zip(("vgs", "vds", "vsb", "l_um", "finger_um"), GRID_POINT))
    point[axis] = value
    low, high = gmid.GRID[axis][0], gmid.GRID[axis][-1]
    with pytest.raises(gmid.TableError, match=rf"tt27: {axis} = {value:g} is outside the table's range "
                                              rf"{low:g} to {high:g}"):
        table("tt27").at("gm_id", **point)


@pytest.mark.parametrize("finger_um", [1.249, 10.001])
def test_a_finger_just_outside_the_range_is_refused_by_every_call(finger_um):
    one = table("tt27")
    vgs, vds, vsb, l_um, _ = GRID_POINT
    message = rf"tt27: finger_um = {finger_um:g} is outside the table's range 1.25 to 10"
    with pytest.raises(gmid.TableError, match=message):
        one.device(24.0, l_um, vgs, vds, vsb, finger_um=finger_um)
    with pytest.raises(gmid.TableError, match=message):
        one.vgs_for(1e-5, vds, vsb, l_um, finger_um=finger_um)


def test_every_call_needs_the_finger_width():
    one = table("tt27")
    vgs, vds, vsb, l_um, _ = GRID_POINT
    with pytest.raises(TypeError, match="finger_um"):
        one.at("gm_id", vgs, vds, vsb, l_um)
    with pytest.raises(TypeError, match="finger_um"):
        one.vgs_for(1e-5, vds, vsb, l_um)
    with pytest.raises(TypeError, match="finger_um"):
        one.device(24.0, l_um, vgs, vds, vsb)
    with pytest.raises(TypeError):
        one.at("gm_id", vgs, vds, vsb, l_um, 4.0)


@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb", "l_um", "finger_um"])
def test_the_ends_of_every_axis_are_inside(axis):
    point = dict(zip(("vgs", "vds", "vsb", "l_um", "finger_um"), GRID_POINT))
    for value in (gmid.GRID[axis][0], gmid.GRID[axis][-1]):
        point[axis] = value
        assert math.isfinite(table("tt27").at("cgg_w", **point))


def test_an_unknown_quantity_and_a_width_that_is_not_positive_are_refused():
    one = table("tt27")
    with pytest.raises(gmid.TableError, match="no quantity 'gm'"):
        lookup(one, "gm", GRID_POINT)
    with pytest.raises(gmid.TableError, match="w = 0"):
        one.device(0, 0.16, 0.6, 0.4, 0.2, finger_um=4.0)
    with pytest.raises(gmid.TableError, match="vds = nan is outside"):
        one.at("gm_id", 0.6, float("nan"), 0.2, 0.16, finger_um=4.0)
    with pytest.raises(gmid.TableError, match="finger_um = 'wide' is not a number"):
        one.at("gm_id", 0.6, 0.4, 0.2, 0.16, finger_um="wide")


# lookups on a made-up table whose quantities are cubics in the lookup's own coordinates

def cubic(x, a, b, c, d):
    return a + b * x + c * x**2 + d * x**3


def made_up(vgs, vds, vsb, l_um, finger_um) -> dict:
    t, u, f = np.log(vds), -1.0 / l_um, np.log(finger_um)
    ln_id = cubic(vgs, -20.0, 9.0, 2.0, -1.5) + cubic(t, 0.0, 0.4, -0.1, 0.02) + cubic(u, 0.0, 0.3, 0.05, 0.001) \
        + cubic(vsb, 0.0, -0.8, 0.3, -0.1) + 0.2 * vgs * vsb * u + cubic(f, 0.0, 0.3, -0.1, 0.02) + 0.05 * f * t
    slope = 0.4 - 0.2 * t + 0.06 * t**2 + 0.05 * f
    found = {
        "id_w": np.exp(ln_id),
        "gm_id": cubic(vgs, 25.0, -30.0, 10.0, -1.0) + cubic(t, 0.0, 0.1, 0.0, 0.01) + 0.3 * vsb * u + 0.2 * f**3,
        "gds_id": slope / vds,
        "cgg_w": 1e-15 * (cubic(vgs, 1.0, 0.5, 0.2, -0.1) + cubic(vsb, 0.0, -0.2, 0.1, 0.0) - 0.05 * u + 0.1 * f),
        "cgs_w": 1e-15 * (cubic(vgs, 0.8, 0.3, 0.1, -0.05) + 0.01 * t**3 - 0.03 * u + 0.02 * f**2),
        "cgd_w": 1e-15 * (cubic(t, 0.5, -0.1, 0.02, 0.003) + 0.02 * vgs * t - 0.01 * u + 0.01 * f * vgs),
        "cdd_w": 1e-15 * (cubic(t, 0.9, -0.1, 0.02, 0.001) + 0.1 * vsb**3 - 0.02 * u + 0.03 * f),
        "vdss": cubic(vgs, 0.05, 0.3, 0.1, 0.0) + 0.01 * t,
        "vth": cubic(vsb, 0.35, 0.1, -0.02, 0.005) - 0.02 * t + 0.002 * u - 0.01 * f + 0.002 * f**3,
    }
    return found


def made_up_arrays() -> dict:
    bias = np.meshgrid(gmid.FINGERS_UM, gmid.LENGTHS_UM, gmid.VSB, gmid.VDS, gmid.VGS, indexing="ij")
    return made_up(bias[4], bias[3], bias[2], bias[1], bias[0])


def write_table(folder: Path, corner_name: str = "tt27", arrays=None, **fields) -> Path:
    process, temp = gmid.NAMES[corner_name]
    contents = {
        "name": np.str_(corner_name), "process": np.str_(process), "temp_c": np.float64(temp),
        "generator": np.str_(gmid.GENERATOR), "command": np.str_("made up by tests/test_gmid.py"),
        "model_file": np.str_("nokit/cornerMOSlv.lib"), "device": np.str_("made up"),
        "z1_um": np.float64(0.34), "z2_um": np.float64(0.38),
        **{axis: np.array(gmid.GRID[axis]) for axis in gmid.AXES},
        **(made_up_arrays() if arrays is None else arrays),
    }
    contents.update(fields)
    contents = {key: value for key, value in contents.items() if value is not None}
    path = Path(folder) / f"{corner_name}{gmid.SUFFIX}"
    # uncompressed, because compressing a table takes seconds
    with open(path, "wb") as stream:
        np.savez(stream, **contents)
    return path


def random_points(count: int, seed: int = 1) -> list:
    generator = np.random.default_rng(seed)
    return [(generator.uniform(0.0, 1.26), generator.uniform(0.05, 1.0), generator.uniform(0.0, 0.6),
             generator.uniform(0.13, 0.5), generator.uniform(1.25, 10.0)) for _ in range(count)]


def test_the_lookup_is_exact_for_cubics_in_its_own_coordinates(tmp_path):
    write_table(tmp_path)
    one = gmid.load("tt27", tmp_path)
    for point in random_points(200):
        wanted = made_up(*point)
        for quantity in gmid.QUANTITIES:
            assert lookup(one, quantity, point) == pytest.approx(float(wanted[quantity]), rel=1e-9), quantity


def test_the_row_lookup_of_the_accuracy_sweeps_is_the_lookup(tmp_path):
    write_table(tmp_path)
    one = gmid.load("tt27", tmp_path)
    vgs = (0.0, 0.013, 0.6, 0.845, 1.26)
    weights = gmid.vgs_weights(vgs)
    for _, vds, vsb, l_um, finger_um in random_points(20, seed=2):
        rows = one._row(weights, vds, vsb, l_um, finger_um)
        for row, value in zip(rows, vgs):
            wanted = one._values(value, vds, vsb, l_um, finger_um)
            assert row == pytest.approx(wanted, rel=1e-12, abs=1e-30)


def test_the_row_lookup_refuses_a_vgs_outside_the_table():
    with pytest.raises(gmid.TableError, match="vgs = 1.261 is outside the table's range 0 to 1.26"):
        gmid.vgs_weights((0.5, 1.261))


def test_device_scales_the_table_to_the_width(tmp_path):
    write_table(tmp_path)
    one = gmid.load("tt27", tmp_path)
    point = one.device(24.0, 0.2, 0.7, 0.5, 0.1, finger_um=3.0)
    wanted = made_up(0.7, 0.5, 0.1, 0.2, 3.0)
    ids = float(wanted["id_w"]) * 24.0
    assert point.ids == pytest.approx(ids, rel=1e-9)
    assert point.gm == pytest.approx(ids * float(wanted["gm_id"]), rel=1e-9)
    assert point.gds == pytest.approx(ids * float(wanted["gds_id"]), rel=1e-9)
    assert point.cdd == pytest.approx(24.0 * float(wanted["cdd_w"]), rel=1e-9)
    assert point.vth == pytest.approx(float(wanted["vth"]), rel=1e-9)


def test_a_table_is_read_once_while_its_file_is_unchanged(tmp_path):
    write_table(tmp_path)
    assert gmid.load("tt27", tmp_path) is gmid.for_corner("tt", 27.0, tmp_path)


# refusals of tables

def test_a_missing_table_is_refused_by_file_and_corner(tmp_path):
    with pytest.raises(gmid.TableError, match=r"ss85\.npz: no gm/ID table for corner ss85; run `make tables`"):
        gmid.load("ss85", tmp_path)


@pytest.mark.parametrize("process, temp", [("tt", 85.0), ("ff", 27.0), ("nokit", 27.0)])
def test_an_unknown_corner_is_refused_by_name(tmp_path, process, temp):
    write_table(tmp_path)
    with pytest.raises(gmid.TableError, match=f"no gm/ID table corner '{process}{temp:g}'"):
        gmid.for_corner(process, temp, tmp_path)


def test_a_file_that_is_not_a_table_is_refused(tmp_path):
    (tmp_path / "tt27.npz").write_bytes(b"made up: not a numpy archive\n")
    with pytest.raises(gmid.TableError, match=r"tt27\.npz: not a readable gm/ID table"):
        gmid.load("tt27", tmp_path)


def test_a_cut_short_table_is_refused(tmp_path):
    path = write_table(tmp_path)
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(gmid.TableError, match=r"tt27\.npz: not a readable gm/ID table"):
        gmid.load("tt27", tmp_path)


def garbled_arrays(change) -> dict:
    arrays = made_up_arrays()
    change(arrays)
    return arrays


@pytest.mark.parametrize("fields, message", [
    ({"cgd_w": None}, "without cgd_w"),
    ({"finger_um": None}, "without finger_um"),
    ({"z2_um": None}, "without z2_um"),
    ({"z1_um": np.float64(0.0)}, "its diffusion lengths are not positive"),
    ({"generator": np.str_("another.tool")}, "made by 'another.tool'"),
    ({"name": np.str_("ss85")}, "it holds corner 'ss85', not tt27"),
    ({"vds": np.array(gmid.VDS) * 1.01}, "its vds grid is not the one"),
    ({"l_um": np.array(gmid.LENGTHS_UM[:-1])}, "its l_um grid is not the one"),
    ({"finger_um": np.array((1.25, 2.0, 4.0, 8.0, 10.0))}, "its finger_um grid is not the one"),
    ({"vth": np.zeros((2, 2))}, "vth is not an array of 5x6x7x9x127 numbers"),
    ({"gm_id": np.full((5, 6, 7, 9, 127), "x")}, "gm_id is not an array"),
])
def test_a_garbled_table_is_refused_by_file(tmp_path, fields, message):
    write_table(tmp_path, **fields)
    with pytest.raises(gmid.TableError, match=rf"tt27\.npz: garbled gm/ID table, {message}"):
        gmid.load("tt27", tmp_path)


def test_a_table_of_the_two_finger_form_is_refused(tmp_path):
    arrays = {name: values[0] for name, values in made_up_arrays().items()}
    write_table(tmp_path, arrays=arrays, finger_um=None, z1_um=None, z2_um=None)
    with pytest.raises(gmid.TableError, match="without z1_um, z2_um, finger_um; run `make tables`"):
        gmid.load("tt27", tmp_path)


@pytest.mark.parametrize("quantity, value, message", [
    ("vdss", np.nan, "vdss holds a value that is not finite"),
    ("id_w", 0.0, "id_w holds a value that is not positive"),
    ("cgs_w", -1e-16, "cgs_w holds a value that is not positive"),
])
def test_a_table_with_a_bad_value_is_refused(tmp_path, quantity, value, message):
    def change(arrays):
        arrays[quantity][1, 2, 3, 4, 60] = value

    write_table(tmp_path, arrays=garbled_arrays(change))
    with pytest.raises(gmid.TableError, match=message):
        gmid.load("tt27", tmp_path)


# the sweep and its files

SWEPT = (1.25, 4.0, 10.0)


def write_sweeps(folder: Path, l_um: float, vsb: float, rows: int = len(gmid.VGS), change=None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    for index, vds in enumerate(gmid.VDS):
        lines = [" ".join(gmid.columns(len(SWEPT)))]
        for vgs in gmid.VGS[:rows]:
            fields = [vgs]
            for finger_um in SWEPT:
                psp = [1e-5, 2e-4, 1e-5, 3e-15, 2e-15, 0.5e-15, 0.5e-15, 1e-16, 2e-15, 2e-15, 1e-15, 0.2, 0.4]
                fields += [finger_um * value for value in psp[:11]] + psp[11:] + [vgs, vds, vsb]
            if change:
                change(index, vgs, fields)
            lines.append(" ".join(f"{value:.12e}" for value in fields))
        (folder / gmid.sweep_file(index)).write_text("\n".join(lines) + "\n")
    return folder


def read_sweeps(folder: Path) -> np.ndarray:
    return gmid.read_sweeps(folder, 0.13, 0.2, SWEPT)


def test_a_whole_sweep_is_read_finger_by_finger(tmp_path):
    raw = read_sweeps(write_sweeps(tmp_path / "run", 0.13, 0.2))
    assert raw.shape == (len(SWEPT), len(gmid.VDS), len(gmid.VGS), len(gmid.PSP))
    found = gmid.quantities(raw, np.array(SWEPT).reshape(-1, 1, 1), "made up")
    assert raw[2, 0, 0, 0] == pytest.approx(1e-4)
    assert np.allclose(found["cgg_w"], 3e-15 + 2e-15 + 2e-15)
    assert np.allclose(found["cdd_w"], 1e-16 + 2e-15 + 1e-15)
    assert np.allclose(found["vth"], 0.4)


def test_a_short_sweep_is_refused(tmp_path):
    folder = write_sweeps(tmp_path / "run", 0.13, 0.2, rows=len(gmid.VGS) - 1)
    with pytest.raises(SimulationError, match="holds 126 Vgs points, not the 127"):
        read_sweeps(folder)


def test_a_missing_sweep_file_is_refused(tmp_path):
    folder = write_sweeps(tmp_path / "run", 0.13, 0.2)
    (folder / gmid.sweep_file(4)).unlink()
    with pytest.raises(SimulationError, match=r"vds4\.txt: no such data file"):
        read_sweeps(folder)


def test_a_missing_vector_is_refused(tmp_path):
    folder = write_sweeps(tmp_path / "run", 0.13, 0.2)
    path = folder / gmid.sweep_file(2)
    path.write_text(path.read_text().replace(" @n.xm1.nsg13_lv_nmos[cjd]", "", 1))
    with pytest.raises(SimulationError, match="columns"):
        read_sweeps(folder)


def test_a_value_that_is_not_a_number_is_refused(tmp_path):
    def change(index, vgs, fields):
        if index == 3 and vgs == 0.5:
            fields[5] = float("nan")

    folder = write_sweeps(tmp_path / "run", 0.13, 0.2, change=change)
    with pytest.raises(SimulationError, match="not finite"):
        read_sweeps(folder)


@pytest.mark.parametrize("column, finger", [(-1, "10 um"), (16, "1.25 um")])
def test_a_device_off_its_swept_bias_is_refused_by_finger(tmp_path, column, finger):
    def change(index, vgs, fields):
        if index == 5:
            fields[column] = 0.0

    folder = write_sweeps(tmp_path / "run", 0.13, 0.2, change=change)
    with pytest.raises(SimulationError, match=f"vds=0.5 V: the {finger} finger's own vsb is 0.2 V off the swept bias"):
        read_sweeps(folder)


def test_capacitances_of_the_other_sign_are_refused(tmp_path):
    def change(index, vgs, fields):
        fields[5], fields[6] = -fields[5], -fields[6]

    raw = read_sweeps(write_sweeps(tmp_path / "run", 0.13, 0.2, change=change))
    with pytest.raises(SimulationError, match="signs"):
        gmid.quantities(raw, np.array(SWEPT).reshape(-1, 1, 1), "made up")


def test_a_drain_current_that_is_not_positive_is_refused(tmp_path):
    def change(index, vgs, fields):
        if vgs == 0.0:
            fields[1] = 0.0

    raw = read_sweeps(write_sweeps(tmp_path / "run", 0.13, 0.2, change=change))
    with pytest.raises(SimulationError, match="id_w is not positive"):
        gmid.quantities(raw, np.array(SWEPT).reshape(-1, 1, 1), "made up")


def test_the_deck_sweeps_vgs_at_every_vds_of_the_grid_with_one_device_per_finger():
    text = gmid.deck(gmid.corner("fs-40"), 0.26, 0.3, gmid.read_diffusion())
    lines = text.splitlines()
    assert lines[0].startswith("* gm/ID sweep of single fingers of sg13_lv_nmos at l=0.26u and vsb=0.3")
    assert "mos_fs" in text and ".temp -40" in text
    devices = [line for line in lines if line.startswith("xm")]
    assert devices == [f"xm{index} d g s 0 sg13_lv_nmos l=0.26u {drawn(finger_um)}"
                       for index, finger_um in enumerate(gmid.FINGERS_UM)]
    assert not any(re.search(r"\b(ng|m)=", line) for line in devices)
    assert [line for line in lines if line.startswith("alter")] == [f"alter vds dc={vds:g}" for vds in gmid.VDS]
    assert lines.count("dc vgs 0 1.26 0.01") == len(gmid.VDS)


def test_the_corners_are_the_interface_list():
    assert list(gmid.NAMES) == ["tt27", "ss85", "ff-40", "ss-40", "ff85", "sf85", "fs-40"]
    with pytest.raises(gmid.TableError, match="no gm/ID table corner 'tt85'"):
        gmid.corner("tt85")


def test_a_build_with_no_jobs_is_refused(tmp_path):
    with pytest.raises(InputError, match="--jobs must be at least 1"):
        gmid.build(tmp_path / "out", 0, ["tt27"], work=tmp_path / "work")
