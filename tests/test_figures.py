import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pember_peak.simulation import figures
from pember_peak.simulation.figures import FigureError
from pember_peak.inputs.kit import read_toml

ROOT = Path(__file__).resolve().parents[1]
RESPONSES = ROOT / "tests/cases/responses"
TRANSIENTS = ROOT / "tests/cases/transients"


def ac(name: str) -> dict:
    return figures.ac_figures(figures.read_response(RESPONSES / f"{name}.txt"))


def ring(name: str) -> float:
    return figures.ring_mv(figures.read_transient(TRANSIENTS / f"{name}.txt"))


def test_first_crossing_below_out_of_band_peak():
    result = ac("oob_peak")
    assert result["bw_ghz"] == pytest.approx(6.756, rel=0.01)
    assert result["oob_peak_db"] > 0.5
    assert result["ripple_db"] == 0.0


def test_tied_outputs_give_low_gain_and_no_error(capsys):
    result = ac("tied_outputs")
    assert result["gain_db"] == pytest.approx(-240.0)
    assert math.isnan(result["bw_ghz"])
    assert figures.main(["ac", str(RESPONSES / "tied_outputs.txt")]) == 0
    assert "gain_db = -240" in capsys.readouterr().out


def test_crossing_between_straddling_points():
    frequency = figures.read_response(RESPONSES / "straddle.txt").frequency
    assert frequency[40] == pytest.approx(1e9)
    expected = math.sqrt(frequency[40] * frequency[41]) / 1e9
    assert ac("straddle")["bw_ghz"] == pytest.approx(expected, rel=1e-5)


def test_dip_just_past_3db_is_the_bandwidth():
    result = ac("dip_past")
    assert result["bw_ghz"] == pytest.approx(0.1 * 10 ** (3 / 3.01), rel=1e-5)
    assert result["ripple_db"] == 0.0
    assert result["oob_peak_db"] == pytest.approx(0.0, abs=1e-6)


def test_dip_just_short_of_3db_is_ripple():
    result = ac("dip_short")
    assert result["bw_ghz"] == pytest.approx(10 * 10 ** 0.15, rel=1e-5)
    assert result["ripple_db"] == pytest.approx(2.99, abs=1e-6)


@pytest.mark.parametrize("name", ["peaks_lower_first", "peaks_higher_first"])
def test_ripple_and_oob_peak_take_the_larger_peak(name):
    result = ac(name)
    assert result["ripple_db"] == pytest.approx(0.8, abs=1e-6)
    assert result["oob_peak_db"] == pytest.approx(-2.0, abs=1e-6)
    assert 10.0 < result["bw_ghz"] < 20.0


def test_cin_from_input_current():
    assert ac("peaks_lower_first")["cin_ff"] == pytest.approx(50.0, rel=1e-6)


def test_gain_floor_keeps_a_zero_response_finite():
    assert figures.magnitude_db(np.array([0.0, 1e-15, 1.0]))[0] == pytest.approx(-240.0)


def test_no_crossing_prints_nan(capsys):
    assert figures.main(["ac", str(RESPONSES / "flat.txt")]) == 0
    captured = capsys.readouterr()
    assert "bw_ghz = nan" in captured.out
    assert "ripple_db = nan" in captured.out
    assert "gain_db = 10" in captured.out
    assert "never falls" in captured.err


def test_sweep_must_start_at_10_mhz(tmp_path):
    lines = (RESPONSES / "flat.txt").read_text().splitlines()
    path = tmp_path / "late.txt"
    path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(FigureError, match="late.txt: the sweep starts at"):
        figures.ac_figures(figures.read_response(path))


def test_sweep_cut_short_fails(capsys):
    path = RESPONSES / "cut_short.txt"
    assert figures.main(["ac", str(path)]) != 0
    assert f"{path}: the sweep ends at 9.44e+09 Hz, not at 1e+11 Hz" in capsys.readouterr().err


def test_sweep_just_short_of_100_ghz_fails():
    frequency = np.logspace(7, 11, 401)
    frequency[-1] *= 1 - 2 * figures.SWEEP_TOLERANCE
    table = figures.Response(frequency=frequency, gain=np.full(401, 2.0 + 0j), admittance=1j * frequency * 1e-15)
    with pytest.raises(FigureError, match="ends at"):
        figures.ac_figures(table)


@pytest.mark.parametrize("name", ["ring_larger_first", "ring_larger_second", "ring_larger_last"])
def test_ring_takes_the_larger_window(name):
    assert ring(name) == pytest.approx(0.7, abs=1e-3)


def test_ring_just_past_1_mv():
    value = ring("ring_past_limit")
    assert value > 1.0
    assert value == pytest.approx(1.001, abs=1e-5)


