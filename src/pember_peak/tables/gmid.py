import argparse
import bisect
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..inputs import kit
from ..inputs.kit import InputError
from ..inputs.sizes import MODEL_FINGER_MAX_UM
from ..simulation import ngspice
from ..simulation.figures import FigureError, read_table
from ..simulation.ngspice import SimulationError

GENERATOR = "pember_peak.tables.gmid"
FOLDER = Path("build/gmid")
SUFFIX = ".npz"

CORNERS = (("tt", 27.0), ("ss", 85.0), ("ff", -40.0), ("ss", -40.0), ("ff", 85.0), ("sf", 85.0), ("fs", -40.0))
VDD = 1.2

# one finger as the own extraction writes each finger of the generator's two-finger units
DEVICE = "sg13_lv_nmos"
MODEL_LIBRARY = "sg13g2_moslv_mod.lib"

# grid, in um and V
FINGERS_UM = (1.25, 2.0, 4.0, 6.0, MODEL_FINGER_MAX_UM)
LENGTHS_UM = (0.13, 0.16, 0.2, 0.26, 0.35, 0.5)
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
VDS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
VGS_STEP = 0.01
VGS = tuple(round(index * VGS_STEP, 2) for index in range(127))
AXES = ("finger_um", "l_um", "vsb", "vds", "vgs")
GRID = {"finger_um": FINGERS_UM, "l_um": LENGTHS_UM, "vsb": VSB, "vds": VDS, "vgs": VGS}
RANGE_TOLERANCE = 1e-9

QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vdss", "vth")
CAPACITANCES = ("cgg_w", "cgs_w", "cgd_w", "cdd_w")
# gm_id is negative in deep subthreshold at ss and -40 C, where gate-drain tunnelling sets the drain current
POSITIVE = ("id_w", *CAPACITANCES)
ID = QUANTITIES.index("id_w")
GDS = QUANTITIES.index("gds_id")

# the PSP operating-point variables saved by the sweep, and the bias that each device reports back
PSP = ("ide", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "cdd", "cgsol", "cgdol", "cjd", "vdss", "vth")
BIAS = ("vgs", "vds", "vsb")
BIAS_TOLERANCE_V = 1e-6
# cgg equals cgs + cgd + cgb only while PSP gives cgs and cgd as -dQg/dVs and -dQg/dVd, positive
SUM_TOLERANCE = 1e-3
SUM_FLOOR_F = 1e-20

# accuracy sweeps, halfway between grid points in every axis, the finger axis in ln WF
MID_FINGERS_UM = tuple(round(math.sqrt(a * b), 4) for a, b in zip(FINGERS_UM, FINGERS_UM[1:]))
MID_LENGTHS_UM = tuple(round((a + b) / 2, 4) for a, b in zip(LENGTHS_UM, LENGTHS_UM[1:]))
MID_VSB = tuple(round((a + b) / 2, 4) for a, b in zip(VSB, VSB[1:]))
MID_VDS = tuple(round((a + b) / 2, 4) for a, b in zip(VDS, VDS[1:]))
MID_VGS = tuple(round(value + VGS_STEP / 2, 3) for value in VGS[:-1])
# how far past vdss the accuracy report counts a point as clear of the knee
KNEE_V = 0.1

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([pnum]?)$")
_SCALE_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class TableError(InputError):
    """A gm/ID table that is missing or garbled, or a point outside its grid."""


@dataclass(frozen=True)
class Point:
    """One device of a given total width at its operating point (A, S, F and V)."""

    ids: float
    gm: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    vdss: float
    vth: float


@dataclass(frozen=True)
class Diffusion:
    """The diffusion lengths of the kit's finger (um): z1 outside the outer gate, z2 between two gates."""

    z1_um: float
    z2_um: float

    def areas(self, finger_um: float) -> dict:
        """Drain and source areas (um2) and perimeters (um) of one finger of a two-finger unit.

        The drain is half of the middle diffusion that the unit's fingers share and the source a whole outer
        diffusion, which is how the own extraction writes each finger.
        """
        return {"ad": finger_um * self.z2_um / 2, "pd": finger_um + self.z2_um,
                "as": finger_um * self.z1_um, "ps": 2 * (finger_um + self.z1_um)}

    def instance(self, finger_um: float) -> str:
        drawn = self.areas(finger_um)
        return (f"w={finger_um:g}u ad={drawn['ad']:.6g}p pd={drawn['pd']:.6g}u as={drawn['as']:.6g}p "
                f"ps={drawn['ps']:.6g}u")


