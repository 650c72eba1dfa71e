"""A row of pass sections, pin landings in the channels between them, nets joined over Metal2.

A cell names its sections left to right, each with its local names -> the cell's nets, the pins
that land in each channel, its output pins, and a Metal2 track plan.
"""
import itertools

import klayout.db as kdb

from .blocks import finish, landing
from .errors import BupalError, NoRoom

# Metal2 tracks, and the band of the pin landings: clear of Metal2 on 0.94 and 2.43 um by M2.b,
# so that a router's via lands anywhere in it
TRACKS = (530, 940, 1350, 1760, 2430, 2840, 3250)
BAND = (1250, 2120)
JOG = 50   # nm, the steps a jog may take
JOG3 = 250  # nm, the same where a net jogs twice
# where the preferred options do not fit a vector: one track, then two
FALLBACK = [[t] for t in TRACKS] + [[t1, t2] for t1 in TRACKS for t2 in TRACKS if t1 != t2]


def plan(preferred):
    """{net: track options}: the preferred options, then the fallback ones."""
    return {net: prefs + [o for o in FALLBACK if o not in prefs] for net, prefs in preferred.items()}


def terminals(t, nets):
    """[(cell net, [(x, y_lo, y_hi)])] of a section's Metal1 columns that a via may land on, one
    group a local name: a net on a pad and on a strip column needs a via on each."""
    return [(net, [t[key]] if key.startswith("out_") else list(t.get(key, []))) for key, net in nets.items()]


def region(b, layer):
    return kdb.Region(b.cell.begin_shapes_rec(b.li[layer])).merged()


def via_sites(b, m1, col, tracks):
    """[(x, y, across)] where a via on a section column keeps M1.b from other nets: on the
    column's axis with its Metal1 0.21 um across and the endcaps above and below, or turned,
    0.29 um across, moved out by a grid step or two, where only that clears the rail."""
    r = b.r
    x0, lo, hi = col
    v = r.via1_size // 2
    m = r.m1_pad // 2
    own = m1.interacting(kdb.Region(kdb.Box(x0 - 1, lo, x0 + 1, hi)))
    others = m1 - own
    rail_lo = r.t("rail_width") // 2 + r.m1_space
    rail_hi = r.t("height") - r.t("rail_width") // 2 - r.m1_space
    out = []
    for y in tracks:
        for x, ax, ay in ((x0, v + r.m1_via1_encl, v + r.m1_via1_endcap),
                          (x0, v + r.m1_via1_endcap, v + r.m1_via1_encl),
                          (x0 - 15, v + r.m1_via1_endcap, v + r.m1_via1_encl),
                          (x0 + 15, v + r.m1_via1_endcap, v + r.m1_via1_encl)):
            pad = kdb.Box(x - ax, y - ay, x + ax, y + ay)
            stretch = kdb.Box(x0 - m, min(lo, pad.bottom), x0 + m, max(hi, pad.top))
            new = kdb.Region(pad) + kdb.Region(stretch)
            if new.bbox().bottom < rail_lo or new.bbox().top > rail_hi:
                continue
            if not others.interacting(new.sized(r.m1_space - 1)):
                out.append((x, y, 2 * ax))
                break
    return out


