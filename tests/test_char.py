"""bupal.spice and bupal.char over stand-in runs and figures."""
import itertools
import json
import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fakes import fake_ngspice as install_ngspice
from test_logic import check_against_brute_force

from bupal import char, liberty, spice
from bupal.logic import CellLogic
from bupal.recipes import load_recipe
from bupal.spice import CharError

ROOT = Path(__file__).resolve().parent.parent
T = [0.0, 1.0, 2.0, 3.0, 4.0]
RISE = [0.0, 0.3, 0.9, 1.2, 1.2]       # crosses 0.6 V rising at t = 1.5
FALL = [1.2, 1.2, 0.9, 0.3, 0.0]       # crosses 0.6 V falling at t = 2.5


def test_cross_rising_and_falling():
    assert spice.cross(T, RISE, 0.6, +1) == pytest.approx(1.5)
    assert spice.cross(T, FALL, 0.6, -1) == pytest.approx(2.5)


def test_cross_edges_not_confused():
    # a rising waveform has no falling crossing, and the reverse
    with pytest.raises(CharError, match="never crosses 0.6 V falling"):
        spice.cross(T, RISE, 0.6, -1)
    with pytest.raises(CharError, match="never crosses 0.6 V rising"):
        spice.cross(T, FALL, 0.6, +1)
    # a pulse: the rising and the falling crossing are different times
    pulse = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert spice.cross(T, pulse, 0.6, +1) == pytest.approx(0.5)
    assert spice.cross(T, pulse, 0.6, -1) == pytest.approx(2.5)


def test_cross_never_fails():
    short = [0.0, 0.3, 0.5999, 0.5, 0.0]   # tops out 0.1 mV below the level
    with pytest.raises(CharError, match="never crosses"):
        spice.cross(T, short, 0.6, +1)
    with pytest.raises(CharError, match="never crosses"):
        spice.cross(T, [0.6] * 5, 0.6, +1)          # sits on the level, never crosses it


def test_cross_just_at_the_level_passes():
    touch = [0.0, 0.3, 0.6, 0.3, 0.0]               # reaches the level in one sample
    assert spice.cross(T, touch, 0.6, +1) == pytest.approx(2.0)
    assert spice.cross(T, [1.2, 0.9, 0.6, 0.9, 1.2], 0.6, -1) == pytest.approx(2.0)


def test_cross_after():
    pulse = [0.0, 1.2, 0.0, 1.2, 0.0]
    assert spice.cross(T, pulse, 0.6, +1, after=1.0) == pytest.approx(2.5)
    with pytest.raises(CharError, match="after 3"):
        spice.cross(T, pulse, 0.6, +1, after=3.0)


def test_cross_before_after_not_returned():
    # the only rising crossing (t = 0.5) lies before `after` = 0.7, in the sample step that holds it
    with pytest.raises(CharError, match="never crosses"):
        spice.cross(T, [0.0, 1.2, 1.2, 1.2, 1.2], 0.6, +1, after=0.7)


def test_cross_last_either_way_inside_a_window():
    pulse = [0.0, 1.2, 0.0, 1.2, 0.0]      # crossings at 0.5 (rise), 1.5 (fall), 2.5 (rise), 3.5 (fall)
    assert spice.cross(T, pulse, 0.6, 0, 0.0, before=4.0, last=True) == pytest.approx(3.5)
    assert spice.cross(T, pulse, 0.6, 0, 0.0, before=3.0, last=True) == pytest.approx(2.5)
    assert spice.cross(T, pulse, 0.6, 0, 0.0, before=3.0) == pytest.approx(0.5)
    assert spice.cross(T, pulse, 0.6, -1, 0.0, before=3.0, last=True) == pytest.approx(1.5)
    # the window's end lies inside the step that holds the crossing
    with pytest.raises(CharError, match="either way after 3 and before 3.4"):
        spice.cross(T, pulse, 0.6, 0, 3.0, before=3.4, last=True)


def test_at_takes_the_last_sample_at_or_before():
    assert spice.at(T, RISE, 1.0) == 0.3
    assert spice.at(T, RISE, 1.9) == 0.3
    assert spice.at(T, RISE, 9.0) == 1.2
    with pytest.raises(CharError, match="no sample at or before -1"):
        spice.at(T, RISE, -1.0)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_near_rail_at_the_share_and_just_past(vdd):
    assert spice.near_rail(vdd * 0.9, 1, vdd) and not spice.near_rail(vdd * 0.9 - 1e-4, 1, vdd)
    assert spice.near_rail(vdd * 0.01, 0, vdd, 0.01) and not spice.near_rail(vdd * 0.01 + 1e-4, 0, vdd, 0.01)


TRI_T = [0.0, 0.5, 1.0, 1.5, 2.0]
TRI_Y = [0.0, 1.0, 2.0, 1.0, 0.0]        # triangle, base 2, height 2: area 2


def test_integrate_triangle():
    assert spice.integrate(TRI_T, TRI_Y, 0.0, 2.0) == pytest.approx(2.0)
    # half the triangle, and a window between samples: 2 - 2 x (0.25 x 0.5 / 2)
    assert spice.integrate(TRI_T, TRI_Y, 0.0, 1.0) == pytest.approx(1.0)
    assert spice.integrate(TRI_T, TRI_Y, 0.25, 1.75) == pytest.approx(2.0 - 2 * 0.25 * 0.5 / 2)


@pytest.mark.parametrize("t0, t1", [(-0.1, 1.0), (1.0, 2.1), (3.0, 4.0), (1.0, 1.0), (1.5, 0.5)])
def test_integrate_window_outside_fails(t0, t1):
    with pytest.raises(CharError, match="integration window"):
        spice.integrate(TRI_T, TRI_Y, t0, t1)


GOOD = " time v(x) i(vdd)\n 0.0 0.0 -1e-12\n 1e-12 0.6 -2e-12\n"


def test_read_wrdata_good(tmp_path):
    (tmp_path / "out.txt").write_text(GOOD)
    cols = spice.read_wrdata(tmp_path / "out.txt")
    assert cols == {"time": [0.0, 1e-12], "v(x)": [0.0, 0.6], "i(vdd)": [-1e-12, -2e-12]}
    with pytest.raises(CharError, match="vector v\\(y\\) missing"):
        spice.vector(cols, "v(y)")


