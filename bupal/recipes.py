"""Cells of the library: a cell is a folder cells/NAME with a recipe.py."""
import importlib.util

from .errors import BupalError
from .rules import ROOT


def names():
    """Every cell that has a folder, sorted."""
    return sorted(p.parent.name for p in (ROOT / "cells").glob("*/recipe.py"))


def load_recipe(cell):
    path = ROOT / "cells" / cell / "recipe.py"
    if not path.is_file():
        raise BupalError(f"{path}: unknown cell {cell} (no recipe)")
    spec = importlib.util.spec_from_file_location(f"recipe_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
