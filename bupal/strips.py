"""Rule-table strips: per tech/rules.toml entry a legal mini-layout at its value or one grid step below."""
import klayout.db as kdb

from .blocks import levels
from .draw import LAYERS, Builder
from .errors import BupalError
from .rules import DBU

# free extents of the test geometry: lengths no rule of the table sets
FREE_LENGTH = 1000  # nm: a floating Activ or metal line, long enough for Act.d, M1.d and M2.d
M1E_WIDE = 400      # nm: the wide line of M1.e, above the kit's 0.3 um width condition
M1E_RUN = 1500      # nm: M1.e's parallel run, above the kit's 1.0 um run condition
STRIP_GAP = 4000    # nm between strip boxes: past NW.b1 (1.8 um), the widest space between the layers drawn
MIN_SITES = 2       # a one-site frame's ptap pSD (0.62 x 0.36 um) is under the kit's pSD.k area, 0.25 um2

SENSES = ("at", "below")


def value(r, name, below):
    """The entry's value in nm, or one grid step below it."""
    return getattr(r, name) - (r.grid if below else 0)


def margin(r):
    """Inner distance from the frame's left edge: P+ Activ keeps pSD.c and NW.c to the overhangs."""
    return max(r.psd_pact_encl - r.t("psd_overhang"), r.nwell_pact_encl - r.t("nwell_overhang"))


def two_contacts(r):
    """Height of a diffusion holding two contacts: its Metal1 then meets M1.d."""
    return 2 * r.cont_size + r.cont_space + 2 * r.act_cont_encl


def mos(b, x, y, w=None, l=None, endcap=None, f=None, gates=1, gate_space=None):
    """A MOS with contacted source and drain, Activ from x, y; returns (xs, xd, gate lefts, right)."""
    r = b.r
    w = two_contacts(r) if w is None else w
    l = r.gate_length if l is None else l
    endcap = r.poly_endcap if endcap is None else endcap
    f = r.actcont_poly_space if f is None else f
    gate_space = r.poly_space if gate_space is None else gate_space
    c2, ext = r.cont_size // 2, r.cont_size // 2 + r.act_cont_encl
    xs = x + ext
    lefts = [xs + c2 + f + i * (l + gate_space) for i in range(gates)]
    xd = lefts[-1] + l + f + c2
    b.rect("Activ", x, y, xd + ext, y + w)
    b.sd(xs, y, y + w)
    b.sd(xd, y, y + w)
    for g in lefts:
        b.rect("GatPoly", g, y - endcap, g + l, y + w + endcap)
    return xs, xd, lefts, xd + ext


def diff(b, x, y, size=None, space=None, encl=None, m1_side=None, m1_end=None, lift=0):
    """Activ from x, y with a column of two contacts and their Metal1; returns the Activ box.

    lift: Activ below the contacts beyond the enclosure (keeps their Metal1 off a rail).
    """
    r = b.r
    size = r.cont_size if size is None else size
    space = r.cont_space if space is None else space
    encl = r.act_cont_encl if encl is None else encl
    m1_side = r.m1_cont_endcap if m1_side is None else m1_side
    m1_end = r.m1_cont_endcap if m1_end is None else m1_end
    cx, cy = x + encl, y + encl + lift
    for k in range(2):
        c = cy + k * (size + space)
        b.rect("Cont", cx, c, cx + size, c + size)
    top = cy + 2 * size + space
    b.rect("Metal1", cx - m1_side, cy - m1_end, cx + size + m1_side, top + m1_end)
    box = (x, y, cx + size + encl, top + encl)
    b.rect("Activ", *box)
    return box


