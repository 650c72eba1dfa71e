import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_sta"
STA = ROOT / "block" / "sta.tcl"
ROUTE_CHECK = ROOT / "block" / "route_check.tcl"
FILL = ROOT / "block" / "fill.py"


# OpenSTA's Tcl writes stderr to its stdout: failures are read from both
def sta(netlist="long_first.v", sdc="hand.sdc", spef=None, liberty=None, top="hand", drop=()):
    env = dict(os.environ, STA_TOP=top, STA_NETLIST=str(CASES / netlist), STA_SDC=str(CASES / sdc),
               STA_LIBERTY=" ".join(str(x) for x in (liberty or [CASES / "hand.lib"])))
    env.pop("STA_SPEF", None)
    if spef:
        env["STA_SPEF"] = str(spef)
    for var in drop:
        env.pop(var)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA)], env=env,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


# 1 kohm into 0.1 pF on net n1 (b1 to b2); written here, as *.spef is never committed
N1_SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "hand"
*DATE "hand"
*VENDOR "hand"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.1
*CONN
*I b1:X O
*I b2:A I
*CAP
1 b2:A 0.1
*RES
1 b1:X b2:A 1.0
*END
"""


def n1_spef(folder):
    path = folder / "n1.spef"
    path.write_text(N1_SPEF)
    return path


def figures(out):
    return {k: float(v) for k, v in re.findall(r"^(\w+_ns) = (-?[0-9.]+)$", out, re.M)}


def path_rows(out):
    rows = out.split("critical path by cell (ps):")[1].splitlines()[1:]
    return [r.split() for r in rows if r.strip()]


# hand figures of hand.lib: clk->Q 200 ps, buffer 100 ps, setup 50 ps, hold 10 ps, period 1 ns
@pytest.mark.parametrize("netlist", ["long_first.v", "long_last.v"])
def test_sta_worst_path_by_hand(netlist):
    rc, out, err = sta(netlist)
    assert rc == 0, err
    f = figures(out)
    assert f["period_ns"] == 1.0
    assert f["reg2reg_delay_ns"] == pytest.approx(0.4, abs=1e-4)
    assert f["reg2reg_slack_ns"] == pytest.approx(1.0 - 0.05 - 0.4, abs=1e-4)
    assert f["reg2reg_min_period_ns"] == pytest.approx(0.45, abs=1e-4)
    assert f["worst_hold_slack_ns"] == pytest.approx(0.3 - 0.01, abs=1e-4)
    assert "parasitics = none" in out
    rows = path_rows(out)
    assert [r[0] for r in rows] == ["r1", "b1", "b2", "r2"]
    assert rows[0][2:5] == ["CLK->Q", "^", "200.0"] and rows[1][4] == rows[2][4] == "100.0"


def test_sta_spef_wire_is_elmore(tmp_path):
    # n1.spef: 1 kohm into 0.1 pF, plus hbuf's 0.001 pF pin: 101 ps between b1 and b2
    rc, out, err = sta(spef=n1_spef(tmp_path))
    assert rc == 0, err
    assert figures(out)["reg2reg_delay_ns"] == pytest.approx(0.501, abs=1e-4)
    assert "parasitics = n1.spef" in out
    assert path_rows(out)[2][:2] == ["b2", "hbuf"] and path_rows(out)[2][-1] == "101.0"


@pytest.mark.parametrize("sdc, setup, hold", [("io_worse.sdc", 0.15, 0.29), ("io_better.sdc", 0.55, 0.09)])
def test_sta_worst_over_path_groups(sdc, setup, hold):
    rc, out, err = sta(sdc=sdc)
    assert rc == 0, err
    f = figures(out)
    assert f["reg2reg_slack_ns"] == pytest.approx(0.55, abs=1e-4)
    assert f["worst_setup_slack_ns"] == pytest.approx(setup, abs=1e-4)
    assert f["worst_hold_slack_ns"] == pytest.approx(hold, abs=1e-4)


def test_sta_unset_input_fails():
    for var in ("STA_TOP", "STA_NETLIST", "STA_SDC", "STA_LIBERTY"):
        rc, out, err = sta(drop=[var])
        assert rc == 1 and f"{var} is not set" in out + err


def test_sta_missing_file_fails(tmp_path):
    rc, out, err = sta(spef=tmp_path / "none.spef")
    assert rc == 1 and "none.spef missing" in out + err


def test_sta_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text(N1_SPEF.replace("*END", "*RES\n1 b1:X"))
    rc, out, err = sta(spef=bad)
    assert rc == 1 and "bad.spef" in out + err
    lib = tmp_path / "bad.lib"
    lib.write_text((CASES / "hand.lib").read_text()[:-40])
    rc, out, err = sta(liberty=[lib])
    assert rc == 1 and "bad.lib" in out + err


def test_sta_liberty_in_ps_fails(tmp_path):
    # the same delays in a Liberty of 1 ps: the path text would be read as 400 ns
    text = (CASES / "hand.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    for ns, ps in (("0.2", "200"), ("0.1", "100"), ("0.05", "50"), ("0.02", "20"), ("0.01", "10")):
        text = text.replace(f'values ("{ns}")', f'values ("{ps}")')
    lib = tmp_path / "hand_ps.lib"
    lib.write_text(text)
    rc, out, err = sta(liberty=[lib])
    assert rc == 1 and "not in ns" in out + err


def test_sta_cell_missing_from_liberty_fails(tmp_path):
    lib = tmp_path / "nobuf.lib"
    text = (CASES / "hand.lib").read_text()
    lib.write_text(text.replace("cell (hbuf)", "cell (other_buf)"))
    rc, out, err = sta(liberty=[lib])
    assert rc == 1 and "hbuf is in none of" in out + err


@pytest.mark.parametrize("body", ["  hbuf b1 (.A(d), .X(q));\n",
                                  "  hdff r1 (.CLK(clk), .D(d), .Q(n));\n  hbuf b1 (.A(n), .X(q));\n"])
def test_sta_no_register_path_fails(tmp_path, body):
    v = tmp_path / "comb.v"
    v.write_text(f"module hand (clk, d, q);\n  input clk, d;\n  output q;\n  wire n;\n{body}endmodule\n")
    rc, out, err = sta(netlist=v)
    assert rc == 1 and "no register-to-register path" in out + err


def route_check(tmp_path, report, log):
    args = []
    for name, text in (("5_route_drc.rpt", report), ("5_2_route.log", log)):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        args.append(str(path))
    p = subprocess.run(["tclsh", str(ROUTE_CHECK), *args], capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout + p.stderr


COUNT = "[INFO DRT-0199]   Number of violations = {}.\n"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n"


def test_route_check_zero_passes(tmp_path):
    assert route_check(tmp_path, "", COUNT.format(3) + COUNT.format(0))[0] == 0


def test_route_check_last_count_judges(tmp_path):
    rc, out = route_check(tmp_path, "", COUNT.format(0) + COUNT.format(1))
    assert rc == 1 and "ends with 1 violations" in out


def test_route_check_one_listed_fails(tmp_path):
    rc, out = route_check(tmp_path, VIOLATION, COUNT.format(0))
    assert rc == 1 and "1 listed" in out


@pytest.mark.parametrize("report, log, says", [(None, COUNT.format(0), "missing"),
                                               ("", None, "missing"),
                                               ("", "detailed_route crashed\n", "no violation count")])
def test_route_check_missing_or_garbled_fails(tmp_path, report, log, says):
    rc, out = route_check(tmp_path, report, log)
    assert rc == 1 and says in out


def die_gds(path, um, seal=False):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("die")
    n = int(um * 1000)
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, n, n // 10))
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, n, n))  # prBoundary, as the flow writes it
    if seal:
        top.shapes(ly.layer(39, 0)).insert(db.Box(0, 0, n, n))
    ly.write(str(path))


def fill(src, dst, env=None):
    p = subprocess.run([sys.executable, str(FILL), str(src), str(dst)], capture_output=True, text=True,
                       timeout=300, env=env)
    return p.returncode, p.stdout + p.stderr


def test_fill_places_activ_and_gatpoly(tmp_path):
    import klayout.db as db
    die_gds(tmp_path / "in.gds", 40)
    rc, out = fill(tmp_path / "in.gds", tmp_path / "out.gds")
    assert rc == 0, out
    ly = db.Layout()
    ly.read(str(tmp_path / "out.gds"))
    top = ly.cell("die")
    def shapes(layer, datatype):
        i = ly.find_layer(layer, datatype)
        return 0 if i is None else sum(1 for _ in top.begin_shapes_rec(i))
    assert shapes(1, 22) > 0 and shapes(5, 22) > 0
    assert shapes(39, 0) == 0 and shapes(8, 0) == 1
    assert top.bbox() == db.Box(0, 0, 40000, 40000)


def test_fill_too_small_for_any_fill_fails(tmp_path):
    die_gds(tmp_path / "in.gds", 3.3)
    rc, out = fill(tmp_path / "in.gds", tmp_path / "out.gds")
    assert rc == 1 and "placed no Activ fill" in out
    assert not (tmp_path / "out.gds").exists()


def test_fill_refuses_a_seal_ring_and_missing_input(tmp_path):
    die_gds(tmp_path / "in.gds", 40, seal=True)
    rc, out = fill(tmp_path / "in.gds", tmp_path / "out.gds")
    assert rc == 1 and "already holds EdgeSeal" in out
    rc, out = fill(tmp_path / "none.gds", tmp_path / "out.gds")
    assert rc == 1 and "none.gds missing" in out
    rc, out = fill(tmp_path / "in.gds", tmp_path / "out.gds", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert rc == 1 and "filler.py missing" in out
