import argparse
import csv
import hashlib
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "python -m pember_peak.outputs.datasheet"
OUT = Path("doc/datasheet")
REPORT = "report.json"
VALUES = "spec/values.csv"
TABLE = "spec/table.md"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLIST = "layout"
# PARTIAL and ERROR runs leave values for some rows only, or none
WHOLE_RUN = ("PASS", "OPEN", "FAIL")
# keys that give a row more than one value at a corner, which the three corner columns cannot show
SPREAD_KEYS = ("at", "samples", "corners", "statistic")


class DatasheetError(Exception):
    """A run, configuration or commit that the datasheet cannot be made from; the message names what is wrong."""


@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    about: str
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False

    @property
    def title(self) -> str:
        return self.about or self.name

    @property
    def limit(self) -> str:
        # signoff's own wording, so that the Limit column of table.md can be held to the configuration
        bars = (("least", self.min), ("most", self.max))
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in bars if bar is not None) or "no limit"

    def margin(self, value: float) -> float:
        bars = ((1, self.min), (-1, self.max))
        return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0.0)

    def status(self, values) -> str:
        word = "measured" if self.limit == "no limit" else "met" if self.margin(worst(self, values)) >= 0 else "missed"
        return word + " (stretch)" * self.stretch


@dataclass(frozen=True)
class Config:
    name: str
    files: tuple
    corners: tuple
    cells: dict
    rows: tuple

    def rows_of(self, cell: str) -> list:
        return [row for row in self.rows if row.cell == cell]


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Entry:
    limit: str
    worst: str
    unit: str
    status: str


@dataclass(frozen=True)
class Run:
    folder: Path
    name: str
    figures: dict
    inputs: dict
    values: tuple
    table: dict


@dataclass(frozen=True)
class Line:
    row: Row
    values: dict
    status: str


@dataclass(frozen=True)
class Section:
    cell: str
    area_um2: float
    ports: tuple
    lines: tuple


def worst(row: Row, values) -> float:
    """The value with the least margin, the first of equals, as signoff takes it."""
    return min(values, key=row.margin)


def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: not readable TOML ({exc})") from None


def bound(entry: dict, key: str, where: str):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def load_config(path, root=".") -> Config:
    """The configuration and every file it includes, the includes named from the project's root."""
    root, path = Path(root), Path(path)
    files, tables, queue = [], [], [path]
    while queue:
        one = queue.pop(0)
        if one in files:
            continue
        files.append(one)
        table = read_toml(root / one)
        tables.append((one, table))
        include = table.get("include", [])
        queue.extend(Path(name) for name in ([include] if isinstance(include, str) else include))

    corners, cells, rows = [], {}, []
    for one, table in tables:
        corners += [corner.get("name") for corner in table.get("corner", [])]
        for cell in table.get("cell", []):
            ports = cell.get("ports")
            if not isinstance(ports, str) or not ports.split():
                raise DatasheetError(f"{one}: [[cell]] {cell.get('name')} names no ports")
            cells[cell.get("name")] = tuple(ports.split())
        for entry in table.get("spec", []):
            where = f"{one}: [[spec]] {entry.get('name')}"
            if entry.get("cell") and (spread := [key for key in SPREAD_KEYS if key in entry]):
                raise DatasheetError(f"{where} sets {', '.join(spread)}, and the datasheet shows one value "
                                     f"at each corner")
            rows.append(Row(str(entry.get("name")), str(entry.get("cell", "")), str(entry.get("about", "")),
                            str(entry.get("unit", "")), bound(entry, "min", where), bound(entry, "max", where),
                            bool(entry.get("stretch", False))))

    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    for row in rows:
        if row.cell and row.cell not in cells:
            raise DatasheetError(f"{path}: row {row.name} names cell {row.cell}, which has no [[cell]] entry")
    name = tables[0][1].get("name", path.stem)
    return Config(name, tuple(files), tuple(corners), cells, tuple(rows))


def need(folder: Path, name: str) -> Path:
    path = folder / name
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the datasheet is made from the folder of a whole signoff run")
    return path


