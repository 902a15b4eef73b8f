import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from pember_peak.outputs import datasheet
from pember_peak.outputs.datasheet import DatasheetError, Row

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/datasheet"
CONFIG = "signoff/case.toml"
COMMAND = f"signoff run {CONFIG}"
COMMIT = "e9ade33"


@pytest.fixture
def case(tmp_path) -> Path:
    return Path(shutil.copytree(CASE, tmp_path / "case"))


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path} exactly once"
    path.write_text(text.replace(old, new))


def made(root: Path) -> dict:
    config = datasheet.load_config(CONFIG, root)
    return {section.cell: datasheet.render(section, config.corners, COMMAND, COMMIT)
            for section in datasheet.sections(config, datasheet.load_run(root / "run"))}


def refusal(root: Path) -> str:
    with pytest.raises(DatasheetError) as caught:
        made(root)
    return str(caught.value)


def row_cells(text: str, name: str) -> list:
    """The cells of one row of the rendered rows table, from its name to its status."""
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    return [line.strip().removeprefix("-").strip() for line in lines[start:start + 8]]


# complete case

def test_complete_case_makes_expected_rows():
    assert made(CASE) == {cell: (CASE / "expected" / f"{cell}.inc").read_text() for cell in ("cml_stage1", "spiral")}


def test_printed_capacitance_equals_values_file():
    """values.csv holds stage1_cin at tt as 239.485 fF; four figures print 239.5 in the fF column."""
    cells = row_cells(made(CASE)["cml_stage1"], "stage1_cin")
    assert cells[3] == "239.5"
    assert cells[6] == "fF"
    assert abs(float(cells[3]) - 239.485) <= 0.05


@pytest.mark.parametrize("value, text", [(239.485, "239.5"), (2.20049, "2.200"), (0.0, "0.000"),
                                         (3.9907e-05, "3.991e-05")])
def test_four_figures_keep_trailing_zeros(value, text):
    assert datasheet.number(value) == text


def test_project_config_lists_stage1_cin_for_stage1():
    config = datasheet.load_config("signoff/cml_la.toml", ROOT)
    assert set(config.cells) == {"cml_stage1", "cml_stage2", "cml_stage3", "spiral"}
    assert config.corners == ("tt", "slow", "fast")
    rows = {row.name: row for row in config.rows_of("cml_stage1")}
    assert (rows["stage1_cin"].max, rows["stage1_cin"].min, rows["stage1_cin"].unit) == (150.0, None, "fF")
    # a stretch row only while its miss is listed
    listed = "pember-peak-miss:stage1_input_capacitance" in (ROOT / "signoff/pending").read_text()
    assert rows["stage1_cin"].stretch == listed


# refusals, each by name

def test_missing_row_fails(case):
    values = case / "run/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("stage1_cin,")))
    assert "row stage1_cin of cml_stage1 has no value at tt, slow, fast" in refusal(case)


def test_missing_corner_fails(case):
    edit(case / "run/spec/values.csv", "stage1_cin,slow,228.491,fF,layout\n", "")
    assert "row stage1_cin of cml_stage1 has no value at slow" in refusal(case)


@pytest.mark.parametrize("text", ["239.4.85", "", "nan", "inf"])
def test_garbled_number_fails(case, text):
    edit(case / "run/spec/values.csv", "stage1_cin,tt,239.485,", f"stage1_cin,tt,{text},")
    assert f"values.csv line 5: stage1_cin at tt reads {text!r}, not a finite number" in refusal(case)


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/table.md"])
def test_missing_file_fails(case, name):
    (case / "run" / name).unlink()
    assert f"run/{name}: no such file" in refusal(case)


@pytest.mark.parametrize("cell", ["cml_stage1", "spiral"])
def test_missing_area_fails(case, cell):
    report = case / "run/report.json"
    data = json.loads(report.read_text())
    del data["figures"][f"{cell}.area_um2"]
    report.write_text(json.dumps(data))
    assert f"the figure {cell}.area_um2 is missing" in refusal(case)


