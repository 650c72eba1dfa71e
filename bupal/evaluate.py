"""One sizing-loop candidate, extracted by signoff and scored in context at the locked corners:
feasible, infeasible (an output that does not settle, a pass-node level, static current) or
BupalError (a layout that does not match its schematic, a run or a file that gives no figure)."""
import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

from . import spice, static
from .errors import BupalError
from .logic import CellLogic, evaluate as logic_value
from .recipes import load_recipe
from .rules import ROOT

CONFIG = "signoff/bupal.toml"
LIBRARY = ROOT / "build" / "extracted"
EXTRACT_TIMEOUT_S = 600
LVS_FAIL = "the layout does not match the schematic"

# restored pass nodes sit at VDD within 1 mV, unrestored ones 0.17-0.19 V under it (static bench, both
# corners, the restorer-off test vectors of cpl_xor2_1 and cpl_fa_1 at b62baa4): the level alone rejects them
LEVEL_DROP_MV = 100.0
STATIC_MAX_PA = 10_000.0
WINDOW_NS = 2.0
# straight ramp of 50 ps 20-80% on the drivers' inputs
RAMP_NS = 0.05 / 0.6
# also the largest step: against 5 ps, 20 ps moved the committed cpl_fa_1's arcs by up to 2.47 ps, 10 ps
# by 0.48 ps (typ, this bench, 1 core, work tree at 4285e8b)
TRAN_STEP_NS = 0.01
# past the last window, so that its end lies inside the run
TAIL_NS = 0.1

# each figure of an evaluation and its resolution in decimals of its unit: the loop ranks and prints
# the values rounded so
FIGURES = {"delay_ps": 1, "energy_fj": 2, "static_pa": 0, "level_mv": 0}
KIT_LOGIC = {"sg13g2_inv_1": {"inputs": {"A": None}, "outputs": {"Y": "!A"}}}
# .subckt port orders the decks are written for: the CDLs' (signoff judges each layout's against them)
PORTS = {"cpl_fa_1": "A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS",
         "cpl_xor2_1": "A A_N B B_N X X_N VDD VSS",
         "cpl_ha_1": "A A_N B B_N S S_N CO CO_N VDD VSS",
         "cpl_s2d_1": "A Y Y_N VDD VSS",
         "cpl_d2s_1": "A A_N Y VDD VSS",
         "sg13g2_inv_1": "Y A VDD VSS"}


class Bench(NamedTuple):
    """A deck of benches/, its measured instance, the stimulus levels before the first edge and the
    steps: ({stimulus node: level}, measured); one step a window, its edges at the window's start."""
    deck: str
    dut: str
    start: dict
    steps: list
    score: str   # "ripple": max(A->CO, B->CO) + 6 x CI->CO + CI->S; "worst": the slowest arc


# two input pairs: every edge of A under B = 0 and 1, and of B under A = 0 and 1
TWO_PAIRS = [({"in_a": 1}, True), ({"in_b": 1}, True), ({"in_a": 0}, True), ({"in_b": 0}, True),
             ({"in_b": 1}, True), ({"in_a": 1}, True), ({"in_b": 0}, True), ({"in_a": 0}, True)]