def test_ring_needs_a_window(tmp_path):
    lines = (TRANSIENTS / "ring_larger_first.txt").read_text().splitlines()
    rows = [" ".join(line.split()[:3] + ["0"]) for line in lines[2:]]
    path = tmp_path / "no_window.txt"
    path.write_text("\n".join([lines[1]] + rows) + "\n")
    with pytest.raises(FigureError, match="no settling window"):
        figures.ring_mv(figures.read_transient(path))


def test_ring_refuses_missing_windows(capsys):
    path = TRANSIENTS / "short_stop.txt"
    assert figures.main(["tran", str(path)]) != 0
    assert f"{path}: the transient shows settling windows 1 to 5, not exactly 1 to 8" in capsys.readouterr().err


def test_ring_refuses_an_extra_window():
    transient = figures.read_transient(TRANSIENTS / "ring_larger_first.txt")
    # part of step 6 before its window, relabelled as a ninth window
    transient.window[1000:1100] = 9
    with pytest.raises(FigureError, match="ring_larger_first.txt: the transient shows settling windows 1 to 9"):
        figures.ring_mv(transient)


def settle(name: str) -> float:
    return figures.settle_ns(figures.read_transient(TRANSIENTS / f"{name}.txt"))


def project_row(figure: str) -> dict:
    rows = read_toml(ROOT / "signoff/cml_la.toml")["spec"]
    found = [row for row in rows if row["figure"] == figure]
    assert len(found) == 1, figure
    return found[0]


@pytest.mark.parametrize("position", [1, 2, 3])
def test_settle_just_past_1_ns_fails_the_row(position):
    row = project_row(f"stage{position}_tran.settle_ns")
    past, short = settle("settle_past"), settle("settle_short")
    assert past == pytest.approx(1.0, abs=1e-3)
    assert past > row["max"]
    assert short == pytest.approx(0.98, abs=1e-3)
    assert short <= row["max"]


def test_settle_counts_just_past_1_percent_and_not_just_inside():
    assert settle("settle_past") == pytest.approx(1.0, abs=1e-3)
    # the 50 ps time constant alone brings it within 1 % after 50 ps times ln 100
    assert settle("settle_inside_band") == pytest.approx(0.05 * math.log(100), abs=0.02)


# each excursion is one 20 ps sample, and the band is crossed on the way down to the next
@pytest.mark.parametrize("name, deviation", [("settle_larger_first", 0.015), ("settle_larger_last", 0.03)])
def test_settle_takes_the_later_excursion(name, deviation):
    assert settle(name) == pytest.approx(0.8 + 0.02 * (deviation - 0.01) / deviation, abs=1e-5)


def test_settle_is_nan_when_the_output_never_settles(capsys):
    assert math.isnan(settle("settle_never"))
    path = TRANSIENTS / "settle_never.txt"
    assert figures.main(["tran", str(path)]) == 0
    captured = capsys.readouterr()
    assert "settle_ns = nan" in captured.out
    assert "ring_mv = " in captured.out
    assert "still outside 1% of its final value" in captured.err


def test_settle_fails_without_the_step():
    with pytest.raises(FigureError, match="settle_no_step.txt: the differential output never leaves 1%"):
        settle("settle_no_step")


def test_settle_fails_without_the_small_step_window(capsys):
    path = TRANSIENTS / "settle_seven_steps.txt"
    with pytest.raises(FigureError, match="settling windows 1 to 7, not exactly 1 to 8"):
        settle("settle_seven_steps")
    assert figures.main(["tran", str(path)]) != 0


def gin(name: str) -> float:
    return ac(name)["gin_min_ms"]


@pytest.mark.parametrize("position", [1, 2, 3])
def test_gin_just_under_zero_fails_the_row(position):
    row = project_row(f"stage{position}_ac.gin_min_ms")
    negative, positive = gin("gin_just_negative"), gin("gin_just_positive")
    assert negative == pytest.approx(-0.001, abs=1e-6)
    assert negative < row["min"]
    assert positive == pytest.approx(0.001, abs=1e-6)
    assert positive >= row["min"]


@pytest.mark.parametrize("name", ["gin_deeper_first", "gin_deeper_last"])
def test_gin_takes_the_deeper_dip(name):
    assert gin(name) == pytest.approx(-0.3, abs=1e-6)


def test_gin_reaches_the_last_point():
    assert gin("gin_last_point") == pytest.approx(-0.2, abs=1e-6)


def test_gin_is_printed_with_the_ac_figures(capsys):
    assert figures.main(["ac", str(RESPONSES / "gin_deeper_last.txt")]) == 0
    assert "gin_min_ms = -0.3" in capsys.readouterr().out


def test_garbled_conductance_fails(capsys):
    path = RESPONSES / "gin_garbled.txt"
    assert figures.main(["peaked", str(path), str(RESPONSES / "gin_deeper_first.txt")]) != 0
    assert f"{path}:49: not a row of numbers" in capsys.readouterr().err


def test_missing_admittance_fails(capsys):
    assert figures.main(["ac", str(RESPONSES / "gain_only.txt")]) != 0
    assert "columns 'frequency gain gain', expected 'frequency gain gain yin yin'" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["ac", "tran"])
