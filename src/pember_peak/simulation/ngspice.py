import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..inputs import kit
from ..inputs.kit import InputError, read_toml

DEFAULT_TIMEOUT_S = 300.0

_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice exits 0 after most failures in batch mode, so its log is read for these
_FAILURES = re.compile(
    r"^\s*error\b|\berror:|\berror on line\b|simulation interrupted|aborted|timestep too small"
    r"|warning from checkvalid|no such vector|unknown subckt|unable to find definition"
    r"|could not find include file|couldn't be loaded|no simulations run|measure .* failed",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """An ngspice run that failed, timed out or did not print what was asked of it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Run:
    values: dict
    folder: Path
    log: str


def load_corners(path: Path) -> dict:
    """The [[corner]] tables of a signoff limits file, by name."""
    data = read_toml(path)
    corners = {}
    for table in data.get("corner", []):
        try:
            corner = Corner(
                name=table["name"],
                process=table["process"],
                vdd=float(table["vdd"]),
                temp=float(table["temp"]),
                res=table.get("res", "typ"),
                cap=table.get("cap", "typ"),
                params=dict(table.get("params", {})),
            )
        except KeyError as exc:
            raise InputError(f"{path}: a [[corner]] has no {exc.args[0]}") from None
        corners[corner.name] = corner
    if not corners:
        raise InputError(f"{path}: has no [[corner]]")
    return corners


def header(corner: Corner, cells=(), root: Path | None = None) -> str:
    """Models, temperature, supply, parameters and cells for one corner, as signoff sets them."""
    root = kit.kit_root() if root is None else root
    models = kit.models_dir(root)
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for name, value in corner.params.items():
        lines.append(f".param {name}={value:g}")
    for path in cells:
        lines.append(f".include {Path(path).resolve()}")
    return "\n".join(lines) + "\n"


def bench_deck(bench: Path, corner: Corner, cells=(), root: Path | None = None) -> str:
    """A bench deck made runnable on its own: its title line, then the corner's header, then its body."""
    try:
        text = Path(bench).read_text()
    except FileNotFoundError:
        raise InputError(f"{bench}: no such bench") from None
    title, _, body = text.partition("\n")
    return f"{title}\n{header(corner, cells, root)}{body}"


def parse_values(log: str) -> dict:
    values = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise SimulationError(f"ngspice printed {name} = {text}, which is not a finite number")
        values[name] = number
    return values


def failures(log: str) -> list:
    return [line.strip() for line in log.splitlines() if _FAILURES.search(line)]


def run(deck: str, *, expect=(), folder: Path | None = None, files=None,
        timeout: float = DEFAULT_TIMEOUT_S, kit_name: str = kit.KIT_NAME) -> Run:
    """Run one deck in a fresh folder with one thread and return the values it printed.

    folder must not exist yet; without it a new temporary folder is made and left for the
    caller to read. files maps extra file names to their text, written beside the deck.
    """
    root = kit.kit_root(kit_name)
    init = kit.spiceinit(root)
    if not init.is_file():
        raise InputError(f"the kit's ngspice start-up file is missing: {init}")

    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix="pember-ngspice-"))
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=False)

    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck)

    environ = dict(os.environ)
    environ.update(PDK_ROOT=str(root.parent), PDK=root.name, OMP_NUM_THREADS="1")

    # ngspice gets its own process group so that a time-out ends it and nothing else
    with open(folder / "run.log", "w") as stream:
        process = subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environ, stdin=subprocess.DEVNULL,
            stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SimulationError(f"ngspice timed out after {timeout:g} s in {folder}") from None
    log = (folder / "run.log").read_text(errors="replace")

    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}: {_tail(log)}")
    found = failures(log)
    if found:
        raise SimulationError(f"ngspice reported an error in {folder}: {found[0]}")
    values = parse_values(log)
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)} in {folder}")
    return Run(values=values, folder=folder, log=log)


def _tail(log: str, count: int = 3) -> str:
    lines = [line for line in log.splitlines() if line.strip()]
    return " | ".join(lines[-count:])