def test_missing_table_row_fails(case):
    edit(case / "run/spec/table.md", "| stage 1's input capacitance", "| stage 1 input capacitance")
    message = refusal(case)
    assert "row stage1_cin of cml_stage1 (" in message and "is there 0 times, not once" in message


@pytest.mark.parametrize("old, new, column", [
    ("| at most 150 |", "| at most 200 |", "Limit"),
    ("| 255.07 | fF |", "| 239.49 | fF |", "Worst"),
    ("| fF | fast | 228.49 | 255.07 | missed |", "| pF | fast | 228.49 | 255.07 | missed |", "Unit"),
    ("| 255.07 | missed |", "| 255.07 | met |", "Status"),
])
def test_table_disagreeing_with_values_fails(case, old, new, column):
    edit(case / "run/spec/table.md", old, new)
    assert f"row stage1_cin of cml_stage1 has {column}" in refusal(case)


def test_value_in_another_unit_fails(case):
    edit(case / "run/spec/values.csv", "stage1_cin,fast,255.066,fF,", "stage1_cin,fast,0.255066,pF,")
    assert "row stage1_cin is in 'pF', the configuration's unit is 'fF'" in refusal(case)


def test_second_value_at_a_corner_fails(case):
    edit(case / "run/spec/values.csv", "stage1_cin,fast,255.066,fF,layout\n",
         "stage1_cin,fast,255.066,fF,layout\nstage1_cin,fast,251.0,fF,layout\n")
    assert "row stage1_cin has a second value at fast" in refusal(case)


def test_schematic_value_fails(case):
    edit(case / "run/spec/values.csv", "stage1_cin,tt,239.485,fF,layout", "stage1_cin,tt,239.485,fF,schematic")
    assert "row stage1_cin at tt is from the schematic netlist" in refusal(case)


def test_unknown_corner_fails(case):
    edit(case / "run/spec/values.csv", "stage1_cin,tt,", "stage1_cin,typical,")
    message = refusal(case)
    assert "row stage1_cin has a value at typical, which is no corner" in message
    assert "row stage1_cin of cml_stage1 has no value at tt" in message


def test_row_not_in_config_fails(case):
    edit(case / "run/spec/values.csv", "stage1_bw_ratio,tt,", "stage1_bw,tt,")
    assert "row stage1_bw is not in the configuration" in refusal(case)


def test_run_of_another_design_fails(case):
    edit(case / "run/report.json", '"name": "case"', '"name": "cml_la"')
    assert "the run is of cml_la, not of case" in refusal(case)


@pytest.mark.parametrize("verdict", ["PARTIAL", "ERROR"])
def test_partial_run_fails(case, verdict):
    edit(case / "run/report.json", '"verdict": "FAIL"', f'"verdict": "{verdict}"')
    assert f"the verdict is '{verdict}', so the run is not whole" in refusal(case)


def test_row_with_samples_fails(case):
    edit(case / "signoff/case.toml", 'name = "stage1_cin"\n', 'name = "stage1_cin"\nsamples = 40\n')
    assert "[[spec]] stage1_cin sets samples" in refusal(case)


# the worst, which table.md's Worst column is held to

@pytest.mark.parametrize("values, expected", [((0.26, 0.41), 0.26), ((0.41, 0.26), 0.26)])
def test_worst_of_least_row_in_both_orders(values, expected):
    assert datasheet.worst(Row("vds", "cell", "", "V", min=0.1), values) == expected


@pytest.mark.parametrize("values, expected", [((239.5, 255.1), 255.1), ((255.1, 239.5), 255.1)])
def test_worst_of_most_row_in_both_orders(values, expected):
    assert datasheet.worst(Row("cin", "cell", "", "fF", max=150), values) == expected


@pytest.mark.parametrize("tt, fast", [("239.485", "255.066"), ("255.066", "239.485")])
def test_swapped_corners_keep_worst_and_move_values(case, tt, fast):
    edit(case / "run/spec/values.csv", "stage1_cin,tt,239.485,", f"stage1_cin,tt,{tt},")
    edit(case / "run/spec/values.csv", "stage1_cin,fast,255.066,", f"stage1_cin,fast,{fast},")
    cells = row_cells(made(case)["cml_stage1"], "stage1_cin")
    assert (cells[3], cells[5]) == (f"{float(tt):#.4g}", f"{float(fast):#.4g}")