@pytest.mark.parametrize("text, says", [
    (None, "no waveform file"),
    ("", "empty waveform file"),
    ("\n\n", "empty waveform file"),
    (" time v(x)\n", "no values under the header"),
    (" time v(x) i(vdd)\n 0.0 0.0 -1e-12\n 1e-12 0.6\n", "2 values, header has 3"),
    (" time v(x) i(vdd)\n 0.0 0.0 -1e-12\n 1e-12 0.6 -2e-12 7\n", "4 values, header has 3"),
    (" time v(x) i(vdd)\n 0.0 0.0 -1e-12\n 1e-12 0.6 -2e-1x2\n", "not a number"),
    # ngspice writes nan or inf where a run diverged; neither is a figure
    (" time v(x) i(vdd)\n 0.0 0.0 -1e-12\n 1e-12 nan -2e-12\n", "not a number"),
    (" time v(x) i(vdd)\n 0.0 0.0 -1e-12\n 1e-12 0.6 inf\n", "not a number"),
    # one name twice would merge two columns into one list of twice the length
    (" time v(x) v(x)\n 0.0 0.0 0.1\n 1e-12 0.6 0.7\n", "v(x)"),
], ids=["missing", "empty", "blank", "header-only", "short-row", "long-row", "garbled", "nan", "inf",
        "name-twice"])
def test_read_wrdata_fails(tmp_path, text, says):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=re.escape(says)):
        spice.read_wrdata(path)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """spice.run over a stand-in that prints a log, writes out.txt (or not) and exits with rc."""
    install_ngspice(tmp_path, monkeypatch, 'cat "$FAKE_LOG"\n[ -n "$FAKE_OUT" ] && cp "$FAKE_OUT" out.txt\nexit "$FAKE_RC"\n')

    def run(log, out=GOOD, rc=0):
        (tmp_path / "fake.log").write_text(log)
        monkeypatch.setenv("FAKE_LOG", str(tmp_path / "fake.log"))
        monkeypatch.setenv("FAKE_RC", str(rc))
        if out is None:
            monkeypatch.setenv("FAKE_OUT", "")
        else:
            (tmp_path / "fake.out").write_text(out)
            monkeypatch.setenv("FAKE_OUT", str(tmp_path / "fake.out"))
        return spice.run_waves("* stand-in deck\n.end\n", tmp_path / "run")
    return run


def test_run_stand_in_passes(fake_ngspice, tmp_path):
    cols = fake_ngspice("Note: No compatibility mode selected!\nNo. of Data Rows : 2\n")
    assert cols["v(x)"] == [0.0, 0.6]
    assert (tmp_path / "run" / ".spiceinit").is_file() and (tmp_path / "run" / "deck.sp").is_file()


@pytest.mark.parametrize("log, out, rc, says", [
    ("ERROR: fatal error in ngspice, exit(1)\n", GOOD, 1, "ngspice exited 1"),
    ("", GOOD, 139, "ngspice exited 139"),
    ("Error: no such vector zz\n  in term: v(zz)\n", GOOD, 0, "Error: no such vector zz"),
    ("Error: unknown subckt: x1 a 0 nosuch\n", GOOD, 0, "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-21: trouble with node x\n",
     GOOD, 0, "Timestep too small"),
    ("Note: No compatibility mode selected!\n", None, 0, "no waveform file"),
    ("Note: No compatibility mode selected!\n", "", 0, "empty waveform file"),
    # ngspice 45 drops a garbled element line with a warning and exits 0 (rc 0 seen on this machine)
    ("Warning: 'c1 x 0' is not a valid capacitor instance line, ignored!\n", GOOD, 0, "ignored"),
], ids=["exit-1", "exit-139", "error-line", "unknown-subckt", "timestep", "no-output", "empty-output",
        "line-ignored"])
def test_run_fails(fake_ngspice, log, out, rc, says):
    with pytest.raises(CharError, match=re.escape(says)):
        fake_ngspice(log, out, rc)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice: not on PATH"):
        spice.run_waves("* deck\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("keys, want", [
    ({"s0": 100.0, "s1": 50.0}, ["s0"]),              # slowest first
    ({"s0": 50.0, "s1": 100.0}, ["s1"]),              # slowest last
    ({"s0": 50.0, "s1": 100.0, "s2": 70.0}, ["s1"]),  # slowest in the middle
    ({"s0": 100.0, "s1": 100.0}, ["s0", "s1"]),       # tie: both, in their given order
    ({"s1": 100.0, "s0": 100.0}, ["s1", "s0"]),
    ({"s0": 95.1, "s1": 100.0}, ["s0", "s1"]),        # within 5%
    ({"s0": 100.0, "s1": 94.9}, ["s0"]),              # just past 5%
    ({"s0": 94.9, "s1": 100.0, "s2": 95.1}, ["s1", "s2"]),
    ({"s0": 42.0}, ["s0"]),
])
def test_choose_states(keys, want):
    assert char.choose_states(keys) == want


@pytest.mark.parametrize("keys", [
    {"s0": 100.0, "s1": math.nan},
    {"s0": math.nan, "s1": 100.0},
    {"s0": 100.0, "s1": 0.0},
    {"s0": None, "s1": 100.0},
    {"s0": 100.0, "s1": -3.0},
    {},
], ids=["nan-last", "nan-first", "zero", "missing", "negative", "none-at-all"])
def test_choose_states_fails(keys):
    with pytest.raises(CharError):
        char.choose_states(keys)


def test_pointwise_max():
    a = [[1.0, 5.0, 2.0], [3.0, 2.0, 9.0]]
    b = [[2.0, 4.0, 2.0], [1.0, 6.0, 8.0]]
    want = [[2.0, 5.0, 2.0], [3.0, 6.0, 9.0]]
    assert char.pointwise_max([a, b]) == want
    assert char.pointwise_max([b, a]) == want
    assert char.pointwise_max([a]) == a