def length_um(text: str) -> float:
    match = _NUMBER.match(text.strip().strip("'\"").lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * _SCALE_UM[match.group(2)]


def read_diffusion(path: Path | None = None) -> Diffusion:
    """z1 and z2 from the defaults of the kit's sg13_lv_nmos subcircuit."""
    path = kit.models_dir(kit.kit_root()) / MODEL_LIBRARY if path is None else Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise InputError(f"the kit's MOS model library is missing: {path}") from None
    except OSError as exc:
        raise InputError(f"{path}: cannot be read ({exc})") from None

    opening = re.compile(rf"^\.subckt\s+{DEVICE}\s", re.IGNORECASE)
    start = next((index for index, line in enumerate(lines) if opening.match(line)), None)
    if start is None:
        raise InputError(f"{path}: no .subckt {DEVICE}")
    words = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words.append(line[1:])
    defaults = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words)))

    found = {}
    for name in ("z1", "z2"):
        if name not in defaults:
            raise InputError(f"{path}: the {DEVICE} subcircuit gives no {name}")
        try:
            value = length_um(defaults[name])
        except ValueError:
            raise InputError(f"{path}: {DEVICE} {name} = {defaults[name]!r} is not a length") from None
        if not (math.isfinite(value) and 0.0 < value < 10.0):
            raise InputError(f"{path}: {DEVICE} {name} = {defaults[name]!r} is not a diffusion length")
        found[name] = value
    return Diffusion(z1_um=found["z1"], z2_um=found["z2"])


def table_name(process: str, temp_c: float) -> str:
    return f"{process}{temp_c:g}"


NAMES = {table_name(process, temp): (process, temp) for process, temp in CORNERS}


def corner(name: str) -> ngspice.Corner:
    try:
        process, temp = NAMES[name]
    except KeyError:
        raise TableError(f"no gm/ID table corner {name!r}: the corners are {', '.join(NAMES)}") from None
    return ngspice.Corner(name=name, process=process, vdd=VDD, temp=temp)


def sweep_file(index: int) -> str:
    return f"vds{index}.txt"


def instance(index: int) -> str:
    return f"@n.xm{index}.n{DEVICE}"


def columns(count: int) -> tuple:
    """The columns of a sweep file of count devices: the swept Vgs, then each device's PSP variables and bias."""
    return ("v-sweep", *(f"{instance(index)}[{name}]" for index in range(count) for name in (*PSP, *BIAS)))


