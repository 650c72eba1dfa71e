"""Nets over the cuts of a one-row cell: each module a place in a row, each net spanning its
modules' places (a pin's landing inside that span); the most nets over one cut is the least number
of Metal2 tracks the row needs there. The least over module orders comes from a seeded search.

python -m bupal.rowtracks prints it for three circuits of cpl_cla4_1."""
import math
import random
import sys

from .errors import BupalError

TRACKS = 7        # Metal2 tracks over a pass section (bupal.compose.TRACKS)
SWAPS = 150000    # swaps a search, by count


def most(modules, order):
    """The most nets over one cut of the row in this order: a net spans from its first to its
    last module; a cut between two modules counts every net that spans it, a cut through a module
    the nets that pass over it (two nets that end at it may share a track)."""
    unknown = set(order) ^ set(modules)
    if unknown:
        raise BupalError(f"rowtracks: the order and the modules differ in {sorted(unknown)}")
    place = {m: i for i, m in enumerate(order)}
    spans = {}
    for m, nets in modules.items():
        for n in nets:
            lo, hi = spans.get(n, (place[m], place[m]))
            spans[n] = (min(lo, place[m]), max(hi, place[m]))
    gaps = [sum(lo <= i < hi for lo, hi in spans.values()) for i in range(len(order) - 1)]
    over = [sum(lo < i < hi for lo, hi in spans.values()) for i in range(len(order))]
    return max(gaps + over)


def least(modules, seed, swaps=SWAPS):
    """(count, order): the least most() found by annealing over swaps of two modules."""
    rng = random.Random(seed)
    cur = sorted(modules)
    rng.shuffle(cur)
    c = most(modules, cur)
    best = (c, list(cur))
    t = 2.0
    for _ in range(swaps):
        i, j = rng.sample(range(len(cur)), 2)
        cur[i], cur[j] = cur[j], cur[i]
        n = most(modules, cur)
        if n <= c or rng.random() < math.exp((c - n) / t):
            c = n
            best = min(best, (c, list(cur)))
        else:
            cur[i], cur[j] = cur[j], cur[i]
        t = max(0.05, t * 0.99997)
    return best


def rails(*nets):
    """Both rails of each net: pins end in _N, a module's own nets in n."""
    out = []
    for n in nets:
        out += [n, n[:-2] if n.endswith("_N") else n + "_N"] if n[0] in "GPC" else [n, n + "n"]
    return out


def transfer():
    """The committed schematic: t = P & !G, generate and transfer chains, carry modules, all CPL."""
    m = {f"k{i}": rails(f"G{i}", f"P{i}", f"t{i}") for i in range(4)}
    gg, tt = {1: "G0"}, {1: "t0"}
    for j in range(1, 4):
        m[f"g{j + 1}"] = rails(f"t{j}", gg[j], f"G{j}", f"gg{j + 1}")
        m[f"u{j + 1}"] = rails(f"t{j}", tt[j], f"tt{j + 1}")
        gg[j + 1], tt[j + 1] = f"gg{j + 1}", f"tt{j + 1}"
    for j in range(1, 5):
        m[f"c{j}"] = rails(tt[j], "CI", gg[j])
    return m


def carry_select():
    """Two CPL chains, carry in 0 and 1, chosen by CI on the gates."""
    m = {"o1": rails("P0", "G0", "h1")}
    z, h = {1: "G0"}, {1: "h1"}
    for j in range(1, 4):
        m[f"k{j}"] = rails(f"G{j}", f"P{j}", f"t{j}")
        m[f"a{j + 1}"] = rails(f"t{j}", z[j], f"G{j}", f"z{j + 1}")
        m[f"b{j + 1}"] = rails(f"t{j}", h[j], f"G{j}", f"h{j + 1}")
        z[j + 1], h[j + 1] = f"z{j + 1}", f"h{j + 1}"
    for j in range(1, 5):
        m[f"f{j}"] = rails("CI", h[j], z[j])
    return m


def cmos_group():
    """CMOS group logic, each rail of the transfer and generate chains its own gate, CPL carry modules."""
    m = {"nor2": ["P0_N", "G0", "tt1"], "nand2": ["P0", "G0_N", "tt1n"]}
    gg = {1: ("G0", "G0_N")}
    for j in range(2, 5):
        b = j - 1
        m[f"nor3_{j}"] = [f"tt{j - 1}n", f"P{b}_N", f"G{b}", f"tt{j}"]
        m[f"nand3_{j}"] = [f"tt{j - 1}", f"P{b}", f"G{b}_N", f"tt{j}n"]
        m[f"aoi_{j}"] = [f"P{b}", gg[j - 1][0], f"G{b}", f"gg{j}n"]
        m[f"oai_{j}"] = [f"P{b}_N", gg[j - 1][1], f"G{b}_N", f"gg{j}"]
        gg[j] = (f"gg{j}", f"gg{j}n")
    for j in range(1, 5):
        m[f"c{j}"] = [f"tt{j}", f"tt{j}n", "CI", "CI_N", *gg[j]]
    return m


CIRCUITS = {"transfer": transfer, "carry_select": carry_select, "cmos_group": cmos_group}


def main(seed=1):
    for name, make in CIRCUITS.items():
        mods = make()
        count, order = least(mods, seed)
        print(f"{name}: {len(mods)} modules, at least {count} nets over one cut against {TRACKS} Metal2 "
              f"tracks (seed {seed}, {SWAPS} swaps): {' '.join(order)}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 1)
