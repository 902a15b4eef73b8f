import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pember_peak import cli
from pember_peak.extraction import extract, wiring
from pember_peak.inputs import spec, tech
from pember_peak.simulation import ngspice
from pember_peak.inputs.kit import read_toml
from pember_peak.simulation.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/cml_la.toml"
PORTS = ("inp", "inn", "outp", "outn", "vdd")
CELL = "cml_stage1"

pytestmark = pytest.mark.slow


def corner(name: str) -> ngspice.Corner:
    return ngspice.load_corners(ROOT / "signoff/cml_la.limits.toml")[name]


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    """The stage drawn from the specification, extracted with and without resistance, Magic's files kept."""
    folder = tmp_path_factory.mktemp("stage")
    cli.build(SPEC, folder)
    gds, schematic = folder / f"build/gds/{CELL}.gds", folder / f"cells/{CELL}.spice"
    rc = extract.extract(CELL, gds, schematic, folder / "own/rc.spice", folder / "scratch_rc", parasitics="rc")
    c = extract.extract(CELL, gds, schematic, folder / "own/c.spice", folder / "scratch_c", parasitics="c")
    return folder, rc, c


def net_total(caps: dict, net: str) -> float:
    """A net's capacitance in fF from capacitors keyed by node pairs, pieces of a net counted as the net."""
    total = 0.0
    for first, second in caps:
        nets = {wiring.net_name(first), wiring.net_name(second)}
        if net in nets and len(nets) == 2:
            total += caps[(first, second)] * 1e15
    return total


def net_coupling(caps: dict, net: str, other: str) -> float:
    return sum(value * 1e15 for (first, second), value in caps.items()
               if {wiring.net_name(first), wiring.net_name(second)} == {net, other})


def magic_pass(folder: Path, which: str) -> dict:
    text = (folder / f"magic/{CELL}.{which}.spice").read_text()
    return extract.capacitors(extract.body_lines(text), which)


def test_resistance_pass_counts_each_capacitor_once(stage):
    _, rc, c = stage
    with_r, without_r = wiring.read(rc), wiring.read(c)
    print({net: (round(with_r.total(net), 3), round(without_r.total(net), 3)) for net in PORTS})
    assert set(with_r.totals) == set(without_r.totals)
    for net, total in without_r.totals.items():
        assert with_r.totals[net] == pytest.approx(total, rel=0.01), net
    assert sum(1 for line in rc.read_text().splitlines() if line.startswith("R")) > 100


@pytest.mark.parametrize("style", ["worst", "best"])
def test_each_corner_scales_a_net_by_its_styles_ratio(stage, style):
    folder, rc, _ = stage
    typical, styled = magic_pass(folder / "scratch_rc", "typical"), magic_pass(folder / "scratch_rc", style)
    print(style, {net: round(wiring.read(rc, style).total(net), 3) for net in PORTS})

    # the coils' own capacitors follow TopMetal2's ratio, so only Magic's wiring is compared here
    wires = folder / "own/wires.spice"
    wires.write_text("\n".join(line for line in rc.read_text().splitlines() if not line.startswith("CXL")) + "\n")
    for net in PORTS:
        ratio = net_total(styled, net) / net_total(typical, net)
        written = wiring.read(wires, style).total(net) / wiring.read(wires).total(net)
        assert written == pytest.approx(ratio, rel=0.01), net
        # the styles move area capacitance by 5 to 10 %, so a corner that kept the typical value fails here
        assert abs(ratio - 1.0) > 0.04