# cpl_fa_1: CI edges with (A, B) = (1, 0) ((0, 1) moved CI->CO by up to 0.022 ps and CI->S by 0.039 ps,
# same run as the step above), then B edges
# with (A, CI) = (0, 1) and (1, 0), under which stage 2's carry follows B, then A edges with
# (B, CI) = (1, 0) and (0, 1), under which it follows A; unmeasured steps set sides
BENCHES = {
    "cpl_fa_1": Bench("loop_fa.sp", "xf2", {"in_ci": 0, "in_a2": 1, "in_b2": 0}, [
        ({"in_ci": 1}, True), ({"in_ci": 0}, True),
        ({"in_a2": 0, "in_b2": 1, "in_ci": 1}, False),
        ({"in_b2": 0}, True), ({"in_b2": 1}, True),
        ({"in_a2": 1, "in_ci": 0}, False),
        ({"in_b2": 0}, True), ({"in_b2": 1}, True),
        ({"in_a2": 0}, True), ({"in_a2": 1}, True),
        ({"in_b2": 0, "in_ci": 1}, False),
        ({"in_a2": 0}, True), ({"in_a2": 1}, True)], "ripple"),
    "cpl_xor2_1": Bench("loop_xor2.sp", "xdut", {"in_a": 0, "in_b": 0}, TWO_PAIRS, "worst"),
    "cpl_ha_1": Bench("loop_ha.sp", "xdut", {"in_a": 0, "in_b": 0}, TWO_PAIRS, "worst"),
    "cpl_s2d_1": Bench("loop_s2d.sp", "xdut", {"in_a": 1}, [
        ({"in_a": 0}, True), ({"in_a": 1}, True)], "worst"),
    "cpl_d2s_1": Bench("loop_d2s.sp", "xdut", {"in_a": 1, "in_an": 0}, [
        ({"in_a": 0, "in_an": 1}, True), ({"in_a": 1, "in_an": 0}, True)], "worst"),
}
# (inputs, output, count): each term the slowest of its inputs' worst arcs
RIPPLE = ((("A", "B"), "CO", 1), (("CI",), "CO", 6), (("CI",), "S", 1))

INSTANCE = re.compile(r"^(x\S+)\s+(.*\S)\s+(\S+)$", re.I)
SOURCE = re.compile(r"^(v\S+)\s+(\S+)\s+(\S+)\s+(.*\S)$", re.I)


def logic_of(cell):
    if cell in KIT_LOGIC:
        return CellLogic.from_dict(KIT_LOGIC[cell], f"{cell} (kit)")
    return CellLogic.from_dict(load_recipe(cell).LOGIC, f"cells/{cell}/recipe.py LOGIC")


def parse(text, where):
    """(instances [(name, {pin: node}, cell)], sources [(name, plus, minus, value)]) of a deck."""
    instances, sources = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] in "*.":
            continue
        if line[0] in "xX":
            m = INSTANCE.match(line)
            if not m:
                raise BupalError(f"{where}: {line[:60]}: an instance without nodes")
            cell = m[3].lower()
            if cell not in PORTS:
                raise BupalError(f"{where}: {m[1]} is a {cell}, for which the bench knows no ports")
            ports, nodes = PORTS[cell].split(), m[2].lower().split()
            if len(ports) != len(nodes):
                raise BupalError(f"{where}: {m[1]} has {len(nodes)} nodes, {cell} {len(ports)} ports")
            instances.append((m[1].lower(), dict(zip(ports, nodes)), cell))
        elif line[0] in "vV":
            m = SOURCE.match(line)
            if not m or m[3] != "0":
                raise BupalError(f"{where}: {line[:60]}: a source from a node to 0 expected")
            sources.append((m[1].lower(), m[2].lower(), m[3], m[4]))
    return instances, sources


def levels(instances, logics, fixed, where):
    """{node: 0/1} of every node the fixed levels and the cells' logic determine."""
    known = {"0": 0, **fixed}
    left = list(instances)
    while left:
        ready = [i for i in left if all(i[1][p] in known for p in logics[i[2]].pins)]
        if not ready:
            name, pins, cell = left[0]
            raise BupalError(f"{where}: the inputs of {name} are not all set")
        for name, pins, cell in ready:
            cl = logics[cell]
            state = {x: known[pins[x]] for x in cl.inputs}
            for x in cl.inputs:
                if cl.complement[x] and known[pins[cl.complement[x]]] == state[x]:
                    raise BupalError(f"{where}: {name} has {x} and {cl.complement[x]} both at {state[x]}")
            for out in cl.outputs:
                value = logic_value(cl.outputs[out], state)
                if known.setdefault(pins[out], value) != value:
                    raise BupalError(f"{where}: node {pins[out]} driven both ways")
            left.remove((name, pins, cell))
    return known


def dc_level(value, where):
    v = value.replace(" ", "").lower()
    if v in ("{vdd}", "vdd"):
        return 1
    if v in ("0", "0v"):
        return 0
    raise BupalError(f"{where}: source value {value} is neither 0 nor {{vdd}}")