@pytest.mark.parametrize("slow, status", [("0.09", "missed"), ("0.1", "met")])
def test_status_at_the_bar(case, slow, status):
    edit(case / "run/spec/values.csv", "stage1_tail_vds,slow,0.26010257615,", f"stage1_tail_vds,slow,{slow},")
    edit(case / "run/spec/table.md", "| at least 0.1 | 0.2601 | V | slow | 0.2601 | 0.41268 | met |",
         f"| at least 0.1 | {float(slow):.5g} | V | slow | {float(slow):.5g} | 0.41268 | {status} |")
    assert row_cells(made(case)["cml_stage1"], "stage1_tail_vds")[7] == status


# the commit that made the run

def git(root: Path, *words) -> str:
    return subprocess.run(["git", "-C", str(root), *words], check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repository(case) -> Path:
    """The case as a project of its own, with cells/cml_stage1.spice as the run read it."""
    (case / "cells").mkdir()
    (case / "cells/cml_stage1.spice").write_text(".subckt cml_stage1 inp inn outp outn vtail vdd vss\n.ends\n")
    digest = hashlib.sha256((case / "cells/cml_stage1.spice").read_bytes()).hexdigest()
    edit(case / "run/report.json", '"cells/cml_stage1.spice": "2d4b665df9d4b94221c3461e0bf3dee61ab9ff0ec7c3f863da11f1f530db3856"',
         f'"cells/cml_stage1.spice": "{digest}"')
    git(case, "init", "-q")
    git(case, "add", "cells", "signoff")
    git(case, "-c", "user.name=case", "-c", "user.email=case@localhost", "commit", "-q", "-m", "the run's tree")
    return case


def held(root: Path, commit: str) -> str:
    config = datasheet.load_config(CONFIG, root)
    return datasheet.hold_commit(root, commit, datasheet.load_run(root / "run"), config)


def test_commit_that_made_the_run_is_named(repository):
    assert held(repository, "HEAD") == git(repository, "rev-parse", "--short=7", "HEAD")


def test_commit_with_another_view_fails(repository):
    (repository / "cells/cml_stage1.spice").write_text(".subckt cml_stage1 inp inn outp outn vdd vss\n.ends\n")
    git(repository, "-c", "user.name=case", "-c", "user.email=case@localhost", "commit", "-q", "-am", "another view")
    with pytest.raises(DatasheetError, match="cells/cml_stage1.spice: differs at commit HEAD"):
        held(repository, "HEAD")
    assert held(repository, "HEAD~1")


def test_changed_config_fails(repository):
    edit(repository / "signoff/case.toml", "max = 150", "max = 200")
    with pytest.raises(DatasheetError, match="signoff/case.toml: differs from its copy at commit HEAD"):
        held(repository, "HEAD")


def test_unknown_commit_fails(repository):
    with pytest.raises(DatasheetError, match="commit 0000000: not a commit"):
        held(repository, "0000000")


# the command line

def test_partial_command_is_refused_and_nothing_written(case, monkeypatch, capsys):
    monkeypatch.chdir(case)
    status = datasheet.main(["run", "--command", f"signoff run {CONFIG} --only spec", "--commit", COMMIT,
                             "--out", "out"])
    assert status == 2
    assert "'signoff run CONFIG' with no option" in capsys.readouterr().err
    assert not (case / "out").exists()


def test_command_line_writes_each_cell(repository, monkeypatch):
    monkeypatch.chdir(repository)
    commit = git(repository, "rev-parse", "--short=7", "HEAD")
    assert datasheet.main(["run", "--command", COMMAND, "--commit", commit, "--out", "out"]) == 0
    expected = (CASE / "expected/cml_stage1.inc").read_text().replace(COMMIT, commit)
    assert (repository / "out/cml_stage1.inc").read_text() == expected
    assert (repository / "out/spiral.inc").read_text().splitlines()[0].startswith(
        f".. generated by {datasheet.GENERATOR}")
