"""Cell-level primitives: pass strip, output inverter with restorer, rows.

A CPL cell is one nMOS pass strip between two output blocks. Each output
block is a CMOS inverter (fingers sharing gate columns) and one pMOS of the
cross-coupled restorer, in one stepped pMOS diffusion with the inverter's
innermost source. Vertical levels come from the rule table and the template
(Levels); horizontal places from the contact pitch.
"""
from dataclasses import dataclass

import klayout.db as kdb

from .errors import BupalError, NoRoom


@dataclass
class Levels:
    """Vertical levels in nm, from the template, the rules and the vector."""
    n_bot: int      # nMOS diffusion bottom (inverters)
    n_top_max: int  # highest nMOS diffusion top
    p_top: int      # pMOS diffusion top
    p_bot_min: int  # lowest pMOS diffusion bottom
    bar_lo: int     # low GatPoly bar (under the pass strip), centre
    s_bot: int      # pass strip bottom
    s_top: int      # pass strip top
    bar_hi: int     # high GatPoly bar (over the pass strip), centre
    y1: int         # first cross-coupling level, centre
    y2: int         # second cross-coupling level, centre
    yg: int         # inverter gate pad level, centre
    an_y: int       # Metal1 track joining the strip's ends, centre
    clo: int        # lowest contact of the strip's inner columns (clear of an_y)


def levels(r, pass_w):
    g2 = r.gate_length // 2
    pp = r.poly_pad // 2
    tap_top = r.t("tap_act_height") // 2
    psd_half = r.t("psd_ptap_half")
    nw, psd_p = r.t("nwell_bottom"), r.t("psd_pmos_bottom")
    psd_top = r.t("psd_pmos_top")
    ntap_bot = r.t("height") - tap_top
    n_bot = max(tap_top + r.act_space, psd_half + r.psd_nact_space,
                psd_half + r.psd_ngate_space)
    n_top_max = min(nw - r.nwell_nact_space, psd_p - r.psd_ngate_space)
    p_top = min(psd_top - r.psd_pgate_encl, psd_top - r.psd_pact_encl,
                ntap_bot - r.act_space)
    p_bot_min = max(nw + r.nwell_pact_encl, psd_p + r.psd_pgate_encl)
    bar_lo = tap_top + r.poly_act_space + g2
    s_bot = max(bar_lo + g2 + r.poly_space + r.poly_endcap, n_bot)
    s_top = s_bot + pass_w
    bar_hi = s_top + r.poly_endcap + r.poly_space + g2
    y1 = bar_hi + g2 + r.poly_space + pp
    y2 = y1 + g2 + r.poly_space + pp
    yg = y1 - g2 - r.poly_space - pp
    rail_top = r.t("rail_width") // 2
    an_y = rail_top + r.m1_wide_space + r.m1_width // 2  # long run beside a rail
    clo = an_y + r.m1_width // 2 + r.m1_space + r.m1_cont_endcap
    return Levels(n_bot, n_top_max, p_top, p_bot_min, bar_lo, s_bot, s_top,
                  bar_hi, y1, y2, yg, an_y, clo)


