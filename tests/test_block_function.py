import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "block" / "tb" / "run.py"
RTL = ROOT / "block" / "rtl" / "bupal_adder8.v"
ROUTED = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "bupal_adder8" / "base" / "6_final.v"
FAULTS = ROOT / "tests" / "faults"
VERDICT = re.compile(r"^(PASS|FAIL) bupal_adder8 function: (\d+) vectors checked, (\d+) mismatches, (\d+) with x")

spec = importlib.util.spec_from_file_location("block_tb_run", RUN)
tbrun = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tbrun)


def simulate(netlist, env=None):
    p = subprocess.run([sys.executable, str(RUN), str(netlist)], capture_output=True, text=True,
                       env=env, timeout=900)
    return p.returncode, p.stdout, p.stderr


def verdict(rc, out, err):
    lines = out.splitlines()
    assert lines and VERDICT.match(lines[-1]), (rc, out, err)
    word, checked, mism, xs = VERDICT.match(lines[-1]).groups()
    return word, int(checked), int(mism), int(xs)


def rtl_copy(tmp_path, patch=None, old=None, new=None):
    """The block's RTL copied under tmp_path/block/rtl, patched with patch -p1 or one text change."""
    path = tmp_path / "block" / "rtl" / "bupal_adder8.v"
    path.parent.mkdir(parents=True)
    shutil.copy(RTL, path)
    if patch:
        p = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path,
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
    if old:
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    assert (patch is None and old is None) or path.read_text() != RTL.read_text()
    return path


def behavioural(tmp_path, stages):
    """A stand-in block of plain registers, stages edges from inputs to outputs; its flag is the
    carry into bit 7 XOR the carry out, not the bench's sign-bit form."""
    regs = "\n".join(f"      p{i} <= p{i - 1};" for i in range(1, stages))
    decl = " ".join(f"p{i}," for i in range(stages - 1)) + f" p{stages - 1}"
    path = tmp_path / f"stand_in_{stages}.v"
    path.write_text(f"""module bupal_adder8 (clk, rst_n, a, b, ci, s, co, ovf);
  input clk, rst_n, ci;
  input [7:0] a, b;
  output [7:0] s;
  output co, ovf;
  reg [9:0] {decl};
  wire [8:0] lo = a[6:0] + b[6:0] + ci;
  wire [8:0] sum = a + b + ci;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
{chr(10).join(f"      p{i} <= 10'd0;" for i in range(stages))}
    end else begin
      p0 <= {{sum, lo[7] ^ sum[8]}};
{regs}
    end
  assign {{co, s, ovf}} = p{stages - 1};
endmodule
""")
    return path


def bupal_instances(path):
    return sorted(re.findall(r"^\s*(cpl_\w+|cmos_\w+)\s", Path(path).read_text(), re.M))


def test_routed_netlist_passes():
    word, checked, mism, xs = verdict(*simulate(ROUTED))
    # the run tests the pairs only while every library instance of the RTL is still there
    assert bupal_instances(ROUTED) == bupal_instances(RTL)
    assert (word, mism, xs) == ("PASS", 0, 0) and checked >= 2000


def test_rtl_passes(tmp_path):
    rc, out, err = simulate(rtl_copy(tmp_path))
    assert rc == 0 and verdict(rc, out, err)[0] == "PASS", (out, err)


def test_physical_cells_of_the_kit_compile(tmp_path):
    # the routed netlist may hold fill, decap and antenna cells: the kit's models cover them
    cells = "  sg13g2_fill_1 fill0 ();\n  sg13g2_fill_8 fill1 ();\n  sg13g2_decap_4 dcap0 ();\n" \
            "  sg13g2_antennanp ant0 (.A(ci));\n  sg13g2_inv_1 clkload0 (.A(clk));\nendmodule"
    rc, out, err = simulate(rtl_copy(tmp_path, old="endmodule", new=cells))
    assert rc == 0 and verdict(rc, out, err)[0] == "PASS", (out, err)


