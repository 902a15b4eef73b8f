import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ..inputs.kit import InputError

# the chain's input-referred offset at 3 sigma that the sizing holds at every corner
BOUND_V = 8e-3
SIGMAS = 3.0
# the formula's 3 sigma may differ from a 40-sample Monte Carlo's by this share of the latter
TOLERANCE = 0.25
# a MOS device's gm/ID cannot reach q/kT, which is 50 per V at -40 C
GM_OVER_ID_MAX = 50.0

MOS_TERMS = ("threshold_v_um", "mobility_um", "width_um", "length_um")
RPPD_TERMS = ("sheet_pct_um", "width_um15", "length_um15")


@dataclass(frozen=True)
class StageOffset:
    """One sigma of a stage's input-referred offset in V, by the mismatch term that causes it.

    Every term is the difference of the two sides, sqrt(2) times one side's. The terms are independent,
    so the stage's sigma is their root sum of squares.
    """

    threshold_v: float
    mobility_v: float
    width_v: float
    length_v: float
    load_v: float

    @property
    def terms(self) -> dict:
        return {"threshold": self.threshold_v, "mobility": self.mobility_v, "width": self.width_v,
                "length": self.length_v, "load": self.load_v}

    @property
    def sigma_v(self) -> float:
        return math.sqrt(sum(value * value for value in self.terms.values()))

    @property
    def dominant(self) -> str:
        return max(self.terms, key=self.terms.get)