def window_levels(bench, instances, sources, wins):
    """[{node: 0/1}] at the end of each window, from the sources and the cells' logic."""
    logics = {c: logic_of(c) for c in {i[2] for i in instances}}
    fixed = {plus: dc_level(value, f"{bench.deck}: {name}")
             for name, plus, _, value in sources if not name.startswith("vs_")}
    return [levels(instances, logics, {**fixed, **stim}, f"{bench.deck} window {k}")
            for k, (_, stim, _) in enumerate(wins)]


def windows(bench):
    """[(t_edge ns, {stimulus node: level}, measured)]; window k spans t_edge .. t_edge + WINDOW_NS."""
    out, now = [(0.0, dict(bench.start), False)], dict(bench.start)
    for k, (change, measured) in enumerate(bench.steps, 1):
        if unknown := set(change) - set(bench.start):
            raise BupalError(f"bench {bench.deck}: step {k} sets {sorted(unknown)[0]}, no stimulus node")
        now = {**now, **change}
        out.append((k * WINDOW_NS, now, measured))
    return out


def pwl(node, wins, vdd):
    pts = [(0.0, wins[0][1][node] * vdd)]
    for t, lv, _ in wins[1:]:
        v = lv[node] * vdd
        if v != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + RAMP_NS, v)]
    return f"Vs_{node} {node} 0 pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def deck(bench, corner, netlists):
    """Deck text: corner, netlists, the bench, its stimulus, the transient and the wrdata of every node
    and source current; returns (text, instances, sources, windows)."""
    path = ROOT / "benches" / bench.deck
    if not path.is_file():
        raise BupalError(f"{path}: bench missing")
    body = path.read_text()
    wins = windows(bench)
    stim = [pwl(n, wins, corner["vdd"]) for n in bench.start]
    instances, sources = parse(body + "\n" + "\n".join(stim), str(path))
    nodes = sorted({n for _, pins, _ in instances for n in pins.values()} - {"0"})
    vectors = ["time"] + [f"v({n})" for n in nodes] + [f"i({s[0]})" for s in sources]
    lines = [f"* {bench.deck} at {corner['name']}", *spice.corner_lines(corner)]
    lines += [f'.include "{Path(n).resolve()}"' for n in netlists]
    lines += [body, "* stimulus", *stim, f".tran {TRAN_STEP_NS}n {len(wins) * WINDOW_NS + TAIL_NS}n 0 {TRAN_STEP_NS}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "run", "wrdata out.txt " + " ".join(vectors[1:]), ".endc", ".end", ""]
    return "\n".join(lines), instances, sources, wins


def mid_cross(t, v, vdd, t0, t1, where):
    """The last mid-rail crossing of v, either way, inside [t0, t1]."""
    try:
        return spice.cross(t, v, vdd / 2, 0, t0, before=t1, last=True)
    except spice.CharError:
        raise BupalError(f"{where} settled without crossing mid-rail") from None


def measure(cell, bench, corner, cols, instances, sources, wins):
    """Figures of one transient: {"unsettled": why or None, "arcs": {(input, output, edge, side): ps},
    "energy_fj": mean over the measured windows}."""
    vdd = corner["vdd"]
    logics = {c: logic_of(c) for c in {i[2] for i in instances}}
    wants = window_levels(bench, instances, sources, wins)
    t = [x * 1e9 for x in spice.vector(cols, "time")]
    if t[-1] < len(wins) * WINDOW_NS:
        raise BupalError(f"{bench.deck}: the run ends at {t[-1]:.4g} ns, before its last window ends")
    volt = {}

    def v(node):
        if node not in volt:
            volt[node] = spice.vector(cols, f"v({node})")
        return volt[node]

    dut = next((i for i in instances if i[0] == bench.dut), None)
    if dut is None or dut[2] != cell:
        raise BupalError(f"{bench.deck}: no instance {bench.dut} of {cell}")
    cl = logics[cell]
    arcs, energies, before = {}, [], None
    for k, (t0, stim, measured) in enumerate(wins):
        t1 = t0 + WINDOW_NS
        where = f"{bench.deck} window {k}"
        now = wants[k]
        # every cell output at the end of its window, drivers and loads too
        for name, pins, c in instances:
            for out in logics[c].outputs:
                got, want = spice.at(t, v(pins[out]), t1), now[pins[out]]
                if not spice.near_rail(got, want, vdd):
                    return {"unsettled": (f"did not switch: {name}.{out} at {got:.3f} V {WINDOW_NS:g} ns after "
                                          f"the edge at {t0:g} ns, logic wants {'VDD' if want else 'VSS'} "
                                          f"({corner['name']})"), "arcs": {}, "energy_fj": None}
        if measured:
            pins = dut[1]
            moved = [x for x in cl.inputs if now[pins[x]] != before[pins[x]]]
            if len(moved) != 1:
                raise BupalError(f"{where}: {len(moved)} inputs of {bench.dut} switch; a measured step moves one")
            x = moved[0]
            side = tuple(sorted((y, now[pins[y]]) for y in cl.inputs if y != x))
            rails = [pins[x]] + ([pins[cl.complement[x]]] if cl.complement[x] else [])
            t_in = []
            for node in rails:
                t_in.append(mid_cross(t, v(node), vdd, t0, t1, f"{where}: input {node}"))
            # the pair's mean crossing: neither rail of a pair switched together leads
            t_in = sum(t_in) / len(t_in)
            for out in cl.outputs:
                node = pins[out]
                if now[node] == before[node]:
                    continue
                tc = mid_cross(t, v(node), vdd, t0, t1, f"{where}: output {out}")
                arcs[(x, out, "rise" if now[node] else "fall", side)] = (tc - t_in) * 1e3
            e = 0.0
            for name, plus, _, _ in sources:
                # ngspice's i(V) flows into the + node, through the source
                p = [-a * b for a, b in zip(v(plus), spice.vector(cols, f"i({name})"))]
                e += spice.integrate(t, p, t0, t1) * 1e-9
            energies.append(e * 1e15)
        before = now
    if not energies:
        raise BupalError(f"{bench.deck}: no measured window")
    return {"unsettled": None, "arcs": arcs, "energy_fj": sum(energies) / len(energies)}


def worst_arc(arcs, inp, out_base, where):
    """The slowest arc from inp to out_base or its complement rail, over edges and side states."""
    got = [d for (x, out, _, _), d in arcs.items() if x == inp and out in (out_base, out_base + "_N")]
    if not got:
        raise BupalError(f"{where}: no {inp}->{out_base} arc measured")
    for d in got:
        if not math.isfinite(d):
            raise BupalError(f"{where}: {inp}->{out_base} delay {d} is not a number")
    return max(got)


def delay_score(kind, arcs, where):
    """ps: the ripple path of a full adder, max(A->CO, B->CO) + 6 x CI->CO + CI->S, or the slowest arc."""
    if kind == "ripple":
        return sum(n * max(worst_arc(arcs, x, o, where) for x in xs) for xs, o, n in RIPPLE)
    if not arcs:
        raise BupalError(f"{where}: no arc measured")
    return max(arcs.values())


def judge(per_corner):
    """(outcome, why) from the per-corner figures {name: {"vdd", "unsettled", "static_pa", "level_mv"}}."""
    for name, c in per_corner.items():
        if c["unsettled"]:
            return "infeasible", c["unsettled"]
    for name, c in per_corner.items():
        bound = round(c["vdd"] * 1000, 6) - LEVEL_DROP_MV
        if c["level_mv"] < bound:
            return "infeasible", (f"pass-node level off: lowest high level {c['level_mv']:.1f} mV at {name}, "
                                  f"under VDD - {LEVEL_DROP_MV:g} mV ({bound:g} mV)")
    for name, c in per_corner.items():
        if c["static_pa"] > STATIC_MAX_PA:
            return "infeasible", (f"static current {c['static_pa']:.0f} pA at {name}, over the "
                                  f"specification's {STATIC_MAX_PA / 1000:g} nA")
    return "feasible", "settled, levels and static current within bounds at every corner"


def worse(per_corner):
    """Each figure the worse of the corners: largest delay, energy, static current; lowest level.
    A figure some corner could not give (an output that did not settle) is None."""
    out = {}
    for key in FIGURES:
        pick = min if key == "level_mv" else max
        values = [c.get(key) for c in per_corner.values()]
        if any(x is None for x in values):
            out[key] = None
            continue
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
            raise BupalError(f"{key}: {values}: a figure is not a number")
        out[key] = pick(values)
    return out


def run_extract(cell, gds_dir, run_dir, to):
    """signoff extract of one cell into to/CELL.spice: its path, or None when the layout does not
    match the schematic. gds_dir: the folder of gds/ and cdl/ (None: the configuration's own, or
    the kit's for a kit cell); run_dir holds signoff's run and extract.log."""
    run_dir, to = Path(run_dir).resolve(), Path(to).resolve()
    if gds_dir is not None:
        gds_dir = Path(gds_dir).resolve()
        for p in (gds_dir / "gds" / f"{cell}.gds", gds_dir / "cdl" / f"{cell}.cdl"):
            if not p.is_file():
                raise BupalError(f"{p}: candidate view missing")
    target = to / f"{cell}.spice"
    target.unlink(missing_ok=True)
    cmd = ["signoff", "extract", CONFIG, "-j", "1"] + (["-D", f"out={gds_dir}"] if gds_dir else []) + \
        ["--out", str(run_dir / "signoff"), "--to", str(to), cell]
    try:
        p = subprocess.run(cmd, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, errors="replace", timeout=EXTRACT_TIMEOUT_S)
    except FileNotFoundError:
        raise BupalError("signoff: not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BupalError(f"{run_dir}: signoff extract gave no end within {EXTRACT_TIMEOUT_S} s") from None
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "extract.log").write_text(p.stdout)
    lines = [l.strip() for l in p.stdout.splitlines() if l.strip()]
    lvs = [l for l in lines if l.startswith(f"FAIL  {cell}: {LVS_FAIL}")]
    if p.returncode == 1 and lvs:
        return None
    if p.returncode != 0:
        raise BupalError(f"signoff extract {cell} exited {p.returncode}: {(lines or ['(no output)'])[-1][:200]}")
    if not target.is_file() or not target.read_text(errors="replace").startswith(f"* {cell}, extracted by"):
        raise BupalError(f"signoff extract {cell} exited 0 but wrote no {target}")
    return target


def extract(cell, gds_dir, run_dir):
    """run_dir/extracted/CELL.spice of a candidate drawn into gds_dir. A layout that does not match
    the schematic filled from the same vector is a generator fault, no measurement: BupalError."""
    run_dir = Path(run_dir).resolve()
    target = run_extract(cell, gds_dir, run_dir, run_dir / "extracted")
    if target is None:
        raise BupalError(f"{cell}: {LVS_FAIL} filled from the same vector ({run_dir / 'extract.log'})")
    return target


def context_cells(cell, bench):
    """The other cells of a bench: its drivers and loads."""
    return sorted({c for _, _, c in parse((ROOT / "benches" / bench.deck).read_text(), bench.deck)[0]} - {cell})


def library_netlists(cell, bench, library=None):
    """The other cells' netlists of a bench, from library (default the built library's extraction)."""
    library = Path(library or LIBRARY)
    out = []
    for c in context_cells(cell, bench):
        n = library / f"{c}.spice"
        if not n.is_file():
            raise BupalError(f"{n}: netlist missing (signoff extract {CONFIG} {c})")
        out.append(n)
    return out


def context(cell, folder):
    """The bench's other cells made into folder/extracted from the tree as it stands: each library
    cell drawn from its cells/NAME/sizing.toml and extracted, each kit cell extracted. Returns
    (folder/extracted, {cell: chosen_by or "kit"}), so that a loop's figures follow its commit and
    not whatever build/extracted last held."""
    from .generate import gen
    from . import sizing
    folder = Path(folder).resolve()
    if cell not in BENCHES:
        raise BupalError(f"evaluate: no loop bench for {cell} ({', '.join(BENCHES)})")
    made = {}
    for c in context_cells(cell, BENCHES[cell]):
        if c in KIT_LOGIC:
            target = run_extract(c, None, folder / c, folder / "extracted")
            made[c] = "kit"
        else:
            gen(c, None, folder / "views")
            target = run_extract(c, folder / "views", folder / c, folder / "extracted")
            if target is None:
                raise BupalError(f"{c}: its layout does not match its schematic at cells/{c}/sizing.toml")
            made[c] = sizing.read(ROOT / "cells" / c / "sizing.toml", c, "sizing vector").get("chosen_by", "?")
    return folder / "extracted", made


def transient(cell, bench, corner, netlist, folder, library=None):
    """measure() of one transient of the bench at one corner, in folder."""
    netlists = [Path(netlist)] + library_netlists(cell, bench, library)
    for n in netlists:
        c = n.stem if n != Path(netlist) else cell
        if not n.is_file():
            raise BupalError(f"{n}: netlist missing")
        if " ".join(spice.subckt_ports(n.read_text(), c, n)) != PORTS[c]:
            raise BupalError(f"{n}: .subckt {c} ports are not {PORTS[c]}, the order the bench is written for")
    text, instances, sources, wins = deck(bench, corner, netlists)
    cols = spice.run_waves(text, folder)
    return measure(cell, bench, corner, cols, instances, sources, wins)


def corner_figures(cell, bench, corner, netlist, run_dir, library=None):
    """Transient and static bench of one corner: figures and the measured arcs."""
    where = f"{cell} {corner['name']}"
    got = transient(cell, bench, corner, netlist, run_dir / f"tran_{corner['name']}", library)
    folder = run_dir / f"static_{corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(spice.corner_lines(corner)) + "\n")
    st, _ = static.measure(cell, load_recipe(cell).LOGIC, folder, header, netlist, corner["vdd"])
    highs = [v for k, v in st.items() if k.endswith("_high_v")]
    if not highs:
        raise BupalError(f"{where}: the static bench gave no pass-node level")
    return {"vdd": corner["vdd"], "unsettled": got["unsettled"],
            "delay_ps": None if got["unsettled"] else delay_score(bench.score, got["arcs"], where),
            "energy_fj": got["energy_fj"], "static_pa": st["worst_na"] * 1e3, "level_mv": min(highs) * 1e3,
            "arcs": got["arcs"]}


def report(cell, per_corner, outcome, why):
    """evaluate.txt: the outcome, each corner's figures and every measured arc."""
    lines = [f"{cell}: {outcome}: {why}"]
    for name, c in per_corner.items():
        lines.append(f"{name}: " + ", ".join(f"{k} = {c[k]}" for k in FIGURES))
        for (x, out, edge, side), d in sorted(c.get("arcs", {}).items()):
            lines.append(f"  {x}->{out} {edge} side {' '.join(f'{a}={b}' for a, b in side)}: {d:.3f} ps")
    return "\n".join(lines) + "\n"


def evaluate(cell, gds_dir, run_dir, corners=None, library=None):
    """Outcome, why and figures of one candidate drawn into gds_dir; run_dir is the worker's folder,
    library the folder of the bench's other cells' netlists (default build/extracted)."""
    if cell not in BENCHES:
        raise BupalError(f"evaluate: no loop bench for {cell} ({', '.join(BENCHES)})")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = extract(cell, gds_dir, run_dir)
    per_corner = {}
    for corner in corners or spice.corners():
        per_corner[corner["name"]] = corner_figures(cell, BENCHES[cell], corner, netlist, run_dir, library)
    outcome, why = judge(per_corner)
    (run_dir / "evaluate.txt").write_text(report(cell, per_corner, outcome, why))
    return {"outcome": outcome, "why": why, "figures": worse(per_corner),
            "corners": {n: {k: c[k] for k in FIGURES} for n, c in per_corner.items()}}