# C and C_N each drive a gate that no output sees; Y = A through two inverters
UNUSED = {"inputs": {"A": "A_N", "C": "C_N"}, "outputs": {"Y": "A"}}
UNUSED_NET = """* stand-in cell for the characteriser's plan: C drives a gate no output sees
.subckt tst A A_N C C_N Y VDD VSS
XN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 n A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XN2 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 Y n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XD1 VSS A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD2 VSS C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD3 VSS C_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends tst
"""
TYP = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def test_unused_input_has_no_sensitising_state():
    logic = CellLogic.from_dict(UNUSED)
    assert check_against_brute_force(logic) == 1
    assert logic.support("Y") == ["A"]
    assert logic.sensitising("C", "Y") == []
    # C lies outside Y's support: A's arc has one state, with C held at 0
    assert [(s.state, s.sense) for s in logic.sensitising("A", "Y")] == [({}, "positive")]
    assert logic.held("A", "Y") == {"C": 0}


def test_grid_from_the_recipe_or_the_library():
    assert char.grid(SimpleNamespace()) == (char.SLEW_NS, char.LOAD_PF)
    assert char.grid(SimpleNamespace(GRID={"slew_ns": [0.0186, 0.19, 2.5]})) == ((0.0186, 0.19, 2.5), char.LOAD_PF)
    assert char.grid(load_recipe("cpl_s2d_1"))[0] != char.SLEW_NS


@pytest.mark.parametrize("grid", [{"slew_ns": [0.0186, 0.3, 0.3, 2.5]}, {"slew_ns": [0.0186, 0.3, 0.19]},
                                  {"load_pf": [0.0, 0.01]}, {"load_pf": [-0.001, 0.01]}, {"load_pf": []}])
def test_grid_not_rising_or_not_positive_fails(grid):
    with pytest.raises(CharError, match="not positive and rising"):
        char.grid(SimpleNamespace(GRID=grid))


def test_unused_input_gets_no_arc(tmp_path, monkeypatch):
    """The whole characteriser over small decks (one grid point): C gets pin capacitance and
    no arc, no run switches it, and A's arc has one state (C held at 0), so nothing is screened."""
    logic = CellLogic.from_dict(UNUSED)
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace(GRID={"slew_ns": [0.08], "load_pf": [0.01]}))
    monkeypatch.setattr(CellLogic, "from_recipe", classmethod(lambda cls, name: logic))
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "tst.spice").write_text(UNUSED_NET)
    ran = []
    real_run_all = char.run_all
    monkeypatch.setattr(char, "run_all", lambda jobs, workers: ran.extend(jobs) or real_run_all(jobs, workers))

    data = char.characterise(["tst"], TYP, tmp_path, workers=1)["tst"]
    assert list(data["arcs"]) == ["A>Y>positive"]
    arc = data["arcs"]["A>Y>positive"]
    assert arc["sides"] == [{}] and arc["held"] == {"C": 0} and arc["screened"] is None
    assert arc["kept"] == {"rise": [{}], "fall": [{}]}
    edges = [j for j in ran if j["kind"] == "edge"]
    assert {j["inp"] for j in edges} == {"A"} and not any("screen" in j["folder"] for j in edges)
    assert [m["side"] for j in edges for m in j["copies"]] == [{"C": 0}]
    assert {j["inp"] for j in ran if j["kind"] == "cap"} == {"A", "C"}
    assert set(data["caps"]) == {"A", "A_N", "C", "C_N"} and all(min(c) > 0 for c in data["caps"].values())
    assert len(data["leakage"]) == 4

    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "tst.lef").write_text("MACRO tst\n  SIZE 1.44 BY 3.78 ;\nEND tst\n")
    liberty.write(tmp_path / "tst.lib", TYP, {"tst": data}, tmp_path / "lef")
    lib = (tmp_path / "tst.lib").read_text()
    assert "pin (C) {" in lib and "pin (C_N) {" in lib
    assert not re.search(r'related_pin : "C(_N)?"', lib)
    assert len(re.findall(r'related_pin : "A(_N)?"', lib)) == 4   # timing and power, both rails
    print(f"\nunused input C of a stand-in cell, {TYP['name']}: arcs {list(data['arcs'])}; "
          f"C rise cap {data['caps']['C'][0] * 1e3:.3f} fF, no arc")


# screening per output edge: C=0 rise 100 ps, fall 50 ps; C=1 rise 60 ps, fall 90 ps
SLOW_RISE = {"rise": 0.100, "fall": 0.050}
SLOW_FALL = {"rise": 0.060, "fall": 0.090}


def at_both(f):
    """A state's figures {edge: ns} as the same delay at both screening points."""
    return {e: [d, d] for e, d in f.items()}


def test_choose_per_edge_keeps_each_edges_slowest():
    for a, b in ((SLOW_RISE, SLOW_FALL), (SLOW_FALL, SLOW_RISE)):
        kept = char.choose_per_edge({"c0": at_both(a), "c1": at_both(b)})
        assert kept == {"rise": ["c0" if a is SLOW_RISE else "c1"], "fall": ["c1" if a is SLOW_RISE else "c0"]}
    assert char.choose_per_edge({"c0": at_both(SLOW_RISE), "c1": at_both(SLOW_RISE)}) == \
        {"rise": ["c0", "c1"], "fall": ["c0", "c1"]}
    with pytest.raises(CharError):
        char.choose_per_edge({"c0": at_both(SLOW_RISE), "c1": {"rise": [0.1, 0.1]}})


# delays (ps) at the light point (fastest slew, lightest load) and the heavy one (slowest slew, heaviest load)
@pytest.mark.parametrize("keys, want", [
    ({"s1": [100.0, 2000.0], "s2": [200.0, 1850.0]}, ["s1", "s2"]),   # each the slowest at one point
    ({"s2": [200.0, 1850.0], "s1": [100.0, 2000.0]}, ["s2", "s1"]),
    ({"s0": [95.0, 500.0], "s1": [100.0, 1000.0]}, ["s0", "s1"]),     # light: at 5%
    ({"s0": [94.9, 500.0], "s1": [100.0, 1000.0]}, ["s1"]),           # light: just past 5%
    ({"s1": [100.0, 1000.0], "s0": [94.9, 500.0]}, ["s1"]),
    ({"s0": [50.0, 1900.0], "s1": [100.0, 2000.0]}, ["s0", "s1"]),    # heavy: at 5%
    ({"s0": [50.0, 1899.9], "s1": [100.0, 2000.0]}, ["s1"]),          # heavy: just past 5%
    ({"s1": [100.0, 2000.0], "s0": [50.0, 1899.9]}, ["s1"]),
    ({"s0": [94.9, 1899.9], "s1": [100.0, 2000.0], "s2": [99.0, 10.0]}, ["s1", "s2"]),
    ({"s0": [42.0, 420.0]}, ["s0"]),
])
def test_choose_at_points(keys, want):
    assert char.choose_at_points(keys) == want


