import math
import re
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from . import kit
from .kit import InputError

MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "mos_tt_mismatch")
RES_CORNERS = {"typical": "res_typ", "best": "res_bcs", "worst": "res_wcs"}
RES_MISMATCH_SECTION = "res_typ_mismatch"
# the extraction corner that each section of cornerCAP.lib stands for
CAP_CORNERS = {"typical": "cap_typ", "best": "cap_bcs", "worst": "cap_wcs"}
MOS_MISMATCH_SECTION = "mos_tt_mismatch"
NMOS = "sg13_lv_nmos"
RPPD = "rppd"

METAL_GROUPS = ("allm1", "allm2", "allm3", "allm4", "allm5", "allm6", "allm7")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
TOP_METAL_RULES = {
    "topmetal1_width_um": "TM1_a",
    "topmetal1_space_um": "TM1_b",
    "topmetal2_width_um": "TM2_a",
    "topmetal2_space_um": "TM2_b",
}

# the r3_cmc defaults for parameters that the kit's card leaves out
R3_DEFAULTS = {"tnom": 27.0, "tc2rc": 0.0, "xw": 0.0}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'={}]+)")
_AGAUSS = re.compile(r"^agauss\((\w+),(\w+)(/sqrt\(m\*l\*w\*1e12\))?,\(mm_ok!=1\?0:1\)\)$")


@dataclass(frozen=True)
class ResistorCorner:
    """One section of cornerRES.lib and the rppd sheet resistance it sets."""

    section: str
    rppd_sheet_ohm_sq: float


@dataclass(frozen=True)
class Rppd:
    """The rppd model of resistors_mod.lib for a straight body (no bends).

    R = sheet l / (w + width_offset_um) (1 + dT tc1 + dT^2 tc2)
        + heads head_ohm_um / w (1 + dT head_tc1 + dT^2 head_tc2),
    with w and l drawn in um and dT the temperature above tnom_c.
    """

    typical: ResistorCorner
    best: ResistorCorner
    worst: ResistorCorner
    head_ohm_um: float
    heads: float
    width_offset_um: float
    tnom_c: float
    tc1_per_k: float
    tc2_per_k2: float
    head_tc1_per_k: float
    head_tc2_per_k2: float

    def corner(self, name: str) -> ResistorCorner:
        for corner in (self.typical, self.best, self.worst):
            if name in (corner.section, corner.section.removeprefix("res_")):
                return corner
        if name in RES_CORNERS:
            return getattr(self, name)
        raise InputError(f"no resistor corner {name!r}: use typical, best, worst or a cornerRES.lib section")

    def body_ohm(self, w_um: float, l_um: float, corner: str = "typical", temp_c: float | None = None) -> float:
        rise = self._rise(temp_c)
        scale = 1.0 + rise * (self.tc1_per_k + rise * self.tc2_per_k2)
        return self.corner(corner).rppd_sheet_ohm_sq * l_um / (w_um + self.width_offset_um) * scale

    def heads_ohm(self, w_um: float, temp_c: float | None = None) -> float:
        rise = self._rise(temp_c)
        scale = 1.0 + rise * (self.head_tc1_per_k + rise * self.head_tc2_per_k2)
        return self.heads * self.head_ohm_um / w_um * scale

    def resistance_ohm(self, w_um: float, l_um: float, corner: str = "typical",
                       temp_c: float | None = None) -> float:
        if w_um <= 0 or l_um <= 0:
            raise InputError(f"rppd of w {w_um:g} um and l {l_um:g} um: both must be more than zero")
        return self.body_ohm(w_um, l_um, corner, temp_c) + self.heads_ohm(w_um, temp_c)

    def _rise(self, temp_c):
        return 0.0 if temp_c is None else temp_c - self.tnom_c


@dataclass(frozen=True)
class TopMetalRules:
    """Minimum width and spacing in um of the top metals, from the kit's DRC rule values."""

    topmetal1_width_um: float
    topmetal1_space_um: float
    topmetal2_width_um: float
    topmetal2_space_um: float


@dataclass(frozen=True)
class MetalParasitics:
    """One metal in one Magic extraction variant.

    The fringe is Magic's perimeter capacitance to substrate per um of edge. The sidewall pair is its
    coupling to a parallel edge of the same metal, sidewall_af / (spacing_um + sidewall_offset_um) aF per um
    of run.
    """

    sheet_ohm_sq: float
    area_af_um2: float
    fringe_af_um: float
    sidewall_af: float
    sidewall_offset_um: float