def deck(chosen: ngspice.Corner, l_um: float, vsb: float, drawn: Diffusion, fingers=FINGERS_UM, vds=VDS,
         vgs=VGS) -> str:
    """One length and source-bulk voltage, one device per finger width, the Vgs sweep at every Vds, each written
    to its own file.

    The devices share their nodes. The bulk is at 0 and the source at vsb, and the gate and drain sources are
    taken from the source. vgs must rise in equal steps.
    """
    saved = " ".join(columns(len(fingers))[1:])
    lines = [
        f"* gm/ID sweep of single fingers of {DEVICE} at l={l_um:g}u and vsb={vsb:g}, made by {GENERATOR}",
        ngspice.header(chosen).rstrip("\n"),
        f"vsb s 0 dc {vsb:g}",
        "vgs g s dc 0",
        f"vds d s dc {vds[0]:g}",
    ]
    lines += [f"xm{index} d g s 0 {DEVICE} l={l_um:g}u {drawn.instance(finger_um)}"
              for index, finger_um in enumerate(fingers)]
    lines += [
        f".save v(d) {saved}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    step = (vgs[-1] - vgs[0]) / (len(vgs) - 1)
    for index, value in enumerate(vds):
        lines += [f"alter vds dc={value:g}", f"dc vgs {vgs[0]:g} {vgs[-1]:g} {step:g}",
                  f"wrdata {sweep_file(index)} {saved}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweeps(folder: Path, l_um: float, vsb: float, fingers=FINGERS_UM, vds=VDS, vgs=VGS) -> np.ndarray:
    """The PSP variables of one run, shaped (finger, Vds, Vgs, variable), every device's bias checked against the
    one asked for."""
    where = f"l={l_um:g} um, vsb={vsb:g} V"
    names = columns(len(fingers))
    width = len(PSP) + len(BIAS)
    found = []
    for index, value in enumerate(vds):
        path = Path(folder) / sweep_file(index)
        try:
            table = read_table(path, names)
        except FigureError as exc:
            raise SimulationError(f"{where}: {exc}") from None
        if table.shape[0] != len(vgs) or np.max(np.abs(table[:, 0] - vgs)) > BIAS_TOLERANCE_V:
            raise SimulationError(f"{where}: {path} holds {table.shape[0]} Vgs points, not the {len(vgs)} of "
                                  f"{vgs[0]:g} to {vgs[-1]:g} V")
        devices = table[:, 1:].reshape(len(vgs), len(fingers), width)
        expected = np.column_stack([vgs, np.full(len(vgs), value), np.full(len(vgs), vsb)])
        for number, finger_um in enumerate(fingers):
            worst = np.max(np.abs(devices[:, number, len(PSP):] - expected), axis=0)
            for name, error in zip(BIAS, worst):
                if error > BIAS_TOLERANCE_V:
                    raise SimulationError(f"{where}, vds={value:g} V: the {finger_um:g} um finger's own {name} is "
                                          f"{error:.3g} V off the swept bias")
        found.append(devices[:, :, :len(PSP)])
    return np.array(found).transpose(2, 0, 1, 3)


def quantities(raw: np.ndarray, widths, where: str) -> dict:
    """The table's quantities per um of width from the PSP variables, which are on the last axis of raw.

    widths are the finger widths in um, shaped to broadcast against raw without its last axis.
    """
    psp = {name: raw[..., index] for index, name in enumerate(PSP)}
    widths = np.asarray(widths, dtype=float)
    if not np.all(psp["ide"] > 0.0):
        raise SimulationError(f"{where}: id_w is not positive at every point")
    total = psp["cgs"] + psp["cgd"] + psp["cgb"]
    if np.any(np.abs(psp["cgg"] - total) > SUM_TOLERANCE * np.abs(psp["cgg"]) + SUM_FLOOR_F):
        raise SimulationError(f"{where}: cgg differs from cgs + cgd + cgb, so PSP's cgs and cgd do not have the "
                              "signs that the table assumes")
    found = {
        "id_w": psp["ide"] / widths,
        "gm_id": psp["gm"] / psp["ide"],
        "gds_id": psp["gds"] / psp["ide"],
        "cgg_w": (psp["cgg"] + psp["cgsol"] + psp["cgdol"]) / widths,
        "cgs_w": (psp["cgs"] + psp["cgsol"]) / widths,
        "cgd_w": (psp["cgd"] + psp["cgdol"]) / widths,
        "cdd_w": (psp["cdd"] + psp["cgdol"] + psp["cjd"]) / widths,
        "vdss": psp["vdss"],
        "vth": psp["vth"],
    }
    for name in POSITIVE:
        if not np.all(found[name] > 0.0):
            raise SimulationError(f"{where}: {name} is not positive at every point")
    return found


def sweep(chosen: ngspice.Corner, l_um: float, vsb: float, folder: Path, drawn: Diffusion, fingers=FINGERS_UM,
          vds=VDS, vgs=VGS) -> np.ndarray:
    ngspice.run(deck(chosen, l_um, vsb, drawn, fingers, vds, vgs), folder=folder)
    return read_sweeps(folder, l_um, vsb, fingers, vds, vgs)


def sweep_all(units, work: Path, jobs: int, drawn: Diffusion, fingers=FINGERS_UM, vds=VDS, vgs=VGS) -> list:
    """Run (corner, length, vsb) units at most jobs at a time, each in its own new folder under work."""
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sweep, one, l_um, vsb, Path(work) / one.name / f"l{l_um:g}_vsb{vsb:g}", drawn,
                               fingers, vds, vgs)
                   for one, l_um, vsb in units]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def model_file() -> Path:
    path = kit.models_dir(kit.kit_root()) / "cornerMOSlv.lib"
    if not path.is_file():
        raise InputError(f"the kit's MOS corner library is missing: {path}")
    return path


def arranged(raws: list, lengths, vsbs) -> np.ndarray:
    """One corner's runs, in the order of lengths then vsb, as one array of finger by L by Vsb by Vds by Vgs."""
    shape = (len(lengths), len(vsbs), *raws[0].shape)
    return np.array(raws).reshape(shape).transpose(2, 0, 1, 3, 4, 5)


def finger_widths(fingers) -> np.ndarray:
    return np.array(fingers, dtype=float).reshape(-1, 1, 1, 1, 1)


