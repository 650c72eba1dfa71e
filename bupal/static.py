"""Static bench of one cell, a signoff command bench: one .op over one copy of the cell per legal
input state, every pin on its own ideal source; prints worst_na, worst_vdd_na and NODE_high_v.

worst_na counts the current delivered by every source at VDD (the VDD pin and each input held
at VDD); the 0 V sources must take the same current within ngspice's tolerance, else the run fails.
"""
import math
import os
import re
from pathlib import Path

from . import spice
from .errors import BupalError
from .logic import CellLogic

# ngspice's default reltol (the header sets none); the KCL check allows it on the larger sum
RELTOL = 1e-3
# pA figures need abstol and gmin below the defaults (1 pA, 1 pS)
ABSTOL = 1e-15
GMIN = 1e-15
TIMEOUT_S = 600
SUPPLIES = ("VDD", "VSS")
ECHO = re.compile(r"^static (s\d+) ([iv]) (\S+) (.*)$")


def legal_states(logic):
    """[(label, {pin: 0 or 1})]: every legal state of the cell's logic, labelled by its inputs."""
    cl = CellLogic.from_dict(logic)
    return [(" ".join(f"{n}={st[n]}" for n in cl.inputs), st) for st in cl.states()]


def pin_levels(ports, logic, pins, where):
    """{port: 'vdd' or 0 or None (open)} for one state; every port must be known to LOGIC."""
    outs = {o.upper() for o in logic["outputs"]}
    up = {k.upper(): v for k, v in pins.items()}
    levels = {}
    for p in ports:
        if p.upper() == "VDD":
            levels[p] = "vdd"
        elif p.upper() == "VSS":
            levels[p] = 0
        elif p.upper() in up:
            levels[p] = "vdd" if up[p.upper()] else 0
        elif p.upper() in outs:
            levels[p] = None
        else:
            raise BupalError(f"{where}: port {p} is no input, complement, output or supply of LOGIC")
    if missing := ({k.upper() for k in pins} | set(SUPPLIES)) - {p.upper() for p in ports}:
        raise BupalError(f"{where}: ports lack {', '.join(sorted(missing))}")
    return levels


def deck(cell, ports, states, nodes, vdd, header, netlist):
    """ngspice deck text: one copy a state (instance xsK), every pin on its own source vsK_PIN."""
    out = [f"* static bench of {cell}: one copy a legal state, every pin on its own ideal source",
           f'.include "{header}"', f'.include "{netlist}"',
           "* pA leakage: gmin and abstol below the figures read (defaults 1 pS and 1 pA)",
           f".option gmin={GMIN:g} abstol={ABSTOL:g}"]
    ctl = [".control",
           "* ngspice-45 sets its own OpenMP thread count unless num_threads is set",
           "set num_threads=1", "op"]
    for k, (label, levels) in enumerate(states):
        s = f"s{k}"
        out.append(f"* {s}: {label}")
        for p in ports:
            node = f"{s}_{p.lower()}"
            if levels[p] is not None:
                out.append(f"v{s}_{p.lower()} {node} 0 {vdd if levels[p] == 'vdd' else 0}")
                ctl += [f"let {s}_i_{p.lower()} = i(v{s}_{p.lower()})",
                        f'echo "static {s} i {p.lower()} $&{s}_i_{p.lower()}"']
        out.append(f"x{s} " + " ".join(f"{s}_{p.lower()}" for p in ports) + f" {cell}")
        for n in nodes:
            ctl += [f"let {s}_v_{n.lower()} = v(x{s}.{n.lower()})",
                    f'echo "static {s} v {n.lower()} $&{s}_v_{n.lower()}"']
    return "\n".join(out + ctl + [".endc", ".end", ""])


def read_log(text, keys, where):
    """{(state, 'i' or 'v', name): value} for exactly the keys asked; one line per failure."""
    found = {}
    for line in text.splitlines():
        if m := ECHO.match(line.strip()):
            key = (m[1], m[2], m[3])
            try:
                value = float(m[4])
            except ValueError:
                value = math.nan
            if key in found:
                raise BupalError(f"{where}: {' '.join(key)} printed twice")
            found[key] = value
    for key in keys:
        if key not in found:
            raise BupalError(f"{where}: {' '.join(key)} missing")
        if not math.isfinite(found[key]):
            raise BupalError(f"{where}: {' '.join(key)} is not a number")
    return {k: found[k] for k in keys}


def worst(values):
    """Index of the largest value, the first of equals; a value that is no finite number fails."""
    values = list(values)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise BupalError(f"worst of {values}: a figure is missing or not a number")
    return max(range(len(values)), key=lambda i: (values[i], -i))