@dataclass(frozen=True)
class ExtractionCorner:
    """One variant of the kit's Magic extraction style; metals maps Metal1 to TopMetal2."""

    variant: str
    metals: dict

    def metal(self, name: str) -> MetalParasitics:
        try:
            return self.metals[name]
        except KeyError:
            raise InputError(f"no extraction values for the layer {name!r}") from None


@dataclass(frozen=True)
class Extraction:
    """Typical is the plain style; best has the least and worst the greatest resistance and capacitance."""

    style: str
    typical: ExtractionCorner
    best: ExtractionCorner
    worst: ExtractionCorner


@dataclass(frozen=True)
class MosMismatch:
    """Local variation of one device, one sigma, from the kit's mismatch model.

    Threshold and mobility scale as 1 / sqrt(m W L) with W L in um^2. Width and length are absolute
    sigmas of the drawn size and do not shrink with area.
    """

    device: str
    threshold_v_um: float
    mobility_um: float
    width_um: float
    length_um: float

    def threshold_sigma_v(self, w_um: float, l_um: float, m: int = 1) -> float:
        return self.threshold_v_um / math.sqrt(m * w_um * l_um)

    def current_factor_sigma(self, w_um: float, l_um: float, m: int = 1) -> float:
        """Relative sigma of the current factor from mobility, width and length together."""
        mobility = self.mobility_um / math.sqrt(m * w_um * l_um)
        return math.hypot(mobility, self.width_um / w_um, self.length_um / l_um)

    def gate_sigma_v(self, w_um: float, l_um: float, gm_over_id: float, m: int = 1) -> float:
        """Sigma of one device's Vgs at a fixed current from all four terms.

        A pair's difference is sqrt(2) times this.
        """
        return math.hypot(self.threshold_sigma_v(w_um, l_um, m),
                          self.current_factor_sigma(w_um, l_um, m) / gm_over_id)


@dataclass(frozen=True)
class RppdMismatch:
    """Local variation of rppd in the r3_cmc form, one sigma.

    The sheet varies by sheet_pct_um / sqrt(W L) percent, the width by width_um15 / sqrt(L) um and the
    length by length_um15 / sqrt(W) um, with W and L in um.
    """

    sheet_pct_um: float
    width_um15: float
    length_um15: float

    def body_sigma(self, w_um: float, l_um: float) -> float:
        """Relative sigma of the body resistance of one resistor."""
        return math.hypot(0.01 * self.sheet_pct_um / math.sqrt(w_um * l_um),
                          self.width_um15 / math.sqrt(l_um) / w_um,
                          self.length_um15 / math.sqrt(w_um) / l_um)


@dataclass(frozen=True)
class Technology:
    kit: str
    root: Path
    mos_sections: tuple
    res_sections: tuple
    rppd: Rppd
    top_metal_rules: TopMetalRules
    extraction: Extraction
    cap_cpara: dict
    nmos_mismatch: MosMismatch
    rppd_mismatch: RppdMismatch


def load(kit_name: str = kit.KIT_NAME, environ=None) -> Technology:
    root = kit.kit_root(kit_name, environ)
    models = kit.models_dir(root)

    mos_path = models / "cornerMOSlv.lib"
    mos_sections = read_sections(mos_path)
    require_sections(mos_path, mos_sections, MOS_SECTIONS)

    res_path = models / "cornerRES.lib"
    res_sections = read_sections(res_path)
    require_sections(res_path, res_sections, (*RES_CORNERS.values(), RES_MISMATCH_SECTION))

    cap_path = models / "cornerCAP.lib"
    cap_sections = read_sections(cap_path)
    require_sections(cap_path, cap_sections, CAP_CORNERS.values())

    return Technology(
        kit=kit_name,
        root=root,
        mos_sections=tuple(mos_sections),
        res_sections=tuple(res_sections),
        rppd=read_rppd(res_path, res_sections),
        top_metal_rules=read_top_metal_rules(root),
        extraction=read_extraction(root),
        cap_cpara=read_cap_cpara(cap_path, cap_sections),
        nmos_mismatch=read_mos_mismatch(mos_path, mos_sections[MOS_MISMATCH_SECTION], NMOS),
        rppd_mismatch=read_rppd_mismatch(res_path, res_sections[RES_MISMATCH_SECTION]),
    )