def m1_length(r, width):
    """The shortest Metal1 of this width that meets M1.d, on the grid."""
    n = -(-r.m1_area // width)
    return -(-n // r.grid) * r.grid


def poly_contact_mos(b, x, y, cont_gap, encl):
    """An nMOS whose gate rises to a contacted GatPoly pad.

    cont_gap: pad contact to Activ; encl: pad's enclosure of the contact.
    Source and drain sit one Metal1 pad and M1.b from the gate so that the
    pad's Metal1 never faces theirs.
    """
    r = b.r
    f = r.m1_pad + r.m1_space - r.gate_length // 2 - r.cont_size // 2
    xs, xd, (g,), right = mos(b, x, y, f=f)
    top = y + two_contacts(r)
    gc = g + r.gate_length // 2
    c0 = top + cont_gap
    c2 = r.cont_size // 2
    b.rect("GatPoly", g, top, g + r.gate_length, c0)
    b.rect("GatPoly", gc - c2 - encl, c0 - encl, gc + c2 + encl, c0 + r.cont_size + encl)
    b.rect("Cont", gc - c2, c0, gc + c2, c0 + r.cont_size)
    e = r.m1_cont_endcap
    b.rect("Metal1", gc - c2 - e, c0 - e, gc + c2 + e, c0 - e + m1_length(r, r.m1_pad))
    return right


def s_act_width(b, r, below):
    y = levels(r, 0).n_bot  # pass_w moves no device band
    b.rect("Activ", margin(r), y, margin(r) + FREE_LENGTH, y + value(r, "act_width", below))


def s_act_space(b, r, below):
    y = levels(r, 0).n_bot
    x1 = diff(b, margin(r), y)[2]
    diff(b, x1 + value(r, "act_space", below), y)


def s_gate_length(b, r, below):
    mos(b, margin(r), levels(r, 0).n_bot, l=value(r, "gate_length", below))


def s_poly_space(b, r, below):
    mos(b, margin(r), levels(r, 0).n_bot, gates=2, gate_space=value(r, "poly_space", below))


def s_poly_endcap(b, r, below):
    mos(b, margin(r), levels(r, 0).n_bot, endcap=value(r, "poly_endcap", below))


def s_poly_act_space(b, r, below):
    y = levels(r, 0).n_bot
    right = mos(b, margin(r), y)[3]
    x = right + value(r, "poly_act_space", below)
    b.rect("GatPoly", x, y - r.poly_endcap, x + r.gate_length, y + two_contacts(r) + r.poly_endcap)


def s_cont_size(b, r, below):
    diff(b, margin(r), levels(r, 0).n_bot, size=value(r, "cont_size", below))


def s_cont_space(b, r, below):
    diff(b, margin(r), levels(r, 0).n_bot, space=value(r, "cont_space", below))


def s_act_cont_encl(b, r, below):
    diff(b, margin(r), levels(r, 0).n_bot, encl=value(r, "act_cont_encl", below))


def s_poly_cont_encl(b, r, below):
    gap = max(r.polycont_act_space, r.poly_act_space + r.poly_cont_encl)
    poly_contact_mos(b, margin(r), levels(r, 0).n_bot, gap, value(r, "poly_cont_encl", below))


def s_polycont_act_space(b, r, below):
    poly_contact_mos(b, margin(r), levels(r, 0).n_bot, value(r, "polycont_act_space", below), r.poly_cont_encl)


def s_actcont_poly_space(b, r, below):
    mos(b, margin(r), levels(r, 0).n_bot, f=value(r, "actcont_poly_space", below))


def mid_y(r, length):
    """Bottom of a vertical Metal1 line of this length centred between the rails."""
    return (r.t("height") - length) // 2 // r.grid * r.grid


def free_lines(b, r, layer, width, space=None):
    """One free vertical line of a layer, or two a space apart."""
    y, x = mid_y(r, FREE_LENGTH), margin(r)
    b.rect(layer, x, y, x + width, y + FREE_LENGTH)
    if space is not None:
        x += width + space
        b.rect(layer, x, y, x + width, y + FREE_LENGTH)


def s_m1_width(b, r, below):
    free_lines(b, r, "Metal1", value(r, "m1_width", below))


def s_m1_space(b, r, below):
    free_lines(b, r, "Metal1", r.m1_width, value(r, "m1_space", below))


def s_m1_wide_space(b, r, below):
    y, x = mid_y(r, M1E_RUN), margin(r)
    b.rect("Metal1", x, y, x + M1E_WIDE, y + M1E_RUN)
    x += M1E_WIDE + value(r, "m1_wide_space", below)
    b.rect("Metal1", x, y, x + r.m1_width, y + M1E_RUN)


def s_m1_cont_endcap(b, r, below):
    # Metal1 as wide as the contact: the endcap is the only enclosure (M1.c1 allows two opposite sides at 0)
    diff(b, margin(r), levels(r, 0).n_bot, m1_side=0, m1_end=value(r, "m1_cont_endcap", below))


def area_sides(r, area, least):
    """Width and length (nm) on the grid whose product is exactly area (nm2), width from least."""
    w = -(-least // r.grid) * r.grid
    while w * w <= area:
        if area % w == 0 and (area // w) % r.grid == 0:
            return w, area // w
        w += r.grid
    raise BupalError(f"{r.path}: no grid rectangle of area {area * DBU * DBU} um2 at least {least * DBU} um wide")


def s_m1_area(b, r, below):
    w, l = area_sides(r, r.m1_area, r.m1_width)
    l -= r.grid if below else 0  # one side one grid step shorter
    y, x = mid_y(r, l), margin(r)
    b.rect("Metal1", x, y, x + w, y + l)


def s_nwell_pact_encl(b, r, below):
    # P+ Activ above the frame's NWell bottom edge
    diff(b, margin(r), r.t("nwell_bottom") + value(r, "nwell_pact_encl", below))


def s_nwell_nact_space(b, r, below):
    # N+ Activ below the frame's NWell bottom edge
    diff(b, margin(r), r.t("nwell_bottom") - value(r, "nwell_nact_space", below) - two_contacts(r))


def s_psd_pgate_encl(b, r, below):
    # pMOS whose Activ top keeps the value to the frame's pMOS pSD top edge
    mos(b, margin(r), r.t("psd_pmos_top") - value(r, "psd_pgate_encl", below) - two_contacts(r))


def s_psd_ngate_space(b, r, below):
    # nMOS whose Activ bottom keeps the value to the frame's ptap pSD
    mos(b, margin(r), r.t("psd_ptap_half") + value(r, "psd_ngate_space", below))


def s_psd_nact_space(b, r, below):
    # N+ Activ above the frame's ptap pSD; its contacts' Metal1 keeps M1.b to the VSS rail
    y = r.t("psd_ptap_half") + value(r, "psd_nact_space", below)
    clo = r.t("rail_width") // 2 + r.m1_space + r.m1_cont_endcap
    diff(b, margin(r), y, lift=max(0, clo - y - r.act_cont_encl))


def s_psd_pact_encl(b, r, below):
    # P+ Activ right of the frame's pMOS pSD left end (pSD overhangs the edge)
    x = value(r, "psd_pact_encl", below) - r.t("psd_overhang")
    diff(b, x, levels(r, 0).p_bot_min)


def via_row(b, x, y, n=1, size=None, space=None, m1_side=None, m1_end=None, m2_side=None, m2_end=None):
    """A row of n Via1 from x, y in one Metal1 pad (endcaps above and below)
    and one Metal2 pad (endcaps left and right), each with an arm for its area rule.

    Pads are drawn around vias of the table's size, so a smaller via keeps them. Each arm,
    of its layer's minimum width, leaves its pad flush with a corner: the pad side it
    leaves keeps part of its edge at the side enclosure, so V1.c1 and M2.c1 still see
    that side at its minimum.
    """
    r = b.r
    v = r.via1_size
    size = v if size is None else size
    space = r.via1_space if space is None else space
    m1_side = r.m1_via1_encl if m1_side is None else m1_side
    m1_end = r.m1_via1_endcap if m1_end is None else m1_end
    m2_side = r.m2_via1_encl if m2_side is None else m2_side
    m2_end = r.m2_via1_endcap if m2_end is None else m2_end
    for i in range(n):
        vx = x + i * (v + space)
        b.rect("Via1", vx, y, vx + size, y + size)
    right = x + n * v + (n - 1) * space
    # metal1: pad, then an arm to the right along its bottom
    b.rect("Metal1", x - m1_side, y - m1_end, right + m1_side, y + v + m1_end)
    b.rect("Metal1", right + m1_side, y - m1_end, right + m1_side + FREE_LENGTH, y - m1_end + r.m1_width)
    # metal2: pad, then an arm downwards along its left edge
    b.rect("Metal2", x - m2_end, y - m2_side, right + m2_end, y + v + m2_side)
    b.rect("Metal2", x - m2_end, y - m2_side - FREE_LENGTH, x - m2_end + r.m2_width, y - m2_side)


def via_y(r):
    return mid_y(r, r.via1_size)


def via_x(r):
    return margin(r) + r.m2_via1_endcap


def s_via1_size(b, r, below):
    via_row(b, via_x(r), via_y(r), size=value(r, "via1_size", below))


def s_via1_space(b, r, below):
    via_row(b, via_x(r), via_y(r), n=2, space=value(r, "via1_space", below))


def s_m1_via1_encl(b, r, below):
    via_row(b, via_x(r), via_y(r), m1_side=value(r, "m1_via1_encl", below))


def s_m1_via1_endcap(b, r, below):
    # both endcaps shorter, the sides at V1.c: the deck cannot take the sides as the endcaps
    via_row(b, via_x(r), via_y(r), m1_end=value(r, "m1_via1_endcap", below))


def s_m2_width(b, r, below):
    free_lines(b, r, "Metal2", value(r, "m2_width", below))


def s_m2_space(b, r, below):
    free_lines(b, r, "Metal2", r.m2_width, value(r, "m2_space", below))


def s_m2_via1_encl(b, r, below):
    via_row(b, via_x(r), via_y(r), m2_side=value(r, "m2_via1_encl", below))


def s_m2_via1_endcap(b, r, below):
    # both endcaps shorter, the sides at M2.c: the deck cannot take the sides as the endcaps
    via_row(b, via_x(r), via_y(r), m2_end=value(r, "m2_via1_endcap", below))


def s_m2_area(b, r, below):
    w, l = area_sides(r, r.m2_area, r.m2_width)
    l -= r.grid if below else 0
    y, x = mid_y(r, l), margin(r)
    b.rect("Metal2", x, y, x + w, y + l)


STRIPS = {name[2:]: f for name, f in dict(globals()).items() if name.startswith("s_") and callable(f)}


def draw_strip(r, name, below):
    """One strip's Builder: its test geometry inside a frame of whole sites."""
    if name not in STRIPS:
        raise BupalError(f"{r.path}: entry {name} has no strip function in bupal/strips.py")
    b = Builder(r, f"strip_{name}")
    STRIPS[name](b, r, below)
    right = b.cell.bbox().right
    site = r.t("site_width")
    b.frame(max(MIN_SITES, -(-(right + margin(r)) // site)) * site)
    return b


def strip_box(r, x0, width):
    """A strip's box (nm): the frame's outline grown by the NWell overhang, up to the NWell top."""
    nw = r.t("nwell_overhang")
    return (x0 - nw, -nw, x0 + width + nw, max(r.t("height") + nw, r.t("nwell_top")))


def top_name(below):
    return "STRIPS_BELOW" if below else "STRIPS_AT"


def layout(r, below, names=None):
    """(Layout, top cell, boxes in um) of all strips of one sense, flat, left to right.

    names: the entries to draw (default: every entry that has a strip function).
    """
    names = [n for n in r.entries if n in STRIPS] if names is None else list(names)
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(top_name(below))
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}
    boxes, x0 = {}, 0
    for name in names:
        b = draw_strip(r, name, below)
        for k in LAYERS:
            top.shapes(li[k]).insert(b.cell.shapes(b.li[k]), kdb.Trans(x0, 0))
        box = strip_box(r, x0, b.width)
        boxes[name] = tuple(round(v * DBU, 3) for v in box)
        x0 = box[2] + STRIP_GAP + r.t("nwell_overhang")
    return ly, top, boxes


def write(r, below, path, names=None):
    """Write one sense's GDS; returns (top cell name, boxes in um)."""
    ly, top, boxes = layout(r, below, names)
    ly.write(str(path))
    return top.name, boxes
