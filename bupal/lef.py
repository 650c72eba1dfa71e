"""LEF abstract of a drawn cell, read from its layout.

Metal1 is merged; a merged shape that holds a pin label is that pin's port,
every other Metal1 shape is an obstruction. Directions come from the
schematic's *.PININFO line.
"""
import klayout.db as kdb

from .draw import LAYERS
from .errors import BupalError

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND"}


def rects(region, dbu):
    out = []
    for poly in region.each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def write(layout, cell, pins, site, path):
    """Write the LEF of `cell` (klayout Cell in `layout`) to `path`."""
    dbu = layout.dbu
    m1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    labels = {}
    for s in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if s.is_text():
            labels.setdefault(s.text.string, []).append(kdb.Point(s.text.x, s.text.y))
    box = cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"]))
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    used = kdb.Region()
    for pin, d in pins.items():
        if pin not in labels:
            raise BupalError(f"{cell.name}: pin {pin} has no label on Metal1")
        port = kdb.Region()
        for poly in m1.each():
            if any(poly.inside(p) for p in labels[pin]):
                port.insert(poly)
        if port.is_empty():
            raise BupalError(f"{cell.name}: pin {pin} label is on no Metal1")
        used += port
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTION[d]} ;",
                  f"    USE {USE.get(pin, 'SIGNAL')} ;"]
        if pin in USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {a:.3f} {b:.3f} {c:.3f} {e:.3f} ;" for a, b, c, e in rects(port, dbu)]
        lines += ["    END", f"  END {pin}"]
    obs = {"Metal1": m1 - used}
    for layer in ("Via1", "Metal2"):
        obs[layer] = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    if any(not r.is_empty() for r in obs.values()):
        lines.append("  OBS")
        for layer, region in obs.items():
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {a:.3f} {b:.3f} {c:.3f} {e:.3f} ;" for a, b, c, e in rects(region, dbu)]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