# spice text

def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise InputError(f"{path}: is a folder, not a file") from None


def spice_number(text: str, path: Path, name: str) -> float:
    match = _NUMBER.match(text.strip().strip("'"))
    if not match:
        raise InputError(f"{path}: {name} = {text!r} is not a number")
    number, scale = match.groups()
    return float(number) * _SCALE[scale.lower()] if scale else float(number)


def logical_lines(text: str) -> list:
    """Lines with comments removed and + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def assignments(line: str) -> dict:
    return {name.lower(): value for name, value in _ASSIGNMENT.findall(line)}


def read_sections(path: Path) -> dict:
    """The .lib sections of a corner file, by name, each as its logical lines."""
    sections = {}
    current = None
    for line in logical_lines(read_text(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            if current is not None:
                raise InputError(f"{path}: section {current} has no .endl before .lib {words[1]}")
            current = words[1]
            sections[current] = []
        elif keyword == ".endl":
            name = words[1] if len(words) > 1 else current
            if current is None or name != current:
                raise InputError(f"{path}: .endl {name} closes no open section")
            current = None
        elif current is not None:
            sections[current].append(line)
    if current is not None:
        raise InputError(f"{path}: section {current} has no .endl")
    if not sections:
        raise InputError(f"{path}: holds no .lib section")
    return sections


def require_sections(path: Path, sections: dict, names) -> None:
    for name in names:
        if name not in sections:
            raise InputError(f"{path}: no section {name}")


def section_params(lines) -> dict:
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            params.update(assignments(line[len(".param"):]))
    return params


def section_includes(path: Path, section: str, lines) -> list:
    files = [Path(path).parent / line.split()[1].strip("'\"")
             for line in lines if line.lower().startswith(".include") and len(line.split()) > 1]
    if not files:
        raise InputError(f"{path}: section {section} includes no model file")
    return files


def top_level(lines) -> list:
    """The lines outside every subcircuit."""
    kept, depth = [], 0
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            kept.append(line)
    return kept


def read_subckt(path: Path, name: str):
    """The logical lines of one subcircuit, its header first, or None where the file does not define it."""
    body = None
    for line in logical_lines(read_text(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = [line]
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(line)
    if body is not None:
        raise InputError(f"{path}: subcircuit {name} has no .ends")
    return None


def find_subckt(path: Path, section: str, files, name: str):
    """The first included file that defines the subcircuit, and its lines."""
    for file in files:
        lines = read_subckt(file, name)
        if lines is not None:
            return file, lines
    raise InputError(f"{path}: section {section} includes no subcircuit {name} "
                     f"(looked in {', '.join(str(file) for file in files)})")


def subckt_params(lines) -> dict:
    params = {}
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            params.update(assignments(line))
        elif keyword == ".param":
            params.update(assignments(line[len(".param"):]))
    return params


def model_card(path: Path, lines, model: str) -> dict:
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower() == model.lower():
            return assignments(" ".join(words[3:]))
    raise InputError(f"{path}: no .model {model}")


def instances(lines, prefix: str) -> list:
    return [line for line in lines if line[0].lower() == prefix.lower()]


def required(params: dict, path: Path, name: str, where: str) -> str:
    try:
        return params[name.lower()]
    except KeyError:
        raise InputError(f"{path}: {where} has no parameter {name}") from None


def read_cap_cpara(path: Path, sections: dict) -> dict:
    """The capacitance factor cap_cpara that each corner section of cornerCAP.lib sets, by extraction corner."""
    values = {}
    for role, section in CAP_CORNERS.items():
        text = required(section_params(sections[section]), path, "cap_cpara", f"section {section}")
        values[role] = spice_number(text, path, f"{section} cap_cpara")
    if not values["best"] < values["typical"] < values["worst"]:
        raise InputError(f"{path}: cap_cpara is {values['best']:g}, {values['typical']:g} and {values['worst']:g} "
                         "at bcs, typ and wcs, not rising")
    return MappingProxyType(values)


# rppd

def read_rppd(res_path: Path, sections: dict) -> Rppd:
    corners = {}
    model_file = None
    for role, section in RES_CORNERS.items():
        lines = sections[section]
        file, subckt = find_subckt(res_path, section, section_includes(res_path, section, lines), RPPD)
        if model_file is not None and file != model_file:
            raise InputError(f"{res_path}: sections {RES_CORNERS['typical']} and {section} take rppd from "
                             f"different files ({model_file}, {file})")
        model_file = file

        card = model_card(file, subckt, rppd_model_name(file, subckt))
        sheet_param = required(card, file, "rsh", "the rppd model")
        if not re.fullmatch(r"\w+", sheet_param) or _NUMBER.match(sheet_param):
            raise InputError(f"{file}: the rppd model sets rsh = {sheet_param!r}, not a corner parameter")
        value = required(section_params(lines), res_path, sheet_param, f"section {section}")
        corners[role] = ResistorCorner(section, spice_number(value, res_path, f"{section} {sheet_param}"))

    params = subckt_params(subckt)
    card = model_card(model_file, subckt, rppd_model_name(model_file, subckt))
    where = "the rppd subcircuit"

    weff = required(params, model_file, "weff", where).replace(" ", "")
    match = re.fullmatch(r"w\+(.+)", weff)
    if not match:
        raise InputError(f"{model_file}: {where} sets weff = {weff!r}, not w plus an offset")
    subckt_offset_um = spice_number(match.group(1), model_file, "weff offset") * 1e6
    model_offset_um = spice_number(card["xw"], model_file, "xw") if "xw" in card else R3_DEFAULTS["xw"]

    if required(card, model_file, "rc", "the rppd model").lower() != "rz":
        raise InputError(f"{model_file}: the rppd model's rc is not the subcircuit's rz")
    if not required(params, model_file, "rz", where).replace(" ", "").lower().startswith("rzspec/w"):
        raise InputError(f"{model_file}: {where} sets rz = {params['rz']!r}, not rzspec/w")
    head_ohm_m = spice_number(required(params, model_file, "rzspec", where), model_file, "rzspec")

    instance = assignments(rppd_instance(model_file, subckt))
    heads = 0.0
    for name in ("c1", "c2"):
        count = spice_number(required(instance, model_file, name, "the rppd element"), model_file, name)
        heads += 1.0 / count if count > 0 else 0.0

    def card_number(name):
        text = card.get(name)
        if text is None:
            if name not in R3_DEFAULTS:
                raise InputError(f"{model_file}: the rppd model has no parameter {name}")
            return R3_DEFAULTS[name]
        return spice_number(text, model_file, name)

    return Rppd(
        typical=corners["typical"],
        best=corners["best"],
        worst=corners["worst"],
        head_ohm_um=head_ohm_m * 1e6,
        heads=heads,
        width_offset_um=subckt_offset_um + model_offset_um,
        tnom_c=card_number("tnom"),
        tc1_per_k=card_number("tc1"),
        tc2_per_k2=card_number("tc2"),
        head_tc1_per_k=card_number("tc1rc"),
        head_tc2_per_k2=card_number("tc2rc"),
    )


def rppd_instance(path: Path, lines) -> str:
    found = instances(lines, "n")
    if len(found) != 1:
        raise InputError(f"{path}: the rppd subcircuit holds {len(found)} r3_cmc elements, not one")
    element = {key: value.lower() for key, value in assignments(found[0]).items()}
    if element.get("w") != "weff" or element.get("l") != "leff":
        raise InputError(f"{path}: the rppd element is not drawn with W=weff and L=leff")
    return found[0]


def rppd_model_name(path: Path, lines) -> str:
    """The last word before the element's first assignment."""
    words = rppd_instance(path, lines).split("=", 1)[0].split()
    if len(words) < 3:
        raise InputError(f"{path}: the rppd element names no model")
    return words[-2]