def route(b, cell, nets, bands, plans_of, pairs):
    """Metal2 by the track plan: each net a trunk on its track, or two joined by a jog, with a
    drop to one via of each of its groups.

    nets: {net: [[(x, y, across)], ...]}, one list of via sites a group; bands: x ranges of the
    pin landings, whose band no Metal2 comes near. Each net takes its first plan, the shortest
    drops first, that keeps M2.b from what is placed. Returns {net: [(x, y, across, "h")]}.
    """
    r = b.r
    w, e, sp = r.m2_width // 2, r.via1_size // 2 + r.m2_via1_endcap, r.m2_space
    top = r.via1_size // 2 + r.m2_via1_encl

    def near(a, c):
        """Closer than M2.b, corner to corner as the deck measures it."""
        dx = max(c.left - a.right, a.left - c.right, 0)
        dy = max(c.bottom - a.top, a.bottom - c.top, 0)
        return dx * dx + dy * dy < sp * sp

    def in_band(box):
        return any(c1 - sp < box.right and box.left < c2 + sp for c1, c2 in bands) and \
            box.bottom < BAND[1] + sp and BAND[0] - sp < box.top

    def attach(groups, segs, placed):
        """Boxes and vias of one plan: segs [(x_lo, x_hi, track)], or None on a conflict. A via's
        Metal2 keeps its endcaps left and right; a drop joins it to the trunk."""
        boxes, vias = [], []
        for group in groups:
            best = None
            for x, y, ac in group:
                for x1, x2, ty in segs:
                    if not x1 <= x <= x2:
                        continue
                    drop = [kdb.Box(x - e, y - top, x + e, y + top)]
                    if y != ty:
                        drop.append(kdb.Box(x - w, min(y, ty), x + w, max(y, ty)))
                    if any(in_band(d) or any(near(d, c) for _, c in placed) for d in drop):
                        continue
                    cost = abs(y - ty)
                    if best is None or cost < best[0]:
                        best = (cost, drop, (x, y, ac, "h"))
            if best is None:
                return None
            boxes += best[1]
            vias.append(best[2])
        return boxes, vias

    def plans(net, tracks):
        """(groups, segs, boxes) of every plan on the net's tracks, the shortest drops first: a
        column for each group, and where the net jogs, each jog on any step between."""
        out = []
        columns = [sorted({x for x, _, _ in g}) for g in nets[net]]
        for pick in itertools.product(*columns):
            groups = [[site for site in g if site[0] == x] for g, x in zip(nets[net], pick)]
            xs = sorted(pick)
            lo, hi = xs[0] - e, xs[-1] + e
            n = len(tracks)
            step = JOG if n <= 2 else JOG3
            options = []
            for js in itertools.combinations(range(xs[0] // step * step + step, xs[-1], step), n - 1):
                ends = [lo, *js, hi]
                segs = [(ends[i], ends[i + 1], t) for i, t in enumerate(tracks)]
                boxes = [kdb.Box(ends[i] - (w if i else 0), t - w, ends[i + 1] + (w if i < n - 1 else 0), t + w)
                         for i, t in enumerate(tracks)]
                boxes += [kdb.Box(xj - w, min(t1, t2) - w, xj + w, max(t1, t2) + w)
                          for xj, t1, t2 in zip(js, tracks, tracks[1:])]
                options.append((segs, boxes))
            for segs, boxes in options:
                cost = 0
                for g in groups:
                    cost += min((abs(y - ty) for x, y, _ in g for x1, x2, ty in segs if x1 <= x <= x2), default=10 ** 6)
                # a net that jogs twice keeps its middle track short: it only passes there
                detour = segs[1][1] - segs[1][0] if len(segs) > 2 else 0
                out.append((cost, detour, len(out), groups, segs, boxes))
        out.sort(key=lambda o: o[:3])
        return [o[3:] for o in out if o[0] < 10 ** 6]

    def beside(net, boxes, placed):
        """A trunk on a track next to its complement's for more than a landing's length."""
        other = pairs.get(net)
        pitch = max(b - a for a, b in zip(TRACKS, TRACKS[1:]))
        for bx in boxes:
            for n2, c in placed:
                if n2 != other or bx.height() != 2 * w or c.height() != 2 * w:
                    continue
                run = min(bx.right, c.right) - max(bx.left, c.left)
                if 0 < abs(bx.center().y - c.center().y) <= pitch and run > landing(r)[0]:
                    return True
        return False

    def place(order):
        """{net: vias} and the Metal2 boxes, the nets placed in order; NoRoom naming the first net
        that fits none of its options."""
        placed, done = [], {}
        for net in order:
            if net not in nets:
                raise BupalError(f"{cell}: the Metal2 plan names {net}, which has no via")
            for tracks in plans_of[net]:
                for groups, segs, boxes in plans(net, tracks):
                    if any(in_band(bx) or any(near(bx, c) for _, c in placed) for bx in boxes):
                        continue
                    if beside(net, boxes, placed):
                        continue
                    got = attach(groups, segs, placed)
                    if got:
                        placed += [(net, bx) for bx in boxes + got[0]]
                        done[net] = got[1]
                        break
                if net in done:
                    break
            else:
                raise NoRoom(None, f"{cell}: net {net} fits none of its Metal2 track options at this vector")
        return done, placed

    done, placed = place(list(plans_of))
    for _, bx in placed:
        b.m2(bx.left, bx.bottom, bx.right, bx.top)
    return done


def compose(b, cell, sections, nets, channels, outputs, plans_of, pairs):
    """Draw the sections left to right with the channels' pin landings between them, join each
    net over Metal2 and finish the cell; returns its width.

    sections: {key: (Builder, pass_section's result)} in order; nets: {key: {local name: net}};
    channels: the pins of each channel, one more channel than sections; outputs: {pin: (key,
    "out_l" or "out_r")}; plans_of, pairs: as route's.
    """
    r = b.r
    m1p = r.m1_pad // 2
    land = landing(r)[0]
    order = list(sections)
    subs = {k: v[0] for k, v in sections.items()}
    ts = {k: v[1] for k, v in sections.items()}
    # left to right: channel, section, channel, ...; input landings take the channels' room;
    # an output landing is a T on its drain where the drain is the block's outer column, else a
    # landing beyond the block with a wire from the drain between the block's sources
    x, placed, lands, pins, wires = 0, {}, {}, {}, []
    for i, names in enumerate(channels):
        for name in names:
            if name not in outputs:
                lands[name] = (x, x + land)
                x += land + r.m1_space
        if i == len(order):
            break
        key = order[i]
        sub = subs[key]
        m1_box = sub.cell.bbox_per_layer(sub.li["Metal1"])
        lo = min(sub.cell.bbox_per_layer(sub.li[k]).left for k in ("Metal1", "Activ", "GatPoly"))
        hi = max(sub.cell.bbox_per_layer(sub.li[k]).right for k in ("Metal1", "Activ", "GatPoly"))
        dx = x - lo + r.act_space
        out_l, out_r = nets[key]["out_l"], nets[key]["out_r"]
        if out_l in names:
            xd = ts[key]["outs_l"][-1][0]
            if xd - m1p == m1_box.left:
                dx = max(dx, x + land - m1p - xd)
            else:
                dx = max(dx, x + land + r.m1_space - m1_box.left)
                wires.append((out_l, key, "out_l", (x, x + land)))
            pins[out_l] = (x, BAND[0], x + land, BAND[1])
        placed[key] = dx
        b.place(sub, dx)
        x = dx + hi + r.act_space
        if out_r in channels[i + 1]:
            xd = ts[key]["outs_r"][-1][0]
            if xd + m1p == m1_box.right:
                x1 = dx + xd - m1p
            else:
                x1 = dx + m1_box.right + r.m1_space
                wires.append((out_r, key, "out_r", (x1, x1 + land)))
            pins[out_r] = (x1, BAND[0], x1 + land, BAND[1])
            x = max(x, x1 + land + r.m1_space)
    for name, box in pins.items():
        b.m1(*box)
    # output wires: from the drain to its landing, between the block's own shapes
    m1 = region(b, "Metal1")
    for name, key, side, (x1, x2) in wires:
        xd, y_lo, y_hi = ts[key]["outs_" + side[-1]][-1]
        xd += placed[key]
        xa, xb = (xd, x1) if side == "out_r" else (x2, xd)
        own = m1.interacting(kdb.Region(kdb.Box(xd - 1, y_lo, xd + 1, y_hi)))
        own += m1.interacting(kdb.Region(kdb.Box(x1, BAND[0], x2, BAND[1])))
        y = wire_level(r, m1 - own, xa, xb)
        if y is None:
            raise NoRoom(None, f"{cell}: output {name}: no room for its wire past the block's sources at this vector")
        b.hwire(xa, xb, y)
    # Metal2: one via a net and section, on any of its columns
    m1 = region(b, "Metal1")
    terms, cols = {}, {}
    for key in order:
        for net, group in terminals(ts[key], nets[key]):
            if net in outputs:
                continue
            sites = []
            for xc, c_lo, c_hi in group:
                c = (xc + placed[key], c_lo, c_hi)
                for site in via_sites(b, m1, c, TRACKS):
                    sites.append(site)
                    cols[(net, site[0], site[1])] = c
            if not sites:
                raise NoRoom(None, f"{cell}: no via fits net {net} in the {key} section at this vector")
            terms.setdefault(net, []).append(sites)
    clear = r.m2_width // 2 + r.m2_space   # a trunk over a landing keeps M2.b from its band
    for name, (x1, x2) in lands.items():
        xm = via_x(r, x1, x2)
        terms.setdefault(name, []).append([(xm, y, r.via1_size + 2 * r.m1_via1_encl) for y in TRACKS
                                          if landing_fits(r, y) and not BAND[0] - clear < y < BAND[1] + clear])
    bands = list(lands.values()) + [(p[0], p[2]) for p in pins.values()]
    for net, vias in route(b, cell, terms, bands, plans_of, pairs).items():
        for xv, yv, across, m2dir in vias:
            half = r.via1_size // 2
            if net in lands and xv == via_x(r, *lands[net]):
                x1, x2 = lands[net]
                b.m1(x1, min(BAND[0], yv - half - r.m1_via1_endcap), x2, max(BAND[1], yv + half + r.m1_via1_endcap))
            else:
                c = cols[(net, xv, yv)]
                ay = (2 * r.via1_size + 2 * r.m1_via1_endcap + 2 * r.m1_via1_encl - across) // 2
                b.m1(c[0] - m1p, min(c[1], yv - ay), c[0] + m1p, max(c[2], yv + ay))
                b.m1(xv - across // 2, yv - ay, xv + across // 2, yv + ay)
            b.via1_cut(xv, yv)
            b.via1_m2(xv, yv, m2dir)
    for name, (x1, x2) in lands.items():
        pins[name] = (x1, BAND[0], x2, BAND[1])
    return finish(b, pins)


def wire_level(r, others, x1, x2):
    """Centre of a Metal1 wire from x1 to x2 inside the band, M1.b from the others; None if none."""
    w2 = r.m1_width // 2
    free = kdb.Region(kdb.Box(x1, BAND[0], x2, BAND[1])) - others.sized(r.m1_space)
    best = None
    for poly in free.each():
        bx = poly.bbox()
        if bx.left <= x1 and bx.right >= x2 and bx.height() >= r.m1_width:
            y = (bx.bottom + bx.top) // 2 // r.grid * r.grid
            if best is None or abs(y - (BAND[0] + BAND[1]) // 2) < abs(best - (BAND[0] + BAND[1]) // 2):
                best = y
    return best if best is None or best - w2 >= BAND[0] else None


def via_x(r, x1, x2):
    """A via's place on the grid, mid landing."""
    return (x1 + x2) // 2 // r.grid * r.grid


def landing_fits(r, y):
    """A landing column stretched to a via at y stays inside the rails' spacing."""
    half = r.via1_size // 2 + r.m1_via1_endcap
    return r.t("rail_width") // 2 + r.m1_space <= y - half and y + half <= r.t("height") - r.t("rail_width") // 2 - r.m1_space
