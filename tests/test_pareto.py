"""The loop's Pareto set and chosen point."""
import math

import pytest

from bupal import pareto
from bupal.errors import BupalError


def pt(index, delay, energy, static=10, area=10, feasible=True):
    return {"index": index, "feasible": feasible,
            "figures": {"delay_ps": delay, "energy_fj": energy, "static_pa": static, "area_sites": area}}


def ids(points):
    return [p["index"] for p in points]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_in_both_orders(order):
    # 0 faster and leaner: it dominates 1, whichever comes first
    pts = [pt(0, 50.0, 2.00), pt(1, 50.1, 2.01)]
    pts = [pts[i] for i in order]
    assert ids(pareto.front(pts)) == [0]
    assert pareto.choose(pts, 20)["index"] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_trade_off_least_product_in_both_orders(order):
    # 40 x 3.00 = 120.0 against 60 x 1.99 = 119.4: both on the front, 1 chosen
    pts = [pt(0, 40.0, 3.00), pt(1, 60.0, 1.99)]
    pts = [pts[i] for i in order]
    assert ids(pareto.front(pts)) == [0, 1]
    assert pareto.choose(pts, 20)["index"] == 1


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_tie_by_index(order):
    # equal products (50.0 x 2.40 = 60.0 x 2.00 = 120), neither dominates: the lower index wins
    pts = [pt(3, 50.0, 2.40), pt(7, 60.0, 2.00), pt(9, 80.0, 1.60)]
    pts = [pts[i] for i in order]
    assert ids(pareto.front(pts)) == [3, 7, 9]
    assert pareto.choose(pts, 20)["index"] == 3


def test_equal_points_both_kept_lower_index_chosen():
    pts = [pt(5, 50.0, 2.00), pt(2, 50.0, 2.00)]
    assert ids(pareto.front(pts)) == [2, 5]
    assert pareto.choose(pts, 20)["index"] == 2


def test_dominated_in_area_only():
    # same delay, energy and static current; one more site: dominated
    pts = [pt(0, 50.0, 2.00, area=11), pt(1, 50.0, 2.00, area=10)]
    assert ids(pareto.front(pts)) == [1]
    assert pareto.choose(pts, 20)["index"] == 1


def test_dominated_in_static_only():
    pts = [pt(0, 50.0, 2.00, static=101), pt(1, 50.0, 2.00, static=100)]
    assert ids(pareto.front(pts)) == [1]


@pytest.mark.parametrize("key", pareto.OBJECTIVES)
@pytest.mark.parametrize("bad", [math.nan, None, "12", True, math.inf])
def test_garbled_figure_raises(key, bad):
    p = pt(1, 50.0, 2.00)
    p["figures"][key] = bad
    with pytest.raises(BupalError, match=f"#1: figure {key}"):
        pareto.front([pt(0, 60.0, 3.00), p])
    with pytest.raises(BupalError):
        pareto.choose([pt(0, 60.0, 3.00), p], 20)


@pytest.mark.parametrize("key", pareto.OBJECTIVES)
def test_missing_figure_raises(key):
    p = pt(1, 50.0, 2.00)
    del p["figures"][key]
    with pytest.raises(BupalError, match=f"#1: figure {key}"):
        pareto.front([p])


def test_infeasible_never_chosen():
    # the infeasible point would dominate everything and has a NaN: neither matters
    bad = pt(0, 1.0, 0.01, static=0, area=1, feasible=False)
    bad["figures"]["level_mv"] = math.nan
    pts = [bad, pt(1, 50.0, 2.00)]
    assert ids(pareto.front(pts)) == [1]
    assert pareto.choose(pts, 20)["index"] == 1
    assert pareto.choose([bad], 20) is None


def test_area_cap():
    # 0 has the least product but 19 sites; the cap is inclusive
    pts = [pt(0, 40.0, 2.00, area=19), pt(1, 50.0, 2.00, area=18), pt(2, 45.0, 2.10, area=18)]
    assert pareto.choose(pts, 19)["index"] == 0
    assert pareto.choose(pts, 18)["index"] == 2
    assert pareto.choose(pts, 17) is None


def test_product_on_the_rounded_decimals():
    # 0.1 x 0.3 and 0.3 x 0.1 differ in binary floating point order only; as decimals they tie
    pts = [pt(4, 0.3, 0.1, area=2), pt(1, 0.1, 0.3, area=3)]
    assert pareto.product(pts[0]) == pareto.product(pts[1])
    assert pareto.choose(pts, 5)["index"] == 1
