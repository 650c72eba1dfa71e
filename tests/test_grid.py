"""Every shape of every cell on the 5 nm drawing grid, also where a width or length is an odd multiple of it."""
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from bupal.recipes import load_recipe, names

ROOT = Path(__file__).resolve().parent.parent


def off_grid(gds, cell, grid=5):
    ly = kdb.Layout()
    ly.read(str(gds))
    bad = []
    for li in ly.layer_indexes():
        for s in ly.cell(cell).shapes(li).each():
            if s.is_text():
                continue
            for p in s.polygon.each_point_hull():
                if p.x % grid or p.y % grid:
                    bad.append((ly.get_info(li).to_s(), p.x, p.y))
    return bad


@pytest.mark.parametrize("cell", names())
def test_widths_a_grid_step_off_the_start_draw_on_grid(tmp_path, cell):
    start = tomllib.loads((ROOT / "cells" / cell / "sizing.toml").read_text())
    kinds = load_recipe(cell).PARAMS
    for key, kind in kinds.items():
        if kind not in ("width", "length"):
            continue
        vec = dict(start["vector"], **{key: round(start["vector"][key] + 0.005, 3)})
        path = tmp_path / f"{key}.toml"
        path.write_text(f'cell = "{cell}"\n\n[vector]\n' + "".join(
            f"{k} = {str(v).lower() if isinstance(v, bool) else v}\n" for k, v in vec.items()))
        out = tmp_path / key
        p = subprocess.run([sys.executable, "-m", "bupal", "gen", cell, "--sizing", str(path), "--out", str(out)],
                           cwd=ROOT, capture_output=True, text=True, timeout=120)
        if p.returncode:
            assert "above the limit" in p.stderr, p.stderr   # past the row: refused, not drawn
            continue
        assert not off_grid(out / "gds" / f"{cell}.gds", cell), (key, off_grid(out / "gds" / f"{cell}.gds", cell)[:3])
