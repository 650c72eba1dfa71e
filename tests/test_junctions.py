"""Every side junction of the drawn cells, with each other and with the kit's row cells, keeps M1.e."""
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from bupal import drcjudge, junctions
from bupal.blocks import finish
from bupal.draw import LAYERS, Builder
from bupal.errors import BupalError
from bupal.recipes import names
from bupal.rules import ROOT, Rules

R = Rules()
H = R.t("height")
FAULT = ROOT / "tests" / "faults" / "wide_margin_cut.patch"


def cell(name, width, *boxes):
    reg = kdb.Region()
    for b in boxes:
        reg.insert(kdb.Box(*b))
    return junctions.Cell(name, width, reg.merged())


def facing(w_left, gap, w_right, run, y=1000, width=2000):
    """Two cells, a line at the right side of the first and one at the left side of the second, gap apart."""
    ga = gap // 2
    a = cell("a", width, (width - ga - w_left, y, width - ga, y + run))
    b = cell("b", width, (gap - ga, y, gap - ga + w_right, y + run))
    return junctions.wide_space(*junctions.junction(a, "right", b, "left"), R)


@pytest.mark.parametrize("w_left, gap, w_right, run, caught", [
    (305, 215, 160, 1325, True),     # wide on the left
    (160, 215, 305, 1325, True),     # wide on the right
    (625, 180, 625, 1325, True),     # both wide
    (300, 215, 160, 1325, False),    # at the width condition, not past it
    (160, 215, 300, 1325, False),
    (305, 220, 160, 1325, False),    # at the space
    (305, 215, 160, 1005, True),     # just past the run
    (305, 215, 160, 1000, False),    # at the run
])
def test_rule_limits(w_left, gap, w_right, run, caught):
    assert bool(facing(w_left, gap, w_right, run)) == caught


@pytest.mark.parametrize("side_a, side_b, left_x, right_x", [
    ("left", "left", (-250, -90), (90, 250)),
    ("left", "right", (-250, -90), (750, 910)),
    ("right", "left", (-910, -750), (90, 250)),
    ("right", "right", (-910, -750), (750, 910)),
])
def test_sides_placed_on_the_junction(side_a, side_b, left_x, right_x):
    c = cell("c", 1000, (90, 1000, 250, 2000))
    left, right = junctions.junction(c, side_a, c, side_b)
    assert (left.bbox().left, left.bbox().right) == left_x
    assert (right.bbox().left, right.bbox().right) == right_x


def test_every_pair_of_sides_once():
    own = {"x": cell("x", 1000), "y": cell("y", 1000)}
    got = list(junctions.pairs_of(own, {"k": cell("k", 1000)}))
    assert len(got) == 10 + 2 * 2 * 2 and len(set(got)) == len(got)
    assert ("x", "left", "x", "left") in got and ("y", "right", "k", "right") in got


def test_drawn_cells():
    own, kit = junctions.library(names(), ROOT / "build" / "gds", R)
    bad, n = junctions.check(own, kit, R)
    assert n == len(own) * (2 * len(own) + 1) + 4 * len(own) * len(kit)
    assert not bad, [f"{a} {sa} / {b} {sb} at {junctions.where(f[0])}" for a, sa, b, sb, f in bad]


def test_kit_deck_sees_one_wide_line_only(tmp_path):
    # the kit's deck beside this check: both name a wide line beside a narrow one, only this check
    # names two wide lines
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("pairs")
    m1 = ly.layer(*LAYERS["Metal1"])
    shapes = {"wide_narrow": [(0, 0, 625, 1325), (840, 0, 1000, 1325)],
              "wide_wide": [(5000, 0, 5625, 1325), (5805, 0, 6430, 1325)]}
    boxes = {}
    for name, bs in shapes.items():
        for b in bs:
            top.shapes(m1).insert(kdb.Box(*b))
        boxes[name] = (bs[0][0] * 1e-3 - 1, -1, bs[1][2] * 1e-3 + 1, 2.325)
    ly.write(str(tmp_path / "pairs.gds"))
    run = drcjudge.Run(tmp_path / "pairs.gds", "pairs", tmp_path / "drc")
    rc = run.wait()
    found = drcjudge.assign(drcjudge.read_markers(run.run_dir, "pairs"), boxes)
    assert rc == 1 and [m.rule for m in found["wide_narrow"]] == ["M1.e"] and found["wide_wide"] == []
    for bs in shapes.values():
        a, b = (kdb.Region(kdb.Box(*x)) for x in bs)
        assert junctions.wide_space(a, b, R)