@pytest.mark.parametrize("keys", [
    {"s0": [100.0, 2000.0], "s1": [200.0]},
    {"s0": [100.0], "s1": [200.0, 1850.0]},
    {"s0": [100.0, 2000.0], "s1": [200.0, None]},
    {"s0": [None, 2000.0], "s1": [200.0, 1850.0]},
    {"s0": [100.0, 2000.0], "s1": [200.0, math.nan]},
    {"s0": [math.nan, 2000.0], "s1": [200.0, 1850.0]},
    {"s0": [100.0, 2000.0], "s1": [200.0, "1850"]},
    {"s0": [100.0, 2000.0], "s1": [0.0, 1850.0]},
    {"s0": [100.0, -2000.0], "s1": [200.0, 1850.0]},
    {"s0": [100.0, 2000.0], "s1": 200.0},
    {"s0": [100.0, 2000.0], "s1": None},
    {"s0": [], "s1": []},
    {},
], ids=["short-last", "short-first", "none-heavy", "none-light", "nan-heavy", "nan-light", "text", "zero",
        "negative", "no-list", "missing", "no-points", "none-at-all"])
def test_choose_at_points_fails(keys):
    with pytest.raises(CharError):
        char.choose_at_points(keys)


def test_arc_tables_fails_on_a_state_not_measured():
    with pytest.raises(CharError, match="no table"):
        char.arc_tables({}, {"rise": ["c0"], "fall": ["c0"]})


# Y = A & (B ^ C): A's arc has two side states of one sense, {B: 0, C: 1} and {B: 1, C: 0}
PER_EDGE = {"inputs": {"A": "A_N", "B": "B_N", "C": "C_N"}, "outputs": {"Y": "A & (B ^ C)"}}
PER_EDGE_NET = """.subckt tst A A_N B B_N C C_N Y VDD VSS
XN1 Y A n VSS sg13_lv_nmos w=0.5u l=0.13u
XN2 n B C VSS sg13_lv_nmos w=0.5u l=0.13u
XN3 n B_N C_N VSS sg13_lv_nmos w=0.5u l=0.13u
XN4 Y A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends tst
"""


@pytest.mark.parametrize("c0, c1", [(SLOW_RISE, SLOW_FALL), (SLOW_FALL, SLOW_RISE), (SLOW_RISE, SLOW_RISE)],
                         ids=["slow-rise-first", "slow-fall-first", "equal"])
def test_characterise_screens_per_output_edge(tmp_path, monkeypatch, c0, c1):
    """The whole characteriser over stand-in figures: each edge's tables come from its own slowest
    state, and the arc's when covers both."""
    figure = {json.dumps({"B": 1, "C": 0}): c0, json.dumps({"B": 0, "C": 1}): c1}
    arc, ran = stand_in_characterise(tmp_path, monkeypatch, figure, [0.08, 0.3], [0.01, 0.04])
    want = {e: max(c0[e], c1[e]) for e in char.EDGES}
    assert arc["tables"]["delay_rise"] == [[want["rise"]] * 2] * 2
    assert arc["tables"]["delay_fall"] == [[want["fall"]] * 2] * 2
    assert sorted(map(char.side_key, arc["sides"])) == sorted(figure)
    for e in char.EDGES:
        assert {char.side_key(st): d for st, d in arc["screened"][e]} == {k: [f[e]] * 2 for k, f in figure.items()}
        assert {char.side_key(st) for st in arc["kept"][e]} == {k for k, f in figure.items() if f[e] == want[e]}
    screen = [j for j in ran if "screen_A" in j["folder"]]
    assert len(screen) == 1 and len(screen[0]["copies"]) == 4   # two states at two grid points
    # tables: one transient for each kept state and slew row, a copy a load
    rows = [j for j in ran if "row_A_" in j["folder"]]
    kept = {char.side_key(st) for e in char.EDGES for st in arc["kept"][e]}
    got = [(char.side_key({k: v for k, v in m["side"].items() if k in "BC"}), m["si"], m["li"])
           for j in rows for m in j["copies"]]
    assert sorted(got) == sorted((k, si, li) for k in kept for si in (0, 1) for li in (0, 1))
    assert all(len({(m["si"], char.side_key(m["side"])) for m in j["copies"]}) == 1 for j in rows)

def stand_in_characterise(tmp_path, monkeypatch, figure, slews, loads, skip=None):
    """characterise over PER_EDGE with stand-in runs: A's delays from figure {side key: {edge: ns}}
    or {edge: [ns at the first grid point, ns at every other]}, any other 10 ps; skip: a
    (side key, slew i, load j) that measures nothing."""
    logic = CellLogic.from_dict(PER_EDGE)
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace(GRID={"slew_ns": slews, "load_pf": loads}))
    monkeypatch.setattr(CellLogic, "from_recipe", classmethod(lambda cls, name: logic))
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "tst.spice").write_text(PER_EDGE_NET)
    ran = []
    monkeypatch.setattr(char, "run_all", lambda jobs, workers: ran.extend(jobs) or [None] * len(jobs))
    monkeypatch.setattr(char, "measure_leak", lambda job, cols, cell: [(st, 1.0) for st in job["states"]])
    monkeypatch.setattr(char, "measure_cap", lambda job, cols, cell: {p: (1e-3, 1e-3) for p in cell.rails(job["inp"])})
    # the stand-in figures part states that PER_EDGE_NET switches alike: each state its own class
    monkeypatch.setattr(char.Cell, "state_class", lambda self, inp, side: char.side_key(side))

    def edges(job, cols, cell):
        out = {}
        for m in job["copies"]:
            sk = char.side_key(m["side"])
            if (sk, m["si"], m["li"]) == skip:
                continue
            for o, e in itertools.product(cell.logic.outputs, char.EDGES):
                if cell.value(o, job["inp"], m["side"], 0) != cell.value(o, job["inp"], m["side"], 1):
                    d = figure.get(sk, {"rise": 0.01, "fall": 0.01})[e] if job["inp"] == "A" else 0.01
                    if isinstance(d, list):
                        d = d[0 if (m["si"], m["li"]) == (0, 0) else 1]
                    out[(sk, m["si"], m["li"], o, e)] = (d, 0.02, 1e-3)
        return out
    monkeypatch.setattr(char, "measure_edges", edges)
    return char.characterise(["tst"], TYP, tmp_path, workers=1)["tst"]["arcs"]["A>Y>positive"], ran


