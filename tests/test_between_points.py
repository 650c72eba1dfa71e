"""cpl_s2d_1's shipped Liberty read between its index points as OpenSTA reads it, against ngspice on
the extracted netlist: each delay and transition within 5% or 2 ps."""
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bupal import libread, spice
from bupal.char import pool_size

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {c["name"]: c for c in spice.corners()}
CELL = "cpl_s2d_1"
BOUND_PCT, BOUND_PS = 5.0, 2.0
# (20-80% input slew ns, load pF on each rail): where Y_N's fall transition turns from load-set to
# input-slew-set at typ_1p20V_25C
BEND_POINTS = ((0.19, 0.025), (0.6, 0.08))
T1 = 0.2                # ns, A's first edge
# 5 ps steps: within 0.48 ps, a quarter of the bound, of 1 ps steps at all 74 points (typ, 10x9 grid)
STEP_PS = 5
# (A edge, output, output edge): Y follows A, Y_N is its complement
EDGES = (("rise", "Y", "rise"), ("rise", "Y_N", "fall"), ("fall", "Y", "fall"), ("fall", "Y_N", "rise"))


def within(lib_ps, sim_ps):
    return abs(lib_ps - sim_ps) <= max(BOUND_PS, BOUND_PCT / 100 * abs(sim_ps))


@pytest.mark.parametrize("lib_ps, sim_ps, ok", [
    (105.0, 100.0, True), (105.01, 100.0, False), (95.0, 100.0, True), (94.99, 100.0, False),
    (22.0, 20.0, True), (22.01, 20.0, False), (18.0, 20.0, True), (17.99, 20.0, False),
])
def test_bound_at_and_just_past_each_limit(lib_ps, sim_ps, ok):
    assert within(lib_ps, sim_ps) is ok


def shipped(corner):
    return libread.read(ROOT / "views" / "lib" / f"bupal_{corner}.lib")


def centres(lib):
    """The middle of every cell of cpl_s2d_1's table grid."""
    t = lib.cells[CELL].pins["Y"].timings[0].tables["cell_rise"]
    return [((a + b) / 2, (c + d) / 2) for a, b in zip(t.index_1, t.index_1[1:])
            for c, d in zip(t.index_2, t.index_2[1:])]


def arc(lib, pin, o_edge):
    """(delay table, transition table) of A -> pin for one output edge: one timing group, no when."""
    timings = [t for t in lib.cells[CELL].pins[pin].timings if t.related_pin == "A"]
    assert len(timings) == 1, f"{CELL} {pin}: {len(timings)} timing groups from A"
    return timings[0].tables[f"cell_{o_edge}"], timings[0].transitions[f"{o_edge}_transition"]


def node(out, k):
    return f"{out.lower().replace('_', '')}{k}"


def window(lib, point):
    """ns from A's edge until every output has settled, by the tables under test: the ramp, the delay
    and three transitions, rounded up to a power of two so that points share decks. An output not
    settled by then fails the run."""
    slew, load = point
    w = 1.0
    for _, pin, o_edge in EDGES:
        delay, transition = arc(lib, pin, o_edge)
        w = max(w, slew / 0.6 + delay.lookup(slew, load) + 3 * transition.lookup(slew, load))
    return 2.0 ** math.ceil(math.log2(w))


