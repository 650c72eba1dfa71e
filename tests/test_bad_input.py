"""Bad input stops `python -m bupal gen` with one line and no partial output; each case on a copy of the project."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def proj(tmp_path):
    for d in ("bupal", "cells", "tech"):
        shutil.copytree(ROOT / d, tmp_path / d, ignore=shutil.ignore_patterns("__pycache__"))
    # a fixed vector to edit, whatever the loop has chosen
    shutil.copy(ROOT / "tests" / "cases" / "cpl_xor2_1_start.toml", sizing(tmp_path))
    return tmp_path


def gen(proj, *args, env=None):
    e = dict(os.environ, **(env or {}))
    p = subprocess.run([sys.executable, "-m", "bupal", "gen", *args, "--out", str(proj / "out")],
                       cwd=proj, capture_output=True, text=True, env=e)
    built = [f for f in (proj / "out").rglob("*") if f.is_file()] if (proj / "out").exists() else []
    return p, built


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def sizing(proj):
    return proj / "cells" / "cpl_xor2_1" / "sizing.toml"


def one_line(p, *words):
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_good_vector_builds(proj):
    p, built = gen(proj, "cpl_xor2_1")
    assert p.returncode == 0, p.stderr
    assert sorted(f.name for f in built) == ["cpl_xor2_1.cdl", "cpl_xor2_1.gds", "cpl_xor2_1.lef"]


# (old text, new text, words of the error line or None: it builds); each limit just past and at
VECTORS = {
    "off_grid": ("pass_w = 0.50 ", "pass_w = 0.503", ("pass_w", "0.503", "grid")),
    "below_rule": ("inv_wn = 0.74", "inv_wn = 0.295", ("inv_wn", "below the limit 0.3", "Cnt.a")),
    "at_rule": ("inv_wn = 0.74", "inv_wn = 0.30", None),
    "above_row": ("pass_w = 0.50 ", "pass_w = 0.735", ("pass_w", "above the limit 0.73")),
    "at_row_top": ("pass_w = 0.50 ", "pass_w = 0.73 ", None),
    "below_row": ("pass_w = 0.50 ", "pass_w = 0.345", ("pass_w", "below the limit 0.35")),
    "at_row_bottom": ("pass_w = 0.50 ", "pass_w = 0.35 ", None),
    "fraction_of_finger": ("inv_nf = 1 ", "inv_nf = 1.5", ("inv_nf", "whole number")),
}


@pytest.mark.parametrize("case", sorted(VECTORS))
def test_vector_limits(proj, case):
    old, new, words = VECTORS[case]
    edit(sizing(proj), old, new)
    p, built = gen(proj, "cpl_xor2_1")
    if words is None:
        assert p.returncode == 0, p.stderr
        assert len(built) == 3
    else:
        one_line(p, "sizing.toml", *words)
        assert built == []


def test_unknown_cell(proj):
    p, built = gen(proj, "cpl_nope_1")
    one_line(p, "cpl_nope_1", "unknown cell")
    assert built == []


def test_vector_names_other_cell(proj):
    edit(sizing(proj), 'cell = "cpl_xor2_1"', 'cell = "cpl_nope_1"')
    p, built = gen(proj, "cpl_xor2_1")
    one_line(p, "sizing.toml", "cpl_nope_1")
    assert built == []


def test_garbled_vector(proj):
    sizing(proj).write_text("[vector\npass_w = ")
    p, built = gen(proj, "cpl_xor2_1")
    one_line(p, "sizing.toml", "not TOML")
    assert built == []


def test_rule_without_kit_rule(proj):
    edit(proj / "tech" / "rules.toml", '[rule.gate_length]\nkit = "Gat.a"\n', "[rule.gate_length]\n")
    p, built = gen(proj, "cpl_xor2_1")
    one_line(p, "rules.toml", "gate_length", "no kit rule")
    assert built == []


def test_missing_kit_file(proj, tmp_path):
    p, built = gen(proj, "cpl_xor2_1", env={"PDK_ROOT": str(tmp_path / "nokit")})
    one_line(p, "nokit", "sg13g2_stdcell.lef", "kit file missing")
    assert built == []
