"""python -m bupal: gen, char, views, static, study, loop, wiring."""
import argparse
import sys

from .errors import BupalError
from .generate import gen
from .recipes import load_recipe, names


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m bupal")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gen", help="draw a cell: GDS, filled CDL and LEF")
    g.add_argument("cell")
    g.add_argument("--sizing", help="sizing vector (default cells/CELL/sizing.toml)")
    g.add_argument("--out", default="build", help="output folder (default build)")
    sub.add_parser("static", help="static bench of a cell, run by signoff: prints worst_na").add_argument("cell")
    c = sub.add_parser("char", help="characterise cells at the locked corners: build/lib/bupal_CORNER.lib")
    c.add_argument("cells", nargs="*", help="default: every cell with a folder")
    c.add_argument("--corner", action="append", help="default: every locked corner")
    c.add_argument("--workers", type=int, help="default: from CPU affinity and cgroup quota")
    c.add_argument("--out", default="build", help="build folder (default build)")
    v = sub.add_parser("views", help="Verilog views with specify delays from the typical Liberty: build/verilog/CELL.v")
    v.add_argument("cells", nargs="*", help="default: every cell with a folder")
    v.add_argument("--out", default="build", help="build folder (default build)")
    st = sub.add_parser("study", help="study decks of benches/: figures in build/study/NAME/figures.txt")
    st.add_argument("case", nargs="?", default="all")
    lp = sub.add_parser("loop", help="sizing loop of a cell: tables in build/loop/CELL/seedN/tables.txt")
    lp.add_argument("cell")
    lp.add_argument("--seed", type=int, required=True)
    lp.add_argument("--budget", type=int, required=True, help="candidates, a repeat of an earlier vector included")
    lp.add_argument("--workers", type=int, help="evaluations at a time (default: from CPU affinity and cgroup quota)")
    lp.add_argument("--batch", type=int, help="candidates a batch (default: cells/CELL/loop.toml)")
    lp.add_argument("--write", action="store_true",
                    help="write the chosen vector to cells/CELL/sizing.toml and the report to doc/reports/loop_CELL.md")
    wi = sub.add_parser("wiring", help="wiring capacitance of each net of build/extracted/CELL.spice, and the targets")
    wi.add_argument("cells", nargs="*", help="default: every cell with a folder")
    wi.add_argument("--report", action="store_true", help="write doc/reports/wiring.md for every cell with a folder")
    ju = sub.add_parser("junctions", help="M1.e across every side junction of the drawn cells with each other and the kit's row cells")
    ju.add_argument("cells", nargs="*", help="default: every cell with a folder")
    ju.add_argument("--gds", default="build/gds", help="folder of CELL.gds (default build/gds)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "static":
            from . import static
            static.run(a.cell, load_recipe(a.cell))
        elif a.cmd == "char":
            from . import char
            char.main(a.cells or names(), a.corner, a.workers, a.out)
        elif a.cmd == "study":
            from . import study
            study.main(a.case)
        elif a.cmd == "loop":
            from . import loop
            loop.main(a.cell, a.seed, a.budget, a.workers, a.batch, a.write)
        elif a.cmd == "wiring":
            from . import wiring
            wiring.main(a.cells, a.report)
        elif a.cmd == "junctions":
            from . import junctions
            return junctions.main(a.cells or names(), a.gds)
        elif a.cmd == "views":
            from . import verilog
            verilog.main(a.cells or names(), a.out)
        else:
            gen(a.cell, a.sizing, a.out)
    except BupalError as e:
        print(f"bupal: {e}", file=sys.stderr)
        return 2
    return 0
