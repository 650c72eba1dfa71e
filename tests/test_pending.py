"""signoff/pending lists every locked cell not drawn yet, and its parser refuses a garbled file."""
import tomllib
from pathlib import Path

import pytest

import pending

ROOT = Path(__file__).resolve().parent.parent
DRAWN_CHECKS = ("drc", "lvs", "pex", "lef", "original")


def unlisted(root):
    """CHECK:CELL of each locked cell without cells/CELL/recipe.py that no pending row covers."""
    cells = tomllib.loads((root / "signoff/bupal.limits.toml").read_text())["library"]["cells"]
    rows = pending.parse(root / "signoff/pending")
    return [f"{check}:{cell}" for cell in cells if not (root / "cells" / cell / "recipe.py").exists()
            for check in DRAWN_CHECKS if not pending.covers(rows, check, cell)]


def test_every_cell_without_folder_is_pending():
    assert unlisted(ROOT) == []


def test_locked_list_is_read():
    cells = tomllib.loads((ROOT / "signoff/bupal.limits.toml").read_text())["library"]["cells"]
    assert "cpl_xor2_1" in cells and len(cells) == 12


@pytest.mark.parametrize("text, says", [
    ("bupal:drc:cpl_fa_1\n", "no reason"),
    ("test:tests/test_strips.py::test_entry[M1.b]   \n", "no reason"),
    ("nokit:drc:cpl_fa_1  not drawn yet\n", "key starts with none"),
    ("bupal:drc:cpl_fa_1  later\n", "three words"),
    ("bupal:drc:cpl_fa_1:x  not drawn yet\n", "not bupal:CHECK"),
    ("test:test_a  fails on the deck\n", "not test:tests/"),
    ("brief:chain  step 13\nbrief:chain  step 13\n", "listed twice"),
])
def test_garbled_file_is_refused(tmp_path, text, says):
    f = tmp_path / "pending"
    f.write_text("# comment\n\nbupal:lef:*  not drawn yet\n" + text)
    with pytest.raises(pending.PendingError, match=says):
        pending.parse(f)


def test_rows_are_read(tmp_path):
    f = tmp_path / "pending"
    f.write_text("# why\n\nbupal:lef:cpl_*  not drawn yet\nbupal:pex  no netlist yet\n"
                 "test:tests/test_x.py::test_y[M1.b]\tdeck misses the rule\nbrief:chain  step 13\n")
    rows = pending.parse(f)
    assert [k for k, _ in rows] == ["bupal:lef:cpl_*", "bupal:pex", "test:tests/test_x.py::test_y[M1.b]", "brief:chain"]
    assert pending.test_rows(f) == {"tests/test_x.py::test_y[M1.b]": "deck misses the rule"}
    assert pending.covers(rows, "lef", "cpl_fa_1") and not pending.covers(rows, "lef", "cmos_fa_1")
    assert pending.covers(rows, "pex", "cmos_fa_1") and not pending.covers(rows, "drc", "cpl_fa_1")


def test_row_for_cell_with_folder_is_allowed(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/bupal.limits.toml").write_text((ROOT / "signoff/bupal.limits.toml").read_text())
    (tmp_path / "cells/cpl_xor2_1").mkdir(parents=True)
    (tmp_path / "cells/cpl_xor2_1/recipe.py").write_text("")
    rows = "".join(f"bupal:{c}:*  not drawn yet\n" for c in DRAWN_CHECKS)
    (tmp_path / "signoff/pending").write_text(rows + "bupal:lvs:cpl_xor2_1  waits on the schematic\n")
    assert unlisted(tmp_path) == []
    (tmp_path / "signoff/pending").write_text("bupal:lvs:cpl_xor2_1  waits on the schematic\n")
    assert "drc:cpl_fa_1" in unlisted(tmp_path) and "drc:cpl_xor2_1" not in unlisted(tmp_path)
