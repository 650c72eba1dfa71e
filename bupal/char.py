"""Characteriser: delay, slew, internal energy, pin capacitance and leakage of the netlists that
`signoff extract` writes, each input pair switched together."""
import itertools
import json
import math
import shutil
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .recipes import load_recipe
from . import logic as lg
from .logic import CellLogic
from .rules import ROOT
from .spice import CharError

SLEW_NS = (0.0186, 0.08, 0.3, 0.9, 2.5)      # 20-80% input slew, spans the kit's tables
LOAD_PF = (0.001, 0.01, 0.04, 0.12, 0.3)     # output load, spans the kit's tables
SCREEN_MARGIN = 0.05                          # keep states within 5% of the slowest, at each screening point
EDGES = ("rise", "fall")                      # output edges, screened and tabulated apart
CAP_SLEW = 1                                  # slew index of the capacitance run
TMAX_PS = 40.0                                # time-step cap; trtol below resolves the edges
# against 1 ps steps at trtol 0.05, cpl_xor2_1's and cpl_d2s_1's typ tables lie within 5.9 ps (0.94%) in
# delay and 1.7 ps (3.7%) in slew; with a 20 ps cap within 1.8 ps (0.43%) and 1.7 ps (3.4%), the library's
# typ corner in 219 s against 148 s (2 cores each, side by side, work tree at 6ae39bf): the stage's share
TRTOL = 0.5
SETTLE_NS_PER_PF = 25.0                       # settle time per pF of load (8 x 3 kOhm)
SETTLE_NS = 2.0                               # settle time with no load
STEADY = 0.01                                 # an output within 1% of its rail before the second edge
STRETCHES = 3                                 # a transient's window doubled at most this often
LEAK_COPIES = 16                              # legal states an .op: cpl_cla4_1's schematic took 0.56 s a copy at 16, 0.84 s at 32
T1_NS = 0.2                                   # first input edge


