import time
from pathlib import Path

import pytest

from pember_peak.simulation import ngspice
from pember_peak.inputs.kit import InputError
from pember_peak.simulation.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/cml_la.limits.toml"

DIVIDER = """* divider
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
"""


def test_values_are_read_from_name_equals_number_lines():
    log = "Circuit: * x\ngain_db = 6.98e+00\nv(inp)[0] = 5.0e-01,0.0e+00\nnote = text\n  bw_ghz   =  9.3\n"
    assert ngspice.parse_values(log) == {"gain_db": 6.98, "bw_ghz": 9.3}


def test_a_value_that_is_not_finite_raises():
    with pytest.raises(SimulationError, match="not a finite number"):
        ngspice.parse_values("gain_db = nan\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector vcm_lo",
    "Error on line 265 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "Warning from checkvalid: vector k is not available or has zero length.",
    "Error: unknown subckt: xdut inp inn cml_stag",
])
def test_ngspice_failures_are_found(line):
    assert ngspice.failures(f"Circuit: * x\n{line}\nNote: done\n")


def test_a_clean_log_has_no_failures():
    assert ngspice.failures("Circuit: * x\nNo. of Data Rows : 1\nout_cm = 9.38e-01\n") == []


def test_corners_come_from_the_locked_limits():
    corners = ngspice.load_corners(LIMITS)
    assert set(corners) == {"tt", "slow", "fast"}
    slow = corners["slow"]
    assert (slow.process, slow.res, slow.cap, slow.vdd, slow.temp) == ("ss", "wcs", "wcs", 1.14, 85.0)
    assert corners["tt"].res == "typ"
    assert corners["fast"].params == {"cload": 50e-15}


def test_header_selects_the_corner_sections():
    text = ngspice.header(ngspice.load_corners(LIMITS)["slow"], [ROOT / "cells/cml_stage1.spice"])
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert ".temp 85" in text and ".param vdd=1.14" in text and ".param cload=5e-14" in text
    assert str((ROOT / "cells/cml_stage1.spice").resolve()) in text


def test_bench_deck_keeps_its_title_line_first():
    deck = ngspice.bench_deck(ROOT / "benches/stage1_op.sp", ngspice.load_corners(LIMITS)["tt"])
    lines = deck.splitlines()
    assert lines[0] == (ROOT / "benches/stage1_op.sp").read_text().splitlines()[0]
    assert lines[0].startswith("* stage1_op: ")
    assert lines[1].startswith(".lib ")


def test_a_kit_that_is_not_supported_is_refused(tmp_path):
    with pytest.raises(InputError, match="nokit"):
        ngspice.run(DIVIDER, folder=tmp_path / "run", kit_name="nokit")
    assert not (tmp_path / "run").exists()


@pytest.mark.slow
def test_run_returns_the_printed_values(tmp_path):
    run = ngspice.run(DIVIDER, expect=["mid_v"], folder=tmp_path / "run")
    assert run.values["mid_v"] == pytest.approx(0.9)
    assert run.folder == tmp_path / "run"
    assert (run.folder / "run.log").is_file()


@pytest.mark.slow
def test_run_uses_a_fresh_folder_and_one_thread(tmp_path):
    run = ngspice.run(DIVIDER, folder=tmp_path / "run")
    assert (run.folder / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    with pytest.raises(FileExistsError):
        ngspice.run(DIVIDER, folder=tmp_path / "run")


@pytest.mark.slow
def test_an_ngspice_error_raises(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 3k", "x2 mid 0 no_such_cell")
    with pytest.raises(SimulationError, match="error"):
        ngspice.run(deck, folder=tmp_path / "run")


@pytest.mark.slow
def test_a_missing_vector_raises(tmp_path):
    deck = DIVIDER.replace("print mid_v", "print mid_v other_v")
    with pytest.raises(SimulationError):
        ngspice.run(deck, folder=tmp_path / "run")


@pytest.mark.slow
def test_a_missing_value_raises(tmp_path):
    with pytest.raises(SimulationError, match="no value for absent"):
        ngspice.run(DIVIDER, expect=["mid_v", "absent"], folder=tmp_path / "run")


@pytest.mark.slow
def test_a_time_out_raises(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1f 1u\n").replace("let mid_v = v(mid)", "let mid_v = v(mid)[0]")
    deck = deck.replace("r2 mid 0 3k", "r2 mid 0 3k\nc2 mid 0 1p")
    start = time.monotonic()
    with pytest.raises(SimulationError, match="timed out"):
        ngspice.run(deck, folder=tmp_path / "run", timeout=2)
    assert time.monotonic() - start < 30
