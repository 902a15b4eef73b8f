import importlib
import sys

# the modules' names before they moved into subpackages
_MOVED = {
    "kit": "inputs.kit", "spec": "inputs.spec", "tech": "inputs.tech", "peaking": "inputs.peaking",
    "ratings": "inputs.ratings",
    "spiral": "spirals.geometry", "spiral_layout": "spirals.layout", "spiral_model": "spirals.model",
    "spiral_check": "spirals.check", "field2d": "spirals.field2d",
    "stage": "cells.stage", "stage_layout": "cells.stage_layout",
    "extract": "extraction.extract", "wiring": "extraction.wiring",
    "ngspice": "simulation.ngspice", "figures": "simulation.figures", "benches": "simulation.decks",
}
for _old, _new in _MOVED.items():
    sys.modules[f"{__name__}.{_old}"] = importlib.import_module(f"{__name__}.{_new}")
    globals()[_old] = sys.modules[f"{__name__}.{_old}"]
