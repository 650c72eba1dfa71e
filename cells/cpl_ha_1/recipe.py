"""cpl_ha_1: S = A ^ B and CO = A & B, each with its complement; dual-rail in and out."""
from bupal.blocks import mux_section, xor_section
from bupal.compose import compose, plan
from bupal.draw import Builder
from bupal.errors import NoRoom

PARAMS = {"sum_w": "width", "carry_w": "width",
          "sum_inv_wn": "width", "sum_inv_wp": "width", "sum_inv_nf": "count",
          "carry_inv_wn": "width", "carry_inv_wp": "width", "carry_inv_nf": "count",
          "restorer": "flag", "sum_rest_w": "width", "carry_rest_w": "width", "rest_l": "length"}

LOGIC = {
    "inputs": {"A": "A_N", "B": "B_N"},
    "outputs": {"S": "A ^ B", "S_N": "!(A ^ B)", "CO": "A & B", "CO_N": "!(A & B)"},
    "pass_nodes": ["px", "pxn", "cx", "cxn"],
}

# left to right: XOR/XNOR (B on the gates), AND/NAND (cx = B ? A : B, B on the gates); each
# section's local names -> the cell's nets
NETS = {
    "sum": {"an": "A_N", "a": "A", "lo": "B_N", "hi": "B", "out_l": "S", "out_r": "S_N"},
    "carry": {"a": "B", "an": "B_N", "ci": "A", "cin": "A_N", "lo": "B", "hi": "B_N",
              "out_l": "CO_N", "out_r": "CO"},
}
# pin landings in the channels left of, between and right of the sections
CHANNELS = [["B_N", "B", "S"], ["S_N", "A", "A_N", "CO_N"], ["CO"]]
OUTPUTS = {"S": ("sum", "out_l"), "S_N": ("sum", "out_r"), "CO_N": ("carry", "out_l"),
           "CO": ("carry", "out_r")}
# Metal2: the inputs only; complementary nets never share neighbouring tracks for more than a
# landing's length
PLAN = plan({n: [] for n in ("B", "B_N", "A", "A_N")})
PAIRS = {"A": "A_N", "B": "B_N"}
PAIRS.update({v: k for k, v in PAIRS.items()})


def section_names(key):
    """{section key: vector entry} of one section."""
    return {"pass_w": f"{key}_w", "inv_wn": f"{key}_inv_wn", "inv_wp": f"{key}_inv_wp",
            "inv_nf": f"{key}_inv_nf", "restorer": "restorer", "rest_w": f"{key}_rest_w", "rest_l": "rest_l"}


def draw(b, s):
    sections = {}
    for key in ("sum", "carry"):
        sub = Builder(b.r, key)
        size = {k: s[v] for k, v in section_names(key).items()}
        try:
            t = xor_section(sub, size) if key == "sum" else mux_section(sub, size)
        except NoRoom as e:
            raise e.named(section_names(key)) from None
        sections[key] = (sub, t)
    return compose(b, "cpl_ha_1", sections, NETS, CHANNELS, OUTPUTS, PLAN, PAIRS)
