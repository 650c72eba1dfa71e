#!/usr/bin/env python3
# usage: activity.py NETLIST TOP VCD [MODEL.v ...]: activity_tb on a routed netlist in Icarus, zero
# delay; writes the VCD for power.tcl and prints the bench's line
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

TB = Path(__file__).resolve().parent / "activity_tb.v"
# the kit's specify blocks: Icarus says so even with specify off
KIT_SORRY = "sorry: ifnone with an edge-sensitive path is not supported."
LINE = re.compile(r"^activity_tb: (\d+) periods, (\d+) input flips, ([0-9.]+) a bit a period$", re.M)
SIM_LIMIT_S = 600


def fail(msg):
    sys.exit(f"activity.py: {msg}")


def main(argv):
    if len(argv) < 3:
        fail("usage: activity.py NETLIST TOP VCD [MODEL.v ...]")
    netlist, top, vcd, models = Path(argv[0]), argv[1], Path(argv[2]), [Path(m) for m in argv[3:]]
    if not re.fullmatch(r"[A-Za-z_]\w*", top):
        fail(f"{top!r}: not a module name")
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    srcs = [TB, netlist, *models, kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for f in srcs:
        if not f.is_file():
            fail(f"{f}: no such file")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool}: not on PATH")
    vcd.parent.mkdir(parents=True, exist_ok=True)
    vcd.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="activity_") as tmp:
        exe = Path(tmp) / "tb.vvp"
        c = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-Wno-timescale", f"-DTOP={top}",
                            "-s", "activity_tb", "-o", str(exe), *map(str, srcs)],
                           capture_output=True, text=True)
        bad = [l for l in (c.stdout + c.stderr).splitlines() if l.strip() and not l.endswith(KIT_SORRY)]
        if c.returncode != 0 or bad:
            fail(f"iverilog on {netlist}: {bad[0] if bad else f'exit {c.returncode}'}")
        try:
            s = subprocess.run(["vvp", "-n", str(exe), f"+vcd={vcd}"], capture_output=True, text=True,
                               timeout=SIM_LIMIT_S)
        except subprocess.TimeoutExpired:
            fail(f"vvp on {netlist}: no end within {SIM_LIMIT_S} s")
    m = LINE.findall(s.stdout)
    if s.returncode != 0 or len(m) != 1 or not vcd.is_file():
        fail(f"vvp on {netlist}: exit {s.returncode}\n{s.stdout}{s.stderr}")
    print(LINE.search(s.stdout).group(0))


if __name__ == "__main__":
    main(sys.argv[1:])