# rise: S1 100 / 2000 ps, S2 200 / 1850 ps at the two screening points; fall alike at both
LIGHT_FAST = {"rise": [0.100, 2.000], "fall": 0.05}   # S1
LIGHT_SLOW = {"rise": [0.200, 1.850], "fall": 0.05}   # S2


@pytest.mark.parametrize("first", ["S1", "S2"])
def test_characterise_keeps_the_slowest_at_each_screening_point(tmp_path, monkeypatch, first):
    """The whole characteriser over stand-in figures: S2 is 7.5% faster than S1 at the heavy point
    but twice as slow at the light one, so both are kept and the light point reads S2's 200 ps."""
    s1, s2 = json.dumps({"B": 1, "C": 0}), json.dumps({"B": 0, "C": 1})
    figure = {s1: LIGHT_FAST, s2: LIGHT_SLOW} if first == "S1" else {s2: LIGHT_SLOW, s1: LIGHT_FAST}
    arc, _ = stand_in_characterise(tmp_path, monkeypatch, figure, [0.08, 0.3], [0.01, 0.04])
    assert sorted(map(char.side_key, arc["kept"]["rise"])) == sorted([s1, s2])
    assert arc["tables"]["delay_rise"] == [[0.2, 2.0], [2.0, 2.0]]
    assert {char.side_key(st): d for st, d in arc["screened"]["rise"]} == {s1: [0.1, 2.0], s2: [0.2, 1.85]}
    data = {"tst": {"slews": [0.08, 0.3], "loads": [0.01, 0.04], "arcs": {"A>Y>positive": arc}}}
    rise = [line for line in char.screening_table(data, TYP).splitlines() if " rise " in line]
    assert len(rise) == 1
    assert "B=1 C=0: 100.0 / 2000.0 kept" in rise[0] and "B=0 C=1: 200.0 / 1850.0 kept" in rise[0]


def test_characterise_screens_on_a_one_point_grid(tmp_path, monkeypatch):
    figure = {json.dumps({"B": 1, "C": 0}): SLOW_RISE, json.dumps({"B": 0, "C": 1}): SLOW_FALL}
    arc, ran = stand_in_characterise(tmp_path, monkeypatch, figure, [0.08], [0.01])
    assert [len(j["copies"]) for j in ran if "screen_A" in j["folder"]] == [2]
    assert arc["tables"]["delay_rise"] == [[0.1]] and arc["tables"]["delay_fall"] == [[0.09]]


def test_characterise_fails_on_a_state_not_screened(tmp_path, monkeypatch):
    figure = {json.dumps({"B": 1, "C": 0}): SLOW_RISE, json.dumps({"B": 0, "C": 1}): SLOW_FALL}
    with pytest.raises(CharError, match=r'A -> Y, side state \{"B": 0, "C": 1\}: no screened rise delay'):
        stand_in_characterise(tmp_path, monkeypatch, figure, [0.08, 0.3], [0.01, 0.04],
                              skip=(json.dumps({"B": 0, "C": 1}), 1, 1))


@pytest.mark.parametrize("v, want, says", [
    (0.01, 1, "settled at VSS (0.01 V) 2 ns after the edge; the logic expects VDD"),
    (1.19, 0, "settled at VDD (1.19 V) 2 ns after the edge; the logic expects VSS"),
    (0.6, 1, "stopped at 0.6 V, between the rails 2 ns after the edge; the logic expects VDD"),
    (1.2 * 0.9 - 1e-4, 1, "between the rails"),
    (1.2 * 0.1 + 1e-4, 0, "between the rails"),
])
def test_output_at_the_wrong_level_names_both_rails(v, want, says):
    with pytest.raises(CharError, match=re.escape(says)):
        char.settled("p0_X", "X", v, want, 1.2, 2.0, "run")


@pytest.mark.parametrize("v, want, unsettled", [
    (0.6, 1, True), (1.2 * 0.1 + 1e-4, 0, True), (0.01, 1, False), (1.19, 0, False)])
def test_output_between_the_rails_asks_for_a_longer_window(v, want, unsettled):
    # between the rails: Unsettled, so that measured() doubles the window; at the wrong rail: no retry
    with pytest.raises(CharError) as e:
        char.settled("p0_X", "X", v, want, 1.2, 2.0, "run")
    assert isinstance(e.value, char.Unsettled) == unsettled


def test_output_within_a_tenth_of_its_rail_passes():
    char.settled("p0_X", "X", 1.2 * 0.9 + 1e-4, 1, 1.2, 2.0, "run")
    char.settled("p0_X", "X", 1.2 * 0.1 - 1e-4, 0, 1.2, 2.0, "run")


def test_screening_table_names_each_state_and_its_fate():
    data = {"tst": {"slews": [0.08, 0.3], "loads": [0.01, 0.04], "arcs": {
        "A>Y>positive": {"input": "A", "output": "Y", "sense": "positive", "sides": [{"B": 1, "C": 0}],
                         "held": {}, "kept": {"rise": [{"B": 1, "C": 0}], "fall": [{"B": 0, "C": 1}]},
                         "screened": {"rise": [[{"B": 1, "C": 0}, [0.05, 0.1]], [{"B": 0, "C": 1}, [0.03, 0.06]]],
                                      "fall": [[{"B": 1, "C": 0}, [0.02, 0.05]], [{"B": 0, "C": 1}, [0.04, 0.09]]]}},
        "B>Y>positive": {"input": "B", "output": "Y", "sense": "positive", "sides": [{"A": 1}],
                         "held": {"D": 0}, "kept": {"rise": [{"A": 1}], "fall": [{"A": 1}]}, "screened": None}}}}
    lines = char.screening_table(data, TYP).splitlines()
    assert "A -> Y positive rise  B=1 C=0: 50.0 / 100.0 kept; B=0 C=1: 30.0 / 60.0 dropped" in lines[2]
    assert "A -> Y positive fall  B=1 C=0: 20.0 / 50.0 dropped; B=0 C=1: 40.0 / 90.0 kept" in lines[3]
    assert lines[4].endswith("B -> Y positive rise  A=1: one state, not screened (held D=0)")
    assert len(lines) == 6