def test_missing_file_fails(kind, tmp_path, capsys):
    assert figures.main([kind, str(tmp_path / "absent.txt")]) != 0
    assert "no such data file" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["ac", "tran"])
def test_empty_file_fails(kind, tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert figures.main([kind, str(path)]) != 0
    assert "empty data file" in capsys.readouterr().err


def test_file_without_table_fails(capsys):
    assert figures.main(["ac", str(RESPONSES / "header_only.txt")]) != 0
    assert "empty data file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert figures.main(["ac", str(RESPONSES / "garbled.txt")]) != 0
    assert "garbled.txt:21" in capsys.readouterr().err


def test_wrong_columns_fail(capsys):
    assert figures.main(["tran", str(RESPONSES / "flat.txt")]) != 0
    assert "expected 'time vdiff vcm window'" in capsys.readouterr().err


def test_unknown_kind_fails(capsys):
    assert figures.main(["noise"]) == 2


def copy_project(tmp_path: Path) -> Path:
    project = tmp_path / "project"
    (project / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches/figures.py", project / "benches/figures.py")
    shutil.copytree(ROOT / "src/pember_peak", project / "src/pember_peak",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return project


def test_post_reads_the_run_folder_from_a_copy(tmp_path):
    project = copy_project(tmp_path)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    shutil.copy(RESPONSES / "peaks_lower_first.txt", run_folder / figures.AC_FILE)

    result = subprocess.run(
        [sys.executable, "benches/figures.py", "ac"], cwd=project, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(run_folder), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "ripple_db = 0.8" in result.stdout

    (run_folder / figures.AC_FILE).unlink()
    result = subprocess.run(
        [sys.executable, "benches/figures.py", "ac"], cwd=project, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(run_folder), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0
    assert "no such data file" in result.stderr


def test_group_delay_of_one_pole_against_hand_calculation():
    # one pole at fp: 3.000 dB down at x = f/fp = sqrt(10^0.3 - 1), and the delay 1/(2 pi fp (1 + x^2))
    pole = 8e9
    frequency = np.logspace(7, 11, 801)
    gain = 2.0 / (1.0 + 1j * frequency / pole)
    table = figures.Response(frequency=frequency, gain=gain, admittance=1j * frequency * 1e-15)
    result = figures.ac_figures(table)
    x_squared = 10 ** 0.3 - 1
    assert result["bw_ghz"] == pytest.approx(pole * math.sqrt(x_squared) / 1e9, rel=1e-4)
    delay_dc = 1.0 / (2 * math.pi * pole * (1 + (10e6 / pole) ** 2))
    delay_edge = 1.0 / (2 * math.pi * pole * (1 + x_squared))
    assert result["gd_var_ps"] == pytest.approx((delay_dc - delay_edge) * 1e12, rel=0.01)


def one_pole(pole_hz: float) -> figures.Response:
    frequency = np.logspace(7, 11, 801)
    return figures.Response(frequency=frequency, gain=2.0 / (1.0 + 1j * frequency / pole_hz),
                            admittance=1j * frequency * 1e-15)


@pytest.mark.parametrize("peaked, shorted, ratio", [(8e9, 4e9, 2.0), (4e9, 8e9, 0.5)])
def test_bw_ratio_of_two_poles_in_both_orders(peaked, shorted, ratio):
    result = figures.peaked_figures(one_pole(peaked), one_pole(shorted))
    assert result["bw_ratio"] == pytest.approx(ratio, rel=1e-4)
    assert result["bw_shorted_ghz"] * 1e9 == pytest.approx(shorted * math.sqrt(10 ** 0.3 - 1), rel=1e-4)


def test_bw_ratio_is_nan_without_a_shorted_bandwidth():
    flat = figures.read_response(RESPONSES / "flat.txt")
    result = figures.peaked_figures(one_pole(8e9), flat)
    assert math.isnan(result["bw_ratio"])


def test_peaked_needs_the_shorted_response(tmp_path, capsys):
    assert figures.main(["peaked", str(RESPONSES / "flat.txt"), str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt: no such data file" in capsys.readouterr().err


def test_peaked_refuses_a_cut_short_shorted_response(capsys):
    assert figures.main(["peaked", str(RESPONSES / "flat.txt"), str(RESPONSES / "cut_short.txt")]) == 1
    assert "cut_short.txt: the sweep ends at" in capsys.readouterr().err


def test_peaked_post_reads_both_files_from_the_run_folder(tmp_path):
    project = copy_project(tmp_path)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    shutil.copy(RESPONSES / "peaks_lower_first.txt", run_folder / figures.AC_FILE)
    shutil.copy(RESPONSES / "peaks_lower_first.txt", run_folder / figures.SHORTED_FILE)
    result = subprocess.run(
        [sys.executable, "benches/figures.py", "peaked"], cwd=project, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(run_folder), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "bw_ratio = 1" in result.stdout
