"""bupal.static, the static_CELL command bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fakes import fake_ngspice as install_ngspice

from bupal import spice, static
from bupal.errors import BupalError

ROOT = Path(__file__).resolve().parent.parent

# a one-pair cell for runs of a stand-in ngspice: ports as an extracted netlist writes them
TST = {"inputs": {"A": "A_N"}, "outputs": {"Y": "A"}, "pass_nodes": ["q"]}


def tst_log(s0_vdd, s1_vdd):
    """Log lines of both states; in s1, A at VDD delivers 1 pA besides VDD's s1_vdd."""
    return ["static s0 i a 0", "static s0 i a_n 0", f"static s0 i vdd {-s0_vdd}",
            f"static s0 i vss {s0_vdd}", "static s0 v q 1e-8",
            "static s1 i a -1e-12", "static s1 i a_n 0", f"static s1 i vdd {-s1_vdd}",
            f"static s1 i vss {s1_vdd + 1e-12}", "static s1 v q 1.2"]


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """measure() over a stand-in ngspice that prints the given log lines and exits with rc."""
    install_ngspice(tmp_path, monkeypatch, 'cat "$FAKE_LOG"\nexit "$FAKE_RC"\n')
    (tmp_path / "cells.spice").write_text(".subckt tst A A_N Y VDD VSS\n.ends tst\n")
    (tmp_path / "header.spice").write_text("* stand-in\n")

    def run(lines, rc=0):
        (tmp_path / "fake.log").write_text("\n".join(lines) + "\n")
        monkeypatch.setenv("FAKE_LOG", str(tmp_path / "fake.log"))
        monkeypatch.setenv("FAKE_RC", str(rc))
        return static.measure("tst", TST, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    return run


def test_worst_state_either_order(fake):
    for s0, s1, state in ((3e-12, 5e-12, "A=1"), (7e-12, 2e-12, "A=0")):
        figures, rows = fake(tst_log(s0, s1))
        w = max(rows, key=lambda r: r["all_na"])
        assert w["state"] == state
        assert figures["worst_na"] == pytest.approx(max(s0, s1 + 1e-12) * 1e9)
        assert figures["worst_vdd_na"] == pytest.approx(max(s0, s1) * 1e9)
        assert figures["q_high_v"] == 1.2
    assert static.worst([1.0, 2.0]) == 1 and static.worst([2.0, 1.0]) == 0
    with pytest.raises(BupalError):
        static.worst([1.0, float("nan")])


@pytest.mark.parametrize("change, rc, says", [
    (lambda ls: ls[:-1], 0, "s1 v q missing"),
    (lambda ls: [l.replace("1e-12", "1e-1x2") for l in ls], 0, "not a number"),
    (lambda ls: ls[:3] + ["static s0 i vss"] + ls[4:], 0, "s0 i vss missing"),
    (lambda ls: ls + ["Error: no such vector xs0.q"], 0, "ngspice: Error"),
    (lambda ls: ls, 1, "ngspice exited 1"),
    (lambda ls: [l.replace("vss 3e-12", "vss 2e-12") for l in ls], 0, "KCL does not close"),
    (lambda ls: [l.replace("v q 1.2", "v q 1e-8") for l in ls], 0, "never high"),
])
def test_bad_run_fails(fake, change, rc, says):
    with pytest.raises(BupalError, match=re.escape(says)):
        fake(change(tst_log(3e-12, 5e-12)), rc)


def test_cli_fails_with_one_line(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cpl_xor2_1 A A_N B B_N X X_N VDD VSS\n.ends\n")
    (tmp_path / "header.spice").write_text("* stand-in\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.2", PATH=f"{tmp_path}:{os.environ['PATH']}")
    (tmp_path / "ngspice").write_text("#!/bin/sh\necho 'static s0 i a 0'\n")
    (tmp_path / "ngspice").chmod(0o755)
    p = subprocess.run([sys.executable, "-m", "bupal", "static", "cpl_xor2_1"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1 and "missing" in p.stderr


def xor_netlist():
    path = ROOT / "build" / "extracted" / "cpl_xor2_1.spice"
    if not path.is_file():
        p = subprocess.run(["signoff", "extract", "signoff/bupal.toml", "cpl_xor2_1"], cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
        assert p.returncode == 0 and path.is_file(), p.stdout + p.stderr
    return path


def test_xor_state_11_matches_single_copy_deck(tmp_path):
    """A=1, B=1 at typ: all-source current within 2% and pass nodes within 1 mV of a plain single-copy .op."""
    netlist = xor_netlist()
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    env = dict(os.environ, SIGNOFF_DIR=str(bench), SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(bench / "header.spice"), SIGNOFF_NETLIST=str(netlist))
    p = subprocess.run([sys.executable, "-m", "bupal", "static", "cpl_xor2_1"], cwd=ROOT, capture_output=True,
                       text=True, timeout=300, env=env)
    assert p.returncode == 0, p.stderr
    figures = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert set(figures) == {"worst_na", "worst_vdd_na", "px_high_v", "pxn_high_v"}
    row = next(l for l in (bench / "static_states.txt").read_text().splitlines() if l.startswith("A=1 B=1 |"))
    all_na, vdd_na, _, px, pxn = (float(x) for x in row.split(" | ")[1:6])
    assert float(figures["worst_na"]) >= all_na * (1 - 1e-5)

    log = spice.run(f"""* cpl_xor2_1, A=1 B=1, one copy
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
.option gmin=1e-15 abstol=1e-15
Vdd vdd 0 1.2
Vss vss 0 0
Va a 0 1.2
Van an 0 0
Vb b 0 1.2
Vbn bn 0 0
X1 a an b bn x xn vdd vss cpl_xor2_1
.control
set num_threads=1
op
let i_vdd = -i(vdd)
let i_in = -i(va) - i(vb)
let v_px = v(x1.px)
let v_pxn = v(x1.pxn)
echo "i_vdd = $&i_vdd"
echo "i_in = $&i_in"
echo "v_px = $&v_px"
echo "v_pxn = $&v_pxn"
.endc
.end
""", tmp_path / "plain")
    got = spice.figures(log, ["i_vdd", "i_in", "v_px", "v_pxn"], "plain")
    assert all_na == pytest.approx((got["i_vdd"] + got["i_in"]) * 1e9, rel=0.02)
    assert vdd_na == pytest.approx(got["i_vdd"] * 1e9, rel=0.02)
    # VDD alone reads about 15% low here, so a left-out source fails
    assert abs(vdd_na / all_na - 1) > 0.05
    # A ^ B = 0: px low, pxn restored to the rail
    assert (px, pxn) == (pytest.approx(got["v_px"], abs=1e-3), pytest.approx(got["v_pxn"], abs=1e-3))
    assert pxn == pytest.approx(1.2, abs=1e-3) and px < 0.1