@pytest.mark.parametrize("fault", ["block_co_crossed", "block_xor_pair_crossed"])
def test_planted_fault_fails(tmp_path, fault):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    rc, out, err = simulate(rtl_copy(tmp_path, patch=patch))
    word, checked, mism, xs = verdict(rc, out, err)
    assert rc == 1 and word == "FAIL" and mism > 0 and xs == 0, out


def test_x_after_reset_fails(tmp_path):
    # fx's pair made illegal (A_N on the true rail): its model gives x, and ovf is x from the first edge
    netlist = rtl_copy(tmp_path, old="cpl_xor2_1 fx (.A(c[7]), .A_N(cn[7])", new="cpl_xor2_1 fx (.A(c[7]), .A_N(c[7])")
    rc, out, err = simulate(netlist)
    word, checked, mism, xs = verdict(rc, out, err)
    assert rc == 1 and word == "FAIL" and xs == checked and mism == 0, out


@pytest.mark.parametrize("stages, word", [(1, "FAIL"), (2, "PASS"), (3, "FAIL")])
def test_two_edges_from_inputs_to_outputs(tmp_path, stages, word):
    rc, out, err = simulate(behavioural(tmp_path, stages))
    assert verdict(rc, out, err)[0] == word and rc == (0 if word == "PASS" else 1), out


def test_missing_netlist_fails_in_one_line(tmp_path):
    rc, out, err = simulate(tmp_path / "6_final.v")
    assert rc == 2 and out == "" and err.count("\n") == 1 and "6_final.v: no such netlist" in err


def test_garbled_netlist_fails_to_compile(tmp_path):
    path = tmp_path / "cut.v"
    path.write_text(RTL.read_text()[:3000])
    rc, out, err = simulate(path)
    assert rc == 2 and out == "" and "iverilog on" in err and err.count("\n") == 1


def test_unknown_cell_fails_to_compile(tmp_path):
    netlist = rtl_copy(tmp_path, old="cpl_d2s_1 dov", new="cpl_d2s_9 dov")
    rc, out, err = simulate(netlist)
    assert rc == 2 and "iverilog on" in err, err


def test_missing_tool_and_kit_fail(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    rc, out, err = simulate(RTL, env)
    assert rc == 2 and "iverilog: not on PATH" in err and err.count("\n") == 1
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    rc, out, err = simulate(RTL, env)
    assert rc == 2 and "PDK_ROOT is not set" in err and err.count("\n") == 1


def test_verdict_line_wanted_once():
    line = "PASS bupal_adder8 function: 5 vectors checked, 0 mismatches, 0 with x (seed 1)"
    assert tbrun.verdict("x: a=00\n" + line + "\n") == line
    for text in ("", "FATAL: bad\n", line + "\n" + line + "\n", "PASS bupal_adder8 function: 5 vectors\n"):
        with pytest.raises(tbrun.RunError):
            tbrun.verdict(text)


def test_compile_messages_pass_only_the_kit_notice(tmp_path):
    kit = tmp_path / "kit"
    ok = f"{kit}/sg13g2_xor2_1.v:40: {tbrun.KIT_SORRY}"
    assert tbrun.compile_messages(ok + "\n\n", kit) == []
    for bad in (f"{tmp_path}/net.v:3: {tbrun.KIT_SORRY}", f"{kit}/sg13g2_inv_1.v:9: warning: implicit net",
                "error: unknown module"):
        assert tbrun.compile_messages(ok + "\n" + bad, kit) == [bad]


def test_kit_split_is_whole_and_garbled_kit_fails(tmp_path):
    src = tbrun.kit_dir() / "sg13g2_stdcell.v"
    out = tbrun.split_kit(src, tmp_path / "kit")
    names = re.findall(r"^\s*module\s+(\w+)", src.read_text(), re.M)
    assert len(names) > 50 and "".join((out / f"{n}.v").read_text() for n in names) == src.read_text()
    cut = tmp_path / "cut.v"
    cut.write_text("`celldefine\nmodule sg13g2_x (A);\ninput A;\nendmodule\n")
    with pytest.raises(tbrun.RunError):
        tbrun.split_kit(cut, tmp_path / "cut")
