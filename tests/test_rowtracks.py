"""Nets over the cuts of a row, worked out on three modules."""
import pytest

from bupal import rowtracks
from bupal.errors import BupalError

# a -- b -- c: net x joins a and c, y joins a and b, z lies in c alone
MODS = {"a": ["x", "y"], "b": ["y"], "c": ["x", "z"]}


def test_most_by_hand():
    assert rowtracks.most(MODS, ["a", "b", "c"]) == 2     # x and y over the a|b gap
    assert rowtracks.most(MODS, ["b", "a", "c"]) == 1     # y ends at a, where x starts
    assert rowtracks.most(MODS, ["a", "c", "b"]) == 2     # x and y over the a|c gap, y on over c


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_most_same_both_ways(order):
    assert rowtracks.most(MODS, order) == 2


def test_least_finds_the_better_order():
    count, order = rowtracks.least(MODS, seed=1, swaps=200)
    assert count == 1 and rowtracks.most(MODS, order) == 1


def test_unknown_module_fails():
    with pytest.raises(BupalError, match=r"differ in \['c', 'd'\]"):
        rowtracks.most(MODS, ["a", "b", "d"])


def test_transfer_circuit_matches_the_schematic_modules():
    mods = rowtracks.transfer()
    assert len(mods) == 14
    assert mods["c4"] == ["tt4", "tt4n", "CI", "CI_N", "gg4", "gg4n"]
    assert mods["g2"] == ["t1", "t1n", "G0", "G0_N", "G1", "G1_N", "gg2", "gg2n"]