def build(out: Path, jobs: int, names=None, work: Path | None = None, command: str = "") -> list:
    """Sweep every named corner, by default all, and write one table file for each into out.

    The run folders are removed after a whole build and kept after a failed one.
    """
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    chosen = [corner(name) for name in (NAMES if names is None else names)]
    library = model_file()
    drawn = read_diffusion()
    own_work = work is None
    work = Path(tempfile.mkdtemp(prefix="pember-gmid-")) if own_work else Path(work)
    units = [(one, l_um, vsb) for one in chosen for l_um in LENGTHS_UM for vsb in VSB]
    raws = sweep_all(units, work, jobs, drawn)

    count = len(LENGTHS_UM) * len(VSB)
    tables = [quantities(arranged(raws[number * count:(number + 1) * count], LENGTHS_UM, VSB),
                         finger_widths(FINGERS_UM), one.name)
              for number, one in enumerate(chosen)]

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    form = (f"single fingers of {DEVICE}, drain half of a shared diffusion (z2 = {drawn.z2_um:g} um) and source a "
            f"whole outer one (z1 = {drawn.z1_um:g} um), bulk at 0, source at vsb")
    for one, found in zip(chosen, tables):
        path = out / f"{one.name}{SUFFIX}"
        # written beside and renamed, so that make never sees a partial table
        partial = out / f".{one.name}.partial"
        with open(partial, "wb") as stream:
            np.savez_compressed(
                stream, name=np.str_(one.name), process=np.str_(one.process), temp_c=np.float64(one.temp),
                generator=np.str_(GENERATOR), command=np.str_(command), model_file=np.str_(str(library)),
                device=np.str_(form), z1_um=np.float64(drawn.z1_um), z2_um=np.float64(drawn.z2_um),
                **{axis: np.array(GRID[axis]) for axis in AXES},
                **{name: found[name] for name in QUANTITIES})
        os.replace(partial, path)
        written.append(path)
    if own_work:
        shutil.rmtree(work, ignore_errors=True)
    return written


def stencil(nodes: tuple, x: float) -> tuple:
    """Start index and weights of cubic Lagrange interpolation on the four nodes nearest x, one-sided at an end,
    and the index of the node just below x counted from the start."""
    count = len(nodes)
    below = min(max(bisect.bisect_right(nodes, x) - 1, 0), count - 2)
    start = min(max(below - 1, 0), count - 4)
    a, b, c, d = nodes[start:start + 4]
    weights = np.array([
        (x - b) * (x - c) * (x - d) / ((a - b) * (a - c) * (a - d)),
        (x - a) * (x - c) * (x - d) / ((b - a) * (b - c) * (b - d)),
        (x - a) * (x - b) * (x - d) / ((c - a) * (c - b) * (c - d)),
        (x - a) * (x - b) * (x - c) / ((d - a) * (d - b) * (d - c)),
    ])
    return start, weights, below - start


def hermite(t0: float, t1: float, t: float) -> tuple:
    """Cubic Hermite basis on [t0, t1] at t: the weights of y0, m0, y1, m1 for the value and for the slope."""
    h = t1 - t0
    s = (t - t0) / h
    value = np.array([2 * s**3 - 3 * s**2 + 1, (s**3 - 2 * s**2 + s) * h, -2 * s**3 + 3 * s**2, (s**3 - s**2) * h])
    slope = np.array([6 * s**2 - 6 * s, (3 * s**2 - 4 * s + 1) * h, -6 * s**2 + 6 * s, (3 * s**2 - 2 * s) * h]) / h
    return value, slope


def positive(value) -> bool:
    try:
        return math.isfinite(float(value)) and float(value) > 0.0
    except (TypeError, ValueError):
        return False


