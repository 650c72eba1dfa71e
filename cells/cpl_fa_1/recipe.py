"""cpl_fa_1: S = A ^ B ^ CI and CO = majority, each with its complement; dual-rail in and out."""
from bupal.blocks import mux_section, xor_section
from bupal.compose import compose, plan
from bupal.draw import Builder
from bupal.errors import NoRoom

PARAMS = {"prop_w": "width", "sum_w": "width", "carry_w": "width", "carry_nf": "count",
          "buf_wn": "width", "buf_wp": "width", "buf_nf": "count",
          "sum_inv_wn": "width", "sum_inv_wp": "width", "sum_inv_nf": "count",
          "carry_inv_wn": "width", "carry_inv_wp": "width", "carry_inv_nf": "count",
          "restorer": "flag", "prop_rest_w": "width", "sum_rest_w": "width", "carry_rest_w": "width",
          "rest_l": "length"}

LOGIC = {
    "inputs": {"A": "A_N", "B": "B_N", "CI": "CI_N"},
    "outputs": {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)",
                "CO": "A & B | A & CI | B & CI", "CO_N": "!(A & B | A & CI | B & CI)"},
    "pass_nodes": ["px", "pxn", "sx", "sxn", "cx", "cxn"],
}

# left to right: propagate (A, B -> pb, pbn), carry (pb ? CI : A), sum (CI ? pbn : pb, CI on the
# gates); each section's local names -> the cell's nets
NETS = {
    "prop": {"an": "A_N", "a": "A", "lo": "B_N", "hi": "B", "out_l": "pb", "out_r": "pbn"},
    "carry": {"a": "A", "an": "A_N", "ci": "CI", "cin": "CI_N", "lo": "pb", "hi": "pbn",
              "out_l": "CO_N", "out_r": "CO"},
    "sum": {"an": "pb", "a": "pbn", "lo": "CI_N", "hi": "CI", "out_l": "S_N", "out_r": "S"},
}
# pin landings in the channels left of, between and right of the sections
CHANNELS = [["B_N", "B"], ["A", "A_N", "CO_N"], ["CO", "CI", "CI_N", "S_N"], ["S"]]
OUTPUTS = {"CO_N": ("carry", "out_l"), "CO": ("carry", "out_r"), "S_N": ("sum", "out_l"),
           "S": ("sum", "out_r")}


def section_names(key):
    """{section key: vector entry} of one section."""
    pre = {"prop": ("prop", "buf", "prop"), "sum": ("sum", "sum_inv", "sum"),
           "carry": ("carry", "carry_inv", "carry")}[key]
    return {"pass_w": f"{pre[0]}_w", "inv_wn": f"{pre[1]}_wn", "inv_wp": f"{pre[1]}_wp",
            "inv_nf": f"{pre[1]}_nf", "restorer": "restorer", "rest_w": f"{pre[2]}_rest_w", "rest_l": "rest_l"}


def section_sizes(s, key):
    return {k: s[v] for k, v in section_names(key).items()}


def carry_section(b, s, nf):
    if nf != 1:
        # the row holds one finger up to 0.73 um beside its restorer; two fingers' sources and pass
        # nodes found no Metal2 plan beside the sum's CI gates
        raise NoRoom("carry_nf", f"= {nf}: the carry path is drawn with one finger a device")
    return mux_section(b, s)


# Metal2 track plan: each net's track options in order, left track first where a net jogs;
# pb and pbn on the outer tracks first, then the carry nets, which pass pb only in the channel
PREFERRED = {"pb": [[530]],
        "pbn": [[3250], [2840]],
        "CI_N": [[1350, 940, 1350], [1760, 940, 1760], [940]],
        "CI": [[2430, 1350], [2430, 1760], [2430, 940]],
        "B_N": [[940]],
        "B": [[2430, 1760], [2430, 1350], [2430, 940]],
        "A_N": [[940]],
        "A": [[2430, 1760], [2430, 1350], [2430, 940]]}
PLAN = plan(PREFERRED)
# complementary nets never share neighbouring tracks for more than a landing's length
PAIRS = {"CI": "CI_N", "pb": "pbn", "A": "A_N", "B": "B_N"}
PAIRS.update({v: k for k, v in PAIRS.items()})


def draw(b, s):
    sections = {}
    for key in ("prop", "carry", "sum"):
        sub = Builder(b.r, key)
        size = section_sizes(s, key)
        try:
            t = carry_section(sub, size, s["carry_nf"]) if key == "carry" else xor_section(sub, size)
        except NoRoom as e:
            raise e.named(section_names(key)) from None
        sections[key] = (sub, t)
    return compose(b, "cpl_fa_1", sections, NETS, CHANNELS, OUTPUTS, PLAN, PAIRS)