# a pass pair on P under S, an inverter on Q: P's diffusion grows with S = 1 (W1) or S = 0 (W0)
PASS_NET = """.subckt pp P P_N S S_N Q Q_N Y VDD VSS
XN1 P S n VSS sg13_lv_nmos w={w1} l=0.13u
XN2 P S_N n VSS sg13_lv_nmos w={w0} l=0.13u
XN3 m Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XP3 m Q VDD VDD sg13_lv_pmos w=500n l=0.13u
+ m=2
XN4 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pp
"""
PASS = {"inputs": {"P": "P_N", "S": "S_N", "Q": "Q_N"}, "outputs": {"Y": "!P"}}


def pass_cell(tmp_path, monkeypatch, text):
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace(GRID={"slew_ns": [0.08], "load_pf": [0.01]}))
    monkeypatch.setattr(CellLogic, "from_recipe", classmethod(lambda cls, name: CellLogic.from_dict(PASS)))
    (tmp_path / "pp.spice").write_text(text)
    return char.Cell("pp", tmp_path / "pp.spice", TYP, tmp_path / "run")


S0, S1 = {"S": 0, "Q": 0}, {"S": 1, "Q": 0}


@pytest.mark.parametrize("w1, w0, want, sides, use", [
    (1.0, 0.5, [S1], [S1, S0], {"P": [0], "P_N": [1]}),
    (0.5, 1.0, [S0], [S0], {"P": [0], "P_N": [0]}),
    (0.5, 0.5, [S0, S1], [S0, S1], {"P": [0, 1], "P_N": [0]}),
], ids=["s1-wider", "s0-wider", "tie-both"])
def test_cap_state_most_pass_diffusion(tmp_path, monkeypatch, w1, w0, want, sides, use):
    """The widest state alone; on a tie, one state of each signature (Q moves nothing at P)."""
    cell = pass_cell(tmp_path, monkeypatch, PASS_NET.format(w1=f"{w1}u", w0=f"{w0}u"))
    # P_N reaches no device: every state alike, the first taken
    assert cell.cap_states("P") == {"P": want, "P_N": [S0]}
    assert [(d.name, d.w) for d in cell.devices()][2:4] == [("XN3", 0.5), ("XP3", 1.0)]
    run = cell.cap_run("P")
    assert run["sides"] == sides and run["use"] == use
    every = cell.cap_run("P", every=True)
    assert len(every["sides"]) == 4 and every["use"] == {"P": [0, 1, 2, 3], "P_N": [0, 1, 2, 3]}


def test_pass_score_counts_moving_diffusion_only():
    """A conducting device counts where its far terminal moves or has no level, at each input level."""
    devs = [char.Device("XN1", "n", "p", "g", "far", 0.5), char.Device("XP1", "p", "p", "h", "far", 0.25),
            char.Device("XN2", "n", "x", "p", "y", 4.0)]   # the pin is XN2's gate: no diffusion
    still = [{"p": 0, "g": 1, "h": 1, "far": 1, "x": 0, "y": 0}, {"p": 1, "g": 1, "h": 1, "far": 1, "x": 0, "y": 0}]
    moving = [dict(still[0], far=0), dict(still[1], far=1)]
    floating = [dict(still[0], far=None), dict(still[1], far=None)]
    assert char.pass_score(devs, "P", still)[0] == 0.0
    assert char.pass_score(devs, "P", moving)[0] == 1.0          # XN1 on at both levels, XP1 off
    assert char.pass_score(devs, "P", floating)[0] == 1.0
    h_low = [dict(moving[0], h=0), dict(moving[1], h=0)]
    assert char.pass_score(devs, "P", h_low)[0] == 1.5           # XP1 on too
    assert char.pass_score(devs, "P", still)[1] != char.pass_score(devs, "P", moving)[1]
    with pytest.raises(CharError, match="gate g has no level"):
        char.pass_score(devs, "P", [{"p": 0, "far": 0}, {"p": 1, "far": 1}])


@pytest.mark.parametrize("bad, says", [
    ("XN4 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u", None),
    ("XN4 Y n VSS sg13_lv_nmos w=0.5u", "cannot read the device line"),
    ("XN4 Y n VSS VSS sg13_lv_nmos l=0.13u", "has no w"),
    ("XN4 Y n VSS VSS sg13_lv_nmos w=u0.5 l=0.13u", "is no number"),
    ("XR1 Y n rppd w=0.5u l=2u", "cannot read the device line"),
    ("XN4 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nXN5 P z n VSS sg13_lv_nmos w=0.5u l=0.13u", "has no level"),
], ids=["good", "short", "no-w", "garbled-w", "resistor", "floating-gate"])
def test_cap_state_reader_fails(tmp_path, monkeypatch, bad, says):
    text = PASS_NET.format(w1="1u", w0="0.5u").replace("XN4 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u", bad)
    cell = pass_cell(tmp_path, monkeypatch, text)
    if says is None:
        assert cell.cap_states("P")["P"] == [{"S": 1, "Q": 0}]
        return
    with pytest.raises(CharError, match=says):
        cell.cap_states("P")


def test_cap_state_without_devices_fails(tmp_path, monkeypatch):
    with pytest.raises(CharError, match="no MOS device"):
        pass_cell(tmp_path, monkeypatch, ".subckt pp P P_N S S_N Q Q_N Y VDD VSS\n.ends pp\n").cap_states("P")
    with pytest.raises(CharError, match="no .subckt pp"):
        pass_cell(tmp_path, monkeypatch, ".subckt pp P P_N S S_N Q Q_N Y VDD VSS\n").cap_states("P")