class Table:
    """The gm/ID table of one corner, with lookups between its grid points.

    Interpolation is cubic in every axis, on ln WF for the finger width, 1/L for the length, ln Vds for the drain
    voltage and Vsb and Vgs as they are. id_w is taken as ln id_w, and along Vds it is a Hermite cubic whose slope
    d ln id / d ln Vds is Vds gds_id; gds_id at a point is that cubic's own slope.
    """

    def __init__(self, name: str, path: Path, arrays: dict, info: dict):
        self.name = name
        self.path = Path(path)
        self.process = info["process"]
        self.temp_c = info["temp_c"]
        self.generator = info["generator"]
        self.command = info["command"]
        self.model_file = info["model_file"]
        self.diffusion = Diffusion(z1_um=info["z1_um"], z2_um=info["z2_um"])

        self._nodes = (tuple(math.log(finger_um) for finger_um in FINGERS_UM),
                       tuple(-1.0 / l_um for l_um in LENGTHS_UM), VSB, tuple(math.log(vds) for vds in VDS), VGS)
        stacked = np.array([arrays[quantity] for quantity in QUANTITIES])
        stacked[ID] = np.log(stacked[ID])
        stacked[GDS] *= np.array(VDS)[None, None, None, :, None]
        self._stacked = stacked
        self._evaluate = lru_cache(maxsize=4096)(self._compute)

    def _check(self, name: str, value: float) -> float:
        nodes = GRID[name]
        low, high = nodes[0], nodes[-1]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TableError(f"{self.name}: {name} = {value!r} is not a number") from None
        if not (low - RANGE_TOLERANCE <= value <= high + RANGE_TOLERANCE):
            raise TableError(f"{self.name}: {name} = {value:g} is outside the table's range {low:g} to {high:g}")
        return min(max(value, low), high)

    def _weights(self, finger_um: float, vds: float, vsb: float, l_um: float) -> tuple:
        f_start, f_weights, _ = stencil(self._nodes[0], math.log(finger_um))
        l_start, l_weights, _ = stencil(self._nodes[1], -1.0 / l_um)
        s_start, s_weights, _ = stencil(self._nodes[2], vsb)
        d_start, d_weights, below = stencil(self._nodes[3], math.log(vds))
        t0, t1 = self._nodes[3][d_start + below], self._nodes[3][d_start + below + 1]
        value, slope = hermite(t0, t1, math.log(vds))
        return ((f_start, f_weights), (l_start, l_weights), (s_start, s_weights),
                (d_start, d_weights, below, value, slope))

    def _compute(self, vgs: float, vds: float, vsb: float, l_um: float, finger_um: float) -> np.ndarray:
        (f0, fw), (l0, lw), (s0, sw), (d0, dw, below, value, slope) = self._weights(finger_um, vds, vsb, l_um)
        g0, gw, _ = stencil(self._nodes[4], vgs)
        block = self._stacked[:, f0:f0 + 4, l0:l0 + 4, s0:s0 + 4, d0:d0 + 4, g0:g0 + 4]
        along = ((np.moveaxis(block @ gw, 4, 1) @ sw) @ lw) @ fw
        found = along @ dw
        pair = along[ID, below:below + 2]
        slopes = along[GDS, below:below + 2]
        nodes = np.array([pair[0], slopes[0], pair[1], slopes[1]])
        found[ID] = math.exp(value @ nodes)
        found[GDS] = (slope @ nodes) / vds
        return found

    def _row(self, weights: np.ndarray, vds: float, vsb: float, l_um: float, finger_um: float) -> np.ndarray:
        """The quantities at many Vgs, shaped Vgs by quantity, with the Vgs weights of vgs_weights.

        This is the lookup of _compute done for a whole row at once, for the accuracy sweeps.
        """
        vds, vsb, l_um = self._check("vds", vds), self._check("vsb", vsb), self._check("l_um", l_um)
        finger_um = self._check("finger_um", finger_um)
        (f0, fw), (l0, lw), (s0, sw), (d0, dw, below, value, slope) = self._weights(finger_um, vds, vsb, l_um)
        block = self._stacked[:, f0:f0 + 4, l0:l0 + 4, s0:s0 + 4, d0:d0 + 4, :]
        along = np.einsum("qflsdg,f,l,s->qdg", block, fw, lw, sw) @ weights.T
        found = np.einsum("qdg,d->gq", along, dw)
        nodes = np.stack([along[ID, below], along[GDS, below], along[ID, below + 1], along[GDS, below + 1]])
        found[:, ID] = np.exp(value @ nodes)
        found[:, GDS] = (slope @ nodes) / vds
        return found

    def _values(self, vgs, vds, vsb, l_um, finger_um) -> np.ndarray:
        return self._evaluate(self._check("vgs", vgs), self._check("vds", vds), self._check("vsb", vsb),
                              self._check("l_um", l_um), self._check("finger_um", finger_um))

    def at(self, quantity: str, vgs: float, vds: float, vsb: float, l_um: float, *, finger_um: float) -> float:
        if quantity not in QUANTITIES:
            raise TableError(f"{self.name}: no quantity {quantity!r}: the quantities are {', '.join(QUANTITIES)}")
        return float(self._values(vgs, vds, vsb, l_um, finger_um)[QUANTITIES.index(quantity)])

    def vgs_for(self, id_w: float, vds: float, vsb: float, l_um: float, *, finger_um: float) -> float:
        """The Vgs at which the table gives this current density, the inverse of at("id_w", ...) along Vgs."""
        vds, vsb, l_um = self._check("vds", vds), self._check("vsb", vsb), self._check("l_um", l_um)
        finger_um = self._check("finger_um", finger_um)
        if not positive(id_w):
            raise TableError(f"{self.name}: id_w = {id_w!r} is not a positive current density")
        (f0, fw), (l0, lw), (s0, sw), (d0, _, below, value, _) = self._weights(finger_um, vds, vsb, l_um)
        block = self._stacked[(ID, GDS), f0:f0 + 4, l0:l0 + 4, s0:s0 + 4, d0 + below:d0 + below + 2, :]
        along = np.einsum("qflsdg,f,l,s->qdg", block, fw, lw, sw)
        level = value @ np.array([along[0, 0], along[1, 0], along[0, 1], along[1, 1]])
        where = f"vds={vds:g}, vsb={vsb:g}, l={l_um:g} um, finger {finger_um:g} um"

        # only the part that rises to the top of the sweep is searched, because where tunnelling sets the drain
        # current it first falls as Vgs rises
        falls = np.flatnonzero(np.diff(level) <= 0.0)
        first = int(falls[-1]) + 1 if falls.size else 0
        if first > len(level) - 2:
            raise TableError(f"{self.name}: id_w does not rise with Vgs at the top of the table at {where}")
        target = math.log(float(id_w))
        if not level[first] <= target <= level[-1]:
            raise TableError(f"{self.name}: id_w = {float(id_w):.4g} A/um is outside the table's range "
                             f"{math.exp(level[first]):.4g} to {math.exp(level[-1]):.4g} A/um at {where}")
        nodes = self._nodes[4]
        index = min(first + int(np.searchsorted(level[first:], target, side="right")) - 1, len(nodes) - 2)
        if level[index] == target:
            return float(nodes[index])

        def excess(vgs: float) -> float:
            start, weights, _ = stencil(nodes, vgs)
            return float(level[start:start + 4] @ weights) - target

        return float(brentq(excess, nodes[index], nodes[index + 1], xtol=1e-12, rtol=1e-12))

    def device(self, w_um: float, l_um: float, vgs: float, vds: float, vsb: float, *, finger_um: float) -> Point:
        """Absolute figures of a device of total width w_um made of single fingers of finger_um, each drawn as one
        finger of a two-finger unit."""
        if not positive(w_um):
            raise TableError(f"{self.name}: w = {w_um!r} um is not a positive width")
        found = dict(zip(QUANTITIES, map(float, self._values(vgs, vds, vsb, l_um, finger_um))))
        w_um = float(w_um)
        ids = found["id_w"] * w_um
        return Point(ids=ids, gm=found["gm_id"] * ids, gds=found["gds_id"] * ids, cgg=found["cgg_w"] * w_um,
                     cgs=found["cgs_w"] * w_um, cgd=found["cgd_w"] * w_um, cdd=found["cdd_w"] * w_um,
                     vdss=found["vdss"], vth=found["vth"])


