import json
import math
import os
import sys
import tomllib
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class InputError(Exception):
    """A bad input to the tool; the message names the input."""


def read_toml(path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as exc:
        raise InputError(f"{path}: not valid TOML ({exc})") from None


def kit_root(kit: str = KIT_NAME, environ=None) -> Path:
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set: it must name the folder that holds the process kits")
    if kit != KIT_NAME:
        raise InputError(f"kit {kit!r} is not supported: pember-peak designs in {KIT_NAME} only")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise InputError(f"kit {kit!r} is not installed under PDK_ROOT ({pdk_root})")
    return root


RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def drc_rules_path(root: Path) -> Path:
    return root / RULES_FILE


def drc_rules(root: Path) -> dict:
    path = drc_rules_path(root)
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise InputError(f"the kit's DRC rule values are missing: {path}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise InputError(f"the kit's DRC rule values cannot be read: {path} ({exc})") from None
    return rules


def rule(rules: dict, name: str) -> float:
    try:
        value = float(rules[name])
    except KeyError:
        raise InputError(f"the kit's DRC rule values ({RULES_FILE}) have no rule {name}") from None
    except (TypeError, ValueError):
        raise InputError(f"the kit's DRC rule values ({RULES_FILE}) give {name} as {rules[name]!r}, "
                         "not a number") from None
    if not math.isfinite(value):
        raise InputError(f"the kit's DRC rule values ({RULES_FILE}) give {name} as {value}, not a finite number")
    return value


def models_dir(root: Path) -> Path:
    return root / "libs.tech/ngspice/models"


def spiceinit(root: Path) -> Path:
    return root / "libs.tech/ngspice/.spiceinit"


@lru_cache(maxsize=None)
def pcell_library(root: Path):
    """Register the kit's SG13_dev PCell library in this process and return it."""
    python_dir = root / "libs.tech/klayout/python"
    if not python_dir.is_dir():
        raise InputError(f"the kit's PCell library is missing: {python_dir}")
    for path in (python_dir, python_dir / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise InputError("the kit's PCell library SG13_dev did not register")
    return library