SWITCH_NET = """.subckt sw P P_N S S_N Y VDD VSS
XN1 a P VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 a P VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN2 a S b VSS sg13_lv_nmos w=0.5u l=0.13u
XN3 b S_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN4 Y b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4 Y b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends sw
"""


@pytest.mark.parametrize("pins, want", [
    ({"P": 0, "P_N": 1, "S": 1, "S_N": 0}, {"a": 1, "b": 1, "y": 0}),
    ({"P": 1, "P_N": 0, "S": 1, "S_N": 0}, {"a": 0, "b": 0, "y": 1}),
    ({"P": 0, "P_N": 1, "S": 0, "S_N": 1}, {"a": 1, "b": 0, "y": 1}),
    # S and S_N both high join VDD (through a) to VSS: a, b and so Y have no level
    ({"P": 0, "P_N": 1, "S": 1, "S_N": 1}, {}),
], ids=["pass-1", "pass-0", "pulled-down", "fight"])
def test_switch_levels_through_inverter_and_pass(pins, want):
    lv = char.switch_levels(char.devices(SWITCH_NET, "sw", "t"), pins)
    assert {n: lv[n] for n in ("a", "b", "y") if n in lv} == want


# one copy, both outputs loaded: Y crosses 50% 0.1 ns after each input edge, Y_N 0.15 ns after it
PAIR = {"inputs": {"A": "A_N"}, "outputs": {"Y": "A", "Y_N": "!A"}}


def test_one_copy_measures_every_output_that_switches(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace(GRID={"slew_ns": [0.06], "load_pf": [0.01]}))
    monkeypatch.setattr(CellLogic, "from_recipe", classmethod(lambda cls, name: CellLogic.from_dict(PAIR)))
    (tmp_path / "pr.spice").write_text(".subckt pr A A_N Y Y_N VDD VSS\n.ends pr\n")
    cell = char.Cell("pr", tmp_path / "pr.spice", TYP, tmp_path / "run")
    cell.leak = [({"A": 0, "A_N": 1}, 0.0), ({"A": 1, "A_N": 0}, 0.0)]
    points = [({}, 0, 0)]
    run = cell.edge_run("A", points, "row")
    assert len(run["copies"]) == 1 and "Cp0_Y " in run["deck"] and "Cp0_Y_N " in run["deck"]
    t1, t2, w = run["t1"], run["t2"], run["window"]
    t = [0.0, t1, t1 + 0.05, t1 + 0.1, t1 + 0.15, t1 + 1.0, t1 + 1.01, t2, t2 + 0.05, t2 + 0.1, t2 + 0.15,
         t2 + 1.0, t2 + 1.01, t2 + w + 0.1]
    rise = [0, 0, 0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2, 0.6, 0, 0, 0, 0]          # Y: 50% at t0 + 0.1
    fall = [1.2, 1.2, 1.2, 1.2, 0.6, 0, 0, 0, 0, 0, 0.6, 1.2, 1.2, 1.2]    # Y_N: 50% at t0 + 0.15
    ivdd = [0, 0, -120e-6, -120e-6, -120e-6, -120e-6, 0, 0, -120e-6, -120e-6, -120e-6, -120e-6, 0, 0]
    cols = {"time": [x * 1e-9 for x in t], "v(p0_y)": rise, "v(p0_y_n)": fall, "i(vp0_vdd)": ivdd}
    got = char.measure_edges(run, cols, cell)
    ramp = char.ramp_ns(0.06)
    assert set(got) == {("{}", 0, 0, "Y", "rise"), ("{}", 0, 0, "Y_N", "fall"),
                        ("{}", 0, 0, "Y", "fall"), ("{}", 0, 0, "Y_N", "rise")}
    assert got[("{}", 0, 0, "Y", "rise")][0] == pytest.approx(0.1 - ramp / 2)
    assert got[("{}", 0, 0, "Y_N", "fall")][0] == pytest.approx(0.15 - ramp / 2)
    # 1.2 V x 120 uA x (0.025 + 0.95 + 0.005) ns = 141.12 fJ, less the rising output's load
    # 0.01 pF x 1.44 V2 = 14.4 fJ, split between the two outputs: 63.36 fJ each, on either edge
    for o, e in itertools.product(("Y", "Y_N"), char.EDGES):
        assert got[("{}", 0, 0, o, e)][2] == pytest.approx(0.06336)


FA_NETLIST = ROOT / "build" / "extracted" / "cpl_fa_1.spice"


def fa_cell(folder):
    assert FA_NETLIST.is_file(), f"{FA_NETLIST} missing: the build stage makes it"
    return char.Cell("cpl_fa_1", FA_NETLIST, TYP, folder)


def test_fa_carry_states_alike(tmp_path):
    """CI -> CO and CO_N at typ, one grid point: A=0 B=1 and A=1 B=0 both pass CI through the same
    carry device, so the choice moves each edge's delay by under 2 ps or 1%."""
    cell = fa_cell(tmp_path)
    states = [s.state for s in cell.logic.sensitising("CI", "CO")]
    assert states == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    si, li = 1, 1
    row = cell.edge_run("CI", [(s, si, li) for s in states], "row")
    leak, = cell.leak_runs()
    ran = char.run_all([leak, row], 2)
    cell.leak = char.measure_leak(leak, ran[0], cell)
    got = char.measure_edges(row, ran[1], cell)
    for o, e in itertools.product(("CO", "CO_N"), char.EDGES):
        d = [got[(char.side_key(s), si, li, o, e)][0] * 1e3 for s in states]
        print(f"\ncpl_fa_1 {TYP['name']} CI -> {o} {e}, slew {cell.slews[si]} ns, load {cell.loads[li]} pF: "
              f"A=0 B=1 {d[0]:.2f} ps, A=1 B=0 {d[1]:.2f} ps")
        assert abs(d[0] - d[1]) < 2 or abs(d[0] - d[1]) < 0.01 * max(d), (o, e, d)