def positive(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{name}: {value!r} must be a finite number more than zero")
    return float(value)


def term(record, field: str, where: str) -> float:
    if record is None:
        raise InputError(f"technology.{where}: missing")
    if not hasattr(record, field):
        raise InputError(f"technology.{where}.{field}: missing")
    return positive(getattr(record, field), f"technology.{where}.{field}")


def pair_geometry(sizes) -> tuple:
    """Units per side, the width of one two-finger unit and the length, in um."""
    fingers = getattr(sizes, "pair_fingers", None)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise InputError(f"sizes.pair_fingers: {fingers!r}; each side needs a whole number of two-finger units")
    width = positive(getattr(sizes, "pair_w", None), "sizes.pair_w")
    length = positive(getattr(sizes, "pair_l", None), "sizes.pair_l")
    return fingers // 2, 2 * width / fingers, length


def load_share(width: float, length: float, technology, series_ohm: float) -> float:
    """The body's share of the resistance between a drain and vdd; the heads and a coil do not vary."""
    rppd = getattr(technology, "rppd", None)
    if rppd is None:
        raise InputError("technology.rppd: missing")
    body = positive(rppd.body_ohm(width, length), "technology.rppd body resistance")
    heads = rppd.heads_ohm(width)
    if not math.isfinite(heads) or heads < 0:
        raise InputError(f"technology.rppd heads resistance: {heads!r} is not a resistance")
    if isinstance(series_ohm, bool) or not isinstance(series_ohm, (int, float)) or not math.isfinite(series_ohm) \
            or series_ohm < 0:
        raise InputError(f"series_ohm: {series_ohm!r} must be a finite resistance of zero or more")
    return body / (body + heads + series_ohm)


def stage_offset(sizes, gm_over_id: float, technology, series_ohm: float = 0.0) -> StageOffset:
    """The input-referred offset of one stage from the kit's local mismatch of its pair and loads.

    The stage draws each side as its own instances of one two-finger unit, and the kit draws every
    instance's threshold, mobility, width and length apart. So all four terms shrink with the square
    root of the unit count. A single instance with m units would share one draw of width and length,
    and only threshold and mobility, which the kit scales by 1 / sqrt(m W L), would shrink. series_ohm
    is a coil's DC resistance in series with each load.
    """
    gm_over_id = positive(gm_over_id, "gm_over_id")
    if gm_over_id > GM_OVER_ID_MAX:
        raise InputError(f"gm_over_id: {gm_over_id:g} per V is above {GM_OVER_ID_MAX:g}, which no MOS device reaches")

    mos = getattr(technology, "nmos_mismatch", None)
    threshold, mobility, width, length = (term(mos, field, "nmos_mismatch") for field in MOS_TERMS)
    resistor = getattr(technology, "rppd_mismatch", None)
    for field in RPPD_TERMS:
        term(resistor, field, "rppd_mismatch")

    units, unit_w, unit_l = pair_geometry(sizes)
    side_area = units * unit_w * unit_l
    pair = math.sqrt(2.0)
    load_w = positive(getattr(sizes, "load_w", None), "sizes.load_w")
    load_l = positive(getattr(sizes, "load_l", None), "sizes.load_l")
    load = resistor.body_sigma(load_w, load_l) * load_share(load_w, load_l, technology, series_ohm)

    return StageOffset(
        threshold_v=pair * threshold / math.sqrt(side_area),
        mobility_v=pair * mobility / math.sqrt(side_area) / gm_over_id,
        width_v=pair * width / unit_w / math.sqrt(units) / gm_over_id,
        length_v=pair * length / unit_l / math.sqrt(units) / gm_over_id,
        load_v=pair * load / gm_over_id,
    )


def stage_sigma_v(sizes, gm_over_id: float, technology, series_ohm: float = 0.0) -> float:
    return stage_offset(sizes, gm_over_id, technology, series_ohm).sigma_v


def chain_offset_3sigma(sigmas, gains) -> float:
    """The chain's input-referred offset at 3 sigma from each stage's sigma and DC gain, in signal order.

    Stage k's offset is divided by the gain of the stages before it. The last stage's gain is checked
    but does not enter.
    """
    sigmas, gains = list(sigmas), list(gains)
    if not sigmas:
        raise InputError("sigmas: no stage given")
    if len(gains) != len(sigmas):
        raise InputError(f"gains: {len(gains)} for {len(sigmas)} stages; give every stage's gain in signal order")
    power, ahead = 0.0, 1.0
    for k, (sigma, gain) in enumerate(zip(sigmas, gains), start=1):
        sigma = positive(sigma, f"sigmas[stage {k}]")
        gain = positive(gain, f"gains[stage {k}]")
        power += (sigma / ahead) ** 2
        ahead *= gain
    return SIGMAS * math.sqrt(power)


def meets(offset_3sigma_v: float, bound_v: float = BOUND_V) -> bool:
    offset = positive(offset_3sigma_v, "offset_3sigma_v")
    return offset <= positive(bound_v, "bound_v")


# the study's record

SAMPLE_COLUMNS = ("sample", "seed", "offset_v", "gain")
FIGURE_COLUMNS = ("quantity", "value")
FIGURES = ("samples", "gm_over_id", "series_ohm", "threshold_v", "mobility_v", "width_v", "length_v", "load_v",
           "formula_3sigma_v", "mc_mean_v", "mc_sigma_v", "mc_3sigma_v", "ratio")


def read_table(path: Path, columns: tuple) -> list:
    """The rows of a generated CSV after its first line, which names the generator."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise InputError(f"{path}: the first line does not name the generator")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != columns:
        raise InputError(f"{path}: the header is not {','.join(columns)}")
    body = rows[1:]
    for number, row in enumerate(body, start=3):
        if len(row) != len(columns):
            raise InputError(f"{path}:{number}: {len(row)} fields, not {len(columns)}")
    return body


def number(text: str, path: Path, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} = {text!r} is not finite")
    return value


@dataclass(frozen=True)
class Sample:
    sample: int
    seed: int
    offset_v: float
    gain: float


def read_samples(path: Path) -> list:
    samples = []
    for row in read_table(path, SAMPLE_COLUMNS):
        name = f"sample {row[0]}"
        index, seed = number(row[0], path, "sample"), number(row[1], path, f"{name} seed")
        if index != int(index) or seed != int(seed):
            raise InputError(f"{path}: {name} has seed {row[1]}; both must be whole numbers")
        samples.append(Sample(int(index), int(seed), number(row[2], path, f"{name} offset_v"),
                              positive(number(row[3], path, f"{name} gain"), f"{path}: {name} gain")))
    if not samples:
        raise InputError(f"{path}: holds no sample")
    seeds = [one.seed for one in samples]
    if len(set(seeds)) != len(seeds):
        raise InputError(f"{path}: two samples share a seed")
    return samples


def read_figures(path: Path) -> dict:
    figures = {}
    for name, text in read_table(path, FIGURE_COLUMNS):
        if name in figures:
            raise InputError(f"{path}: {name} is given twice")
        figures[name] = number(text, path, name)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise InputError(f"{path}: no {missing[0]}")
    return figures


def sample_sigma(values) -> tuple:
    """The mean and the sample standard deviation (n - 1) of at least two values."""
    values = list(values)
    if len(values) < 2:
        raise InputError(f"{len(values)} sample(s): a standard deviation needs at least two")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def agrees(formula_3sigma_v: float, mc_3sigma_v: float, tolerance: float = TOLERANCE) -> bool:
    """Whether the formula's 3 sigma lies within tolerance of the Monte Carlo's, as a share of the latter."""
    formula = positive(formula_3sigma_v, "formula_3sigma_v")
    mc = positive(mc_3sigma_v, "mc_3sigma_v")
    return abs(formula / mc - 1.0) <= positive(tolerance, "tolerance")


@dataclass(frozen=True)
class Record:
    samples: tuple
    figures: dict


def read_record(samples_path: Path, figures_path: Path) -> Record:
    """The study's samples and figures, refused where the figures do not follow from the samples."""
    samples = read_samples(samples_path)
    figures = read_figures(figures_path)
    if figures["samples"] != len(samples):
        raise InputError(f"{figures_path}: {figures['samples']:g} samples, but {samples_path} holds {len(samples)}")

    mean, sigma = sample_sigma(one.offset_v for one in samples)
    terms = math.sqrt(sum(figures[f"{name}_v"] ** 2 for name in ("threshold", "mobility", "width", "length", "load")))
    derived = {
        "mc_mean_v": mean,
        "mc_sigma_v": sigma,
        "mc_3sigma_v": SIGMAS * sigma,
        "formula_3sigma_v": SIGMAS * terms,
        "ratio": figures["formula_3sigma_v"] / (SIGMAS * sigma),
    }
    for name, value in derived.items():
        # the study writes figures to nine significant digits and samples to seven
        if not math.isclose(figures[name], value, rel_tol=1e-5, abs_tol=1e-9):
            raise InputError(f"{figures_path}: {name} = {figures[name]:g}, but the record gives {value:g}")
    return Record(tuple(samples), figures)
