#!/usr/bin/env python3
# usage: run.py NETLIST [--work DIR]: the block's function test in Icarus; prints the verdict line
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TB = Path(__file__).resolve().parent / "bupal_adder8_tb.v"
VIEWS = ROOT / "views" / "verilog"
BUPAL_CELLS = ("cpl_s2d_1", "cpl_fa_1", "cpl_xor2_1", "cpl_d2s_1")
VERDICT = re.compile(r"^(PASS|FAIL) bupal_adder8 function: (\d+) vectors checked, (\d+) mismatches, (\d+) with x\b.*$",
                     re.M)
# the kit's specify paths with ifnone on an edge: the parser says so even with specify off
KIT_SORRY = "sorry: ifnone with an edge-sensitive path is not supported."
SIM_LIMIT_S = 600


class RunError(Exception):
    pass


def kit_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    d = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    for f in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        if not (d / f).is_file():
            raise RunError(f"{d / f}: no such file")
    return d


def split_kit(src, out):
    """One file a module, text unchanged, so that -y parses only the cells the netlist uses."""
    out.mkdir(parents=True, exist_ok=True)
    head, body, name = [], [], None
    for line in src.read_text().splitlines(keepends=True):
        m = re.match(r"\s*module\s+(\w+)", line)
        if name is None and m:
            name, body, head = m.group(1), head + [line], []
        elif name is None:
            head.append(line)
        else:
            body.append(line)
            if line.strip().startswith("`endcelldefine"):
                (out / f"{name}.v").write_text("".join(body))
                name = None
    if name is not None or not list(out.glob("sg13g2_*.v")):
        raise RunError(f"{src}: no module, or one without `endcelldefine")
    return out


def compile_messages(log, kit_lib):
    """Compiler lines other than the kit's known specify notice; a line that is not a message counts."""
    bad = []
    for line in log.splitlines():
        if line.strip() and not (line.startswith(str(kit_lib)) and line.endswith(KIT_SORRY)):
            bad.append(line)
    return bad


def verdict(text):
    found = VERDICT.findall(text)
    if len(found) != 1:
        raise RunError(f"simulation printed {len(found)} verdict lines, wants 1")
    return VERDICT.search(text).group(0)


def run(netlist, work):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RunError(f"{netlist}: no such netlist")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RunError(f"{tool}: not on PATH")
    models = [VIEWS / f"{c}.v" for c in BUPAL_CELLS]
    for f in [TB] + models:
        if not f.is_file():
            raise RunError(f"{f}: no such file")
    kit = kit_dir()
    work = Path(work)
    lib = split_kit(kit / "sg13g2_stdcell.v", work / "kit")
    exe = work / "tb.vvp"
    # -gno-specify: a function test, zero delay; -y/-Y: the kit's cells by name from the split
    cmd = ["iverilog", "-g2012", "-gno-specify", "-Wall", "-Wno-timescale", "-s", "bupal_adder8_tb",
           "-o", str(exe), "-y", str(lib), "-Y", ".v", str(TB), str(netlist), *map(str, models),
           str(kit / "sg13g2_udp.v")]
    c = subprocess.run(cmd, capture_output=True, text=True)
    bad = compile_messages(c.stdout + c.stderr, lib)
    if c.returncode != 0 or bad:
        first = bad[0] if bad else f"exit {c.returncode}"
        raise RunError(f"iverilog on {netlist}: {first} ({len(bad)} messages)")
    try:
        s = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=SIM_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"vvp on {netlist}: no end within {SIM_LIMIT_S} s")
    try:
        line = verdict(s.stdout)
    except RunError as e:
        raise RunError(f"vvp on {netlist}: exit {s.returncode}, {e}")
    if line.startswith("PASS") and s.returncode != 0:
        raise RunError(f"vvp on {netlist}: exit {s.returncode} after a PASS line")
    if line.startswith("FAIL") and s.returncode == 0:
        raise RunError(f"vvp on {netlist}: exit 0 after a FAIL line")
    return line, s.stdout


def main(argv=None):
    p = argparse.ArgumentParser(description="bupal_adder8 function test in Icarus")
    p.add_argument("netlist")
    p.add_argument("--work", help="folder for the split kit models and the compiled bench (default: a temporary one)")
    p.add_argument("-v", "--verbose", action="store_true", help="print the bench's mismatch lines too")
    args = p.parse_args(argv)
    try:
        if args.work:
            line, out = run(args.netlist, args.work)
        else:
            with tempfile.TemporaryDirectory(prefix="bupal_tb_") as tmp:
                line, out = run(args.netlist, tmp)
    except (RunError, OSError) as e:
        print(f"run.py: {e}", file=sys.stderr)
        return 2
    if args.verbose:
        print("".join(l + "\n" for l in out.splitlines() if l.startswith(("mismatch:", "x:"))), end="")
    print(line)
    return 0 if line.startswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main())