def read_rppd_mismatch(res_path: Path, lines) -> RppdMismatch:
    file, subckt = find_subckt(res_path, RES_MISMATCH_SECTION,
                               section_includes(res_path, RES_MISMATCH_SECTION, lines), RPPD)
    element = assignments(rppd_instance(file, subckt))
    if spice_number(required(element, file, "sw_mman", "the rppd element"), file, "sw_mman") != 1:
        raise InputError(
            f"{file}: the rppd element of section {RES_MISMATCH_SECTION} has no mismatch (sw_mman)")
    card = model_card(file, subckt, rppd_model_name(file, subckt))
    return RppdMismatch(
        sheet_pct_um=spice_number(required(card, file, "smm_rsh", "the rppd model"), file, "smm_rsh"),
        width_um15=spice_number(required(card, file, "smm_w", "the rppd model"), file, "smm_w"),
        length_um15=spice_number(required(card, file, "smm_l", "the rppd model"), file, "smm_l"),
    )


# mos mismatch

def read_mos_mismatch(mos_path: Path, lines, device: str) -> MosMismatch:
    files = section_includes(mos_path, MOS_MISMATCH_SECTION, lines)
    file, subckt = find_subckt(mos_path, MOS_MISMATCH_SECTION, files, device)

    params = section_params(lines)
    for include in files:
        params.update(section_params(top_level(logical_lines(read_text(include)))))

    forms = {"delvto": ("0", True), "factuo": ("1", True), "w": ("w", False), "l": ("l", False)}
    values = {}
    for name, (mean, per_area) in forms.items():
        texts = {assignments(line).get(name, "") for line in instances(subckt, "n")}
        if len(texts) != 1 or "" in texts:
            raise InputError(f"{file}: the {device} elements do not all vary {name} alike")
        text = texts.pop()
        match = _AGAUSS.match(text.strip("'").replace(" ", ""))
        if not match or match.group(1) != mean or bool(match.group(3)) != per_area:
            raise InputError(f"{file}: {device} sets {name} = {text}, not the agauss form this record reads")
        parameter = match.group(2)
        value = required(params, file, parameter, f"{device}'s mismatch")
        values[name] = spice_number(value, file, parameter)

    return MosMismatch(
        device=device,
        threshold_v_um=values["delvto"],
        mobility_um=values["factuo"],
        width_um=values["w"] * 1e6,
        length_um=values["l"] * 1e6,
    )