def read_report(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise DatasheetError(f"{path}: not readable as JSON ({exc})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    verdict = report.get("verdict")
    if verdict not in WHOLE_RUN:
        raise DatasheetError(f"{path}: the verdict is {verdict!r}, so the run is not whole (a whole run's verdict is "
                             f"{', '.join(WHOLE_RUN)})")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: the run left out {', '.join(map(str, report['not_run']))}")
    for key in ("figures", "inputs"):
        if not isinstance(report.get(key), dict):
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_values(path: Path) -> list:
    try:
        return parse_values(path)
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise DatasheetError(f"{path}: not readable as the run's values ({exc})") from None


def parse_values(path: Path) -> list:
    values = []
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUE_COLUMNS}")
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            row, corner, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: {row} at {corner} reads {text!r}, not a finite number")
            values.append(Value(row, corner, value, unit, netlist, reader.line_num))
    return values


def split_cells(text: str) -> list:
    return [cell.replace(r"\|", "|").strip() for cell in re.split(r"(?<!\\)\|", text.strip()[1:-1])]


def read_table(path: Path) -> dict:
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{path}: not readable ({exc})") from None
    if len(lines) < 2 or not lines[0].startswith("|") or split_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the first line is not the header {' | '.join(TABLE_COLUMNS)}")
    table = {}
    for number, text in enumerate(lines[2:], start=3):
        cells = split_cells(text) if text.startswith("|") and text.endswith("|") else []
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path} line {number}: not a row of {len(TABLE_COLUMNS)} cells")
        title, limit, worst_text, unit, _, _, _, status = cells
        table.setdefault(title, []).append(Entry(limit, worst_text, unit, status))
    return table


def load_run(folder) -> Run:
    folder = Path(folder)
    report_path, values_path, table_path = (need(folder, name) for name in (REPORT, VALUES, TABLE))
    report = read_report(report_path)
    return Run(folder, str(report.get("name")), report["figures"], report["inputs"], tuple(read_values(values_path)),
               read_table(table_path))


def sections(config: Config, run: Run) -> list:
    """Each cell's area, ports and rows, after holding the run's files to each other and to the configuration."""
    values_path, table_path = run.folder / VALUES, run.folder / TABLE
    if run.name != config.name:
        raise DatasheetError(f"{run.folder / REPORT}: the run is of {run.name}, not of {config.name}")

    problems = []
    by_name = {row.name: row for row in config.rows}
    found = {}
    for value in run.values:
        row = by_name.get(value.row)
        where = f"{values_path} line {value.line}"
        if row is None:
            problems.append(f"{where}: row {value.row} is not in the configuration")
        elif row.cell:
            if value.where not in config.corners:
                problems.append(f"{where}: row {value.row} has a value at {value.where}, which is no corner "
                                f"of the configuration")
            elif value.netlist != NETLIST:
                problems.append(f"{where}: row {value.row} at {value.where} is from the {value.netlist} netlist, "
                                f"not from the {NETLIST}")
            elif value.unit != row.unit:
                problems.append(f"{where}: row {value.row} is in {value.unit!r}, the configuration's unit is "
                                f"{row.unit!r}")
            elif (value.row, value.where) in found:
                problems.append(f"{where}: row {value.row} has a second value at {value.where}")
            else:
                found[value.row, value.where] = value.value

    result = []
    for cell, ports in config.cells.items():
        lines = []
        for row in config.rows_of(cell):
            values = {corner: found[row.name, corner] for corner in config.corners if (row.name, corner) in found}
            if missing := [corner for corner in config.corners if corner not in values]:
                problems.append(f"{values_path}: row {row.name} of {cell} has no value at {', '.join(missing)}")
                continue
            entries = run.table.get(row.title, [])
            if len(entries) != 1:
                problems.append(f"{table_path}: row {row.name} of {cell} ({row.title!r}) is there "
                                f"{len(entries)} times, not once")
                continue
            entry, status = entries[0], row.status(values.values())
            for column, theirs, ours in (("Limit", entry.limit, row.limit),
                                         ("Unit", entry.unit, row.unit),
                                         ("Worst", entry.worst, f"{worst(row, values.values()):.5g}"),
                                         ("Status", entry.status, status)):
                if theirs != ours:
                    problems.append(f"{table_path}: row {row.name} of {cell} has {column} {theirs!r}, where "
                                    f"the configuration and values.csv give {ours!r}")
            lines.append(Line(row, values, entry.status))

        area = run.figures.get(f"{cell}.area_um2")
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
            problems.append(f"{run.folder / REPORT}: the figure {cell}.area_um2 is "
                            + ("missing" if area is None else f"{area!r}, not a positive number"))
        result.append(Section(cell, area, ports, tuple(lines)))

    if problems:
        raise DatasheetError("\n".join(problems))
    return result


