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


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} missing: the build stage makes it"
    return path


# (cell, state, pass nodes and their levels in that state): the ports in the netlist's order
STATES = [
    ("cpl_xor2_1", {"A": 1, "B": 1}, {"px": 0, "pxn": 1}),
    ("cpl_fa_1", {"A": 1, "B": 0, "CI": 1}, {"px": 1, "pxn": 0, "sx": 0, "sxn": 1, "cx": 1, "cxn": 0}),
]


@pytest.mark.parametrize("cell, state, nodes", STATES, ids=[c for c, _, _ in STATES])
def test_state_matches_single_copy_deck(tmp_path, cell, state, nodes):
    """One state at typ: all-source current within 2% and pass nodes within 1 mV of a plain
    single-copy .op, each node at the rail its logic gives."""
    net = netlist(cell)
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    env = dict(os.environ, SIGNOFF_DIR=str(bench), SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(bench / "header.spice"), SIGNOFF_NETLIST=str(net))
    p = subprocess.run([sys.executable, "-m", "bupal", "static", cell], cwd=ROOT, capture_output=True,
                       text=True, timeout=300, env=env)
    assert p.returncode == 0, p.stderr
    figures = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert set(figures) == {"worst_na", "worst_vdd_na"} | {f"{n}_high_v" for n in nodes}
    label = " ".join(f"{k}={v}" for k, v in state.items())
    row = next(l for l in (bench / "static_states.txt").read_text().splitlines() if l.startswith(label + " |"))
    cols = [float(x) for x in row.split(" | ")[1:]]
    all_na, vdd_na, levels = cols[0], cols[1], dict(zip(nodes, cols[3:]))
    assert float(figures["worst_na"]) >= all_na * (1 - 1e-5)

    ports = spice.subckt_ports(net.read_text(), cell, net)
    pins = {}
    for k, v in state.items():
        pins[k], pins[k + "_N"] = v, 1 - v
    lines = [f"* {cell}, {label}, one copy", ".lib cornerMOSlv.lib mos_tt", ".temp 25", f".include {net}",
             ".option gmin=1e-15 abstol=1e-15", "Vvdd vdd 0 1.2", "Vvss vss 0 0"]
    lines += [f"V{p} n_{p} 0 {1.2 * v}" for p, v in pins.items()]
    lines.append("X1 " + " ".join("vdd" if q == "VDD" else "vss" if q == "VSS" else f"n_{q}" for q in ports) + f" {cell}")
    high = [p for p, v in pins.items() if v]
    lines += [".control", "set num_threads=1", "op", "let i_vdd = -i(vvdd)",
              "let i_in = " + " ".join(f"- i(v{p})" for p in high)]
    lines += [f"let v_{n} = v(x1.{n})" for n in nodes]
    lines += [f'echo "{k} = $&{k}"' for k in ["i_vdd", "i_in"] + [f"v_{n}" for n in nodes]]
    lines += [".endc", ".end", ""]
    got = spice.figures(spice.run("\n".join(lines), tmp_path / "plain"), ["i_vdd", "i_in"] + [f"v_{n}" for n in nodes], "plain")
    assert all_na == pytest.approx((got["i_vdd"] + got["i_in"]) * 1e9, rel=0.02)
    assert vdd_na == pytest.approx(got["i_vdd"] * 1e9, rel=0.02)
    # the data pins carry a share of the current, so a left-out source fails
    assert abs(vdd_na / all_na - 1) > 0.05
    for n, level in nodes.items():
        assert levels[n] == pytest.approx(got[f"v_{n}"], abs=1e-3), n
        assert levels[n] == pytest.approx(1.2 * level, abs=0.1), n
