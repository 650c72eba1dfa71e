"""cpl_xor2_1: X = A ^ B, X_N its complement, dual-rail in and out."""
from bupal.blocks import check_fit, drain_offset, finish, levels, output_block, pass_strip

PARAMS = {"pass_w": "width", "inv_wn": "width", "inv_wp": "width", "inv_nf": "count",
          "restorer": "flag", "rest_w": "width", "rest_l": "length"}

# logical inputs: {true pin: complement pin}
LOGIC = {
    "inputs": {"A": "A_N", "B": "B_N"},
    "outputs": {"X": "A ^ B", "X_N": "!(A ^ B)"},
    "pass_nodes": ["px", "pxn"],   # nodes whose high level the static bench prints
}


def draw(b, s):
    r = b.r
    # tracks, bottom to top: A_N, pass strip, B_N bar (GatPoly), y1 (x_n), y2 (x)
    L = levels(r, s["pass_w"])
    check_fit(r, L, s)
    g2, m1p = r.gate_length // 2, r.m1_pad // 2
    ext = r.cont_size // 2 + r.act_cont_encl
    rest = s["restorer"]
    # pass strip, an Euler path: an | B | x | B_N | a | B | x_n | B_N | an, with x = A ^ B
    xs, gs = pass_strip(b, L, 0, ["an", "x", "a", "x_n", "an"])
    an0, xx, xa, xxn, an1 = xs
    # B and B_N pads beside the strip, clear of its end columns and its Activ
    off = max(r.m1_pad + r.m1_space, ext + r.polycont_act_space + r.cont_size // 2)
    xb, xbn = an0 - off, an1 + off
    y_mid = (L.s_bot + L.s_top) // 2
    for g in (gs[0], gs[2]):   # B: down to the low bar
        b.poly(g, L.bar_lo - g2, L.s_top + r.poly_endcap)
    for g in (gs[1], gs[3]):   # B_N: up to the high bar
        b.poly(g, L.s_bot - r.poly_endcap, L.bar_hi + g2)
    b.hpoly(xb, gs[2], L.bar_lo)
    b.poly(xb, L.bar_lo - g2, y_mid)
    b.poly_contact(xb, y_mid)
    b.hpoly(gs[1], xbn, L.bar_hi)
    b.poly(xbn, y_mid, L.bar_hi + g2)
    b.poly_contact(xbn, y_mid)
    # strip ends joined on the A_N track
    low = L.an_y - r.m1_width // 2
    for x in (an0, an1):
        b.sd(x, L.s_bot, L.s_top, m1_lo=low)
    b.hwire(an0, an1, L.an_y)
    # Inner columns keep Metal1 space above the A_N track.
    clo = L.clo
    c_lo, _ = b.sd(xa, L.s_bot, L.s_top, m1_hi=L.y2 + m1p, clo=clo)
    b.sd(xx, L.s_bot, L.s_top, m1_hi=L.y2, clo=clo)
    b.sd(xxn, L.s_bot, L.s_top, m1_hi=L.y1, clo=clo)
    b.poly_contact(xx, L.y2)
    b.poly_contact(xxn, L.y1)
    # Output blocks: X_N (gate x) on the left, X (gate x_n) on the right.
    rd_l, rd_r = xb - (r.m1_pad + r.m1_space), xbn + (r.m1_pad + r.m1_space)
    d = drain_offset(r, s, rest)
    src_l, src_r = rd_l - d, rd_r + d
    outs_l, gate_l, _, top_l = output_block(b, L, s, src_l, -1, rest)
    outs_r, gate_r, _, top_r = output_block(b, L, s, src_r, +1, rest)
    # x: strip -> y2 -> left restorer drain -> pad level -> X_N inverter gate
    b.hwire(xx, rd_l, L.y2)
    b.vwire(rd_l, L.yg - r.m1_width // 2, max(L.y2 + r.m1_width // 2, top_l))
    b.hwire(rd_l, src_l, L.yg)
    # x_n: strip -> y1 -> right restorer drain -> pad level -> X inverter gate
    b.hwire(xxn, rd_r, L.y1)
    b.vwire(rd_r, L.yg - r.m1_width // 2, max(L.y1 + r.m1_width // 2, top_r))
    b.hwire(rd_r, src_r, L.yg)
    if rest:
        # Cross-coupling in GatPoly: left restorer gate (x_n) along y1 to the
        # x_n pad, right restorer gate (x) along y2 to the x pad.
        rw = s["rest_w"]
        b.rect("GatPoly", gate_l[0], L.y1 - g2, gate_l[1], L.p_top - rw)
        b.hpoly((gate_l[0] + gate_l[1]) // 2, xxn, L.y1)
        b.rect("GatPoly", gate_r[0], L.y2 - g2, gate_r[1], L.p_top - rw)
        b.hpoly((gate_r[0] + gate_r[1]) // 2, xx, L.y2)
    # Pins: input pins as long Metal1 columns for via access from Metal2.
    pin_lo = r.t("rail_width") // 2 + r.m1_space
    pins = {
        "A": (xa - m1p, c_lo, xa + m1p, L.y2 + m1p),
        "A_N": (an0, L.an_y - r.m1_width // 2, an1, L.an_y + r.m1_width // 2),
        "B": (xb - m1p, pin_lo, xb + m1p, L.y2 - r.m1_width // 2 - r.m1_space),
        "B_N": (xbn - m1p, pin_lo, xbn + m1p, L.y1 - r.m1_width // 2 - r.m1_space),
    }
    for x in ("B", "B_N"):
        b.m1(*pins[x])
    for net, (x, lo, hi) in (("X_N", outs_l[0]), ("X", outs_r[0])):
        pins[net] = (x - m1p, lo, x + m1p, hi)
    return finish(b, pins)