def test_fa_pin_cap_state_against_every_state(tmp_path):
    """cpl_fa_1 at typ: each pin's capacitance from its most-diffusion states within 5% of the
    largest over every legal state of the other inputs."""
    cell = fa_cell(tmp_path)
    jobs = [cell.cap_run(i, every=every) for i in cell.logic.inputs for every in (False, True)]
    caps = [char.measure_cap(j, cols, cell) for j, cols in zip(jobs, char.run_all(jobs, 2))]
    for (chosen, every), j in zip(zip(caps[::2], caps[1::2]), jobs[::2]):
        for p in cell.rails(j["inp"]):
            state = ", ".join(" ".join(f"{k}={v}" for k, v in s.items()) for s in cell.cap_states(j["inp"])[p])
            print(f"\ncpl_fa_1 {TYP['name']} pin {p}: states {state}: rise {chosen[p][0] * 1e3:.2f} fall "
                  f"{chosen[p][1] * 1e3:.2f} fF; every state, largest: rise {every[p][0] * 1e3:.2f} fall "
                  f"{every[p][1] * 1e3:.2f} fF")
            for k in (0, 1):   # above: the same state in another transient, within its time steps
                assert every[p][k] * 0.95 <= chosen[p][k] <= every[p][k] * 1.01, (p, k)



@pytest.mark.parametrize("v, level, ok", [(1.2 * 0.99 + 1e-9, 1, True), (1.2 * 0.99 - 1e-4, 1, False),
                                          (1.2 * 0.01 - 1e-9, 0, True), (1.2 * 0.01 + 1e-4, 0, False)])
def test_output_within_a_hundredth_of_its_rail_before_the_second_edge(v, level, ok):
    if ok:
        char.steady(v, level, 1.2, "run")
    else:
        with pytest.raises(char.Unsettled, match="not yet within 1%"):
            char.steady(v, level, 1.2, "run")


def test_unsettled_run_runs_again_with_its_window_doubled(monkeypatch):
    cell = SimpleNamespace(edge_run=lambda inp, points, tag, stretch: {"cell": "c", "args": (inp, points, tag, stretch)})
    jobs = [cell.edge_run("A", [0], "row_A_0", 1), cell.edge_run("B", [1], "row_B_0", 1)]
    runs = []
    monkeypatch.setattr(char, "run_all", lambda js, workers: runs.append([j["args"] for j in js]) or [None] * len(js))

    def measure(job, cols, c):
        if job["args"][0] == "B" and job["args"][3] < 4:
            raise char.Unsettled("B still moving")
        return {"stretch": job["args"][3]}
    monkeypatch.setattr(char, "measure_edges", measure)
    got = char.measured(jobs, {"c": cell}, 1)
    assert [j["args"][0] for j, _ in got] == ["A", "B"]      # results in job order
    assert [e["stretch"] for _, e in got] == [1, 4]
    assert [[a[0] for a in r] for r in runs] == [["A", "B"], ["B"], ["B"]]


def test_run_that_never_settles_fails(monkeypatch):
    cell = SimpleNamespace(edge_run=lambda inp, points, tag, stretch: {"cell": "c", "args": (inp, points, tag, stretch)})
    monkeypatch.setattr(char, "run_all", lambda js, workers: [None] * len(js))
    monkeypatch.setattr(char, "measure_edges", lambda job, cols, c: (_ for _ in ()).throw(char.Unsettled("stuck")))
    with pytest.raises(CharError, match="stretched 8x"):
        char.measured([cell.edge_run("A", [0], "r", 1)], {"c": cell}, 1)


# PER_EDGE's logic as n = B ? C_N : C, Y = A ? n : A: with B ^ C = 1, n is high either way and A's
# edge moves Y alike
ALIKE_NET = """.subckt tst A A_N B B_N C C_N Y VDD VSS
XN1 n B C_N VSS sg13_lv_nmos w=0.5u l=0.13u
XN2 n B_N C VSS sg13_lv_nmos w=0.5u l=0.13u
XN3 Y A n VSS sg13_lv_nmos w=0.5u l=0.13u
XN4 Y A_N A VSS sg13_lv_nmos w=0.5u l=0.13u
.ends tst
"""
# the same with a device on Y whose gate is C: the two states then load Y differently
APART_NET = ALIKE_NET.replace(".ends tst", "XN5 m C Y VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends tst")


def stand_in_cell(tmp_path, monkeypatch, net):
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace())
    monkeypatch.setattr(CellLogic, "from_recipe", classmethod(lambda cls, name: CellLogic.from_dict(PER_EDGE)))
    (tmp_path / "tst.spice").write_text(net)
    return char.Cell("tst", tmp_path / "tst.spice", TYP, tmp_path / "run")


@pytest.mark.parametrize("net, classes", [(ALIKE_NET, 1), (APART_NET, 2)], ids=["alike", "apart"])
def test_state_class_joins_states_that_switch_alike(tmp_path, monkeypatch, net, classes):
    cell = stand_in_cell(tmp_path, monkeypatch, net)
    keys = [cell.state_class("A", {"B": 1, "C": 0}), cell.state_class("A", {"B": 0, "C": 1})]
    assert len(set(keys)) == classes
    # the devices on n's side only (XN1, XN2) touch no moving net and stay out of the key
    assert {d[0].upper() for d in keys[0]} == {"XN3", "XN4"} | ({"XN5"} if classes == 2 else set())


def test_state_class_parts_a_state_that_does_not_switch(tmp_path, monkeypatch):
    cell = stand_in_cell(tmp_path, monkeypatch, ALIKE_NET)
    assert cell.state_class("A", {"B": 1, "C": 0}) != cell.state_class("A", {"B": 1, "C": 1})


def test_leakage_in_decks_of_leak_copies(tmp_path, monkeypatch):
    """8 legal states at 3 copies a deck: three .op decks, 3, 3 and 2 states, each state once in order."""
    cell = stand_in_cell(tmp_path, monkeypatch, ALIKE_NET)
    monkeypatch.setattr(char, "LEAK_COPIES", 3)
    runs = cell.leak_runs()
    assert [len(j["states"]) for j in runs] == [3, 3, 2]
    assert [st for j in runs for st in j["states"]] == cell.logic.states()
    assert len({j["folder"] for j in runs}) == 3
    assert all(j["deck"].count(" tst\n") == len(j["states"]) for j in runs)