def number(value: float) -> str:
    return f"{value:#.4g}"


def list_table(header: list, rows: list) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return lines


def render(section: Section, corners: tuple, command: str, commit: str) -> str:
    run = f"``{command}`` at commit {commit}"
    lines = [f".. generated by {GENERATOR} (make datasheet) from {command} at commit {commit}; "
             f"run both again to renew", ""]
    if section.lines:
        lines += [f"The area of ``{section.cell}`` and its rows, simulated on extracted netlists, are from {run}.", ""]
    else:
        lines += [f"The area of ``{section.cell}`` is from {run}.", ""]
    lines += list_table(["Area (um2)", "Ports, in the subcircuit's order"],
                        [[f"{section.area_um2:,.0f}", ", ".join(section.ports)]])
    if section.lines:
        rows = [[f"``{line.row.name}``", line.row.title, line.row.limit.replace("no limit", "none"),
                 *(number(line.values[corner]) for corner in corners), line.row.unit, line.status]
                for line in section.lines]
        lines += [""] + list_table(["Row", "Description", "Limit", *corners, "Unit", "Status"], rows)
    else:
        lines += ["", f"``{section.cell}`` has no row of its own."]
    return "\n".join(lines) + "\n"


def git(root: Path, *words) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(root), *words], capture_output=True)


def hold_commit(root, commit: str, run: Run, config: Config) -> str:
    """The commit's short name, once the run's committed inputs and the configuration equal its files."""
    root = Path(root)
    resolved = git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if resolved.returncode != 0:
        raise DatasheetError(f"commit {commit}: not a commit of the repository at {root}")
    full = resolved.stdout.decode().strip()

    # build/ is not committed; [[rebuilt]] holds it to the committed views in the run itself
    committed = {path: digest for path, digest in run.inputs.items()
                 if not path.startswith(("build/", "/")) and not Path(path).is_absolute()}
    if not committed:
        raise DatasheetError(f"{run.folder / REPORT}: lists no committed input, so the run cannot be held to "
                             f"commit {commit}")
    problems = []
    for path, digest in sorted(committed.items()):
        blob = git(root, "show", f"{full}:{path}")
        if blob.returncode != 0:
            problems.append(f"{path}: read by the run, but not in commit {commit}")
        elif hashlib.sha256(blob.stdout).hexdigest() != digest:
            problems.append(f"{path}: differs at commit {commit} from the file that the run read")
    for path in config.files:
        blob = git(root, "show", f"{full}:{path.as_posix()}")
        if blob.returncode != 0 or blob.stdout != (root / path).read_bytes():
            problems.append(f"{path}: differs from its copy at commit {commit}, so its rows may not be the run's")
    if problems:
        raise DatasheetError("\n".join(problems))
    return git(root, "rev-parse", "--short=7", full).stdout.decode().strip()


def config_of(command: str) -> Path:
    words = shlex.split(command)
    if len(words) != 3 or words[:2] != ["signoff", "run"]:
        raise DatasheetError(f"--command {command!r}: the datasheet is made from a whole run, "
                             f"'signoff run CONFIG' with no option")
    return Path(words[2])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write each cell's datasheet rows from the folder of a signoff run.")
    parser.add_argument("run", help="the run's folder, build/signoff/NAME")
    parser.add_argument("--command", required=True, help="the command that made the run, signoff run CONFIG")
    parser.add_argument("--commit", required=True, help="the commit whose tree made the run")
    parser.add_argument("--out", default=str(OUT), help=f"the folder for one CELL.inc a cell (default {OUT})")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        config = load_config(config_of(args.command), root)
        run = load_run(args.run)
        made = sections(config, run)
        commit = hold_commit(root, args.commit, run, config)
    except DatasheetError as exc:
        print(f"datasheet: {exc}".replace("\n", "\ndatasheet: "), file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for section in made:
        path = out / f"{section.cell}.inc"
        path.write_text(render(section, config.corners, args.command, commit))
        print(f"{path}: {len(section.lines)} rows of {section.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
