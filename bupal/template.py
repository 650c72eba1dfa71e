"""The row template as the kit draws it, read from the kit's files.

Nothing is copied: the kit's sg13g2_stdcell LEF and GDS are read at run
time, and the values that the generator takes from tech/rules.toml
[template] are compared with them (tests/test_template.py).
"""
import os
import re
from pathlib import Path

import klayout.db as kdb

from .errors import BupalError

REFERENCE_CELL = "sg13g2_inv_1"  # a one-finger kit cell: rails, taps, wells


def kit_dir():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_file(kind):
    path = kit_dir() / kind / f"sg13g2_stdcell.{kind}"
    if not path.is_file():
        raise BupalError(f"{path}: kit file missing (PDK_ROOT={os.environ.get('PDK_ROOT', '/opt/pdk')})")
    return path


def kit_site(path=None):
    """(name, width, height) in um of the kit's core site, from its LEF."""
    path = path or kit_file("lef")
    m = re.search(r"SITE\s+(\w+)\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not m:
        raise BupalError(f"{path}: no SITE with a SIZE")
    return m.group(1), float(m.group(2)), float(m.group(3))


def kit_rails(path=None, cell=REFERENCE_CELL):
    """{VDD: (y_lo, y_hi), VSS: ...} of the full-width rail rectangles in the kit LEF."""
    path = path or kit_file("lef")
    text = path.read_text()
    m = re.search(rf"MACRO {cell}\b(.*?)END {cell}\b", text, re.S)
    if not m:
        raise BupalError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY", m.group(1))
    width = float(size.group(1))
    rails = {}
    for pin in ("VDD", "VSS"):
        p = re.search(rf"PIN {pin}\b(.*?)END {pin}\b", m.group(1), re.S)
        if not p:
            raise BupalError(f"{path}: MACRO {cell} has no PIN {pin}")
        for r in re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", p.group(1)):
            x1, y1, x2, y2 = map(float, r)
            if x1 == 0 and x2 == width:
                rails[pin] = (y1, y2)
        if pin not in rails:
            raise BupalError(f"{path}: PIN {pin} of {cell} has no full-width rail")
    return rails


def kit_layers(path=None, cell=REFERENCE_CELL):
    """Boxes (um) per kit layer of the reference cell's GDS: taps, wells, implant."""
    path = path or kit_file("gds")
    ly = kdb.Layout()
    ly.read(str(path))
    c = ly.cell(cell)
    if c is None:
        raise BupalError(f"{path}: no cell {cell}")
    out = {}
    for name, ld in {"Activ": (1, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
                     "prBoundary": (189, 4)}.items():
        li = ly.find_layer(*ld)
        if li is None:
            raise BupalError(f"{path}: {cell} has no layer {name} {ld}")
        boxes = sorted({(round(b.left * ly.dbu, 3), round(b.bottom * ly.dbu, 3),
                         round(b.right * ly.dbu, 3), round(b.top * ly.dbu, 3))
                        for b in (s.bbox() for s in c.shapes(li).each())})
        out[name] = boxes
    return out