def pool_size():
    """Workers from the CPU affinity and the cgroup quota, not from nproc."""
    n = len(os.sched_getaffinity(0))
    try:
        quota, period = Path("/sys/fs/cgroup/cpu.max").read_text().split()
        if quota != "max":
            n = min(n, max(1, int(int(quota) // int(period))))
    except (OSError, ValueError):
        pass
    return max(1, n)


def grid(recipe):
    """The cell's index points: its recipe's GRID, else the library's; each axis positive and rising."""
    g = getattr(recipe, "GRID", {})
    axes = tuple(g.get("slew_ns", SLEW_NS)), tuple(g.get("load_pf", LOAD_PF))
    for key, axis in zip(("slew_ns", "load_pf"), axes):
        if not axis or axis[0] <= 0 or any(b <= a for a, b in zip(axis, axis[1:])):
            where = getattr(recipe, "__file__", "recipe")
            raise CharError(f"{where}: GRID {key} {list(axis)} is not positive and rising")
    return axes


def ramp_ns(slew):
    """0-100% ramp of a 20-80% slew."""
    return slew / 0.6


def settle_ns(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def choose_states(keys):
    """Side states to tabulate: the slowest and any within 5% of it.

    keys: {state key: delay}. Returns the chosen keys in their given order.
    """
    if not keys:
        raise CharError("no side state to choose from")
    for k, v in keys.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v <= 0:
            raise CharError(f"side state {k}: no delay to screen ({v!r})")
    slowest = max(keys.values())
    return [k for k, v in keys.items() if v >= (1 - SCREEN_MARGIN) * slowest]


def choose_at_points(keys):
    """Side states within 5% of the slowest at any one screening point, each point apart.

    keys: {state key: [delay at each point]}. Returns the chosen keys in their given order.
    """
    if not keys:
        raise CharError("no side state to choose from")
    counts = {k: len(v) if isinstance(v, (list, tuple)) else None for k, v in keys.items()}
    if None in counts.values() or 0 in counts.values() or len(set(counts.values())) != 1:
        raise CharError(f"side states with unlike screening points: {counts}")
    n = next(iter(counts.values()))
    chosen = set()
    for i in range(n):
        chosen.update(choose_states({k: v[i] for k, v in keys.items()}))
    return [k for k in keys if k in chosen]


def choose_per_edge(screened):
    """{"rise": [keys], "fall": [keys]}: for each output edge apart, the side states within 5% of
    its slowest at either screening point. screened: {state key: {"rise": [delay at each point],
    "fall": [...]}}."""
    return {e: choose_at_points({k: d.get(e) for k, d in screened.items()}) for e in EDGES}


def arc_tables(per_state, kept):
    """Tables of one arc: each output edge's delay, slew and energy, pointwise the largest over
    the states kept for that edge. per_state: {state key: {"delay_rise": table, ...}}."""
    out = {}
    for what in ("delay", "slew", "energy"):
        for e in EDGES:
            if not kept.get(e):
                raise CharError(f"no side state kept for the {e} edge")
            missing = [k for k in kept[e] if k not in per_state]
            if missing:
                raise CharError(f"side state {missing[0]}: no table measured")
            out[f"{what}_{e}"] = pointwise_max([per_state[k][f"{what}_{e}"] for k in kept[e]])
    return out


def pointwise_max(tables):
    """The larger value at each point of equally shaped tables."""
    shapes = {(len(t), tuple(len(r) for r in t)) for t in tables}
    if len(shapes) != 1:
        raise CharError(f"tables of unequal shape: {sorted(shapes)}")
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*\Z", re.I)


def spice_number(text, where):
    m = NUMBER.match(text)
    if not m:
        raise CharError(f"{where}: {text!r} is no number")
    return float(m[1]) * SCALE.get((m[2] or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    kind: str     # "n" or "p"
    d: str
    g: str
    s: str
    w: float      # um, times m


def devices(text, cell, where):
    """MOS devices of `.subckt cell` in a netlist text, net names in lower case."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends", text)
    if not m:
        raise CharError(f"{where}: no .subckt {cell} ... .ends")
    out = []
    for line in m[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*$" or words[0][0].lower() in "cr":
            continue
        model = words[5].lower() if len(words) > 5 else ""
        if words[0][0].lower() not in "xm" or not model.endswith(("nmos", "pmos")):
            raise CharError(f"{where}: cannot read the device line {line.strip()[:80]!r}")
        params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        if "w" not in params:
            raise CharError(f"{where}: device {words[0]} has no w")
        w = round(spice_number(params["w"], where) * spice_number(params.get("m", "1"), where) * 1e6, 6)
        out.append(Device(words[0], model[-4], *(n.lower() for n in words[1:4]), w))
    if not out:
        raise CharError(f"{where}: .subckt {cell} holds no MOS device")
    return out


def switch_levels(devs, pins):
    """Net levels {net: 0/1} of a static input state: each net joined by conducting devices to
    driven nets of one level takes it; nets without one level stay out."""
    driven = {"vdd": 1, "vss": 0, **{p.lower(): v for p, v in pins.items()}}
    level = dict(driven)
    for _ in range(len(devs) + 1):
        parent = {}

        def root(n):
            while parent.get(n, n) != n:
                n = parent[n]
            return n
        for d in devs:
            g = level.get(d.g)
            if g is not None and g == (d.kind == "n"):
                parent[root(d.d)] = root(d.s)
        found = {}
        for n, v in driven.items():
            found.setdefault(root(n), set()).add(v)
        nets = {n for d in devs for n in (d.d, d.g, d.s)}
        new = dict(driven)
        for n in nets - set(driven):
            vs = found.get(root(n), set())
            if len(vs) == 1:
                new[n] = next(iter(vs))
        if new == level:
            return level
        level = new
    raise CharError("switch-level levels found no fixed point")


def pass_score(devs, pin, both):
    """(width, signature) of a pin in one side state; both: its net levels with the input at 0 and
    at 1. Width (um): the conducting devices with source or drain on the pin whose other terminal
    moves between the two (or has no level), summed over the two; signature: the levels at every
    device on the pin, alike for states the pin cannot tell apart."""
    pin = pin.lower()
    width, signature = 0.0, []
    for d in devs:
        diffusion = pin in (d.d, d.s) and d.g != pin
        if not diffusion and d.g != pin:
            continue
        signature.append((d.name,) + tuple(lv.get(n) for lv in both for n in (d.d, d.g, d.s)))
        if not diffusion:
            continue
        far = d.s if d.d == pin else d.d
        moves = both[0].get(far) is None or both[0].get(far) != both[1].get(far)
        for lv in both:
            if d.g not in lv:
                raise CharError(f"device {d.name}: gate {d.g} has no level in {dict(sorted(lv.items()))}")
            if lv[d.g] == (d.kind == "n") and moves:
                width += d.w
    return width, tuple(signature)


@dataclass
class Copy:
    """One instance of the cell: its pin waveforms and its output loads."""
    name: str
    pins: dict            # pin -> ("dc", v) | ("pair", t1, t2, ramp, rising_first)
    loads: dict = field(default_factory=dict)  # output pin -> pF


def source(name, node, spec, vdd):
    if spec[0] == "dc":
        return f"V{name} {node} 0 {spec[1] * vdd:.6g}"
    _, t1, t2, ramp, up = spec
    lo, hi = (0, vdd) if up else (vdd, 0)
    pts = [(0, lo), (t1, lo), (t1 + ramp, hi), (t2, hi), (t2 + ramp, lo)]
    return f"V{name} {node} 0 pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def deck(ports, cell, netlist, corner, copies, analysis, vectors):
    vdd = corner["vdd"]
    lines = [f"* bupal characteriser: {cell} at {corner['name']}"]
    lines += spice.corner_lines(corner)
    lines += [f".include {netlist}", f".option gmin=1e-15 abstol=1e-15 reltol=1e-4 trtol={TRTOL}"]
    for c in copies:
        nodes = []
        for p in ports:
            node = f"{c.name}_{p}".lower()
            nodes.append(node)
            if p == "VSS":
                lines.append(f"V{c.name}_VSS {node} 0 0")
            elif p == "VDD":
                lines.append(f"V{c.name}_VDD {node} 0 {vdd}")
            elif p in c.pins:
                lines.append(source(f"{c.name}_{p}", node, c.pins[p], vdd))
            elif p in c.loads and c.loads[p] > 0:
                lines.append(f"C{c.name}_{p} {node} 0 {c.loads[p]}p")
        lines.append(f"X{c.name} " + " ".join(nodes) + f" {cell}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", analysis, "wrdata out.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Unsettled(CharError):
    """An output still moving when the next input edge comes: the window is too short."""


class Cell:
    """One cell at one corner: its logic, netlist ports, grid and run folders."""

    def __init__(self, name, netlist, corner, folder):
        self.name, self.netlist, self.corner = name, str(Path(netlist).resolve()), corner
        self.folder = Path(folder)
        self.recipe = load_recipe(name)
        self.logic = CellLogic.from_recipe(name)
        self.text = Path(netlist).read_text()
        self.ports = spice.subckt_ports(self.text, name, netlist)
        self._devices = None
        self.slews, self.loads = grid(self.recipe)
        self.vdd = corner["vdd"]
        self.leak = None      # [(state, pW)] once the .op has run

    def pair(self, inp):
        """(true pin, complement pin or None) of a logical input: the true pin bears its name."""
        return inp, self.logic.complement[inp]

    def rails(self, inp):
        return [p for p in self.pair(inp) if p]

    def assignments(self, names):
        return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]

    def side_pins(self, side):
        """Physical levels (0/1) of the static inputs of a side state."""
        out = {}
        for inp, v in side.items():
            true, comp = self.pair(inp)
            out[true] = v
            if comp:
                out[comp] = 1 - v
        return out

    def switching(self, inp, t1, t2, ramp):
        true, comp = self.pair(inp)
        pins = {true: ("pair", t1, t2, ramp, True)}
        if comp:
            pins[comp] = ("pair", t1, t2, ramp, False)
        return pins

    def value(self, out, inp, side, v):
        return lg.evaluate(self.logic.outputs[out], dict(side, **{inp: v}))

    def leak_w(self, side, inp):
        """Mean leakage (W) of the two states an input event joins."""
        if self.leak is None:
            raise CharError(f"{self.name}: leakage not measured before energies")
        phys = [dict(self.side_pins(side), **{p: v for p, v in self.side_pins({inp: b}).items()})
                for b in (0, 1)]
        vals = [pw for st, pw in self.leak if any(st == ph for ph in phys)]
        if len(vals) != 2:
            raise CharError(f"{self.name}: no leakage state for {side} with {inp} at 0 and 1")
        return sum(vals) / 2 * 1e-12

    def devices(self):
        if self._devices is None:
            self._devices = devices(self.text, self.name, self.netlist)
        return self._devices

    def state_class(self, inp, side):
        """Key of a full side state (every other input) for inp's edges: the levels, with inp at 0
        and at 1, at every device with a terminal on a net that the edge moves. States of one key
        switch the same devices between the same levels; one copy measures them all."""
        both = [switch_levels(self.devices(), self.side_pins(dict(side, **{inp: v}))) for v in (0, 1)]
        moving = {n for n in set(both[0]) | set(both[1]) if both[0].get(n) != both[1].get(n)}
        moving |= {p.lower() for p in self.rails(inp)}
        return tuple((d.name,) + tuple(lv.get(n) for lv in both for n in (d.d, d.g, d.s))
                     for d in self.devices() if {d.d, d.g, d.s} & moving)

    def cap_states(self, inp):
        """{pin: [side states]} for each rail of inp: the legal states of the other inputs whose
        conducting devices join the most moving pass diffusion to the pin, one of each signature."""
        sides = self.assignments([i for i in self.logic.inputs if i != inp])
        both = [[switch_levels(self.devices(), self.side_pins(dict(side, **{inp: v}))) for v in (0, 1)]
                for side in sides]
        out = {}
        for p in self.rails(inp):
            scores = [pass_score(self.devices(), p, lv) for lv in both]
            most = max(w for w, _ in scores)
            seen, out[p] = set(), []
            for side, (w, sig) in zip(sides, scores):
                if w == most and sig not in seen:
                    seen.add(sig)
                    out[p].append(side)
        return out

    # runs
    def edge_run(self, inp, points, tag, stretch=1):
        """One transient: inp rises at t1 and falls at t2. points: list of (side state of every
        other input, slew index, load index); one copy per point, every output loaded, each copy
        on its own sources; stretch multiplies the settle time."""
        ramps = [ramp_ns(self.slews[si]) for _, si, _ in points]
        window = 2 * max(ramps) + stretch * settle_ns(max(self.loads[li] for _, _, li in points))
        t1, t2 = T1_NS, T1_NS + window
        copies, meta = [], []
        for k, (side, si, li) in enumerate(points):
            ramp = ramp_ns(self.slews[si])
            pins = dict(self.switching(inp, t1, t2, ramp))
            pins.update({p: ("dc", v) for p, v in self.side_pins(side).items()})
            c = Copy(f"p{k}", pins, {o: self.loads[li] for o in self.logic.outputs})
            copies.append(c)
            meta.append({"name": c.name, "side": side, "si": si, "li": li, "ramp": ramp})
        vecs = []
        for c in copies:
            vecs += [f"v({c.name}_{o})".lower() for o in c.loads]
            vecs += [f"i(v{c.name}_{p})".lower() for p, spec in c.pins.items()
                     if spec[0] == "dc" and spec[1] == 1]
            vecs.append(f"i(v{c.name}_vdd)")
        # a fast output edge can fall inside a slow input ramp: one step cap for every row
        analysis = f"tran 1p {t2 + window + SETTLE_NS:.6g}n 0 {TMAX_PS}p"
        return {"kind": "edge", "cell": self.name, "inp": inp, "copies": meta, "args": (inp, points, tag, stretch),
                "t1": t1, "t2": t2, "window": window,
                "deck": deck(self.ports, self.name, self.netlist, self.corner, copies, analysis, vecs),
                "folder": str(self.folder / tag)}

    def cap_run(self, inp, every=False):
        """Pin capacitance of inp's rails: a copy for each of the rails' most-diffusion side states,
        or (every) one for each legal side state; lightest load, one slew."""
        ramp = ramp_ns(self.slews[min(CAP_SLEW, len(self.slews) - 1)])
        window = 2 * ramp + settle_ns(self.loads[0])
        t1, t2 = T1_NS, T1_NS + window
        if every:
            sides = self.assignments([i for i in self.logic.inputs if i != inp])
            use = {p: list(range(len(sides))) for p in self.rails(inp)}
        else:
            chosen = self.cap_states(inp)
            sides = []
            for s in (s for ss in chosen.values() for s in ss):
                if s not in sides:
                    sides.append(s)
            use = {p: [sides.index(s) for s in ss] for p, ss in chosen.items()}
        copies = []
        for k, side in enumerate(sides):
            pins = dict(self.switching(inp, t1, t2, ramp))
            pins.update({p: ("dc", v) for p, v in self.side_pins(side).items()})
            copies.append(Copy(f"k{k}", pins, {o: self.loads[0] for o in self.logic.outputs}))
        vecs = [f"i(v{c.name}_{p})".lower() for c in copies for p in self.rails(inp)]
        analysis = f"tran 1p {t2 + window + SETTLE_NS:.6g}n 0 {TMAX_PS}p"
        return {"kind": "cap", "cell": self.name, "inp": inp, "sides": sides, "use": use, "t1": t1, "t2": t2,
                "window": window, "deck": deck(self.ports, self.name, self.netlist, self.corner,
                                               copies, analysis, vecs),
                "folder": str(self.folder / f"cap_{inp}{'_every' if every else ''}")}

    def leak_runs(self):
        """One .op a LEAK_COPIES legal states, a copy each."""
        every = self.logic.states()
        out = []
        for n, k0 in enumerate(range(0, len(every), LEAK_COPIES)):
            states = every[k0:k0 + LEAK_COPIES]
            copies = [Copy(f"s{k}", {p: ("dc", v) for p, v in st.items()}) for k, st in enumerate(states)]
            vecs = [f"i(v{c.name}_{p})".lower() for c in copies for p in list(c.pins) + ["vdd"]]
            out.append({"kind": "leak", "cell": self.name, "states": states,
                        "deck": deck(self.ports, self.name, self.netlist, self.corner, copies, "op", vecs),
                        "folder": str(self.folder / ("leak" if n == 0 else f"leak_{n}"))})
        return out


def delivered(cols, name):
    """Current delivered by a source into the circuit (ngspice's i(V) is the reverse)."""
    return [-x for x in spice.vector(cols, f"i(v{name})".lower())]


def settled(name, out, v, want, vdd, window, where):
    """CharError unless the output's last level v lies within spice.SETTLE of the rail the logic wants;
    Unsettled (the window doubled, as measured() does) where it is still between the rails."""
    if spice.near_rail(v, want, vdd):
        return
    rail = "VDD" if want else "VSS"
    if spice.near_rail(v, 1 - want, vdd):
        got = f"settled at {'VDD' if not want else 'VSS'} ({v:.3g} V)"
        raise CharError(f"{where}: {name} output {out} {got} {window:.3g} ns after the edge; the logic expects {rail}")
    raise Unsettled(f"{where}: {name} output {out} stopped at {v:.3g} V, between the rails {window:.3g} ns after "
                    f"the edge; the logic expects {rail}")


def steady(v, level, vdd, where):
    """Unsettled unless v lies within STEADY of the rail of level (0 or 1)."""
    if not spice.near_rail(v, level, vdd, STEADY):
        raise Unsettled(f"{where} at {v:.4g} V, not yet within {STEADY:.0%} of {'VDD' if level else 'VSS'}, "
                        "when the input falls")


def measure_edges(run, cols, cell):
    """{(side key, slew i, load j, output, output edge): (delay ns, slew ns, energy pJ)} of every
    output that switches in each copy.

    Delay from the input at 50% (an ideal ramp: t0 + ramp / 2) to the output
    at 50%; slew 20-80%; energy from every source that delivers it, less
    leakage and the CV2 of each load it charges, split among the outputs that
    switch.
    """
    t = [x * 1e9 for x in spice.vector(cols, "time")]
    vdd, inp = cell.vdd, run["inp"]
    result = {}
    for m in run["copies"]:
        side, load = m["side"], cell.loads[m["li"]]
        switched = [q for q in cell.logic.outputs if cell.value(q, inp, side, 0) != cell.value(q, inp, side, 1)]
        if not switched:
            raise CharError(f"{run['folder']}: copy {m['name']} switches no output")
        for edge, t0 in ((+1, run["t1"]), (-1, run["t2"])):
            end = t0 + run["window"]
            highs = ["vdd"] + [p for p, v in cell.side_pins(side).items() if v == 1]
            e = sum(vdd * spice.integrate(t, delivered(cols, f"{m['name']}_{p}"), t0, end) * 1e-9
                    for p in highs)
            e -= cell.leak_w(side, inp) * (end - t0) * 1e-9
            e -= sum(load * 1e-12 * vdd * vdd for q in switched if cell.value(q, inp, side, 1 if edge > 0 else 0))
            t_in = t0 + m["ramp"] / 2
            for o in switched:
                vout = spice.vector(cols, f"v({m['name']}_{o})".lower())
                after = cell.value(o, inp, side, 1 if edge > 0 else 0)
                if edge < 0:
                    steady(spice.at(t, vout, t0), 1 - after, vdd, f"{run['folder']}: {m['name']} output {o}")
                oe = +1 if after else -1
                settled(m["name"], o, spice.at(t, vout, end), after, vdd, run["window"], run["folder"])
                t_out = spice.cross(t, vout, vdd / 2, oe, t0)
                s20 = spice.cross(t, vout, (0.2 if oe > 0 else 0.8) * vdd, oe, t0)
                s80 = spice.cross(t, vout, (0.8 if oe > 0 else 0.2) * vdd, oe, t0)
                key = (side_key(side), m["si"], m["li"], o, "rise" if oe > 0 else "fall")
                result[key] = (t_out - t_in, s80 - s20, e / len(switched) * 1e12)
    return result


def side_key(side):
    return json.dumps(side, sort_keys=True)


def measure_cap(run, cols, cell):
    """{pin: (rise pF, fall pF)}: charge over swing, the largest over the copies the pin uses."""
    t = [x * 1e9 for x in spice.vector(cols, "time")]
    true = run["inp"]
    out = {}
    for p, ks in run["use"].items():
        for k in ks:
            i = delivered(cols, f"k{k}_{p}")
            up, dn = (run["t1"], run["t2"]) if p == true else (run["t2"], run["t1"])
            rise = spice.integrate(t, i, up, up + run["window"]) * 1e-9 / cell.vdd * 1e12
            fall = -spice.integrate(t, i, dn, dn + run["window"]) * 1e-9 / cell.vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CharError(f"{run['folder']}: pin {p} draws no charge ({rise:.3g}, {fall:.3g} pF)")
            r0, f0 = out.get(p, (0.0, 0.0))
            out[p] = (max(r0, rise), max(f0, fall))
    return out


def measure_leak(run, cols, cell):
    """[(state, pW)]: power delivered by every source, VDD and the inputs."""
    out = []
    for k, st in enumerate(run["states"]):
        p = cell.vdd * delivered(cols, f"s{k}_vdd")[0]
        p += sum(v * cell.vdd * delivered(cols, f"s{k}_{pin}")[0] for pin, v in st.items())
        out.append((st, p * 1e12))
    return out


def measured(jobs, cells, workers):
    """[(job, edges)]: each edge run measured; a run whose outputs had not settled before its second
    edge or by its window's end runs again with its window doubled, at most STRETCHES times."""
    out, todo = {}, list(enumerate(jobs))
    for _ in range(STRETCHES + 1):
        again = []
        for (k, job), cols in zip(todo, run_all([j for _, j in todo], workers)):
            try:
                out[k] = (job, measure_edges(job, cols, cells[job["cell"]]))
            except Unsettled as e:
                inp, points, tag, stretch = job["args"]
                if stretch >= 2 ** STRETCHES:
                    raise CharError(f"{e}; still so with the window stretched {stretch}x") from None
                again.append((k, cells[job["cell"]].edge_run(inp, points, tag, 2 * stretch)))
        if not again:
            break
        todo = again
    return [out[k] for k in range(len(jobs))]


def run_all(jobs, workers):
    """Run decks side by side; results in job order (the worker count changes wall time only)."""
    if workers == 1:
        return [spice.run_waves(j["deck"], j["folder"]) for j in jobs]
    with ProcessPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(_run, jobs))


def _run(job):
    return spice.run_waves(job["deck"], job["folder"])


def plan_arcs(logic):
    """{(input, output, sense): (side states over the output's support, held levels)}."""
    plan = {}
    for inp in logic.inputs:
        for o in logic.outputs:
            held = logic.held(inp, o)
            for side, sense in logic.sensitising(inp, o):
                plan.setdefault((inp, o, sense), ([], held))[0].append(side)
    return plan


def screened_delays(got, cell, where):
    """{edge: [delay at the first grid point, at the last]} of one side state's screening copies."""
    points = [(0, 0), (len(cell.slews) - 1, len(cell.loads) - 1)]
    out = {}
    for e in EDGES:
        if any(p not in got.get(e, {}) for p in points):
            raise CharError(f"{where}: no screened {e} delay at the grid points {points}")
        out[e] = [got[e][p] for p in points]
    return out


def characterise(names, corner, build=ROOT / "build", workers=None):
    """Measure every cell of `names` at `corner`; return {cell: data} for liberty.py."""
    workers = workers or pool_size()
    folder = Path(build) / "char" / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)  # no run folder of an earlier run stays beside these
    cells = {n: Cell(n, Path(build) / "extracted" / f"{n}.spice", corner, folder / n) for n in names}
    plan = {n: plan_arcs(c.logic) for n, c in cells.items()}
    # one copy measures every full side state of its class: reps[cell, input][state] -> its class's first
    reps = {}
    for c in cells.values():
        for inp in c.logic.inputs:
            first, reps[c.name, inp] = {}, {}
            for (i, o, sense), (ss, held) in plan[c.name].items():
                for s in ss if i == inp else ():
                    full = s | held
                    reps[c.name, inp][side_key(full)] = first.setdefault(c.state_class(inp, full), full)

    def rep(c, inp, full):
        return reps[c.name, inp][side_key(full)]
    # screening: groups (input, output, sense) with several side states, one copy per class of
    # full side states at two grid points
    screen = []
    for c in cells.values():
        for inp in c.logic.inputs:
            sides = {side_key(r): r for (i, o, sense), (ss, held) in plan[c.name].items()
                     if i == inp and len(ss) > 1 for s in ss for r in [rep(c, inp, s | held)]}
            if sides:
                first, last = (0, 0), (len(c.slews) - 1, len(c.loads) - 1)
                points = [(s, si, li) for s in sides.values() for si, li in dict.fromkeys((first, last))]
                screen.append(c.edge_run(inp, points, f"screen_{inp}"))
    # leakage and pin capacitance first: energies subtract leakage
    jobs = [j for c in cells.values() for j in c.leak_runs()]
    jobs += [c.cap_run(i) for c in cells.values() for i in c.logic.inputs]
    data = {n: {"leakage": None, "caps": {}, "arcs": {}} for n in names}
    done = list(zip(jobs, run_all(jobs, workers)))
    for job, cols in done:
        if job["kind"] == "leak":
            c = cells[job["cell"]]
            c.leak = (c.leak or []) + measure_leak(job, cols, c)
            data[c.name]["leakage"] = c.leak
    for job, cols in done:
        if job["kind"] == "cap":
            data[job["cell"]]["caps"].update(measure_cap(job, cols, cells[job["cell"]]))
    scr = {}
    for job, edges in measured(screen, cells, workers):
        for (sk, si, li, o, oe), (d, _, _) in edges.items():
            scr.setdefault((job["cell"], job["inp"], o), {}).setdefault(sk, {}).setdefault(oe, {})[(si, li)] = d
    chosen = {n: {} for n in names}
    for c in cells.values():
        for (inp, o, sense), (sides, held) in plan[c.name].items():
            keys = [side_key(s) for s in sides]
            screened = None
            if len(sides) == 1:
                kept = {e: keys for e in EDGES}
            else:
                got = scr.get((c.name, inp, o), {})
                screened = {side_key(s): screened_delays(got.get(side_key(rep(c, inp, s | held)), {}),
                                                         c, f"{c.name} {inp} -> {o}, side state {side_key(s)}")
                            for s in sides}
                kept = choose_per_edge(screened)
            chosen[c.name][(inp, o, sense)] = (sides, held, kept, screened)
    # tables: one transient per (input, class of a kept state, slew row), loads as copies; one
    # transient a slew row holding every class ran the library 10% slower (13.2 against 12.0 min, 2 cores)
    runs = {}
    for c in cells.values():
        for (inp, o, sense), (sides, held, kept, _) in chosen[c.name].items():
            for side in sides:
                if not any(side_key(side) in kept[e] for e in EDGES):
                    continue
                r = rep(c, inp, side | held)
                for si in range(len(c.slews)):
                    key = (c.name, inp, side_key(r), si)
                    if key not in runs:
                        points = [(r, si, li) for li in range(len(c.loads))]
                        runs[key] = c.edge_run(inp, points, f"row_{inp}_{sum(k[0] == c.name for k in runs)}")
    jobs = list(runs.values())
    meas = {}
    for job, edges in measured(jobs, cells, workers):
        for key, v in edges.items():
            meas[(job["cell"], job["inp"]) + key] = v
    for c in cells.values():
        for (inp, o, sense), (sides, held, kept, screened) in chosen[c.name].items():
            used = [s for s in sides if any(side_key(s) in kept[e] for e in EDGES)]
            per_state = {}
            for s in used:
                sk, fk = side_key(s), side_key(rep(c, inp, s | held))
                per_state[sk] = {
                    f"{what}_{e}": [[meas[(c.name, inp, fk, si, li, o, e)][k] for li in range(len(c.loads))]
                                    for si in range(len(c.slews))]
                    for what, k in (("delay", 0), ("slew", 1), ("energy", 2)) for e in EDGES
                    if sk in kept[e]}
            data[c.name]["arcs"][f"{inp}>{o}>{sense}"] = {
                "input": inp, "output": o, "sense": sense, "sides": used, "held": held,
                "kept": {e: [json.loads(k) for k in kept[e]] for e in EDGES},
                "screened": screened and {e: [[json.loads(k), d[e]] for k, d in screened.items()] for e in EDGES},
                "tables": arc_tables(per_state, kept)}
    for c in cells.values():
        data[c.name]["slews"], data[c.name]["loads"] = list(c.slews), list(c.loads)
    return data


def screening_table(data, corner):
    """One line per (input, output, sense, output edge): each side state with its screened delays
    (ps, at the two screening points) and whether it was kept."""
    lines = [f"# side states at {corner['name']}: delay (ps) at the first and the last grid point "
             "(fastest slew and lightest load / slowest slew and heaviest load); kept: within 5% of the slowest "
             "at either point"]
    for cell in sorted(data):
        d = data[cell]
        lines.append(f"{cell}: grid points ({d['slews'][0]} ns, {d['loads'][0]} pF) / ({d['slews'][-1]} ns, {d['loads'][-1]} pF)")
        for arc in d["arcs"].values():
            head = f"  {arc['input']} -> {arc['output']} {arc['sense']:<8}"
            held = " ".join(f"{k}={v}" for k, v in arc["held"].items())
            held = f" (held {held})" if held else ""
            for e in EDGES:
                if arc["screened"] is None:
                    state = " ".join(f"{k}={v}" for k, v in arc["sides"][0].items()) or "no side input"
                    lines.append(f"{head} {e:<4}  {state}: one state, not screened{held}")
                    continue
                parts = []
                for state, (d0, d1) in arc["screened"][e]:
                    mark = "kept" if state in arc["kept"][e] else "dropped"
                    text = " ".join(f"{k}={v}" for k, v in state.items())
                    parts.append(f"{text}: {d0 * 1e3:.1f} / {d1 * 1e3:.1f} {mark}")
                lines.append(f"{head} {e:<4}  " + "; ".join(parts) + held)
    return "\n".join(lines) + "\n"


def main(names, corner_names, workers, build):
    """Characterise `names` at each corner and write build/lib/bupal_CORNER.lib."""
    from . import liberty
    chosen = [c for c in spice.corners() if not corner_names or c["name"] in corner_names]
    unknown = set(corner_names or ()) - {c["name"] for c in chosen}
    if unknown:
        raise CharError(f"no locked corner named {sorted(unknown)[0]}")
    for corner in chosen:
        data = characterise(names, corner, build, workers)
        out = Path(build) / "char" / corner["name"] / "figures.json"
        tmp = out.with_name(".tmp.figures.json")
        tmp.write_text(json.dumps(data, indent=1))
        tmp.replace(out)
        (out.parent / "screening.txt").write_text(screening_table(data, corner))
        liberty.write(Path(build) / "lib" / f"bupal_{corner['name']}.lib", corner, data, Path(build) / "lef")