def gate_edge(r, own_w, other_w):
    """Contact-column centre to the edge of a gate beside it (Cnt.f); a
    device narrower than the one sharing the column keeps Gat.d from it."""
    e = r.cont_size // 2 + r.actcont_poly_space
    if own_w < other_w:
        e = max(e, r.cont_size // 2 + r.act_cont_encl + r.poly_act_space)
    return e


def landing(r):
    """Pin landing (width, height) in nm: a Metal2 track pitch less a grid step for the via centre
    plus the via's Metal1 across, so that a track crosses it at every phase; two Via1 positions high."""
    width = r.t("m2_pitch") - r.grid + r.via1_size + 2 * r.m1_via1_encl
    height = 2 * r.via1_size + 2 * r.m1_via1_endcap + r.via1_space
    return width, height


def above(key, v, lim, why):
    """NoRoom when a vector entry passes the limit that the row sets."""
    if v > lim:
        raise NoRoom(key, f"= {v / 1000} um is above the limit {lim / 1000} um ({why})")


def pass_strip(b, L, x0, nets):
    """One nMOS diffusion: contacts at x0 + k * pitch, gates between.

    nets: contact net names, left to right; returns the contact and gate x.
    """
    r = b.r
    p, ext = r.cont_pitch, r.cont_size // 2 + r.act_cont_encl
    xs = [x0 + k * p for k in range(len(nets))]
    gates = [x + p // 2 for x in xs[:-1]]
    b.rect("Activ", xs[0] - ext, L.s_bot, xs[-1] + ext, L.s_top)
    return xs, gates


def output_block(b, L, s, x_src, side, with_restorer):
    """Output inverter (fingers outward from x_src) and one restorer pMOS.

    side = -1 draws the block to the left of the pass strip (fingers grow
    left, restorer to the right of x_src), +1 its mirror. Returns the x of
    the output column(s), the restorer gate column, the restorer drain
    column and the inverter gate pad.
    """
    r = b.r
    p, ext = r.cont_pitch, r.cont_size // 2 + r.act_cont_encl
    nf, wn, wp = s["inv_nf"], s["inv_wn"], s["inv_wp"]
    n_top, p_bot = L.n_bot + wn, L.p_top - wp
    cols = [x_src + side * i * p for i in range(nf + 1)]
    gates = [x_src + side * (i * p + p // 2) for i in range(nf)]
    lo, hi = min(cols) - ext, max(cols) + ext
    b.rect("Activ", lo, L.n_bot, hi, n_top)
    b.rect("Activ", lo, p_bot, hi, L.p_top)
    # Inverter gate columns, joined at the pad level; pad on the inner source.
    for g in gates:
        b.poly(g, L.n_bot - r.poly_endcap, L.p_top + r.poly_endcap)
    inner = gates[-1] if side < 0 else gates[0]
    pp = r.poly_pad // 2
    b.rect("GatPoly", inner, L.yg - pp, x_src, L.yg + pp)  # no notch beside the pad
    if nf > 1:
        b.hpoly(min(gates), max(gates), L.yg)
    b.poly_contact(x_src, L.yg)
    pad_m1_lo = L.yg - r.m1_pad // 2
    pad_m1_hi = L.yg + r.m1_pad // 2
    outs = []
    for i, x in enumerate(cols):
        if i % 2 == 0:  # source: VSS below, VDD above, clear of the pad
            n0, n1 = b.sd(x, L.n_bot, n_top, m1_lo=0)
            if n1 + r.m1_space > pad_m1_lo:
                raise NoRoom("inv_wn", f"= {wn / 1000} um: its source Metal1 comes within M1.b of the gate pad")
            p0, p1 = b.sd(x, p_bot, L.p_top, m1_hi=r.t("height"))
            if p0 - r.m1_space < pad_m1_hi:
                raise NoRoom("inv_wp", f"= {wp / 1000} um: its source Metal1 comes within M1.b of the gate pad")
        else:  # drain: one Metal1 column from nMOS to pMOS
            n0, _ = b.sd(x, L.n_bot, n_top)
            _, p1 = b.sd(x, p_bot, L.p_top)
            b.vwire(x, n0, p1)
            outs.append((x, n0, p1))
    if len(outs) > 1:
        b.hwire(outs[0][0], outs[-1][0], L.yg)
    # Restorer pMOS: gate beside the inner source, drain beyond it. The
    # gate keeps Gat.d from the wider inverter diffusion where they step.
    rl = s["rest_l"] if with_restorer else r.gate_length
    rw = s["rest_w"] if with_restorer else wp
    g_in = x_src - side * gate_edge(r, rw, wp)               # gate edge facing x_src
    g_out = g_in - side * rl                  # gate edge facing the drain
    rd = g_out - side * (r.actcont_poly_space + r.cont_size // 2)
    if with_restorer:
        a0, a1 = sorted((x_src + side * ext, rd - side * ext))
        b.rect("Activ", a0, L.p_top - rw, a1, L.p_top)
        b.rect("GatPoly", min(g_in, g_out), L.p_top - rw - r.poly_endcap,
               max(g_in, g_out), L.p_top + r.poly_endcap)
        d_top = b.sd(rd, L.p_top - rw, L.p_top)[1]
    else:
        d_top = 0
    return outs, (min(g_in, g_out), max(g_in, g_out)), rd, d_top


def drain_offset(r, s, with_restorer):
    """Distance from an output block's inner source to its restorer drain."""
    rl = s["rest_l"] if with_restorer else r.gate_length
    rw = s["rest_w"] if with_restorer else s["inv_wp"]
    return gate_edge(r, rw, s["inv_wp"]) + rl + r.actcont_poly_space + r.cont_size // 2


def wide_runs(b):
    """The parts of the cell's Metal1 wider than M1.e's width condition and taller than its run:
    the ones that a neighbour's Metal1 across a side junction must keep M1.e from."""
    r = b.r
    half = r.m1_wide_width // 2
    m1 = kdb.Region(b.cell.begin_shapes_rec(b.li["Metal1"])).merged()
    wide = m1.sized(-half).sized(half)
    return kdb.Region([p for p in wide.each() if p.bbox().height() > r.m1_wide_run])


def finish(b, pins):
    """Shift the drawing inside the cell, draw the frame and the pins.

    The left margin keeps half of each space rule to the cell edge, so that
    cells abut, and a wide Metal1 part with a long run keeps M1.e less that
    half; the width is the next whole number of sites.
    """
    r = b.r
    # Activ also keeps pSD.c inside the pSD that overhangs the edge.
    margins = {"Activ": max((r.act_space + 1) // 2, r.psd_pact_encl - r.t("psd_overhang")),
               "GatPoly": (r.poly_space + 1) // 2, "Metal1": (r.m1_space + 1) // 2,
               "Metal2": (r.m2_space + 1) // 2}
    boxes = {k: b.cell.bbox_per_layer(b.li[k]) for k in margins}
    margins["wide Metal1"] = r.m1_wide_space - margins["Metal1"]
    boxes["wide Metal1"] = wide_runs(b).bbox()
    lo = min(boxes[k].left - m for k, m in margins.items() if not boxes[k].empty())
    hi = max(boxes[k].right + m for k, m in margins.items() if not boxes[k].empty())
    lo = (lo // r.grid) * r.grid  # down: the margin never shrinks
    dx = -lo
    b.shift(dx)
    site = r.t("site_width")
    width = -(-(hi - lo) // site) * site
    b.frame(width)
    h, rw = r.t("height"), r.t("rail_width")
    b.pin("VSS", 0, -rw // 2, width, rw // 2)
    b.pin("VDD", 0, h - rw // 2, width, h + rw // 2)
    for net, (x1, y1, x2, y2) in pins.items():
        b.pin(net, x1 + dx, y1, x2 + dx, y2)
    return width


def check_fit(r, L, s, crossed=False):
    """Bounds of a vector that the row height sets; NoRoom if past. crossed: both restorer gate
    lines on y1 (see pass_section)."""
    cont = r.cont_size // 2 + r.polycont_act_space  # pad contact half + Cnt.e
    line_top = {"y1": L.y1 + r.gate_length // 2}
    if not crossed:
        line_top["y2"] = L.y2 + r.gate_length // 2
    bounds = [
        ("pass_w", s["pass_w"], L.n_top_max - L.s_bot, "NW.d, pSD.j"),
        ("inv_wn", s["inv_wn"], min(L.n_top_max, L.yg - cont) - L.n_bot, "NW.d, Cnt.e"),
        ("inv_wp", s["inv_wp"], L.p_top - max(L.p_bot_min, L.yg + cont), "NW.c, Cnt.e"),
    ]
    if s["restorer"]:
        lim = min(s["inv_wp"], L.p_top - max(line_top.values()) - r.poly_act_space)
        bounds.append(("rest_w", s["rest_w"], lim, "inv_wp, Gat.d"))
    for key, v, lim, why in bounds:
        above(key, v, lim, why)
    # The strip's inner columns hold a contact above the A_N track.
    least = L.clo + r.cont_size + r.act_cont_encl - L.s_bot
    if s["pass_w"] < least:
        raise NoRoom("pass_w", f"= {s['pass_w'] / 1000} um is below the limit {least / 1000} um (M1.e, M1.b, Cnt.c)")


@dataclass
class Row:
    """Levels of a plain CMOS row in nm: diffusion bounds and tie pads."""
    n_bot: int
    n_top_max: int
    p_top: int
    p_bot_min: int
    tie_vss: int    # contact centre of a GatPoly tie merged into VSS
    tie_vdd: int    # contact centre of a GatPoly tie merged into VDD


def row(r):
    L = levels(r, 0)
    tap_top = r.t("tap_act_height") // 2
    c2 = r.cont_size // 2
    # tie pads sit Cnt.e from the tap strips; their Metal1 runs into the rail
    return Row(L.n_bot, L.n_top_max, L.p_top, L.p_bot_min,
               tap_top + r.polycont_act_space + c2,
               r.t("height") - tap_top - r.polycont_act_space - c2)


def tie(b, R, x, rail):
    """GatPoly pad at x tied to VSS or VDD by Metal1 merged into the rail."""
    r = b.r
    y = R.tie_vss if rail == "VSS" else R.tie_vdd
    b.poly_contact(x, y)
    m = r.m1_pad // 2
    b.m1(x - m, 0 if rail == "VSS" else y, x + m, y if rail == "VSS" else r.t("height"))


def inverter(b, R, x_s, side, s, pre, yg):
    """CMOS inverter [S | G | D] from x_s towards side (-1 or +1), its widths the vector s's
    entries PRE_wn and PRE_wp.

    Its gate pad sits at the source column on the pad level yg, where the
    source Metal1 (to the rails) leaves room. Returns the drain x.
    """
    r = b.r
    p, ext = r.cont_pitch, r.cont_size // 2 + r.act_cont_encl
    x_g, x_d = x_s + side * p // 2, x_s + side * p
    lo, hi = min(x_s, x_d) - ext, max(x_s, x_d) + ext
    wn, wp = s[f"{pre}_wn"], s[f"{pre}_wp"]
    n_top, p_bot = R.n_bot + wn, R.p_top - wp
    b.rect("Activ", lo, R.n_bot, hi, n_top)
    b.rect("Activ", lo, p_bot, hi, R.p_top)
    b.poly(x_g, R.n_bot - r.poly_endcap, R.p_top + r.poly_endcap)
    pp = r.poly_pad // 2
    b.rect("GatPoly", min(x_g, x_s), yg - pp, max(x_g, x_s), yg + pp)  # no notch beside the pad
    b.poly_contact(x_s, yg)
    m = r.m1_pad // 2
    _, n1 = b.sd(x_s, R.n_bot, n_top, m1_lo=0)
    p0, _ = b.sd(x_s, p_bot, R.p_top, m1_hi=r.t("height"))
    if n1 + r.m1_space > yg - m:
        raise NoRoom(f"{pre}_wn", f"= {wn / 1000} um: its source Metal1 comes within M1.b of the gate pad")
    if p0 - r.m1_space < yg + m:
        raise NoRoom(f"{pre}_wp", f"= {wp / 1000} um: its source Metal1 comes within M1.b of the gate pad")
    d0, _ = b.sd(x_d, R.n_bot, n_top)
    _, d1 = b.sd(x_d, p_bot, R.p_top)
    b.vwire(x_d, d0, d1)
    return x_d, d0, d1



def pass_section(b, s, strips, gates, x0=0, short_lo=False):
    """Dual-rail pass module between its two output blocks; the first strip's left end at x0.

    strips: contact nets of each nMOS strip, left to right, with the nodes "x" (drives the left
    block) and "x_n" (the right one); gates: "lo" or "hi" between each pair of contacts, the lo
    gates on the low bar to a pad left of the strips, the hi gates on the high bar to a pad on
    the right. A net at both ends of a strip is joined under it; x and x_n rise to the y2 and
    y1 tracks. s: pass_w, inv_wn, inv_wp, inv_nf, restorer, rest_w, rest_l.
    Returns {net: [(x, y_lo, y_hi)]} of the Metal1 columns, the pads "lo" and "hi", the output
    columns and the levels.

    short_lo: the lo pad's Metal1 column ends at the pad, leaving the room above it to the cell.
    Where every x_n contact lies left of every x contact (crossed), the two restorer gate lines
    part left and right and share y1, so that the restorers reach one line's height nearer the
    strip; x keeps its y2 wire to the left block, and x_n reaches the right block along the an_y
    track under the strips.
    """
    r = b.r
    L = levels(r, s["pass_w"])
    order = [n for nets in strips for n in nets]
    crossed = max(i for i, n in enumerate(order) if n == "x_n") < min(i for i, n in enumerate(order) if n == "x")
    if crossed and any(nets[0] == nets[-1] for nets in strips):
        raise BupalError("pass section: a crossed section's an_y track carries x_n, no strip may join its ends there")
    check_fit(r, L, s, crossed)
    g2, m1p, w2 = r.gate_length // 2, r.m1_pad // 2, r.m1_width // 2
    ext = r.cont_size // 2 + r.act_cont_encl
    rest = s["restorer"]
    cols, gs = [], []
    x = x0
    for nets, kinds in zip(strips, gates):
        xs, g = pass_strip(b, L, x, nets)
        cols.append(list(zip(xs, nets)))
        gs += list(zip(g, kinds))
        x = xs[-1] + 2 * ext + r.act_space
    off = max(r.m1_pad + r.m1_space, ext + r.polycont_act_space + r.cont_size // 2)
    xb, xbn = cols[0][0][0] - off, cols[-1][-1][0] + off
    y_mid = (L.s_bot + L.s_top) // 2 // r.grid * r.grid
    for g, kind in gs:
        if kind == "lo":
            b.poly(g, L.bar_lo - g2, L.s_top + r.poly_endcap)
        else:
            b.poly(g, L.s_bot - r.poly_endcap, L.bar_hi + g2)
    b.hpoly(xb, max(g for g, k in gs if k == "lo"), L.bar_lo)
    b.poly(xb, L.bar_lo - g2, y_mid)
    b.poly_contact(xb, y_mid)
    b.hpoly(min(g for g, k in gs if k == "hi"), xbn, L.bar_hi)
    # a crossed section's hi pad keeps M1.b from the an_y track
    y_hi = max(y_mid, L.an_y + w2 + r.m1_space + m1p) if crossed else y_mid
    b.poly(xbn, y_hi, L.bar_hi + g2)
    b.poly_contact(xbn, y_hi)
    out = {}
    low = L.an_y - w2
    for strip in cols:
        ends = strip[0][1] if strip[0][1] == strip[-1][1] else None
        for xc, net in strip:
            if net == ends:
                got = b.sd(xc, L.s_bot, L.s_top, m1_lo=low)
            elif net == "x":
                got = b.sd(xc, L.s_bot, L.s_top, m1_hi=L.y2, clo=L.clo)
            elif net == "x_n" and crossed:
                got = b.sd(xc, L.s_bot, L.s_top, m1_lo=low, m1_hi=L.y1)
            elif net == "x_n":
                got = b.sd(xc, L.s_bot, L.s_top, m1_hi=L.y1, clo=L.clo)
            else:
                got = b.sd(xc, L.s_bot, L.s_top, clo=L.clo)
                least = -(-r.m1_area // r.m1_pad)   # M1.d on a column that no wire joins
                if got[1] - got[0] < least:
                    got = (got[0], got[0] + (least + r.grid - 1) // r.grid * r.grid)
                    b.m1(xc - m1p, got[0], xc + m1p, got[1])
            out.setdefault(net, []).append((xc,) + got)
        if ends:
            b.hwire(strip[0][0], strip[-1][0], L.an_y)
    xx = max(c[0] for c in out["x"])      # x pad nearest the right block's restorer gate
    xxn = min(c[0] for c in out["x_n"])
    y_x = L.y1 if crossed else L.y2       # the right restorer gate line
    b.poly_contact(xx, y_x)
    b.poly_contact(xxn, L.y1)
    if crossed:  # the x wire's end on its column, as the pad at y2 gives it otherwise
        b.m1(xx - m1p, L.y2 - w2, xx + m1p, L.y2 + w2)
    rd_l, rd_r = xb - (r.m1_pad + r.m1_space), xbn + (r.m1_pad + r.m1_space)
    d = drain_offset(r, s, rest)
    src_l, src_r = rd_l - d, rd_r + d
    outs_l, gate_l, _, top_l = output_block(b, L, s, src_l, -1, rest)
    outs_r, gate_r, _, top_r = output_block(b, L, s, src_r, +1, rest)
    b.hwire(xx, rd_l, L.y2)
    b.vwire(rd_l, L.yg - w2, max(L.y2 + w2, top_l))
    b.hwire(rd_l, src_l, L.yg)
    if crossed:
        b.hwire(xxn, rd_r, L.an_y)
        b.vwire(rd_r, L.an_y - w2, max(L.y1 + w2, top_r))
    else:
        b.hwire(xxn, rd_r, L.y1)
        b.vwire(rd_r, L.yg - w2, max(L.y1 + w2, top_r))
    b.hwire(rd_r, src_r, L.yg)
    if rest:
        # cross-coupling in GatPoly: left restorer gate (x_n) along y1, right one (x) along y_x
        rw = s["rest_w"]
        b.rect("GatPoly", gate_l[0], L.y1 - g2, gate_l[1], L.p_top - rw)
        b.hpoly((gate_l[0] + gate_l[1]) // 2 // r.grid * r.grid, xxn, L.y1)
        b.rect("GatPoly", gate_r[0], y_x - g2, gate_r[1], L.p_top - rw)
        b.hpoly((gate_r[0] + gate_r[1]) // 2 // r.grid * r.grid, xx, y_x)
    pin_lo = r.t("rail_width") // 2 + r.m1_space
    out["lo"] = [(xb, pin_lo, y_mid + m1p if short_lo else L.y2 - w2 - r.m1_space)]
    # a crossed section's hi pad keeps M1.b from the an_y track
    hi_lo = L.an_y + w2 + r.m1_space if crossed else pin_lo
    out["hi"] = [(xbn, hi_lo, L.y1 - w2 - r.m1_space)]
    for x, lo, hi in out["lo"] + out["hi"]:
        b.m1(x - m1p, lo, x + m1p, hi)
    out.update(L=L, outs_l=outs_l, outs_r=outs_r, out_l=outs_l[0], out_r=outs_r[0])
    return out


def xor_section(b, s, x0=0, short_lo=False):
    """XOR/XNOR module: strip an | lo | x | hi | a | lo | x_n | hi | an, x = lo ? an : a.

    The middle column a rises to the y2 track, above the pads' reach.
    """
    t = pass_section(b, s, [["an", "x", "a", "x_n", "an"]], [["lo", "hi", "lo", "hi"]], x0, short_lo)
    r, L = b.r, t["L"]
    (xa, lo, _), = t["a"]
    m1p = r.m1_pad // 2
    b.m1(xa - m1p, lo, xa + m1p, L.y2 + m1p)
    t["a"] = [(xa, lo, L.y2 + m1p)]
    return t


def mux_section(b, s, x0=0):
    """Dual-rail 2:1 multiplexer: strips an | hi | x_n | lo | cin and a | hi | x | lo | ci, so that
    x = hi ? a : ci and x_n = hi ? an : cin. x_n lies left of x: the restorer gate lines share one
    level (pass_section, crossed)."""
    return pass_section(b, s, [["an", "x_n", "cin"], ["a", "x", "ci"]], [["hi", "lo"], ["hi", "lo"]], x0)