_LOADED = {}


def read(path: Path, name: str) -> Table:
    """A table file, refused whole if anything in it is missing, off the grid or not a finite number."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {key: data[key] for key in data.files}
    except FileNotFoundError:
        raise TableError(f"{path}: no gm/ID table for corner {name}; run `make tables` to build it") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as exc:
        raise TableError(f"{path}: not a readable gm/ID table ({exc})") from None

    def garbled(reason: str) -> TableError:
        return TableError(f"{path}: garbled gm/ID table, {reason}; run `make tables` to build it again")

    missing = [key for key in ("name", "process", "temp_c", "generator", "command", "model_file", "z1_um", "z2_um",
                               *AXES, *QUANTITIES) if key not in contents]
    if missing:
        raise garbled(f"without {', '.join(missing)}")
    try:
        info = {key: str(contents[key][()]) for key in ("name", "process", "generator", "command", "model_file")}
        info.update({key: float(contents[key][()]) for key in ("temp_c", "z1_um", "z2_um")})
    except (TypeError, ValueError, IndexError):
        raise garbled("its name, corner, generator or diffusion lengths cannot be read") from None
    if info["generator"] != GENERATOR:
        raise garbled(f"made by {info['generator']!r}, not {GENERATOR}")
    if info["name"] != name or table_name(info["process"], info["temp_c"]) != name:
        raise garbled(f"it holds corner {info['name']!r}, not {name}")
    if not all(positive(info[key]) for key in ("z1_um", "z2_um")):
        raise garbled("its diffusion lengths are not positive")
    for axis in AXES:
        nodes = contents[axis]
        if nodes.shape != (len(GRID[axis]),) or not np.allclose(nodes, GRID[axis], rtol=0.0, atol=1e-12):
            raise garbled(f"its {axis} grid is not the one of {GENERATOR}")
    shape = tuple(len(GRID[axis]) for axis in AXES)
    arrays = {}
    for quantity in QUANTITIES:
        values = contents.pop(quantity)
        if values.shape != shape or values.dtype.kind != "f":
            raise garbled(f"{quantity} is not an array of {'x'.join(map(str, shape))} numbers")
        if not np.all(np.isfinite(values)):
            raise garbled(f"{quantity} holds a value that is not finite")
        if quantity in POSITIVE and not np.all(values > 0.0):
            raise garbled(f"{quantity} holds a value that is not positive")
        arrays[quantity] = values
    return Table(name, path, arrays, info)


def load(name: str, folder: Path = FOLDER) -> Table:
    """The table of corner name (such as tt27) from folder, read once while the file is unchanged."""
    corner(name)
    path = Path(folder) / f"{name}{SUFFIX}"
    try:
        status = path.stat()
    except FileNotFoundError:
        raise TableError(f"{path}: no gm/ID table for corner {name}; run `make tables` to build it") from None
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in _LOADED:
        _LOADED[key] = read(path, name)
    return _LOADED[key]


def for_corner(process: str, temp_c: float, folder: Path = FOLDER) -> Table:
    return load(table_name(process, temp_c), folder)


@dataclass(frozen=True)
class Miss:
    """The interpolation error of one quantity at one corner, relative, over an accuracy sweep."""

    corner: str
    quantity: str
    worst: float
    where: tuple
    percentile: float
    saturated: float
    past_knee: float


@dataclass(frozen=True)
class Sweep:
    """The points of an accuracy sweep, each axis as its own list of values."""

    name: str
    fingers: tuple
    lengths: tuple
    vsbs: tuple
    vds: tuple
    vgs: tuple

    @property
    def points(self) -> int:
        return len(self.fingers) * len(self.lengths) * len(self.vsbs) * len(self.vds) * len(self.vgs)


# halfway in every axis at once, the worst place for the interpolation, and halfway in the finger axis alone
BETWEEN_SWEEP = Sweep("between", MID_FINGERS_UM, MID_LENGTHS_UM, MID_VSB, MID_VDS, MID_VGS)
FINGER_SWEEP = Sweep("finger", MID_FINGERS_UM, LENGTHS_UM, VSB, VDS, VGS)
SWEEPS = {sweep.name: sweep for sweep in (BETWEEN_SWEEP, FINGER_SWEEP)}


def vgs_weights(vgs) -> np.ndarray:
    """The cubic weights on the table's Vgs nodes of each of these Vgs, one row each."""
    weights = np.zeros((len(vgs), len(VGS)))
    for row, value in enumerate(vgs):
        if not VGS[0] - RANGE_TOLERANCE <= value <= VGS[-1] + RANGE_TOLERANCE:
            raise TableError(f"vgs = {value:g} is outside the table's range {VGS[0]:g} to {VGS[-1]:g}")
        start, found, _ = stencil(VGS, min(max(value, VGS[0]), VGS[-1]))
        weights[row, start:start + 4] = found
    return weights


