from dataclasses import dataclass
from pathlib import Path

from ..simulation import ngspice
from . import zt

LIMITS = Path("signoff/cml_la.limits.toml")

# the paper's common-source device (Section II): eight fingers of 5 um at the kit's least length
WIDTH_UM = 40.0
LENGTH_UM = 0.13
FINGERS = 8
# gate and drain of every stage of the chain at this level, so that like stages join without coupling capacitors
LEVEL_V = 0.8

FIGURES = ("ids", "gm", "gds", "cdd", "cgg", "cgsol", "cgdol", "cjd")


@dataclass(frozen=True)
class Device:
    """One sg13_lv_nmos at its operating point, its figures as the kit's PSP model prints them (A, S, F)."""

    ids: float
    gm: float
    gds: float
    cdd: float
    cgg: float
    cgsol: float
    cgdol: float
    cjd: float
    vdd: float
    level: float

    @property
    def load_ohm(self) -> float:
        """The load that drops vdd to the level at this current."""
        return (self.vdd - self.level) / self.ids

    @property
    def gain(self) -> float:
        """The stage's DC gain magnitude, g_m over the load and g_o in parallel."""
        return self.gm / (1.0 / self.load_ohm + self.gds)

    @property
    def drain_capacitance(self) -> float:
        """C_d: the drain's intrinsic capacitance, its overlap and its junction, with gate and source at AC ground."""
        return self.cdd + self.cgdol + self.cjd

    @property
    def gate_capacitance(self) -> float:
        """C_g of the next like stage: its gate's intrinsic and overlap capacitance, the drain overlap taken at the
        stage's DC gain (Miller)."""
        return self.cgg + self.cgsol + self.cgdol * (1.0 + self.gain)


def op_deck(corner: ngspice.Corner, level: float = LEVEL_V, width_um: float = WIDTH_UM,
            length_um: float = LENGTH_UM, fingers: int = FINGERS) -> str:
    lines = [
        "* operating point of one common-source device",
        ngspice.header(corner).rstrip("\n"),
        f"vd d 0 {level:g}",
        f"vg g 0 {level:g}",
        f"xm d g 0 0 sg13_lv_nmos w={width_um:g}u l={length_um:g}u ng={fingers}",
        ".control",
        "op",
    ]
    for name in FIGURES:
        lines += [f"let {name} = @n.xm.nsg13_lv_nmos[{name}]", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(corner_name: str = "tt", folder: Path | None = None, root: Path = Path("."),
                    level: float = LEVEL_V) -> Device:
    corner = ngspice.load_corners(root / LIMITS)[corner_name]
    run = ngspice.run(op_deck(corner, level), expect=FIGURES, folder=folder)
    return Device(**{name: run.values[name] for name in FIGURES}, vdd=corner.vdd, level=level)


def stage(device: Device) -> zt.Stage:
    """The small-signal stage of case A that this device makes, loaded by a like stage."""
    return zt.Stage(gm=device.gm, r=device.load_ohm, c_d=device.drain_capacitance, c_g=device.gate_capacitance,
                    g_o=device.gds)
