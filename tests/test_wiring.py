import shutil
import subprocess
from pathlib import Path

import pytest

from pember_peak import cli
from pember_peak.extraction import extract, wiring
from pember_peak.inputs import spec
from pember_peak.inputs.kit import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/extracted"


def faults(name: str) -> list:
    return wiring.faults(wiring.read(CASES / f"{name}.spice"))


def test_balanced_case_passes_and_merges_pieces():
    found = wiring.read(CASES / "balanced.spice")
    assert found.total("inp") == pytest.approx(10.0)
    assert found.total("outp") == pytest.approx(20.0)
    assert found.coupling("outn", "outp") == pytest.approx(0.49)
    assert wiring.faults(found) == []


@pytest.mark.parametrize("name, larger", [("inp_past", "inp"), ("inn_past", "inn")])
def test_sides_just_past_5_percent_fail_in_both_orders(name, larger):
    found = faults(name)
    assert len(found) == 1
    assert "5.1 % apart" in found[0]
    assert found[0].startswith("inp carries 10.510" if larger == "inp" else "inp carries 10.000")


def test_coupling_just_past_half_a_femtofarad_fails():
    found = faults("coupling_past")
    assert found == ["outp and outn couple through 0.501 fF (under 0.5 fF)"]


@pytest.mark.parametrize("text, value", [("1.5e-15", 1.5e-15), ("0.00197f", 1.97e-18), ("2p", 2e-12),
                                         ("30a", 3e-17)])
def test_capacitor_values_in_either_form(text, value):
    assert wiring.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2ff", "f", "1.2 f", "1.2meg"])
def test_garbled_capacitor_values(text):
    with pytest.raises(ValueError):
        wiring.farads(text)


def test_pieces_of_a_net_count_as_the_net():
    assert wiring.net_name("outp__label6xn0") == "outp"
    assert wiring.net_name("outp.t6") == "outp"
    assert wiring.net_name("a_2200_1256.t49") == "a_2200_1256"


def test_garbled_capacitor_fails():
    with pytest.raises(InputError, match=r"garbled.spice:7: not a capacitance"):
        wiring.read(CASES / "garbled.spice")


def test_blank_lines_are_skipped():
    found = wiring.read(CASES / "blank_lines.spice")
    assert found.total("inn") == pytest.approx(10.4)
    assert found.total("outn") == pytest.approx(20.0)
    assert sum(found.totals.values()) == pytest.approx(2 * (10 + 10.4 + 20 + 20))


@pytest.mark.parametrize("corner, totals", [
    ("typical", {"inp": 10.0, "inn": 10.0, "outp": 20.0, "outn": 20.0}),
    ("worst", {"inp": 11.0, "inn": 10.5, "outp": 24.0, "outn": 20.0}),
    ("best", {"inp": 9.0, "inn": 8.0, "outp": 19.0, "outn": 20.0}),
])
def test_each_corner_takes_its_styles_factor(corner, totals):
    found = wiring.read(CASES / "scaled.spice", corner)
    assert {net: found.total(net) for net in totals} == pytest.approx(totals)


def test_a_garbled_scale_fails():
    with pytest.raises(InputError, match=r"garbled_scale.spice:5: not a scale that the own extraction writes"):
        wiring.read(CASES / "garbled_scale.spice", "worst")


def test_an_unknown_corner_fails():
    with pytest.raises(InputError, match="corner 'slow'"):
        wiring.read(CASES / "scaled.spice", "slow")


def test_missing_net_fails():
    with pytest.raises(InputError, match="no wiring capacitance on outn"):
        faults("no_outn")


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no such extracted netlist"):
        wiring.read(tmp_path / "absent.spice")


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt cml_stage1 inp inn outp outn vtail vdd vss\n.ends\n")
    with pytest.raises(InputError, match="no capacitors"):
        wiring.read(path)


def test_node_just_past_its_bound_fails():
    found = wiring.node_faults(wiring.read(CASES / "node_past.spice"))
    assert found == ["the node of outp and inp carries 10.010 fF of wiring (at most 10 fF)"]


@pytest.mark.parametrize("name, larger", [("nodes_apart_p", "outp"), ("nodes_apart_n", "outn")])
def test_node_sides_just_past_2_percent_fail_in_both_orders(name, larger):
    found = wiring.node_faults(wiring.read(CASES / f"{name}.spice"))
    assert len(found) == 1
    assert "2.2 % apart" in found[0]
    assert found[0].startswith("the nodes of outp and outn carry 6.130 and 6.000" if larger == "outp"
                               else "the nodes of outp and outn carry 6.000 and 6.130")


def test_node_sets_the_stripe_coupling_apart():
    found = wiring.read(CASES / "node_past.spice")
    assert wiring.node_wiring(found, "outp", "inp") == pytest.approx((10.01, 5.0))
    assert wiring.node_wiring(found, "outn", "inn") == pytest.approx((10.0, 5.0))


@pytest.mark.slow
def test_nodes_between_stages_meet_their_bound(tmp_path):
    """The stage's own netlist: each output and the next stage's input of its side form one node of the chain."""
    project = tmp_path / "project"
    cli.build(ROOT / "specs/cml_la.toml", project)
    cell = spec.load(ROOT / "specs/cml_la.toml").stages[0].cell
    own = extract.extract(cell, project / f"build/gds/{cell}.gds", project / f"cells/{cell}.spice",
                          project / f"build/own/{cell}.spice", tmp_path / "scratch", parasitics="rc")
    found = wiring.read(own)
    for net in ("outp", "outn", "inp", "inn"):
        parts = {other: round(value, 3) for (first, second), value in found.between.items()
                 if net in (first, second) for other in (first, second) if other != net}
        print(f"{net}: {found.total(net):.3f} fF, {found.coupling(net, wiring.STRIPE_NET):.3f} fF of it to "
              f"{wiring.STRIPE_NET} inside the fingers; {dict(sorted(parts.items(), key=lambda item: -item[1]))}")
    for output, input_ in wiring.NODES:
        value, stripes = wiring.node_wiring(found, output, input_)
        print(f"node of {output} and {input_}: {value:.3f} fF (at most {wiring.NODE_BOUND_FF:g}, aim "
              f"{wiring.NODE_AIM_FF:g}), {stripes:.3f} fF of stripe coupling set apart")
    assert wiring.node_faults(found) == []


@pytest.mark.slow
def test_extracted_stage_is_symmetric(tmp_path):
    """signoff extract on a copy of the project holding the freshly drawn stage and its own netlist."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    for name in ("cml_la.toml", "cml_la.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, project / "signoff" / name)
    cli.build(ROOT / "specs/cml_la.toml", project)
    cell = "cml_stage1"
    extract.extract(cell, project / f"build/gds/{cell}.gds", project / f"cells/{cell}.spice",
                    project / f"build/own/{cell}.spice", tmp_path / "scratch", parasitics="rc")

    result = subprocess.run(["signoff", "extract", "signoff/cml_la.toml", cell], cwd=project,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    found = wiring.read(project / f"build/extracted/{cell}.spice")
    assert wiring.faults(found) == []
    print({net: round(found.total(net), 3) for net in ("inp", "inn", "outp", "outn")},
          round(found.coupling("outp", "outn"), 3),
          {net: round(found.coupling(net, "vdd"), 3) for net in ("outp", "outn")})