def looked_up(table: Table, chosen: Sweep) -> np.ndarray:
    """The table's quantities at every point of a sweep, shaped finger by L by Vsb by Vds by Vgs by quantity."""
    weights = vgs_weights(chosen.vgs)
    rows = [table._row(weights, vds, vsb, l_um, finger_um) for finger_um in chosen.fingers
            for l_um in chosen.lengths for vsb in chosen.vsbs for vds in chosen.vds]
    shape = (len(chosen.fingers), len(chosen.lengths), len(chosen.vsbs), len(chosen.vds), len(chosen.vgs))
    return np.array(rows).reshape(*shape, len(QUANTITIES))


def accuracy(names, folder: Path, jobs: int, chosen: Sweep = BETWEEN_SWEEP, work: Path | None = None) -> list:
    """Each table against ngspice at the points of a sweep.

    The saturated figure is the worst error where the reference device has Vgs above vth and Vds above vdss, and
    the figure past the knee the worst where Vds is also KNEE_V or more above vdss.
    """
    tables = [load(name, folder) for name in names]
    own_work = work is None
    work = Path(tempfile.mkdtemp(prefix="pember-gmid-accuracy-")) if own_work else Path(work)
    units = [(corner(table.name), l_um, vsb) for table in tables for l_um in chosen.lengths for vsb in chosen.vsbs]
    raws = sweep_all(units, work / chosen.name, jobs, read_diffusion(), chosen.fingers, chosen.vds, chosen.vgs)

    found = []
    count = len(chosen.lengths) * len(chosen.vsbs)
    for number, table in enumerate(tables):
        raw = arranged(raws[number * count:(number + 1) * count], chosen.lengths, chosen.vsbs)
        reference = quantities(raw, finger_widths(chosen.fingers), f"{table.name} {chosen.name} accuracy sweep")
        looked = looked_up(table, chosen)
        bias = np.meshgrid(chosen.fingers, chosen.lengths, chosen.vsbs, chosen.vds, chosen.vgs, indexing="ij")
        saturated = (bias[4] > reference["vth"]) & (bias[3] > reference["vdss"])
        past_knee = saturated & (bias[3] >= reference["vdss"] + KNEE_V)
        for index, quantity in enumerate(QUANTITIES):
            error = np.abs(looked[..., index] / reference[quantity] - 1.0)
            worst = np.unravel_index(int(np.argmax(error)), error.shape)
            where = tuple(float(bias[axis][worst]) for axis in (4, 3, 2, 1, 0))
            found.append(Miss(table.name, quantity, float(error[worst]), where,
                              float(np.quantile(error, 0.99)), float(np.max(error[saturated])),
                              float(np.max(error[past_knee]))))
    if own_work:
        shutil.rmtree(work, ignore_errors=True)
    return found