# drc rules

def read_top_metal_rules(root: Path) -> TopMetalRules:
    path = kit.drc_rules_path(root)
    rules = kit.drc_rules(root)
    values = {}
    for field, name in TOP_METAL_RULES.items():
        if name not in rules:
            raise InputError(f"{path}: no rule {name}")
        try:
            values[field] = float(rules[name])
        except (TypeError, ValueError):
            raise InputError(f"{path}: rule {name} = {rules[name]!r} is not a number") from None
    return TopMetalRules(**values)


# magic extraction

def magic_tech_path(root: Path) -> Path:
    return root / "libs.tech/magic/ihp-sg13g2.tech"


def layer_map_path(root: Path) -> Path:
    return root / "libs.tech/klayout/tech/sg13g2.map"


def magic_include(tech: Path, name: str) -> Path:
    for line in read_text(tech).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "include" and words[1] == name:
            path = tech.parent / name
            return path if path.suffix == ".tech" else path.with_name(name + ".tech")
    raise InputError(f"{tech}: does not include {name}")


def read_extract_style(path: Path) -> tuple:
    """The style name and, per variant, the metal values of the kit's Magic extract section."""
    style, variants, values, units = None, [], {}, None
    active = None
    in_extract = False
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "extract":
            in_extract = True
            continue
        if not in_extract:
            continue
        if keyword == "end":
            break
        if keyword == "style":
            if style is not None:
                break
            style = words[1]
            if len(words) > 3 and words[2] == "variants":
                variants = [name.strip("()") for name in "".join(words[3:]).split(",")]
            else:
                variants = [""]
            values = {variant: {} for variant in variants}
            active = variants
            continue
        if keyword == "units":
            units = words[1]
        elif keyword == "variants":
            names = "".join(words[1:])
            active = variants if names == "*" else [name.strip("()") for name in names.split(",")]
            unknown = [name for name in active if name not in values]
            if unknown:
                raise InputError(f"{path}:{number}: variant ({unknown[0]}) is not one of the style's")
        elif keyword in ("resist", "defaultareacap", "defaultperimeter", "defaultsidewall"):
            record_metal_value(path, number, words, active, values)

    if style is None:
        raise InputError(f"{path}: has no extract style")
    if units != "microns":
        raise InputError(f"{path}: the extract style {style} is not in microns")
    return style, values


def record_metal_value(path: Path, number: int, words, active, values) -> None:
    keyword = words[0]
    if keyword == "resist":
        group = words[1].split("/")[0].strip("()")
        numbers = words[2:3]
    else:
        group = words[1]
        numbers = words[3:5] if keyword == "defaultsidewall" else words[3:4]
    if group not in METAL_GROUPS:
        return
    try:
        parsed = tuple(float(text) for text in numbers)
    except ValueError:
        text = " ".join(numbers)
        raise InputError(f"{path}:{number}: {keyword} {group} value {text!r} is not a number") from None
    if not parsed:
        raise InputError(f"{path}:{number}: {keyword} {group} has no value")
    for variant in active:
        values[variant][(keyword, group)] = parsed


