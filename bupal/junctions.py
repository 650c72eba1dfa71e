"""M1.e across the side junctions of abutted row cells, judged unshielded.

The kit's KLayout deck checks M1.e as a shielded separation between Metal1 and its wide part: where
both facing lines are wide, each line's own wide copy shields it and no marker is given, so two wide
lines 0.18 um apart pass the deck. Here every pair of cell sides, drawn cells against drawn cells
and against the kit's row cells, is judged on the two cells' Metal1 with the rule unshielded.
"""
import itertools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import template
from .draw import LAYERS
from .errors import BupalError
from .rules import DBU, Rules

SIDES = ("left", "right")


@dataclass
class Cell:
    name: str
    width: int           # nm, of the prBoundary
    metal1: kdb.Region   # Metal1 drawing, origin at the prBoundary's lower left


def read_cells(path, names=None, height=None):
    """{name: Cell} of a GDS: the named cells, each of which must be there with a prBoundary of the
    given height, or with no names every cell whose prBoundary has that height."""
    path = Path(path)
    if not path.is_file():
        raise BupalError(f"{path}: GDS missing")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise BupalError(f"{path}: not a readable GDS: {str(e).splitlines()[0]}") from None
    if abs(ly.dbu - DBU) > 1e-12:
        raise BupalError(f"{path}: database unit {ly.dbu} um, not {DBU}")
    missing = [n for n in names or () if not ly.has_cell(n)]
    if missing:
        raise BupalError(f"{path}: no cell {', '.join(missing)}")
    bnd, m1 = ly.find_layer(*LAYERS["prBoundary"]), ly.find_layer(*LAYERS["Metal1"])
    out = {}
    for c in [ly.cell(n) for n in names] if names else ly.each_cell():
        box = kdb.Region(c.begin_shapes_rec(bnd)).bbox() if bnd is not None else kdb.Box()
        fits = not box.empty() and (height is None or box.height() == height)
        if not fits and names:
            what = "no prBoundary" if box.empty() else f"a prBoundary {box.height() * DBU:g} um high, not {height * DBU:g}"
            raise BupalError(f"{path}: cell {c.name} has {what}")
        if fits:
            metal = kdb.Region(c.begin_shapes_rec(m1)) if m1 is not None else kdb.Region()
            out[c.name] = Cell(c.name, box.width(), metal.moved(-box.left, -box.bottom).merged())
    if not out:
        raise BupalError(f"{path}: no row cell")
    return out


def junction(a, side_a, b, side_b):
    """Metal1 of cell a left of x = 0 with side_a on it, and of cell b right of it with side_b on it."""
    mirror = kdb.Trans.M90   # x -> -x
    left = a.metal1.moved(-a.width, 0) if side_a == "right" else a.metal1.transformed(kdb.Trans(mirror, kdb.Vector(0, 0)))
    right = b.metal1 if side_b == "left" else b.metal1.transformed(kdb.Trans(mirror, kdb.Vector(b.width, 0)))
    return left, right


def wide_space(left, right, r):
    """Edge pairs of M1.e between the two sides: a part of one side's Metal1 wider than the rule's
    width, closer than its space to the other side's Metal1 over a run longer than its run."""
    half = r.m1_wide_width // 2
    out = []
    for a, b in ((left, right), (right, left)):
        wide = a.sized(-half).sized(half)
        pairs = wide.separation_check(b, r.m1_wide_space, False, kdb.Metrics.Euclidian, None,
                                      r.m1_wide_run + 1, None, False)
        out += list(pairs.each())
    return out


def pairs_of(own, kit):
    """(a, side_a, b, side_b): every two sides of own cells once, and each own side against each kit side."""
    own_sides = [(c, s) for c in own for s in SIDES]
    yield from ((a, sa, b, sb) for (a, sa), (b, sb) in itertools.combinations_with_replacement(own_sides, 2))
    yield from ((a, sa, k, sk) for a, sa in own_sides for k in kit for sk in SIDES)


def check(own, kit, r=None):
    """[(a, side_a, b, side_b, edge pairs)] of each junction that breaks M1.e, and the number judged."""
    r = r or Rules()
    cells = {**kit, **own}
    bad, n = [], 0
    for a, sa, b, sb in pairs_of(own, kit):
        n += 1
        found = wide_space(*junction(cells[a], sa, cells[b], sb), r)
        if found:
            bad.append((a, sa, b, sb, found))
    return bad, n


def where(pair):
    """'(x, y) um' of an edge pair's middle, x across the junction."""
    box = pair.bbox()
    return f"({box.center().x * DBU:g}, {box.center().y * DBU:g}) um"


def library(cells, gds_dir, r):
    """The drawn cells from gds_dir/CELL.gds and the kit's row cells, as {name: Cell} each."""
    own = {}
    for c in cells:
        own.update(read_cells(Path(gds_dir) / f"{c}.gds", [c], r.t("height")))
    return own, read_cells(template.kit_file("gds"), height=r.t("height"))


def main(cells, gds_dir):
    r = Rules()
    own, kit = library(cells, gds_dir, r)
    bad, n = check(own, kit, r)
    for a, sa, b, sb, found in bad:
        print(f"M1.e: {a} {sa} side against {b} {sb} side: {len(found)} edge pairs, first at {where(found[0])}")
    print(f"M1.e across side junctions: {len(bad)} of {n} junctions break it "
          f"({len(own)} drawn cells, {len(kit)} kit row cells)")
    return 1 if bad else 0