def capacitor_deck(netlist: Path, net: str, header: str) -> str:
    """ngspice measures a net's capacitance: its pieces driven together at 1 GHz, every other node grounded."""
    lines = ["* one net's wiring capacitance", header.rstrip()]
    text = netlist.read_text()
    lines += [line for line in text.splitlines() if line.startswith(".func")]
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        nets = [wiring.net_name(node) for node in fields[1:3]]
        if (net in nets) == (nets[0] == nets[1]):
            continue
        nodes = ["probe" if name == net else "0" for name in nets]
        lines.append(" ".join([fields[0], *nodes, *fields[3:]]))
        count += 1
    assert count > 0, f"no capacitor of {net}"
    lines += [
        "vprobe probe 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1g 1g",
        "let wiring_ff = -imag(i(vprobe))/(2*pi*1e9)*1e15",
        "print wiring_ff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_ngspice_reads_the_slow_capacitance_that_the_netlist_writes(stage, tmp_path):
    _, rc, _ = stage
    deck = capacitor_deck(rc, "outp", ngspice.header(corner("slow")))
    run = ngspice.run(deck, expect=["wiring_ff"], folder=tmp_path / "run")
    assert run.values["wiring_ff"] == pytest.approx(wiring.read(rc, "worst").total("outp"), rel=0.002)
    assert run.values["wiring_ff"] > 1.04 * wiring.read(rc).total("outp")


def test_a_netlist_without_cap_cpara_fails(stage, tmp_path):
    _, rc, _ = stage
    header = ngspice.header(corner("slow"))
    without = "\n".join(line for line in header.splitlines() if "cornerCAP.lib" not in line)
    assert without != header.rstrip()
    # the other two stages on their schematics
    cells = [rc, ROOT / "cells/cml_stage2.spice", ROOT / "cells/cml_stage3.spice", ROOT / "models/inductor2.spice"]
    deck = ngspice.bench_deck(ROOT / "benches/stage1_op.sp", corner("slow"), cells)
    deck = deck.replace(header, without + "\n", 1)
    with pytest.raises(SimulationError):
        ngspice.run(deck, folder=tmp_path / "run")


def test_extracted_pair_devices_carry_their_own_areas(stage):
    _, rc, _ = stage
    areas = {"outp": [], "outn": []}
    for line in rc.read_text().splitlines():
        fields = line.split()
        if " sg13_lv_nmos " not in line or wiring.net_name(fields[2]) not in ("inp", "inn"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        assert all(values[name] != "0" for name in ("as", "ad", "ps", "pd")), line
        drain = [index for index in (1, 3) if wiring.net_name(fields[index]) in areas]
        assert len(drain) == 1, line
        which = "ad" if drain[0] == 1 else "as"
        areas[wiring.net_name(fields[drain[0]])].append((values[which], values["pd" if which == "ad" else "ps"]))
    fingers = spec.load(SPEC).stages[0].sizes.pair_fingers
    assert len(areas["outp"]) == len(areas["outn"]) == fingers
    assert sorted(areas["outp"]) == sorted(areas["outn"])


def case_a_project(folder: Path) -> Path:
    """A copy of the project whose stage is drawn without spirals, extracted by signoff from its layout."""
    sized = (SPEC.parent / "cml_la.sizes.toml").read_text()
    assert sized.count('case = "B"') == 1
    sized = sized.replace('case = "B"', 'case = "A"')
    coils = re.findall(r'^l_s = "[^"]*"$', sized, flags=re.MULTILINE)
    assert len(coils) == len(spec.load(SPEC).stages), coils
    sized = re.sub(r'^l_s = "[^"]*"$', 'l_s = "0 nH"', sized, flags=re.MULTILINE)
    (folder / "specs").mkdir(parents=True)
    (folder / "specs/cml_la.toml").write_text(SPEC.read_text())
    (folder / "specs/cml_la.sizes.toml").write_text(sized)
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/cml_la.limits.toml", folder / "signoff")
    config = (ROOT / "signoff/cml_la.toml").read_text()
    own = (f'name = "{CELL}"\nports = "inp inn outp outn vtail vdd vss"\nparasitics = "rc"\n'
           'extracted = "build/own/{cell}.spice"\n')
    assert config.count(own) == 1
    (folder / "signoff/cml_la.toml").write_text(config.replace(own, own.replace('extracted = "build/own/{cell}.spice"\n', "")))
    cli.build(folder / "specs/cml_la.toml", folder)
    return folder


def attached_caps(text: str) -> dict:
    """Capacitors of a netlist with each resistor body split between the ends of the resistor whose two nets it
    couples to, as the own extraction attaches them; signoff's netlist leaves each body as a node of its own."""
    ports = next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt"))
    lines = extract.body_lines(text)
    body = extract.elements([line for line in lines if not line.startswith(".func")])
    joined = extract.reached(body, ports)
    caps = extract.capacitors(lines, "signoff")
    ends = extract.resistor_ends(body)
    bodies = {}
    for node in {node for pair in caps for node in pair if node not in joined}:
        neighbours = {wiring.net_name(other) for pair in caps if node in pair for other in pair if other != node}
        found = [key for key in ends if set(key) <= neighbours]
        if len(found) == 1:
            bodies[node] = found[0]
    kept, attached, _ = extract.attach_floating(caps, joined, bodies, ends)
    assert attached, "no resistor body found"
    return kept


def test_case_a_wiring_agrees_with_signoffs_extraction(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    project = case_a_project(tmp_path / "project")
    result = subprocess.run(["signoff", "extract", "signoff/cml_la.toml", CELL], cwd=project,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    theirs = attached_caps((project / f"build/extracted/{CELL}.spice").read_text())

    own = extract.extract(CELL, project / f"build/gds/{CELL}.gds", project / f"cells/{CELL}.spice",
                          project / f"build/own/{CELL}.spice", parasitics="rc")
    ours = wiring.read(own)
    figures = {
        "outp": (ours.total("outp"), net_total(theirs, "outp")),
        "outp to vss": (ours.coupling("outp", "vss"), net_coupling(theirs, "outp", "vss")),
        "outn": (ours.total("outn"), net_total(theirs, "outn")),
    }
    print({name: (round(a, 3), round(b, 3)) for name, (a, b) in figures.items()})
    for name, (a, b) in figures.items():
        assert a == pytest.approx(b, rel=0.02), name


# the stage's two coils as the netlist writes them

COILS = {"XLSA": ("vdd", "topn", "vss"), "XLSB": ("vdd", "topp", "vss")}


def coil_lines(netlist: Path, tag: str) -> dict:
    """Every line that the extraction writes for one coil, by its element name."""
    found = {}
    for line in netlist.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name == tag or name.startswith((f"C{tag}_", f"R{tag}_")):
            found[name] = line.split()
    return found


@pytest.mark.parametrize("tag", sorted(COILS))
def test_each_coil_is_written_between_its_own_nets(stage, tag):
    _, rc, _ = stage
    found = coil_lines(rc, tag)
    la, lb, sub = COILS[tag]
    end_a, end_b = f"{tag}_enda", f"{tag}_endb"
    nodes = {name: tuple(fields[1:4] if name == tag else fields[1:3]) for name, fields in found.items()}
    assert nodes == {
        tag: (la, lb, sub),
        f"C{tag}_across": (la, lb),
        f"C{tag}_a": (la, end_a),
        f"C{tag}_b": (lb, end_b),
        f"R{tag}_a": (end_a, sub),
        f"R{tag}_b": (end_b, sub),
        f"C{tag}_si_a": (end_a, sub),
        f"C{tag}_si_b": (end_b, sub),
    }


def impedance_deck(netlist: Path, tag: str, header: str) -> str:
    """The coil as written, and the model library's inductor2 of the same geometry with its own capacitances,
    each driven at LA with LB open and then shorted."""
    found = coil_lines(netlist, tag)
    function = next(line for line in netlist.read_text().splitlines() if line.startswith(".func"))
    la, lb, sub = COILS[tag]
    rename = {la: "la", lb: "lb", sub: "0"}
    written = []
    for name, fields in found.items():
        count = 3 if name == tag else 2
        nodes = [rename.get(node, node) for node in fields[1:1 + count]]
        written.append(" ".join([name, *nodes, *fields[1 + count:]]))
    geometry = " ".join(field for field in found[tag] if field.split("=")[0] in ("w", "s", "d", "nr_r"))
    lines = ["* the written coil against the library's", header.rstrip(),
             f".include {ROOT / 'models/inductor2.spice'}",
             ".subckt written la lb", function, *written, ".ends",
             ".param shorted=0",
             "xwritten a1 b1 written", f"xlibrary a2 b2 0 inductor2 {geometry}",
             "rshort1 b1 0 {1/(shorted+1e-12)}", "rshort2 b2 0 {1/(shorted+1e-12)}",
             "i1 0 a1 dc 0 ac 1", "i2 0 a2 dc 0 ac 1",
             ".control"]
    for state in (0, 1):
        lines += [f"alterparam shorted={state}", "reset", "ac lin 5 1g 41g",
                  f"let worst{state} = vecmax(mag(v(a1)/v(a2) - 1))",
                  f"print worst{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("tag", sorted(COILS))
def test_each_written_coil_has_the_librarys_impedance(stage, tag, tmp_path):
    _, rc, _ = stage
    run = ngspice.run(impedance_deck(rc, tag, ngspice.header(corner("tt"))), expect=["worst0", "worst1"],
                      folder=tmp_path / "run")
    print(f"{tag}: worst relative difference {run.values['worst0']:.2e} with LB open, "
          f"{run.values['worst1']:.2e} with LB shorted, 1 to 41 GHz")
    assert run.values["worst0"] < 1e-4
    assert run.values["worst1"] < 1e-4
