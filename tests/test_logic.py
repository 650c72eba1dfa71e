"""bupal.logic: expressions, legal states, side states against brute force, Liberty functions, pin swaps."""
import itertools
import tomllib
from pathlib import Path

import pytest

from bupal.logic import CellLogic, evaluate

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(p.parent.name for p in (ROOT / "cells").glob("*/recipe.py"))
CLA2 = ROOT / "tests" / "cases" / "cla2_logic.toml"
# X = A^B over the true rails only: the form that lets repair_timing swap A and B
TRUE_RAIL = {"inputs": {"A": "A_N", "B": "B_N"}, "outputs": {"X": "A ^ B", "X_N": "!(A ^ B)"}}


def cla2():
    with open(CLA2, "rb") as f:
        return CellLogic.from_dict(tomllib.load(f), str(CLA2))


def logics():
    return [CellLogic.from_recipe(c) for c in CELLS] + [cla2()]


def test_cells_found():
    assert {"cpl_xor2_1", "cpl_s2d_1", "cpl_d2s_1"} <= set(CELLS)


@pytest.mark.parametrize("text, levels, want", [
    ("A ^ B", {"A": 1, "B": 0}, 1),
    ("!(A ^ B)", {"A": 1, "B": 0}, 0),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),     # & before |
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, 0),     # ^ before &, as Liberty reads it
    ("!A&B_N | A_N&B", {"A": 0, "A_N": 1, "B": 1, "B_N": 1}, 1),
    ("1 & !0", {}, 1),
])
def test_evaluate(text, levels, want):
    assert evaluate(text, levels) == want


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A B", "A $ B", "A | | B", ")A(", "A ^ 2", "2A", "A)"])
def test_garbled_expression_fails(text):
    with pytest.raises(ValueError, match="cannot read the expression") as e:
        evaluate(text, {"A": 1, "B": 0})
    assert repr(text) in str(e.value) and "\n" not in str(e.value)


def test_unknown_identifier_fails():
    with pytest.raises(ValueError, match=r"'A & C' names C"):
        evaluate("A & C", {"A": 1})
    with pytest.raises(ValueError, match="names C, which is no logical input"):
        CellLogic.from_dict({"inputs": {"A": "A_N"}, "outputs": {"X": "A & C"}})


@pytest.mark.parametrize("logic", [
    {"inputs": {"A": "B", "B": "B_N"}, "outputs": {"X": "A"}},       # a complement named as an input
    {"inputs": {"A": "A_N"}, "outputs": {"A_N": "A"}},               # an output named as an input pin
    {"inputs": {"A": "A N"}, "outputs": {"X": "A"}},
    {"inputs": {}, "outputs": {"X": "1"}},
    {"inputs": {"A": None}},
])
def test_bad_logic_table_fails(logic):
    with pytest.raises(ValueError):
        CellLogic.from_dict(logic)


def test_states_xor2():
    xor2 = CellLogic.from_recipe("cpl_xor2_1")
    assert xor2.legal() == "(A ^ A_N) & (B ^ B_N)"
    every = [dict(zip(xor2.pins, v)) for v in itertools.product((0, 1), repeat=4)]
    legal = [s for s in every if evaluate(xor2.legal(), s)]
    assert len(legal) == 4
    assert sorted(map(sorted, (s.items() for s in xor2.states()))) == sorted(map(sorted, (s.items() for s in legal)))


def test_states_s2d():
    s2d = CellLogic.from_recipe("cpl_s2d_1")
    assert s2d.legal() is None
    assert s2d.states() == [{"A": 0}, {"A": 1}]


def test_when():
    xor2 = CellLogic.from_recipe("cpl_xor2_1")
    assert xor2.when({"B": 1}) == "B&!B_N"
    assert xor2.when({"B": 0, "A": 1}) == "A&!A_N&!B&B_N"
    assert xor2.when({}) is None
    assert CellLogic.from_recipe("cpl_s2d_1").when({"A": 0}) == "!A"
    with pytest.raises(ValueError):
        xor2.when({"A_N": 1})


