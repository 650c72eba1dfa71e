"""cpl_xor2_1: X = A ^ B, X_N its complement, dual-rail in and out."""
from bupal.blocks import finish, xor_section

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
    m1p, w2 = r.m1_pad // 2, r.m1_width // 2
    t = xor_section(b, s)
    (xa, a_lo, a_hi), = t["a"]
    an = t["an"]
    an_y = t["L"].an_y
    pins = {
        "A": (xa - m1p, a_lo, xa + m1p, a_hi),
        "A_N": (an[0][0], an_y - w2, an[-1][0], an_y + w2),
    }
    for pin, key in (("B", "lo"), ("B_N", "hi")):
        (x, lo, hi), = t[key]
        pins[pin] = (x - m1p, lo, x + m1p, hi)
    for net, (x, lo, hi) in (("X_N", t["out_l"]), ("X", t["out_r"])):
        pins[net] = (x - m1p, lo, x + m1p, hi)
    return finish(b, pins)