def metal_layer_names(root: Path, tech: Path) -> dict:
    """Magic's metal groups named as the kit's layers, through the GDS numbers of both."""
    cifout = magic_include(tech, "ihp-sg13g2-cifout")
    numbers = {}
    in_gds, group = False, None
    for raw in read_text(cifout).splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "style":
            in_gds = words[1] == "gdsii"
            group = None
        elif in_gds and words[0] == "layer" and len(words) > 2:
            types = words[2].split(",")
            group = next((name for name in types if name in METAL_GROUPS), None)
        elif in_gds and words[0] == "calma" and group and group not in numbers and len(words) > 2:
            numbers[group] = (words[1], words[2])
            group = None

    layer_map = layer_map_path(root)
    names = {}
    for raw in read_text(layer_map).splitlines():
        words = raw.split("#", 1)[0].split()
        if len(words) == 4 and "NET" in words[1].split(","):
            names[(words[2], words[3])] = words[0]

    layers = {}
    for group in METAL_GROUPS:
        if group not in numbers:
            raise InputError(f"{cifout}: the gdsii style writes no layer for {group}")
        if numbers[group] not in names:
            raise InputError(f"{layer_map}: no layer at GDS {'/'.join(numbers[group])} ({group})")
        layers[group] = names[numbers[group]]
    if sorted(layers.values()) != sorted(METALS):
        raise InputError(f"{layer_map}: Magic's metals map to {', '.join(layers.values())}, "
                         f"not to {', '.join(METALS)}")
    return layers


def extraction_corner(path: Path, variant: str, table: dict, layers: dict) -> ExtractionCorner:
    metals = {}
    for group in METAL_GROUPS:
        def value(keyword):
            try:
                return table[(keyword, group)]
            except KeyError:
                raise InputError(f"{path}: variant ({variant}) has no {keyword} for {group}") from None

        sidewall = value("defaultsidewall")
        metals[layers[group]] = MetalParasitics(
            sheet_ohm_sq=value("resist")[0] / 1000.0,
            area_af_um2=value("defaultareacap")[0],
            fringe_af_um=value("defaultperimeter")[0],
            sidewall_af=sidewall[0],
            sidewall_offset_um=sidewall[1] if len(sidewall) > 1 else 0.0,
        )
    return ExtractionCorner(variant=variant, metals=MappingProxyType(metals))


def ranked_values(table: dict) -> tuple:
    """The values by which one variant is worse than another: every metal's resistance and capacitance."""
    keys = [(keyword, group) for group in METAL_GROUPS
            for keyword in ("resist", "defaultareacap", "defaultperimeter")]
    return tuple(table[key][0] for key in keys)


def extreme_variant(ranks: dict, greatest: bool) -> str:
    """The one variant whose every value is at least (greatest) or at most (least) every other's."""
    found = []
    for name, values in ranks.items():
        others = [other for key, other in ranks.items() if key != name]
        if greatest and all(all(a >= b for a, b in zip(values, other)) for other in others):
            found.append(name)
        if not greatest and all(all(a <= b for a, b in zip(values, other)) for other in others):
            found.append(name)
    if len(found) != 1:
        word = "greatest" if greatest else "least"
        raise InputError(f"no single variant has the {word} values of all ({', '.join(found) or 'none'})")
    return found[0]


def read_extraction(root: Path) -> Extraction:
    tech = magic_tech_path(root)
    path = magic_include(tech, "ihp-sg13g2-extract")
    style, values = read_extract_style(path)
    layers = metal_layer_names(root, tech)

    if "" not in values:
        raise InputError(f"{path}: the extract style {style} has no plain variant ()")
    corners = {}
    for variant, table in values.items():
        if any(key[0] != "resist" for key in table):
            corners[variant] = extraction_corner(path, variant, table, layers)
    ranks = {variant: ranked_values(values[variant]) for variant in corners}
    try:
        worst = extreme_variant(ranks, greatest=True)
        best = extreme_variant(ranks, greatest=False)
    except InputError as exc:
        raise InputError(f"{path}: {exc}") from None
    return Extraction(style=style, typical=corners[""], best=corners[best], worst=corners[worst])
