"""bupal.spice and bupal.char over stand-in runs and figures."""
import json
import math
import os
import re
from types import SimpleNamespace

import pytest

from fakes import fake_ngspice as install_ngspice

from bupal import char, liberty, spice
from bupal.logic import CellLogic
from bupal.spice import CharError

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
    assert logic.sensitising("C", "Y") == []
    assert [s.state for s in logic.sensitising("A", "Y")] == [{"C": 0}, {"C": 1}]


def test_unused_input_gets_no_arc(tmp_path, monkeypatch):
    """The whole characteriser over small decks (one grid point): C gets pin capacitance and
    no arc, no run switches it, and A's arc holds both states of C, screened as one group."""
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
    assert data["arcs"]["A>Y>positive"]["sides"] == [{"C": 0}, {"C": 1}]
    assert {j["inp"] for j in ran if j["kind"] == "edge"} == {"A"}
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


def test_choose_per_edge_keeps_each_edges_slowest():
    for a, b in ((SLOW_RISE, SLOW_FALL), (SLOW_FALL, SLOW_RISE)):
        kept = char.choose_per_edge({"c0": a, "c1": b})
        assert kept == {"rise": ["c0" if a is SLOW_RISE else "c1"], "fall": ["c1" if a is SLOW_RISE else "c0"]}
    assert char.choose_per_edge({"c0": SLOW_RISE, "c1": dict(SLOW_RISE)}) == {"rise": ["c0", "c1"], "fall": ["c0", "c1"]}
    with pytest.raises(CharError):
        char.choose_per_edge({"c0": SLOW_RISE, "c1": {"rise": 0.1}})


def test_arc_tables_fails_on_a_state_not_measured():
    with pytest.raises(CharError, match="no table"):
        char.arc_tables({}, {"rise": ["c0"], "fall": ["c0"]})


# Y = A & (B ^ C): A's arc has two side states of one sense, {B: 0, C: 1} and {B: 1, C: 0}
PER_EDGE = {"inputs": {"A": "A_N", "B": "B_N", "C": "C_N"}, "outputs": {"Y": "A & (B ^ C)"}}


@pytest.mark.parametrize("c0, c1", [(SLOW_RISE, SLOW_FALL), (SLOW_FALL, SLOW_RISE), (SLOW_RISE, SLOW_RISE)],
                         ids=["slow-rise-first", "slow-fall-first", "equal"])
def test_characterise_screens_per_output_edge(tmp_path, monkeypatch, c0, c1):
    """The whole characteriser over stand-in figures: each edge's tables come from its own slowest
    state, and the arc's when covers both."""
    logic = CellLogic.from_dict(PER_EDGE)
    monkeypatch.setattr(char, "load_recipe", lambda name: SimpleNamespace(GRID={"slew_ns": [0.08, 0.3], "load_pf": [0.01, 0.04]}))
    monkeypatch.setattr(CellLogic, "from_recipe", classmethod(lambda cls, name: logic))
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "tst.spice").write_text(".subckt tst A A_N B B_N C C_N Y VDD VSS\n.ends tst\n")
    figure = {json.dumps({"B": 1, "C": 0}): c0, json.dumps({"B": 0, "C": 1}): c1}
    monkeypatch.setattr(char, "run_all", lambda jobs, workers: [None] * len(jobs))
    monkeypatch.setattr(char, "measure_leak", lambda job, cols, cell: [(st, 1.0) for st in job["states"]])
    monkeypatch.setattr(char, "measure_cap", lambda job, cols, cell: {p: (1e-3, 1e-3) for p in cell.rails(job["inp"])})

    def edges(job, cols, cell):
        out = {}
        for m in job["copies"]:
            sk = char.side_key(m["side"])
            for e in char.EDGES:
                d = figure.get(sk, {"rise": 0.01, "fall": 0.01})[e] if job["inp"] == "A" else 0.01
                out[(sk, m["si"], m["li"], m["out"], e)] = (d, 0.02, 1e-3)
        return out
    monkeypatch.setattr(char, "measure_edges", edges)
    arc = char.characterise(["tst"], TYP, tmp_path, workers=1)["tst"]["arcs"]["A>Y>positive"]
    want = {e: max(c0[e], c1[e]) for e in char.EDGES}
    assert arc["tables"]["delay_rise"] == [[want["rise"]] * 2] * 2
    assert arc["tables"]["delay_fall"] == [[want["fall"]] * 2] * 2
    assert sorted(map(char.side_key, arc["sides"])) == sorted(figure)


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


def test_output_within_a_tenth_of_its_rail_passes():
    char.settled("p0_X", "X", 1.2 * 0.9 + 1e-4, 1, 1.2, 2.0, "run")
    char.settled("p0_X", "X", 1.2 * 0.1 - 1e-4, 0, 1.2, 2.0, "run")
