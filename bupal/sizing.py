"""Sizing vectors (cells/NAME/sizing.toml): read, grid-checked and bounded before anything is drawn."""
import tomllib
from pathlib import Path

from .errors import BupalError
from .rules import nm

# least legal value of each length kind: the sum of these rule entries
LEAST = {
    "width": ("cont_size", "act_cont_encl", "act_cont_encl"),  # one contact across
    "length": ("gate_length",),
}
KINDS = set(LEAST) | {"count", "flag"}


def length(v, kind, rules, where):
    """A length in um as nm; BupalError, led by `where`, if off the grid or under the kind's least."""
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        raise BupalError(f"{where} {v!r} is not a length in um")
    if abs(v / 0.001 - round(v / 0.001)) > 1e-6 or nm(v) % rules.grid:
        raise BupalError(f"{where} {v} um is off the {rules.grid / 1000} um grid")
    least = sum(getattr(rules, e) for e in LEAST[kind])
    if nm(v) < least:
        names = " + ".join(rules.kit(e) for e in LEAST[kind])
        raise BupalError(f"{where} {v} um is below the limit {least / 1000} um ({names})")
    return nm(v)


def read(path, cell, what):
    """A cell's TOML file as a table; BupalError if missing, garbled or another cell's."""
    path = Path(path)
    if not path.is_file():
        raise BupalError(f"{path}: {what} missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise BupalError(f"{path}: not TOML: {e}") from None
    if data.get("cell") != cell:
        raise BupalError(f"{path}: cell = {data.get('cell')!r}, expected {cell!r}")
    return data


def load(path, cell, rules, params):
    """The vector of `cell` from `path`, lengths in nm; BupalError if bad.

    params: {key: kind} from the cell's recipe.
    """
    path = Path(path)
    data = read(path, cell, "sizing vector")
    vec = data.get("vector")
    if not isinstance(vec, dict):
        raise BupalError(f"{path}: no [vector] table")
    out = {}
    for key in params:
        if key not in vec:
            raise BupalError(f"{path}: entry {key} missing")
        v = vec[key]
        kind = params[key]
        if kind not in KINDS:
            raise BupalError(f"{path}: entry {key} has kind {kind!r}, none of {sorted(KINDS)}")
        if kind == "flag":
            if not isinstance(v, bool):
                raise BupalError(f"{path}: entry {key} = {v!r} is not true or false")
            out[key] = v
        elif kind == "count":
            if not isinstance(v, int) or isinstance(v, bool) or v < 1:
                raise BupalError(f"{path}: entry {key} = {v!r} is not a whole number >= 1")
            out[key] = v
        else:
            out[key] = length(v, kind, rules, f"{path}: entry {key} =")
    extra = set(vec) - set(params)
    if extra:
        raise BupalError(f"{path}: unknown entries {sorted(extra)}")
    return out
