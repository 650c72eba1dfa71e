"""Layout primitives over the rule table (architecture section 3).

All coordinates are in nm. Layers carry the kit's names; the numbers are the
kit's GDS layer/datatype pairs (sg13g2 layer map).
"""
import klayout.db as kdb

from .errors import BupalError
from .rules import DBU

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "NWell": (31, 0), "prBoundary": (189, 4), "Via1": (19, 0), "Metal2": (10, 0),
}


class Builder:
    """One cell being drawn: shapes by kit layer, plus pins with labels."""

    def __init__(self, rules, name):
        self.r = rules
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.li = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.li[layer]).insert(
            kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def frame(self, width):
        """prBoundary, Metal1 rails, ptap and ntap strips, NWell and pSD."""
        r, h = self.r, self.r.t("height")
        self.width = width
        self.rect("prBoundary", 0, 0, width, h)
        rw, tap = r.t("rail_width"), r.t("tap_act_height")
        for y in (0, h):
            self.rect("Metal1", 0, y - rw // 2, width, y + rw // 2)
            self.rect("Activ", 0, y - tap // 2, width, y + tap // 2)
            c = r.t("tap_cont_offset")
            while c + r.cont_size <= width:
                self.rect("Cont", c, y - r.cont_size // 2, c + r.cont_size, y + r.cont_size // 2)
                c += r.t("tap_cont_pitch")
        nw = r.t("nwell_overhang")
        self.rect("NWell", -nw, r.t("nwell_bottom"), width + nw, r.t("nwell_top"))
        ps, half = r.t("psd_overhang"), r.t("psd_ptap_half")
        self.rect("pSD", -ps, -half, width + ps, half)
        self.rect("pSD", -ps, r.t("psd_pmos_bottom"), width + ps, r.t("psd_pmos_top"))

    def contacts(self, x, ylo, yhi, clo=None):
        """A column of contacts centred on x inside diffusion [ylo, yhi],
        none below clo."""
        r = self.r
        lo, hi = ylo + r.act_cont_encl, yhi - r.act_cont_encl
        if clo is not None:
            lo = max(lo, clo)
        if hi - lo < r.cont_size:
            raise BupalError(f"diffusion {ylo / 1000}..{yhi / 1000} um holds no contact above {lo / 1000} um")
        n = max(1, (hi - lo + r.cont_space) // (r.cont_size + r.cont_space))
        used = n * r.cont_size + (n - 1) * r.cont_space
        y = lo + ((hi - lo - used) // 2 // r.grid) * r.grid
        hs = r.cont_size // 2
        ys = []
        for _ in range(n):
            self.rect("Cont", x - hs, y, x + hs, y + r.cont_size)
            ys.append(y)
            y += r.cont_size + r.cont_space
        return ys[0], ys[-1] + r.cont_size

    def sd(self, x, ylo, yhi, m1_lo=None, m1_hi=None, clo=None):
        """Source/drain contact column with its Metal1, optionally stretched."""
        r = self.r
        c0, c1 = self.contacts(x, ylo, yhi, clo)
        e, hw = r.m1_cont_endcap, r.m1_pad // 2
        lo = c0 - e if m1_lo is None else min(c0 - e, m1_lo)
        hi = c1 + e if m1_hi is None else max(c1 + e, m1_hi)
        self.rect("Metal1", x - hw, lo, x + hw, hi)
        return c0 - e, c1 + e

    def poly(self, x, ylo, yhi):
        """A vertical GatPoly column of gate length, centred on x."""
        g = self.r.gate_length // 2
        self.rect("GatPoly", x - g, ylo, x + g, yhi)

    def hpoly(self, x1, x2, y):
        """A horizontal GatPoly wire of gate length, centred on y."""
        g = self.r.gate_length // 2
        self.rect("GatPoly", min(x1, x2) - g, y - g, max(x1, x2) + g, y + g)

    def poly_contact(self, x, y):
        """GatPoly pad, contact and Metal1 pad centred on (x, y)."""
        r = self.r
        p, c, m = r.poly_pad // 2, r.cont_size // 2, r.m1_pad // 2
        self.rect("GatPoly", x - p, y - p, x + p, y + p)
        self.rect("Cont", x - c, y - c, x + c, y + c)
        self.rect("Metal1", x - m, y - m, x + m, y + m)

    def m1(self, x1, y1, x2, y2):
        self.rect("Metal1", x1, y1, x2, y2)

    def hwire(self, x1, x2, y):
        w = self.r.m1_width // 2
        self.rect("Metal1", min(x1, x2), y - w, max(x1, x2), y + w)

    def vwire(self, x, y1, y2):
        w = self.r.m1_pad // 2
        self.rect("Metal1", x - w, min(y1, y2), x + w, max(y1, y2))

    def pin(self, net, x1, y1, x2, y2):
        """A pin: Metal1 pin shape and its label, over drawn Metal1."""
        self.rect("Metal1.pin", x1, y1, x2, y2)
        t = kdb.Text(net, kdb.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.li["Metal1.text"]).insert(t)

    def via1_cut(self, x, y):
        v = self.r.via1_size // 2
        self.rect("Via1", x - v, y - v, x + v, y + v)

    def via1_m2(self, x, y, m2="h"):
        """Metal2 over a Via1, its endcaps along a horizontal ("h") or vertical ("v") wire."""
        r = self.r
        v, e, c = r.via1_size // 2, r.m2_via1_endcap, r.m2_via1_encl
        if m2 == "h":
            self.rect("Metal2", x - v - e, y - v - c, x + v + e, y + v + c)
        else:
            self.rect("Metal2", x - v - c, y - v - e, x + v + c, y + v + e)

    def m2(self, x1, y1, x2, y2):
        self.rect("Metal2", x1, y1, x2, y2)

    def place(self, other, dx):
        """Copy every shape of another Builder's cell, moved by dx."""
        t = kdb.Trans(dx, 0)
        for name, li in other.li.items():
            for sh in other.cell.shapes(li).each():
                if sh.is_text():
                    self.cell.shapes(self.li[name]).insert(sh.text.transformed(t))
                else:
                    self.cell.shapes(self.li[name]).insert(sh.polygon.transformed(t))

    def shift(self, dx):
        self.cell.transform(kdb.Trans(dx, 0))

    def write(self, path):
        self.layout.write(str(path))