def test_planted_margin_cut_is_named(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    for d in ("bupal", "cells", "tech"):
        shutil.copytree(ROOT / d, tmp_path / d, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    cells = ("cpl_ha_1", "cpl_fa_1")
    for c in cells:
        subprocess.run([sys.executable, "-m", "bupal", "gen", c, "--out", "out"], cwd=tmp_path, check=True,
                       capture_output=True)
    p = subprocess.run([sys.executable, "-m", "bupal", "junctions", "--gds", "out/gds", *cells], cwd=tmp_path,
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "cpl_ha_1 left side against cpl_ha_1 left side: 2 edge pairs, first at (0, 1.912) um" in p.stdout
    assert "cpl_fa_1 left side against cpl_fa_1 left side: 2 edge pairs, first at (0, 1.457) um" in p.stdout


def drawn(w, h, x=0, y=1000):
    b = Builder(R, "t")
    b.rect("Metal1", x, y, x + w, y + h)
    b.rect("Metal1", x + 5000, y, x + 5160, y + h)   # a narrow line keeps the right side at M1.b's half
    finish(b, {})
    return kdb.Region(b.cell.shapes(b.li["Metal1"])).interacting(kdb.Region(kdb.Box(0, y, 1000, y + h))).bbox()


@pytest.mark.parametrize("w, h, left", [
    (625, 1325, 130),   # a landing
    (305, 1005, 130),   # just past both conditions
    (300, 1325, 90),    # at the width condition
    (625, 1000, 90),    # at the run condition
])
def test_wide_part_keeps_m1e_less_the_m1b_half(w, h, left):
    assert drawn(w, h).left == left


def test_wide_part_on_the_right_side():
    b = Builder(R, "t")
    b.rect("Metal1", 0, 1000, 160, 2325)
    b.rect("Metal1", 4000, 1000, 4625, 2325)
    width = finish(b, {})
    wide = kdb.Region(b.cell.shapes(b.li["Metal1"])).interacting(kdb.Region(kdb.Box(3000, 1500, width, 1600)))
    assert width - wide.bbox().right >= 130


def write_gds(path, cells):
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, bnd in cells.items():
        c = ly.create_cell(name)
        c.shapes(ly.layer(*LAYERS["Metal1"])).insert(kdb.Box(100, 1000, 260, 2000))
        if bnd:
            c.shapes(ly.layer(*LAYERS["prBoundary"])).insert(kdb.Box(0, 0, 1000, bnd))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("cells, names_, why", [
    ({"a": H}, ["b"], "no cell b"),
    ({"a": 0}, ["a"], "cell a has no prBoundary"),
    ({"a": 2 * H}, ["a"], "a prBoundary 7.56 um high, not 3.78"),
    ({"a": 2 * H}, None, "no row cell"),
])
def test_bad_gds_fails(tmp_path, cells, names_, why):
    with pytest.raises(BupalError, match=why):
        junctions.read_cells(write_gds(tmp_path / "x.gds", cells), names_, H)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(BupalError, match="GDS missing"):
        junctions.read_cells(tmp_path / "none.gds", ["a"], H)
    (tmp_path / "cut.gds").write_bytes(write_gds(tmp_path / "x.gds", {"a": H}).read_bytes()[:40])
    with pytest.raises(BupalError, match="not a readable GDS"):
        junctions.read_cells(tmp_path / "cut.gds", ["a"], H)
