import csv
import math
import re
from pathlib import Path

from ..inputs.kit import InputError

FOLDER = Path("data/stage_points")
EXTRACTED = FOLDER / "extracted.csv"
SCHEMATIC = FOLDER / "schematic.csv"

POINTS = ("landed", "middle", "six_turns", "one_turn")
STAGES = (1, 2, 3)
CORNERS = ("tt", "slow", "fast")

# what the ac bench's figure script and the op bench print for each stage
AC_FIGURES = ("gain_db", "bw_ghz", "ripple_db", "oob_peak_db", "bw_ratio", "bw_shorted_ghz", "cin_ff", "gin_min_ms")
OP_FIGURES = ("tail_vds", "tail_margin", "in_cm", "out_cm", "idd_ma")
FIGURES = AC_FIGURES + OP_FIGURES
COLUMNS = ("point", "stage", "corner") + FIGURES
VALUES_HEADER = "row,where,value,unit,netlist"

_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def spec_path(point: str, folder: Path = FOLDER) -> Path:
    """The specification that the point's chain was built from."""
    return Path(folder) / f"{point}.toml"


def text(first_line: str, figures: dict) -> str:
    """A figures file: the line naming what made it, the header, then a row for each (point, stage, corner)."""
    lines = [f"# {first_line}", ",".join(COLUMNS)]
    for (point, stage, corner), values in figures.items():
        lines.append(",".join([point, str(stage), corner] + [f"{values[name]:.10g}" for name in FIGURES]))
    return "\n".join(lines) + "\n"


def read(path, points=POINTS) -> dict:
    """Every figure of the points at every stage and corner, by (point, stage, corner), each a dict by figure.

    Comment lines before the header are skipped. A wrong header, a garbled, repeated or unknown row, a value
    that is not a finite number and a point, stage or corner that has no row are refused, by name.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such figures file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: cannot be read ({exc})") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    while numbered and numbered[0][1].startswith("#"):
        numbered.pop(0)
    if not numbered:
        raise InputError(f"{path}: no header and no rows")
    rows = list(csv.reader([line for _, line in numbered]))
    header = tuple(cell.strip() for cell in rows[0])
    if header != COLUMNS:
        absent = [name for name in COLUMNS if name not in header]
        extra = [name for name in header if name not in COLUMNS]
        told = (f"no column {', '.join(absent)}" if absent else
                f"unknown column {', '.join(extra)}" if extra else "its columns in another order")
        raise InputError(f"{path}:{numbered[0][0]}: the header has {told}; expected {','.join(COLUMNS)}")

    stages = {str(stage): stage for stage in STAGES}
    found = {}
    for (number, _), cells in zip(numbered[1:], rows[1:]):
        where = f"{path}:{number}"
        if len(cells) != len(COLUMNS):
            raise InputError(f"{where}: {len(cells)} fields, expected {len(COLUMNS)}")
        point, stage_text, corner = (cell.strip() for cell in cells[:3])
        if point not in points:
            raise InputError(f"{where}: point {point!r} is none of {', '.join(points)}")
        if stage_text not in stages:
            raise InputError(f"{where}: stage {stage_text!r} is none of {', '.join(stages)}")
        if corner not in CORNERS:
            raise InputError(f"{where}: corner {corner!r} is none of {', '.join(CORNERS)}")
        key = (point, stages[stage_text], corner)
        if key in found:
            raise InputError(f"{where}: a second row for point {point}, stage {stage_text} at {corner}")
        values = {}
        for name, cell in zip(FIGURES, cells[3:]):
            try:
                value = float(cell)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise InputError(f"{where}: {name} of point {point}, stage {stage_text} at {corner} reads "
                                 f"{cell.strip()!r}, not a finite number")
            values[name] = value
        found[key] = values

    for point in points:
        if not any(key[0] == point for key in found):
            raise InputError(f"{path}: no row for point {point}")
        for stage in STAGES:
            missing = [corner for corner in CORNERS if (point, stage, corner) not in found]
            if missing:
                raise InputError(f"{path}: no row for point {point}, stage {stage} at {', '.join(missing)}")
    return found


def printed(path, names) -> dict:
    """The named figures of a run's log, each printed as 'name = value' exactly once and finite."""
    path = Path(path)
    try:
        log = path.read_text(errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path}: no such log") from None
    seen = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match and match.group(1) in names:
            seen.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        texts = seen.get(name, [])
        if len(texts) != 1:
            raise InputError(f"{path}: {name} is printed {len(texts)} times, not once")
        try:
            value = float(texts[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} = {texts[0]}, not a finite number")
        values[name] = value
    return values


def judged(folder, netlist: str) -> dict:
    """The values that a signoff spec run judged, by (row, corner), every one of them from the named netlist."""
    path = Path(folder) / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {VALUES_HEADER}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 5:
            raise InputError(f"{path}:{number}: {len(fields)} fields, not 5")
        row, corner, text, _, made_from = fields
        if made_from != netlist:
            raise InputError(f"{path}:{number}: row {row} at {corner} is from the {made_from} netlist, "
                             f"not from the {netlist}")
        try:
            values[row, corner] = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: row {row} at {corner} reads {text!r}, not a number") from None
    return values