def high_level(levels, vdd):
    """Lowest level over the states where the node is high, or None if it is never high.

    High: at least half the node's highest level, so an unrestored VDD - Vth high (a restorer-off
    point) is scored, not read as low; never high: that highest level under 10% of VDD.
    """
    top = max(levels)
    if top < 0.1 * vdd:
        return None
    return min(v for v in levels if v >= top / 2)


def measure(cell, logic, run_dir, header, netlist, vdd):
    """Write static.sp in run_dir, run it, check it; returns (figures {name: value}, per-state rows)."""
    run_dir, netlist = Path(run_dir), Path(netlist)
    where = f"static {cell}"
    if not netlist.is_file():
        raise BupalError(f"{netlist}: netlist missing")
    if not Path(header).is_file():
        raise BupalError(f"{header}: header missing")
    ports = spice.subckt_ports(netlist.read_text(), cell, netlist)
    nodes = list(logic["pass_nodes"])
    states = [(label, pin_levels(ports, logic, pins, f"{netlist}: {cell}")) for label, pins in legal_states(logic)]
    text = spice.run(deck(cell, ports, states, nodes, vdd, Path(header).resolve(), netlist.resolve()),
                     run_dir, name="static.sp", fresh=False, timeout=TIMEOUT_S)
    keys = [(f"s{k}", "i", p.lower()) for k, (_, lv) in enumerate(states) for p in ports if lv[p] is not None]
    keys += [(f"s{k}", "v", n.lower()) for k in range(len(states)) for n in nodes]
    got = read_log(text, keys, f"{where}: {Path(run_dir) / 'static.log'}")
    rows = []
    for k, (label, levels) in enumerate(states):
        s = f"s{k}"
        # ngspice's i(V) flows into the + node, through the source, to 0
        high = sum(-got[(s, "i", p.lower())] for p in ports if levels[p] == "vdd")
        low = sum(got[(s, "i", p.lower())] for p in ports if levels[p] == 0)
        n_src = sum(levels[p] is not None for p in ports)
        if abs(high - low) > RELTOL * max(abs(high), abs(low)) + n_src * ABSTOL:
            raise BupalError(f"{where}: {label}: sources at VDD deliver {high * 1e12:.4g} pA, "
                             f"0 V sources take {low * 1e12:.4g} pA; KCL does not close")
        vdd_only = -got[(s, "i", next(p for p in ports if p.upper() == "VDD").lower())]
        rows.append({"state": label, "all_na": high * 1e9, "vdd_na": vdd_only * 1e9, "low_na": low * 1e9,
                     **{n: got[(s, "v", n.lower())] for n in nodes}})
    w = worst([r["all_na"] for r in rows])
    figures = {"worst_na": rows[w]["all_na"],
               "worst_vdd_na": rows[worst([r["vdd_na"] for r in rows])]["vdd_na"]}
    for n in nodes:
        h = high_level([r[n] for r in rows], vdd)
        if h is None:
            raise BupalError(f"{where}: pass node {n} is never high (at most {max(r[n] for r in rows):.4g} V)")
        figures[f"{n.lower()}_high_v"] = h
    return figures, rows


def run(cell, recipe):
    """The command bench: reads signoff's SIGNOFF_* settings, prints the figures on stdout."""
    logic = getattr(recipe, "LOGIC", None)
    if not isinstance(logic, dict) or not {"inputs", "outputs", "pass_nodes"} <= logic.keys():
        raise BupalError(f"cells/{cell}/recipe.py: LOGIC with inputs, outputs and pass_nodes missing")
    need = {}
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        if not os.environ.get(f"SIGNOFF_{name}"):
            raise BupalError(f"static {cell}: SIGNOFF_{name} is not set (signoff runs this as a command bench)")
        need[name] = os.environ[f"SIGNOFF_{name}"]
    try:
        vdd = float(need["VDD"])
    except ValueError:
        raise BupalError(f"static {cell}: SIGNOFF_VDD={need['VDD']} is not a number") from None
    figures, rows = measure(cell, logic, need["DIR"], need["HEADER"], need["NETLIST"], vdd)
    # per-state table beside the log; stdout holds only the figures, since signoff reads every `x = y` there
    nodes = list(logic["pass_nodes"])
    table = ["state | all sources nA | VDD alone nA | into 0 V nA | " + " | ".join(f"{n} V" for n in nodes)]
    table += [f"{r['state']} | {r['all_na']:.6g} | {r['vdd_na']:.6g} | {r['low_na']:.6g} | "
              + " | ".join(f"{r[n]:.6g}" for n in nodes) for r in rows]
    (Path(need["DIR"]) / "static_states.txt").write_text("\n".join(table) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
