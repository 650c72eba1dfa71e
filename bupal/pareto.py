"""Pareto set and chosen point of the sizing loop, over figures already rounded to their resolution."""
import math
from decimal import Decimal

from .errors import BupalError

# all minimised
OBJECTIVES = ("delay_ps", "energy_fj", "static_pa", "area_sites")


def figure(p, key):
    """One objective of a feasible point; BupalError when missing, not a number, or NaN."""
    v = (p.get("figures") or {}).get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise BupalError(f"candidate #{p['index']}: figure {key} is {v!r}, not a number")
    if math.isnan(v) or math.isinf(v):
        raise BupalError(f"candidate #{p['index']}: figure {key} is {v}")
    return v


def objectives(p):
    return tuple(figure(p, k) for k in OBJECTIVES)


def dominates(a, b):
    """a no worse than b in every objective and better in one."""
    return all(x <= y for x, y in zip(a, b)) and any(x < y for x, y in zip(a, b))


def front(points):
    """The feasible points that no feasible point dominates, by candidate index.

    points: [{"index": int, "feasible": bool, "figures": {objective: value}}]
    """
    feasible = [(p, objectives(p)) for p in points if p["feasible"]]
    out = [p for p, f in feasible if not any(dominates(g, f) for _, g in feasible)]
    return sorted(out, key=lambda p: p["index"])


def product(p):
    """delay x energy, exact on the rounded decimals (ps fJ)."""
    return Decimal(str(figure(p, "delay_ps"))) * Decimal(str(figure(p, "energy_fj")))


def choose(points, area_cap):
    """The Pareto point of least delay x energy within area_cap sites, ties by candidate index; None if none."""
    within = [p for p in front(points) if figure(p, "area_sites") <= area_cap]
    return min(within, key=lambda p: (product(p), p["index"]), default=None)
