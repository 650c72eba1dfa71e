"""Verilog views (architecture section 9): each cell's functional model,
cells/CELL/CELL.v, with a specify block of path delays from the typical
corner's Liberty, written to OUT/verilog/CELL.v.

One path for every input pin and output pin with a timing arc (A and A_N
are separate pins). The delay is the cell_rise / cell_fall value at one
fixed table point, REF; an arc with several timing groups (an XOR input,
one group per side state) takes the largest. Every delay must lie within
the range of its arc's tables, over all its groups, at every locked corner,
as signoff's liberty check asks; otherwise the writer stops with one line.
"""
import os
import re
from pathlib import Path

from . import libread
from . import spice
from .errors import BupalError
from .logic import CellLogic
from .rules import ROOT

# Table point of every specify delay, (index_1, index_2): input slew 0.3 ns and
# load 0.04 pF, the centre of the characteriser's 5 x 5 grid. It must also lie
# in the slow corner's tables: in build/lib of the step 3 characterisation the
# typical value here is at least 1.76x the slow corner's least entry, while at
# 0.08 ns, 0.01 pF it is 0.90x (cpl_d2s_1 fall), out of range.
REF = (2, 2)
TYPICAL = "typ_1p20V_25C"
KINDS = ("cell_rise", "cell_fall")


def fmt(x):
    return f"{x:.6g}"


def corner_names():
    names = [c["name"] for c in spice.corners()]
    if TYPICAL not in names:
        raise BupalError(f"signoff/bupal.limits.toml: no [[corner]] {TYPICAL}, the corner of the Verilog delays")
    return names


def lib_path(out, corner):
    return Path(out) / "lib" / f"bupal_{corner}.lib"


def expected_arcs(logic):
    """(input pin, output) pairs the function has arcs for: both rails of each sensitised input."""
    arcs = []
    for o in logic.outputs:
        for x in logic.inputs:
            if logic.sensitising(x, o):
                arcs += [(p, o) for p in (x, logic.complement[x]) if p]
    return arcs


def groups(lib, cell, inp, out):
    """Timing groups of the arc inp -> out in lib, each with both delay tables; [] when none."""
    c = lib.cells.get(cell)
    pin = c.pins.get(out) if c else None
    found = [t for t in (pin.timings if pin else []) if t.related_pin == inp and t.timing_type == "combinational"]
    for t in found:
        for k in KINDS:
            if k not in t.tables:
                raise BupalError(f"{lib.path}: {cell} arc {inp} -> {out} ({t.when or 'no when'}) has no {k}")
    return found


def delays(typ, cell, arcs):
    """{(inp, out): (rise, fall)} in ns at REF, the largest over the arc's timing groups."""
    if cell not in typ.cells:
        raise BupalError(f"{typ.path}: no cell {cell}")
    got = {}
    for inp, out in arcs:
        gs = groups(typ, cell, inp, out)
        if not gs:
            raise BupalError(f"{typ.path}: {cell} has no timing arc {inp} -> {out}, which its function has")
        got[(inp, out)] = tuple(max(t.tables[k].at(*REF) for t in gs) for k in KINDS)
    return got


def check_ranges(libs, cell, got):
    """Each delay within the min..max of its arc's tables over all groups, at each corner."""
    for lib in libs:
        for (inp, out), values in got.items():
            gs = groups(lib, cell, inp, out)
            if not gs:
                raise BupalError(f"{lib.path}: {cell} has no timing arc {inp} -> {out}")
            for k, v in zip(KINDS, values):
                lo = min(t.tables[k].span()[0] for t in gs)
                hi = max(t.tables[k].span()[1] for t in gs)
                if not lo <= v <= hi:
                    raise BupalError(f"{lib.path}: {cell} ({inp} => {out}) {k} {fmt(v)} ns at REF {REF} "
                                     f"lies outside the tables' {fmt(lo)}..{fmt(hi)} ns")


def ports(text):
    """Input and output names declared in a model."""
    found = set()
    for m in re.finditer(r"^\s*(?:input|output)\b([^;]*);", text, re.M):
        found |= {p.strip() for p in m.group(1).replace("wire", " ").split(",") if p.strip()}
    return found


def view(cell, model_path, typ, libs, lib_name):
    """Text of one view: a generated-file header, then the model with a specify block before endmodule."""
    model_path = Path(model_path)
    try:
        model = model_path.read_text()
    except OSError as e:
        raise BupalError(f"{model_path}: cannot read ({e.strerror})") from None
    arcs = expected_arcs(CellLogic.from_recipe(cell))
    got = delays(typ, cell, arcs)
    check_ranges(libs, cell, got)
    lib_pins = set(typ.cells[cell].pins)
    missing = sorted(lib_pins - ports(model))
    if missing:
        raise BupalError(f"{model_path}: no port {missing[0]}, which {lib_name} has")
    ends = [m.start() for m in re.finditer(r"^endmodule\b", model, re.M)]
    if len(ends) != 1:
        raise BupalError(f"{model_path}: {len(ends)} lines begin with endmodule, expected 1")
    t = typ.cells[cell].pins[arcs[0][1]].timings[0].tables["cell_rise"]
    slew, load = t.index_1[REF[0]], t.index_2[REF[1]]
    block = [f"  // Path delays (ns): {lib_name} cell_rise, cell_fall at input slew {fmt(slew)} ns and",
             f"  // load {fmt(load)} pF (index_1[{REF[0]}], index_2[{REF[1]}]), the largest over an arc's",
             "  // timing groups; each lies within its arc's tables at every corner.",
             "  specify"]
    block += [f"    ({i} => {o}) = ({fmt(r)}, {fmt(f)});" for (i, o), (r, f) in got.items()]
    block += ["  endspecify", ""]
    head = (f"// {cell}.v: generated by `python -m bupal views` (bupal/verilog.py) from\n"
            f"// cells/{cell}/{cell}.v and the Liberty {lib_name}. Do not edit: rebuild.\n\n")
    return head + model[:ends[0]] + "\n".join(block) + model[ends[0]:]


def main(cells, out="build"):
    """OUT/verilog/CELL.v for each cell, all written or none."""
    names = corner_names()
    libs = {n: libread.read(lib_path(out, n)) for n in names}
    typ = libs[TYPICAL]
    lib_name = lib_path(out, TYPICAL).name
    texts = {c: view(c, ROOT / "cells" / c / f"{c}.v", typ, list(libs.values()), lib_name) for c in cells}
    folder = Path(out) / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    tmps = {c: folder / f".tmp.{c}.v" for c in texts}
    try:
        for c, text in texts.items():
            tmps[c].write_text(text)
        for c in texts:
            os.replace(tmps[c], folder / f"{c}.v")
    finally:
        for p in tmps.values():
            p.unlink(missing_ok=True)
