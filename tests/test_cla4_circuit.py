"""cpl_cla4_1's schematic, not drawn yet: its switch-level outputs over every legal state equal the
look-ahead logic of tests/cases/cla4_logic.toml, G and P swapped on one bit break that, and its side
states fall into the classes that project its characterisation."""
import re
import tomllib
from types import SimpleNamespace

import pytest

from bupal import char, cdl, logic
from bupal.rules import ROOT

CDL = ROOT / "cells" / "cpl_cla4_1" / "cpl_cla4_1.cdl"
LOGIC = tomllib.loads((ROOT / "tests" / "cases" / "cla4_logic.toml").read_text())
SIZES = {k: 500 for k in ("group_w", "group_inv_wn", "group_inv_wp", "group_rest_w", "carry_w",
                          "carry_inv_wn", "carry_inv_wp", "carry_rest_w", "rest_l")}


def mismatches(text):
    """(state, output) pairs where the netlist's switch levels differ from the logic."""
    devs = char.devices(text, "cpl_cla4_1", str(CDL))
    cl = logic.CellLogic(LOGIC["inputs"], LOGIC["outputs"])
    bad = []
    for st in cl.states():
        pins = {p: v for x, xn in LOGIC["inputs"].items() for p, v in ((x, st[x]), (xn, 1 - st[x]))}
        lv = char.switch_levels(devs, pins)
        for o, f in LOGIC["outputs"].items():
            if lv.get(o.lower()) != logic.evaluate(f, {x: st[x] for x in LOGIC["inputs"]}):
                bad.append((st, o))
    return bad


@pytest.fixture(scope="module")
def filled():
    return cdl.fill(CDL, {**SIZES, "restorer": True})


def test_schematic_gives_the_look_ahead(filled):
    assert len(char.devices(filled, "cpl_cla4_1", str(CDL))) == 140
    assert mismatches(filled) == []


def test_swapped_g_and_p_on_one_bit_fails(filled):
    # G1 and P1 swapped, with their complements, on every device of bit 1's t module
    def swap(line):
        names = {"G1": "P1", "P1": "G1", "G1_N": "P1_N", "P1_N": "G1_N"}
        return " ".join(names.get(w, w) for w in line.split())
    text = "\n".join(swap(ln) if ln.startswith("MNk1") else ln for ln in filled.splitlines())
    assert text != filled
    assert mismatches(text)


def test_restorer_off_keeps_the_logic():
    text = cdl.fill(CDL, {**SIZES, "restorer": False})
    assert re.search(r"^\* restorer off: MP", text, re.M)
    assert mismatches(text) == []


def test_side_states_fall_into_few_classes(filled, tmp_path, monkeypatch):
    """Each input's full side states over the outputs' supports, by the characteriser's plan, and
    the classes that one copy each measures: the count that projects cpl_cla4_1's characterisation."""
    cl = logic.CellLogic(LOGIC["inputs"], LOGIC["outputs"])
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace())
    monkeypatch.setattr(logic.CellLogic, "from_recipe", classmethod(lambda cls, name: cl))
    (tmp_path / "cla4.spice").write_text(filled)
    cell = char.Cell("cpl_cla4_1", tmp_path / "cla4.spice", {"name": "typ_1p20V_25C", "vdd": 1.2}, tmp_path)
    states, classes = {}, {}
    for (inp, o, sense), (sides, held) in char.plan_arcs(cl).items():
        for s in sides:
            states.setdefault(inp, set()).add(char.side_key(s | held))
            classes.setdefault(inp, set()).add(cell.state_class(inp, s | held))
    assert {x: len(v) for x, v in states.items()} == {
        "G0": 3, "P0": 1, "G1": 11, "P1": 5, "G2": 43, "P2": 21, "G3": 171, "P3": 85, "CI": 1}
    assert {x: len(v) for x, v in classes.items()} == {
        "G0": 3, "P0": 1, "G1": 7, "P1": 3, "G2": 7, "P2": 3, "G3": 7, "P3": 3, "CI": 1}