def brute_force(logic, x, out):
    """Flip x under every assignment of the other inputs; keep those where the output moves."""
    others = [y for y in logic.inputs if y != x]
    found = set()
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = (evaluate(logic.outputs[out], side | {x: v}) for v in (0, 1))
        if low != high:
            found.add((tuple(sorted(side.items())), "positive" if high else "negative"))
    return found


def test_sensitising_against_brute_force_cla2():
    logic = cla2()
    total = 0
    for out in logic.outputs:
        for x in logic.inputs:
            got = [(tuple(sorted(s.state.items())), s.sense) for s in logic.sensitising(x, out)]
            assert len(got) == len(set(got)), (x, out)
            assert set(got) == brute_force(logic, x, out), (x, out)
            total += len(got)
    assert total > 0
    # CI reaches C1 only through P0 = 1, G0 = 0; G1, P1 are free
    ci = logic.sensitising("CI", "C1")
    assert len(ci) == 4 and all(s.state["P0"] == 1 and s.state["G0"] == 0 and s.sense == "positive" for s in ci)
    assert all(s.sense == "negative" for s in logic.sensitising("G1", "C2_N"))


def test_liberty_function_xor2_form():
    xor2 = CellLogic.from_recipe("cpl_xor2_1")
    assert xor2.liberty_function("X") == "(A&B_N | A_N&B) & (A^A_N) & (B^B_N)"


@pytest.mark.parametrize("logic", logics(), ids=lambda lg: lg.source.split()[0])
def test_liberty_function_equals_logic(logic):
    """Logical function on every legal state, 0 on every illegal one, over all 2^n pin states."""
    for out, expr in logic.outputs.items():
        lib = logic.liberty_function(out)
        for values in itertools.product((0, 1), repeat=len(logic.pins)):
            pins = dict(zip(logic.pins, values))
            legal = all(pins[x] != pins[xn] for x, xn in logic.complement.items() if xn)
            want = evaluate(expr, {x: pins[x] for x in logic.inputs}) if legal else 0
            assert evaluate(lib, pins) == want, (out, lib, pins)


@pytest.mark.parametrize("logic", logics(), ids=lambda lg: lg.source.split()[0])
def test_no_swap_keeps_functions(logic):
    for i, j in itertools.combinations(range(len(logic.pins)), 2):
        assert not logic.swap_keeps_functions(i, j), (logic.pins[i], logic.pins[j])
    assert logic.kept_swaps() == []


def test_true_rail_form_fails_swap_check():
    logic = CellLogic.from_dict(TRUE_RAIL)
    true_rail = TRUE_RAIL["outputs"]   # read as functions of the pins A and B only
    assert logic.swap_keeps_functions("A", "B", true_rail)
    assert ("A", "B") in logic.kept_swaps(true_rail)
    assert not logic.swap_keeps_functions("A", "B")   # the two-rail form of the same cell


def test_swap_of_unknown_pin_fails():
    with pytest.raises(ValueError):
        CellLogic.from_dict(TRUE_RAIL).swap_keeps_functions("A", "C")


@pytest.mark.parametrize("form", ["two-rail", "true-rail"])
def test_swap_check_against_substitution(form):
    """The check agrees with evaluating each function with the two pins' levels exchanged."""
    logic = CellLogic.from_dict(TRUE_RAIL)
    functions = {o: logic.liberty_function(o) for o in logic.outputs} if form == "two-rail" else TRUE_RAIL["outputs"]
    for a, b in itertools.combinations(logic.pins, 2):
        kept = all(evaluate(f, pins) == evaluate(f, pins | {a: pins[b], b: pins[a]})
                   for f in functions.values()
                   for pins in (dict(zip(logic.pins, v)) for v in itertools.product((0, 1), repeat=4)))
        assert logic.swap_keeps_functions(a, b, functions) == kept, (a, b)