def deck(corner, points, gap, net):
    """One copy a point: A a straight ramp rising at T1 and falling gap later, each rail loaded alike;
    ngspice's own measures, echoed."""
    vdd = corner["vdd"]
    lines = [f"* {CELL} at {len(points)} points between its index points"] + spice.corner_lines(corner)
    lines += [f".include {net}", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    meas, names, t2 = [], [], T1 + gap
    for k, (slew, load) in enumerate(points):
        r = slew / 0.6                                 # 0-100% of a 20-80% straight ramp
        lines += [f"Va{k} a{k} 0 pwl(0 0 {T1}n 0 {T1 + r:.6f}n {vdd} {t2}n {vdd} {t2 + r:.6f}n 0)",
                  f"X{k} a{k} y{k} yn{k} vdd vss {CELL}", f"Cy{k} y{k} 0 {load}p", f"Cyn{k} yn{k} 0 {load}p"]
        for a_edge, out, o_edge in EDGES:
            n = node(out, k)
            name = f"{k}_{a_edge}_{n}"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if o_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            meas += [f"meas tran delay_{name} trig v(a{k}) val={vdd / 2} {a_edge}=1 targ v({n}) val={vdd / 2} {o_edge}=1",
                     f"meas tran slew_{name} trig v({n}) val={lo} {o_edge}=1 targ v({n}) val={hi} {o_edge}=1"]
            names += [f"delay_{name}", f"slew_{name}"]
        # each output settled before the next edge of A and at the end
        for n in (node("Y", k), node("Y_N", k)):
            for when, t in (("before", t2 - 0.001), ("end", t2 + gap - 0.001)):
                meas.append(f"meas tran {when}_{n} find v({n}) at={t:.3f}n")
                names.append(f"{when}_{n}")
    lines += [".control", "set num_threads=1", f"tran {STEP_PS}p {t2 + gap:.3f}n"] + meas
    lines += [f'echo "{n} = $&{n}"' for n in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


SIMULATED = {}


def simulate(corner, points, gap, folder):
    """{(point, A edge, output): (delay ps, transition ps)} by ngspice, one deck."""
    net = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert net.is_file(), f"{net} missing: the build stage makes it"
    vdd = CORNERS[corner]["vdd"]
    text, names = deck(CORNERS[corner], points, gap, net)
    got = spice.figures(spice.run(text, folder), names, str(folder))
    for k in range(len(points)):
        for n, before, end in ((node("Y", k), vdd, 0.0), (node("Y_N", k), 0.0, vdd)):
            for when, want in (("before", before), ("end", end)):
                assert abs(got[f"{when}_{n}"] - want) <= 0.02 * vdd, \
                    f"{corner} {points[k]}: {n} at {got[f'{when}_{n}']:.3f} V {when}, not settled in {gap} ns"
    return {(p, a_edge, out): tuple(got[f"{what}_{k}_{a_edge}_{node(out, k)}"] * 1e12 for what in ("delay", "slew"))
            for k, p in enumerate(points) for a_edge, out, _ in EDGES}


def simulated(corner, tmp_root):
    """Every corner's points at the first call: a deck for each window, one ngspice process a deck.
    A failed run fails every case that reads it."""
    if not SIMULATED:
        try:
            jobs = {}
            for c in CORNERS:
                lib = shipped(c)
                for p in list(BEND_POINTS) + centres(lib):
                    jobs.setdefault((c, window(lib, p)), []).append(p)
            with ThreadPoolExecutor(pool_size()) as pool:
                runs = {(c, gap): pool.submit(simulate, c, pts, gap, tmp_root / f"between_{c}_{gap:g}ns")
                        for (c, gap), pts in jobs.items()}
            got = {c: {} for c in CORNERS}
            for (c, _), r in runs.items():
                got[c].update(r.result())
            SIMULATED.update(got)
        except Exception as e:
            SIMULATED["failed"] = e
    if "failed" in SIMULATED:
        raise SIMULATED["failed"]
    return SIMULATED[corner]


def misses(corner, points, tmp_root):
    """Lines for every delay and transition at points that lies past the bound."""
    lib, sim = shipped(corner), simulated(corner, tmp_root)
    out = []
    for slew, load in points:
        for a_edge, pin, o_edge in EDGES:
            for what, table, s in zip(("delay", "transition"), arc(lib, pin, o_edge), sim[((slew, load), a_edge, pin)]):
                v = table.lookup(slew, load) * 1e3
                if not within(v, s):
                    out.append(f"A {a_edge} -> {pin} {o_edge} {what} at {slew:g} ns, {load:g} pF: "
                               f"Liberty {v:.1f} ps, ngspice {s:.1f} ps ({(v - s) / s * 100:+.1f}%)")
    return out


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("slew, load", BEND_POINTS, ids=[f"{s}ns-{c}pF" for s, c in BEND_POINTS])
def test_bend_points(corner, slew, load, tmp_path_factory):
    bad = misses(corner, [(slew, load)], tmp_path_factory.getbasetemp())
    assert not bad, "; ".join(bad)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_grid_cell_centres(corner, tmp_path_factory):
    bad = misses(corner, centres(shipped(corner)), tmp_path_factory.getbasetemp())
    assert not bad, f"{len(bad)} past the bound: " + "; ".join(bad)


@pytest.mark.parametrize("point, gap, error, says", [
    ((0.0186, 0.04), 0.5, AssertionError, "y0 at 1.0[0-9]* V before, not settled"),   # past 80%, short of 98%
    ((0.0186, 0.3), 1.0, spice.CharError, "out of interval"),                        # short of 80%: no transition
])
def test_a_window_too_short_fails(tmp_path, point, gap, error, says):
    with pytest.raises(error, match=says):
        simulate("typ_1p20V_25C", [point], gap, tmp_path / "short")


def test_window_rounds_up_to_a_power_of_two():
    lib = shipped("typ_1p20V_25C")
    assert window(lib, (0.0186, 0.001)) == 1.0
    w = window(lib, (2.5, 0.3))
    assert w >= 2.5 / 0.6 and math.log2(w) == int(math.log2(w))


def test_lookup_against_opensta(tmp_path):
    """Every table of A -> Y_N at the first bend point: libread's lookup against OpenSTA's report_dcalc."""
    corner = "typ_1p20V_25C"
    lib_path = ROOT / "views" / "lib" / f"bupal_{corner}.lib"
    slew, load = BEND_POINTS[0]
    (tmp_path / "top.v").write_text(f"module top (a, y, yn);\n  input a;\n  output y, yn;\n"
                                    f"  {CELL} u (.A(a), .Y(y), .Y_N(yn));\nendmodule\n")
    (tmp_path / "dcalc.tcl").write_text(
        f"read_liberty {lib_path}\nread_verilog top.v\nlink_design top\n"
        f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports {{y yn}}]\n"
        f"report_dcalc -from u/A -to u/Y_N -digits 6\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    got = [float(l.split("=")[1]) for l in p.stdout.splitlines() if l.startswith("Table value =")]
    # report_dcalc: A rise (Y_N fall delay, then its transition), then A fall
    want = [t.lookup(slew, load) for o_edge in ("fall", "rise") for t in arc(shipped(corner), "Y_N", o_edge)]
    assert got == pytest.approx(want, abs=2e-6), p.stdout
