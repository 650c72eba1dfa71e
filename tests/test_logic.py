"""bupal.logic: expressions, legal states, side states against brute force, Liberty functions, pin swaps."""
import itertools
import json
import tomllib
from pathlib import Path

import pytest

from bupal.logic import CellLogic, evaluate

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(p.parent.name for p in (ROOT / "cells").glob("*/recipe.py"))
CLA2 = ROOT / "tests" / "cases" / "cla2_logic.toml"
CLA4 = ROOT / "tests" / "cases" / "cla4_logic.toml"
# X = A^B over the true rails only: the form that lets repair_timing swap A and B
TRUE_RAIL = {"inputs": {"A": "A_N", "B": "B_N"}, "outputs": {"X": "A ^ B", "X_N": "!(A ^ B)"}}


def cla2():
    with open(CLA2, "rb") as f:
        return CellLogic.from_dict(tomllib.load(f), str(CLA2))


def cla4():
    with open(CLA4, "rb") as f:
        return CellLogic.from_dict(tomllib.load(f), str(CLA4))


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


def truth(logic, out):
    """The output at every assignment, by the expression evaluator: {values in input order: 0/1}."""
    return {v: evaluate(logic.outputs[out], dict(zip(logic.inputs, v)))
            for v in itertools.product((0, 1), repeat=len(logic.inputs))}


def at(logic, table, levels):
    return table[tuple(levels[x] for x in logic.inputs)]


def brute_support(logic, table):
    """Inputs that move the output under some assignment of the others."""
    found = []
    for x in logic.inputs:
        others = [y for y in logic.inputs if y != x]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            if at(logic, table, side | {x: 0}) != at(logic, table, side | {x: 1}):
                found.append(x)
                break
    return found


def brute_force(logic, x, table, support):
    """Flip x under every assignment of the output's other support inputs, the rest all 0 and all 1
    (the same answer, or the support is wrong); keep those where the output moves."""
    if x not in support:
        return set()
    side_inputs = [y for y in support if y != x]
    outside = [y for y in logic.inputs if y not in support]
    found = set()
    for values in itertools.product((0, 1), repeat=len(side_inputs)):
        side = dict(zip(side_inputs, values))
        moves = set()
        for rest in (0, 1):
            levels = side | {y: rest for y in outside}
            low, high = (at(logic, table, levels | {x: v}) for v in (0, 1))
            moves.add(None if low == high else "positive" if high else "negative")
        assert len(moves) == 1, (x, side)
        if moves != {None}:
            found.add((tuple(sorted(side.items())), moves.pop()))
    return found


def check_against_brute_force(logic):
    total = 0
    for out in logic.outputs:
        table = truth(logic, out)
        support = brute_support(logic, table)
        assert logic.support(out) == support, out
        for x in logic.inputs:
            got = [(tuple(sorted(s.state.items())), s.sense) for s in logic.sensitising(x, out)]
            assert len(got) == len(set(got)), (x, out)
            assert set(got) == brute_force(logic, x, table, support), (x, out)
            held = logic.held(x, out)
            assert set(held) == (set(logic.inputs) - set(support) - {x} if got else set()), (x, out)
            for s in logic.sensitising(x, out):   # the held levels keep the state sensitising
                full = s.state | held
                low, high = (at(logic, table, full | {x: v}) for v in (0, 1))
                assert low != high and s.sense == ("positive" if high else "negative"), (x, out, full)
            total += len(got)
    return total


def test_sensitising_against_brute_force_cla2():
    logic = cla2()
    assert check_against_brute_force(logic) > 0
    assert logic.support("C1") == ["G0", "P0", "CI"]
    # CI reaches C1 only through P0 = 1, G0 = 0; G1 and P1 lie outside C1's support and are held
    # at the levels that let CI through to C2 as well: G1 at 0, P1 at 1
    ci = logic.sensitising("CI", "C1")
    assert [(s.state, s.sense) for s in ci] == [({"G0": 0, "P0": 1}, "positive")]
    assert logic.held("CI", "C1") == {"G1": 0, "P1": 1}
    assert logic.held("CI", "C2") == {}
    assert logic.held("G1", "C1") == {}   # no arc
    assert all(s.sense == "negative" for s in logic.sensitising("G1", "C2_N"))


@pytest.mark.parametrize("z, want", [("A & C", {"C": 1}), ("A | C", {"C": 0}), ("C | !C", {"C": 0})],
                         ids=["one-lets-A-through", "zero-lets-A-through", "no-matter"])
def test_held_first_best_in_both_orders(z, want):
    """C lies outside Y's support: held at the level that lets A reach Z too, whether that level
    comes first (0) or second (1); where no level matters, 0."""
    logic = CellLogic.from_dict({"inputs": {"A": "A_N", "C": "C_N"}, "outputs": {"Y": "A", "Z": z}})
    assert logic.held("A", "Y") == want


def test_support_of_unknown_names_fails():
    logic = cla2()
    with pytest.raises(ValueError, match="'Z' is no output"):
        logic.support("Z")
    with pytest.raises(ValueError, match="'Q' is no logical input"):
        logic.held("Q", "C1")


def test_sensitising_against_brute_force_cla4():
    """The 4-bit carry look-ahead of cpl_cla4_1: counts over each output's support."""
    logic = cla4()
    assert check_against_brute_force(logic) == 904
    copies = {x: set() for x in logic.inputs}
    for x, o in itertools.product(logic.inputs, logic.outputs):
        held = logic.held(x, o)
        copies[x] |= {json.dumps(s.state | held, sort_keys=True) for s in logic.sensitising(x, o)}
    print("\ncpl_cla4_1 logic, support-only side states: copies a input",
          {x: len(c) for x, c in copies.items()}, "total", sum(map(len, copies.values())))
    assert {x: len(c) for x, c in copies.items()} == {
        "G0": 3, "P0": 1, "G1": 11, "P1": 5, "G2": 43, "P2": 21, "G3": 171, "P3": 85, "CI": 1}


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
