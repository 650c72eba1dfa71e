"""cpl_s2d_1: Y = A and Y_N = !A with matched edges."""
from bupal.blocks import above, finish, inverter, landing, row, tie
from bupal.errors import BupalError, NoRoom

PARAMS = {"in_wn": "width", "in_wp": "width", "out_wn": "width", "out_wp": "width",
          "tg_wn": "width", "tg_wp": "width"}

# index points where the tables bend: Y_N's delay and transition turn from load-set to input-slew-set
GRID = {"slew_ns": (0.0186, 0.03, 0.08, 0.12, 0.19, 0.3, 0.45, 0.9, 1.3, 2.5),
        "load_pf": (0.001, 0.0025, 0.005, 0.01, 0.017, 0.04, 0.06, 0.12, 0.3)}

# A single-rail: no complement pin
LOGIC = {
    "inputs": {"A": None},
    "outputs": {"Y": "A", "Y_N": "!A"},
    "pass_nodes": ["n2"],          # the transmission gate's output
}


def draw(b, s):
    r = b.r
    # left to right: Y_N inverter | transmission gate | first inverter | Y inverter
    R = row(r)
    p, ext = r.cont_pitch, r.cont_size // 2 + r.act_cont_encl
    g2, m, w2 = r.gate_length // 2, r.m1_pad // 2, r.m1_width // 2
    c2, pp = r.cont_size // 2, r.poly_pad // 2
    land, tall = landing(r)
    # A's top track clears the VDD tie's Metal1; the pMOS part stays below it
    y_a = R.tie_vdd - r.cont_size // 2 - r.m1_cont_endcap - r.m1_space - w2
    tgp_top = y_a - w2 - r.m1_space - r.m1_cont_endcap + r.act_cont_encl
    for key, top, bot in (("tg_wp", tgp_top, R.p_bot_min), ("tg_wn", R.n_top_max, R.n_bot),
                          ("in_wp", R.p_top, R.p_bot_min), ("out_wp", R.p_top, R.p_bot_min),
                          ("in_wn", R.n_top_max, R.n_bot), ("out_wn", R.n_top_max, R.n_bot)):
        above(key, s[key], top - bot, "NW.c, NW.d, M1.b")
    # transmission gate, nMOS part below-right: n2 | gate (VDD) | A
    xn2, xgv, xan = 0, p // 2, p
    tgn_top = R.n_bot + s["tg_wn"]
    b.rect("Activ", xn2 - ext, R.n_bot, xan + ext, tgn_top)
    # pMOS part above-left: n2 | gate (VSS) | A, its A column over the nMOS part's n2 column;
    # each part's gate Gat.d and Cnt.f from the other part
    xap = min(xn2 - ext - r.poly_act_space - g2 + p // 2,
              xn2 - c2 - r.actcont_poly_space - g2 + p // 2,
              xgv - g2 - r.poly_act_space - ext,
              xgv - g2 - r.actcont_poly_space - c2)
    xgg, xn2p = xap - p // 2, xap - p
    tgp_bot = tgp_top - s["tg_wp"]
    b.rect("Activ", xn2p - ext, tgp_bot, xap + ext, tgp_top)
    # gates tied through GatPoly to ties merged into the rails: nMOS to VDD, pMOS to VSS
    b.poly(xgv, R.n_bot - r.poly_endcap, R.tie_vdd)
    tie(b, R, xgv, "VDD")
    b.poly(xgg, R.tie_vss, tgp_top + r.poly_endcap)
    # the VSS tie steps left of its gate: its Metal1 M1.b, its contact Cnt.e from the nMOS part
    x_t = min(xgg, xn2 - m - r.m1_space - m, xn2 - ext - r.polycont_act_space - c2,
              xn2 - ext - r.poly_act_space - pp)
    b.rect("GatPoly", x_t, R.tie_vss - pp, xgg + g2, R.tie_vss + pp)  # no notch beside the pad
    tie(b, R, x_t, "VSS")
    # pad level: midway between the highest nMOS and lowest pMOS diffusion
    n_hi = R.n_bot + max(s["tg_wn"], s["in_wn"], s["out_wn"])
    p_lo = min(tgp_bot, R.p_top - s["in_wp"], R.p_top - s["out_wp"])
    yg = (n_hi + p_lo) // 2 // r.grid * r.grid
    # transmission gate columns: n2 joins at yg, A runs up to y_a
    b.sd(xn2, R.n_bot, tgn_top, m1_hi=yg + w2)
    b.sd(xn2p, tgp_bot, tgp_top, m1_lo=yg - w2)
    b.sd(xan, R.n_bot, tgn_top, m1_hi=y_a + w2)
    ap0, _ = b.sd(xap, tgp_bot, tgp_top, m1_hi=y_a + w2)
    if ap0 - r.m1_space < yg + w2:
        raise NoRoom("tg_wp", f"= {s['tg_wp'] / 1000} um: the pad level comes within M1.b of A's column")
    b.hwire(xap, xan, y_a)
    # A's landing hangs from its top track, over the pMOS part's gate side and the nMOS part
    a_pin = (xap - m, y_a + w2 - tall, xap - m + land, y_a + w2)
    if a_pin[1] - r.m1_space < yg + w2:
        raise BupalError("A's landing comes within M1.b of the pad level")
    if a_pin[2] < xan - m:
        raise BupalError("A's landing leaves a notch short of A's nMOS column")
    b.m1(*a_pin)
    # inverters: Y_N to the left (gate n2), first inverter and Y to the right
    x_s3 = xn2p - ext - r.act_space - ext
    inverter(b, R, x_s3, -1, s, "out", yg)
    b.hwire(x_s3, xn2, yg)
    x_s1 = xan + ext + r.act_space + ext
    x_n1, _, _ = inverter(b, R, x_s1, +1, s, "in", yg)
    b.hwire(xan, x_s1, yg)
    x_s2 = x_n1 + ext + r.act_space + ext
    inverter(b, R, x_s2, +1, s, "out", yg)
    b.hwire(x_n1, x_s2, yg)
    # output landings on the drains, outward from M1.b of the sources, centred on the pad level
    y0 = yg - tall // 2 // r.grid * r.grid
    x_l = x_s3 - m - r.m1_space - land
    x_r = x_s2 + m + r.m1_space
    pins = {
        "A": a_pin,
        "Y": (x_r, y0, x_r + land, y0 + tall),
        "Y_N": (x_l, y0, x_l + land, y0 + tall),
    }
    for net in ("Y", "Y_N"):
        b.m1(*pins[net])
    return finish(b, pins)
