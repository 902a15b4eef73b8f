import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

AC_FILE = "ac_response.txt"
SHORTED_FILE = "ac_shorted.txt"
TRAN_FILE = "tran_response.txt"
AC_COLUMNS = ("frequency", "gain", "gain", "yin", "yin")
TRAN_COLUMNS = ("time", "vdiff", "vcm", "window")

GAIN_FLOOR = 1e-12
DROP_DB = 3.0
BASE_HZ = 10e6
END_HZ = 100e9
SWEEP_TOLERANCE = 1e-6
CIN_HZ = 1e9
WINDOWS = tuple(range(1, 9))
SETTLE_BAND = 0.01


class FigureError(Exception):
    """A data file that is missing, empty, cut short or cannot be read as the bench's table."""


@dataclass
class Response:
    frequency: np.ndarray
    gain: np.ndarray
    admittance: np.ndarray
    source: str = ""


@dataclass
class Transient:
    time: np.ndarray
    vdiff: np.ndarray
    vcm: np.ndarray
    window: np.ndarray
    source: str = ""


def refusal(source: str, message: str) -> FigureError:
    return FigureError(f"{source}: {message}" if source else message)


def read_table(path: Path, columns) -> np.ndarray:
    """A wrdata table written with wr_singlescale and wr_vecnames, checked against its column names.

    Leading lines that start with # are skipped, so that a stored case can name what made it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FigureError(f"{path}: no such data file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise FigureError(f"{path}: cannot be read ({exc})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    while lines and lines[0][1].startswith("#"):
        lines.pop(0)
    if not lines:
        raise FigureError(f"{path}: empty data file")
    names = tuple(lines[0][1].split())
    if names != tuple(columns):
        raise FigureError(f"{path}: columns {' '.join(names)!r}, expected {' '.join(columns)!r}")
    if len(lines) < 3:
        raise FigureError(f"{path}: {len(lines) - 1} data rows, too few for a figure")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise FigureError(f"{path}:{number}: a value is not finite: {line.strip()[:60]!r}")
        rows.append(row)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FigureError(f"{path}: the {columns[0]} column does not rise throughout")
    return table


def read_response(path: Path) -> Response:
    table = read_table(path, AC_COLUMNS)
    return Response(
        frequency=table[:, 0],
        gain=table[:, 1] + 1j * table[:, 2],
        admittance=table[:, 3] + 1j * table[:, 4],
        source=str(path),
    )


def read_transient(path: Path) -> Transient:
    table = read_table(path, TRAN_COLUMNS)
    return Transient(time=table[:, 0], vdiff=table[:, 1], vcm=table[:, 2], window=table[:, 3], source=str(path))


def magnitude_db(gain: np.ndarray) -> np.ndarray:
    return 20.0 * np.log10(np.maximum(np.abs(gain), GAIN_FLOOR))


def _at(frequency: np.ndarray, values: np.ndarray, target: float) -> float:
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not hold {target:g} Hz")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def first_crossing(frequency: np.ndarray, level_db: np.ndarray, target_db: float):
    """Frequency at which level_db first falls through target_db, interpolated in log frequency; None if never."""
    below = np.nonzero(level_db < target_db)[0]
    if below.size == 0 or below[0] == 0:
        return None
    upper = below[0]
    lower = upper - 1
    fraction = (level_db[lower] - target_db) / (level_db[lower] - level_db[upper])
    log_f = math.log10(frequency[lower]) + fraction * (math.log10(frequency[upper]) - math.log10(frequency[lower]))
    return 10.0 ** log_f


def ripple_db(frequency: np.ndarray, level_db: np.ndarray, reference_db: float, bandwidth_hz: float) -> float:
    inside = frequency < bandwidth_hz
    maxima = [
        index for index in range(1, len(level_db) - 1)
        if inside[index] and level_db[index] > level_db[index - 1] and level_db[index] >= level_db[index + 1]
    ]
    if not maxima:
        return 0.0
    last = maxima[-1]
    return float(np.max(np.abs(level_db[: last + 1] - reference_db)))


def group_delay(frequency: np.ndarray, gain: np.ndarray) -> np.ndarray:
    phase = np.unwrap(np.angle(gain))
    return -np.gradient(phase, 2.0 * math.pi * frequency)


def ac_figures(response: Response) -> dict:
    """gain_db, bw_ghz, ripple_db, oob_peak_db, gd_var_ps, cin_ff and gin_min_ms of one differential response.

    A response that never falls 3 dB below gain_db within its sweep has no bandwidth, and its
    bw_ghz, ripple_db, oob_peak_db and gd_var_ps are nan. signoff reads nan as no value, so a row
    on any of them stays unmet instead of passing on a stand-in number.
    """
    frequency = response.frequency
    if abs(frequency[0] / BASE_HZ - 1.0) > SWEEP_TOLERANCE:
        raise refusal(response.source, f"the sweep starts at {frequency[0]:g} Hz, not at {BASE_HZ:g} Hz")
    if abs(frequency[-1] / END_HZ - 1.0) > SWEEP_TOLERANCE:
        raise refusal(response.source, f"the sweep ends at {frequency[-1]:g} Hz, not at {END_HZ:g} Hz")
    level_db = magnitude_db(response.gain)
    gain_db = float(level_db[0])

    capacitance = response.admittance.imag / (2.0 * math.pi * frequency)
    cin_ff = _at(frequency, capacitance, CIN_HZ) * 1e15
    gin_min_ms = float(np.min(response.admittance.real)) * 1e3

    bandwidth = first_crossing(frequency, level_db, gain_db - DROP_DB)
    if bandwidth is None:
        return {"gain_db": gain_db, "bw_ghz": math.nan, "ripple_db": math.nan, "oob_peak_db": math.nan,
                "gd_var_ps": math.nan, "cin_ff": cin_ff, "gin_min_ms": gin_min_ms}

    delay = group_delay(frequency, response.gain)[frequency <= bandwidth]
    return {
        "gain_db": gain_db,
        "bw_ghz": float(bandwidth) / 1e9,
        "ripple_db": ripple_db(frequency, level_db, gain_db, bandwidth),
        "oob_peak_db": float(np.max(level_db[frequency > bandwidth]) - gain_db),
        "gd_var_ps": float(np.ptp(delay)) * 1e12 if delay.size > 1 else 0.0,
        "cin_ff": cin_ff,
        "gin_min_ms": gin_min_ms,
    }


def peaked_figures(response: Response, shorted: Response) -> dict:
    """The ac figures of the peaked response, and its bandwidth over that with every spiral shorted."""
    figures = ac_figures(response)
    plain = ac_figures(shorted)
    figures["bw_shorted_ghz"] = plain["bw_ghz"]
    figures["bw_ratio"] = figures["bw_ghz"] / plain["bw_ghz"]
    return figures


def span(steps) -> str:
    steps = list(steps)
    if steps == list(range(steps[0], steps[-1] + 1)) and len(steps) > 1:
        return f"{steps[0]} to {steps[-1]}"
    return ", ".join(str(step) for step in steps)


def settling_windows(transient: Transient) -> tuple:
    """The window marker rounded, where it is exact, and where it is steady; the windows must be exactly WINDOWS."""
    marker = np.round(transient.window)
    exact = np.abs(transient.window - marker) < 1e-6
    # linearize interpolates the marker across its jumps, so a sample counts only with both neighbours in its window
    steady = np.zeros_like(exact)
    steady[1:-1] = exact[1:-1] & (marker[1:-1] == marker[:-2]) & (marker[1:-1] == marker[2:])
    steps = sorted({int(value) for value in marker[steady] if value > 0})
    if not steps:
        raise refusal(transient.source, "the transient has no settling window")
    if steps != list(WINDOWS):
        raise refusal(transient.source,
                      f"the transient shows settling windows {span(steps)}, not exactly {span(WINDOWS)}")
    for step in steps:
        if np.count_nonzero(steady & (marker == step)) < 2:
            raise refusal(transient.source, f"settling window {step} holds fewer than two samples")
    return marker, exact, steady


def ring_mv(transient: Transient) -> float:
    """Largest peak-to-peak of the differential and common-mode outputs over every settling window."""
    marker, _, steady = settling_windows(transient)
    largest = 0.0
    for step in WINDOWS:
        inside = steady & (marker == step)
        for trace in (transient.vdiff, transient.vcm):
            largest = max(largest, float(np.ptp(trace[inside])))
    return largest * 1e3


def settle_ns(transient: Transient) -> float:
    """Time from the last step's edge until the differential output stays within 1 % of its final value.

    The last step is the small differential step. Its edge is where the window before it ends, and its final
    value is the mean over its own window. An output still outside the band at the last sample gives nan.
    """
    marker, exact, steady = settling_windows(transient)
    last = WINDOWS[-1]
    before = np.nonzero(exact & (marker == last - 1))[0]
    edge = before[-1] + 1
    final = float(np.mean(transient.vdiff[steady & (marker == last)]))
    band = SETTLE_BAND * abs(final)

    deviation = np.abs(transient.vdiff[edge:] - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        raise refusal(transient.source, f"the differential output never leaves {SETTLE_BAND:.0%} of its final "
                      f"value ({final * 1e3:.4g} mV) after the last step's edge, so the step did not reach it")
    latest = outside[-1]
    if latest == deviation.size - 1:
        return math.nan
    fraction = (deviation[latest] - band) / (deviation[latest] - deviation[latest + 1])
    time = transient.time[edge:]
    crossing = time[latest] + fraction * (time[latest + 1] - time[latest])
    return float(crossing - transient.time[edge]) * 1e9


def tran_figures(transient: Transient) -> dict:
    return {"ring_mv": ring_mv(transient), "settle_ns": settle_ns(transient)}


KINDS = {
    "ac": (AC_FILE, read_response, ac_figures),
    "tran": (TRAN_FILE, read_transient, tran_figures),
}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    kinds = (*KINDS, "peaked")
    counts = {"peaked": (1, 3)}
    if not argv or argv[0] not in kinds or len(argv) not in counts.get(argv[0], (1, 2)):
        print(f"usage: figures.py {{{','.join(kinds)}}} [DATA_FILE], or figures.py peaked [DATA_FILE SHORTED_FILE]",
              file=sys.stderr)
        return 2

    # signoff starts the post in the project's root, and ngspice wrote the files in the run folder
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[0] == "peaked":
            paths = [Path(name) for name in argv[1:]] or [folder / AC_FILE, folder / SHORTED_FILE]
            path = paths[0]
            figures = peaked_figures(read_response(paths[0]), read_response(paths[1]))
        else:
            file_name, reader, extract = KINDS[argv[0]]
            path = Path(argv[1]) if len(argv) == 2 else folder / file_name
            figures = extract(reader(path))
    except FigureError as exc:
        print(f"figures: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if argv[0] == "tran" and math.isnan(figures["settle_ns"]):
        print(f"figures: the differential output in {path} is still outside {SETTLE_BAND:.0%} of its final value "
              "at the end of the last step, so settle_ns is nan", file=sys.stderr)
    elif any(math.isnan(value) for value in figures.values()):
        print(f"figures: the gain never falls {DROP_DB:g} dB below gain_db in {path} or its shorted response, "
              "so the figures that need a bandwidth are nan", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