def percent(value: float) -> str:
    return f"{100.0 * value:.2f} %"


def miss_rows(misses: list) -> list:
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Quantity",
        "     - Worst error",
        "     - At (corner, Vgs, Vds, Vsb, L, WF)",
        "     - 99th percentile, worst corner",
        "     - Worst error above vth and vdss",
        f"     - Worst error above vth and {KNEE_V:g} V past vdss",
    ]
    for quantity in QUANTITIES:
        rows = [miss for miss in misses if miss.quantity == quantity]
        worst = max(rows, key=lambda miss: miss.worst)
        vgs, vds, vsb, l_um, finger_um = worst.where
        lines += [
            f"   * - {quantity}",
            f"     - {percent(worst.worst)}",
            f"     - {worst.corner}, {vgs:g} V, {vds:g} V, {vsb:g} V, {l_um:g} um, {finger_um:g} um",
            f"     - {percent(max(miss.percentile for miss in rows))}",
            f"     - {percent(max(miss.saturated for miss in rows))}",
            f"     - {percent(max(miss.past_knee for miss in rows))}",
        ]
    return lines


def accuracy_table(found: dict, command: str, commit: str, seconds: float) -> str:
    """The manual's tables of the sweeps in found, which maps each sweep's name to its misses."""
    corners = sorted({miss.corner for misses in found.values() for miss in misses}, key=list(NAMES).index)
    lines = [f".. generated by {command} at commit {commit}; run it again to renew", ""]
    sweeps = [SWEEPS[name] for name in found]
    counts = " and ".join(f"{chosen.points} points per corner in the {chosen.name} sweep" for chosen in sweeps)
    lines += [f"The figures below were made by ``{command}`` at commit {commit} in {seconds:.0f} s of wall time, "
              f"over {counts}, at {', '.join(corners)}.", ""]
    titles = {"between": "Halfway between grid points in every axis",
              "finger": "Halfway between finger widths, at grid points of the other axes"}
    for chosen in sweeps:
        lines += [titles[chosen.name], "~" * len(titles[chosen.name]), ""]
        lines += miss_rows(found[chosen.name]) + [""]
    return "\n".join(lines)


def commit_name(root: Path) -> str:
    def git(*arguments) -> str:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True).stdout.strip()

    name = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        name += " with uncommitted changes"
    return name


def folder_size(paths) -> int:
    return sum(Path(path).stat().st_size for path in paths)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description="gm/ID tables of sg13_lv_nmos")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="sweep the device and write one table per corner")
    build_parser.add_argument("--out", type=Path, default=FOLDER)
    build_parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    build_parser.add_argument("--corner", action="append", help="a corner such as tt27, by default every one")
    build_parser.add_argument("--work", type=Path, help="folder for the runs, by default a new temporary one")
    check_parser = commands.add_parser("accuracy", help="each table against ngspice between its grid points")
    check_parser.add_argument("--folder", type=Path, default=FOLDER)
    check_parser.add_argument("--jobs", type=int, default=1)
    check_parser.add_argument("--corner", action="append")
    check_parser.add_argument("--sweep", action="append", choices=list(SWEEPS),
                              help="between (halfway in every axis) or finger (halfway in the finger axis alone), "
                                   "by default both")
    check_parser.add_argument("--work", type=Path)
    check_parser.add_argument("--table", type=Path, help="write the tables for the manual here")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", GENERATOR, *argv])

    try:
        start = time.monotonic()
        if args.command == "build":
            written = build(args.out, args.jobs, args.corner, args.work, command)
            seconds = time.monotonic() - start
            for path in written:
                print(f"wrote {path}")
            runs = len(written) * len(LENGTHS_UM) * len(VSB)
            print(f"built {len(written)} tables of {len(FINGERS_UM)} finger widths from {runs} ngspice runs in "
                  f"{seconds:.1f} s of wall time with {args.jobs} at once on {os.cpu_count()} CPUs, "
                  f"{folder_size(written) / 1e6:.1f} MB in {args.out}")
            return 0

        made_at = commit_name(Path("."))
        names = args.corner or list(NAMES)
        found = {name: accuracy(names, args.folder, args.jobs, SWEEPS[name], args.work)
                 for name in (args.sweep or list(SWEEPS))}
        text = accuracy_table(found, command, made_at, time.monotonic() - start)
        if args.table:
            args.table.write_text(text)
        sys.stdout.write(text)
        return 0
    except (InputError, SimulationError) as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
