"""Second simulation of the characteriser's Liberty at typ_1p20V_25C (mos_tt, 1.2 V, 25 C): one
delay, one pin capacitance, one internal energy and one leakage state, each against a plain
single-copy ngspice deck or a hand figure from the extracted netlist (Bupal architecture,
section 4, "Second simulation"; issue item 5). Tolerances catch a factor of 2 or a swapped edge.
pytest -s prints each comparison."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNER, VDD, PROCESS, TEMP = "typ_1p20V_25C", 1.2, "tt", 25
LIB = ROOT / "build" / "lib" / f"bupal_{CORNER}.lib"
CELLS = ("cpl_xor2_1", "cpl_s2d_1", "cpl_d2s_1")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_INIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_MODELS = KIT / "libs.tech/ngspice/models"
EPS0 = 8.8541878128e-12   # F/m
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
# ngspice log lines that void a run's figures
NG_BAD = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|ignored!")

DELAY_TOL = 0.03        # plain deck against the Liberty's table point
HAND_FACTOR = 2.0       # hand figures: within a factor of 2 either way
CAP_TOL = 0.35          # gate area plus wiring against the Liberty's pin capacitance
ENERGY_TOL = 0.05       # plain deck against the Liberty's internal energy
LEAK_TOL = 0.02         # plain .op against the Liberty's leakage state


# --- netlists and the Liberty ------------------------------------------------

def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        p = subprocess.run(["signoff", "extract", "signoff/bupal.toml", cell], cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
        assert p.returncode == 0 and path.is_file(), p.stdout + p.stderr
    return path


def si(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    assert m, f"no number: {text}"
    return float(m[1]) * SI.get(m[2] or "", 1.0)


def devices(path):
    """[(name, d, g, s, b, model, {param: value})] of the extracted netlist's kit devices."""
    out = []
    for line in path.read_text().splitlines():
        w = line.split()
        if len(w) > 6 and w[0][0] in "Xx" and w[5].startswith("sg13_lv_"):
            out.append((w[0], *w[1:6], {k: v for k, v in (p.split("=", 1) for p in w[6:])}))
    return out


def wires(path):
    """[(node, node, F)] of the extracted netlist's wiring capacitors (Cw... lines)."""
    return [(w[1], w[2], si(w[3])) for w in (l.split() for l in path.read_text().splitlines())
            if w and re.match(r"(?i)cw\d+$", w[0])]


def parse_liberty(text):
    """Liberty text as nested groups {"name", "args", "attrs", "groups"}; enough for this file."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tok = re.compile(r'\s*(?:(?P<open>\w+)\s*\((?P<oargs>[^)]*)\)\s*\{|(?P<close>\})|'
                     r'(?P<sname>\w+)\s*:\s*(?P<sval>"[^"]*"|[^;]*);|'
                     r'(?P<cname>\w+)\s*\((?P<cargs>[^)]*)\)\s*;)')
    root = {"name": "", "args": "", "attrs": {}, "groups": []}
    stack, pos = [root], 0
    while pos < len(text.rstrip()):
        m = tok.match(text, pos)
        assert m, f"{LIB}: cannot read at {text[pos:pos + 60]!r}"
        pos = m.end()
        if m["open"]:
            g = {"name": m["open"], "args": m["oargs"].strip().strip('"'), "attrs": {}, "groups": []}
            stack[-1]["groups"].append(g)
            stack.append(g)
        elif m["close"]:
            stack.pop()
        elif m["sname"]:
            stack[-1]["attrs"][m["sname"]] = m["sval"].strip().strip('"')
        else:
            stack[-1]["attrs"][m["cname"]] = [x for x in re.findall(r'"([^"]*)"', m["cargs"])]
    assert len(stack) == 1, f"{LIB}: unbalanced braces"
    return root["groups"][0]


def group(parent, name, args=None, **attrs):
    """The one child group `name (args)` whose attributes match."""
    found = [g for g in parent["groups"] if g["name"] == name and (args is None or g["args"] == args)
             and all(g["attrs"].get(k) == v for k, v in attrs.items())]
    assert len(found) == 1, f"{LIB}: {len(found)} groups {name} ({args}) {attrs} in {parent['name']} ({parent['args']})"
    return found[0]


def at(table, slew_ns, load_pf):
    """The table's value at one grid point, which must be on its indices."""
    s = [float(x) for x in table["attrs"]["index_1"][0].split(",")]
    c = [float(x) for x in table["attrs"]["index_2"][0].split(",")]
    assert slew_ns in s and load_pf in c, f"{LIB}: ({slew_ns} ns, {load_pf} pF) not on the grid {s} x {c}"
    rows = [[float(x) for x in r.split(",")] for r in table["attrs"]["values"]]
    return rows[s.index(slew_ns)][c.index(load_pf)]


@pytest.fixture(scope="module")
def lib():
    nets = [netlist(c) for c in CELLS]
    if not LIB.is_file() or LIB.stat().st_mtime < max(n.stat().st_mtime for n in nets):
        p = subprocess.run([sys.executable, "-m", "bupal", "char", "--corner", CORNER], cwd=ROOT,
                           capture_output=True, text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert p.returncode == 0 and LIB.is_file(), p.stdout + p.stderr
    return parse_liberty(LIB.read_text())


# --- plain decks ------------------------------------------------------------------

def ngspice(folder, title, body, control):
    """One plain deck in its own folder, the kit's .spiceinit beside it, one thread; the log."""
    folder.mkdir()
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    (folder / "plain.sp").write_text("\n".join(
        [f"* {title}", f".lib cornerMOSlv.lib mos_{PROCESS}", f".temp {TEMP}", *body,
         ".control", "set num_threads=1", *control, ".endc", ".end", ""]))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, f"{folder}: ngspice exited {p.returncode}: {log[-1000:]}"
    bad = NG_BAD.search(log)
    assert not bad, f"{folder}: ngspice: {bad[0]}"
    return log


def figure(log, name):
    """A value ngspice printed as `name = value`; a missing or failed measure is an error."""
    m = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    assert m, f"{name} missing from the ngspice log"
    assert re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", m[1], re.I), f"{name} = {m[1]}: no figure"
    return float(m[1])


def ramp(t0, ramp_ns, up):
    lo, hi = (0, VDD) if up else (VDD, 0)
    return f"pwl(0 {lo} {t0}n {lo} {t0 + ramp_ns:.6g}n {hi})"


# --- hand figures from the extracted netlist and the kit -------------------------------

def kit_cox(model):
    """Cox (F/m2) of sg13_lv_nmos / sg13_lv_pmos at typ: epsroxo x eps0 / toxo, toxo of the PSP model
    card in sg13g2_moslv_parm.lib times the corner's sg13g2_lv_?mos_toxo from cornerMOSlv.lib."""
    kind = model.removeprefix("sg13_lv_")
    card = (KIT_MODELS / "sg13g2_moslv_parm.lib").read_text()
    m = re.search(rf"(?ims)^\.model\s+sg13g2_lv_{kind}_psp\s+psp103va(.*?)^\.model", card)
    assert m, f"{KIT_MODELS}: no .model sg13g2_lv_{kind}_psp"
    toxo = re.search(r"\btoxo\s*=\s*'([0-9.eE+-]+)\*(\w+)'", m[1])
    eps = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", m[1])
    assert toxo and eps, f"{KIT_MODELS}: toxo or epsroxo of sg13g2_lv_{kind}_psp not found"
    section = re.search(rf"(?ims)^\.lib\s+mos_{PROCESS}\s*$(.*?)^\.endl", (KIT_MODELS / "cornerMOSlv.lib").read_text())
    scale = section and re.search(rf"(?m)^\s*\.param\s+{toxo[2]}\s*=\s*([0-9.eE+-]+)", section[1])
    assert scale, f"{KIT_MODELS}/cornerMOSlv.lib: no {toxo[2]} in mos_{PROCESS}"
    return float(eps[1]) * EPS0 / (float(toxo[1]) * float(scale[1])), float(toxo[1]) * float(scale[1])


def gate_f(net, node):
    """Gate area term Cox x W x L (F) of every device whose gate is `node`."""
    return sum(kit_cox(model)[0] * si(p["w"]) * si(p["l"]) for _, _, g, _, _, model, p in devices(net) if g == node)


def wire_f(net, node):
    return sum(c for a, b, c in wires(net) if node in (a, b))


def within_factor(hand, measured, factor=HAND_FACTOR):
    return 1 / factor <= hand / measured <= factor


def within(a, b, rel):
    """|a / b - 1| <= rel: relative only (figures in F and J sit far below pytest.approx's abs)."""
    return abs(a / b - 1) <= rel


# --- (a) one delay: cpl_xor2_1 B -> X with A = 0, slew 80 ps, load 10 fF ---------------

def test_delay_xor_b_to_x(lib, tmp_path):
    slew, load, light = 0.08, 0.01, 0.001
    net = netlist("cpl_xor2_1")
    t = group(group(group(lib, "cell", "cpl_xor2_1"), "pin", "X"), "timing", related_pin="B", when="!A&A_N")
    assert t["attrs"]["timing_sense"] == "positive_unate"
    lib_d = {e: at(group(t, f"cell_{e}"), slew, load) for e in ("rise", "fall")}
    lib_light = {e: at(group(t, f"cell_{e}"), slew, light) for e in ("rise", "fall")}

    t0, r = 0.2, slew / 0.6
    plain = {}
    for e, up in (("rise", True), ("fall", False)):
        log = ngspice(tmp_path / e, f"cpl_xor2_1 B {e}, A = 0, one copy, X loaded, X_N open", [
            f".include {net}", ".option gmin=1e-15 abstol=1e-15 reltol=1e-4",
            f"Vdd vdd 0 {VDD}", "Vss vss 0 0", "Va a 0 0", f"Van an 0 {VDD}",
            f"Vb b 0 {ramp(t0, r, up)}", f"Vbn bn 0 {ramp(t0, r, not up)}",
            f"Cx x 0 {load * 1e3:g}f", "X1 a an b bn x xn vdd vss cpl_xor2_1"], [
            f"tran 0.1p {t0 + r + 2:.6g}n 0 1p",
            f"meas tran tpd trig v(b) val={VDD / 2} {e}=1 targ v(x) val={VDD / 2} {e}=1",
            f"meas tran xend find v(x) at={t0 + r + 1.9:.6g}n"])
        assert abs(figure(log, "xend") - (VDD if up else 0)) < 0.1 * VDD, f"X did not settle ({e})"
        plain[e] = figure(log, "tpd") * 1e9

    # I_on of the devices that drive X, in a DC run of their extracted lines: |Vgs| = |Vds| = VDD
    found = [(model, p) for _, d, g, s, b, model, p in devices(net) if "X" in (d, s) and {d, s} & {"VDD", "VSS"}]
    drivers = dict(found)
    assert len(found) == 2 and set(drivers) == {"sg13_lv_nmos", "sg13_lv_pmos"}, found
    pn = " ".join(f"{k}={v}" for k, v in drivers["sg13_lv_nmos"].items())
    pp = " ".join(f"{k}={v}" for k, v in drivers["sg13_lv_pmos"].items())
    log = ngspice(tmp_path / "ion", "I_on of the X inverter's devices", [
        f"Vdn dn 0 {VDD}", f"Vgn gn 0 {VDD}", "Vsn sn 0 0", f"XN dn gn sn sn sg13_lv_nmos {pn}",
        "Vdp dp 0 0", "Vgp gp 0 0", f"Vsp sp 0 {VDD}", f"XP dp gp sp sp sg13_lv_pmos {pp}"],
        ["op", "let ion_n = i(vdn)", "let ion_p = -i(vsp)", "print ion_n ion_p"])
    i_on = {"fall": -figure(log, "ion_n"), "rise": figure(log, "ion_p")}
    # the output inverter's part: the delay the load adds from 1 to 10 fF, against dC x VDD/2 / I_on
    hand = {e: (load - light) * 1e-12 * VDD / 2 / i_on[e] * 1e9 for e in ("rise", "fall")}
    part = {e: lib_d[e] - lib_light[e] for e in ("rise", "fall")}

    print()
    for e in ("rise", "fall"):
        print(f"delay cpl_xor2_1 B->X (A=0) X {e}, slew 80 ps, load 10 fF, {CORNER}: Liberty "
              f"{lib_d[e] * 1e3:.2f} ps, plain deck {plain[e] * 1e3:.2f} ps ({plain[e] / lib_d[e] - 1:+.2%}, tol 3%)")
        print(f"  output inverter's part, 1 -> 10 fF: Liberty {part[e] * 1e3:.2f} ps, hand "
              f"{(load - light) * 1e3:g} fF x {VDD / 2:g} V / I_on {i_on[e] * 1e6:.1f} uA = {hand[e] * 1e3:.2f} ps "
              f"(ratio {hand[e] / part[e]:.2f}, within x2)")
    print(f"  swapped: plain rise / Liberty fall {plain['rise'] / lib_d['fall'] - 1:+.1%}, "
          f"plain fall / Liberty rise {plain['fall'] / lib_d['rise'] - 1:+.1%}")
    for e in ("rise", "fall"):
        assert within(plain[e], lib_d[e], DELAY_TOL)
        assert within_factor(hand[e], part[e])
    # a swapped edge would fail the same comparison
    assert abs(plain["rise"] / lib_d["fall"] - 1) > DELAY_TOL
    assert abs(plain["fall"] / lib_d["rise"] - 1) > DELAY_TOL


# --- (b) one input capacitance: cpl_xor2_1 pin B, a gate input ------------------------------

def test_pin_cap_xor_b(lib):
    net = netlist("cpl_xor2_1")
    lib_f = float(group(group(lib, "cell", "cpl_xor2_1"), "pin", "B")["attrs"]["capacitance"]) * 1e-12
    gates = [(n, model, si(p["w"]), si(p["l"])) for n, _, g, _, _, model, p in devices(net) if g == "B"]
    assert gates, f"{net}: no device gate on B"
    g_f, w_f = gate_f(net, "B"), wire_f(net, "B")
    cox, tox = kit_cox("sg13_lv_nmos")
    hand = g_f + w_f
    listed = ", ".join(f"{n} {m} {w * 1e6:g}/{l * 1e6:g} um" for n, m, w, l in gates)
    print(f"\npin cap cpl_xor2_1 B, {CORNER}: Liberty {lib_f * 1e15:.3f} fF (worst side state); hand "
          f"{hand * 1e15:.3f} fF = gates {g_f * 1e15:.3f} fF ({listed}; "
          f"Cox {cox * 1e3:.2f} fF/um2 from toxo {tox * 1e9:.4f} nm, epsroxo of sg13g2_lv_nmos_psp) + wiring "
          f"{w_f * 1e15:.3f} fF (Cw lines on B); hand / Liberty {hand / lib_f - 1:+.1%}, tol 35%")
    assert within(hand, lib_f, CAP_TOL)


# --- (c) one internal energy: cpl_s2d_1 A rise, slew 18.6 ps, load 1 fF -----------------------

def s2d_energies(lib, slew, load):
    """{(output, "rise"/"fall"): J} of cpl_s2d_1's internal_power related to A at one grid point."""
    cell = group(lib, "cell", "cpl_s2d_1")
    return {(o, e): at(group(group(group(cell, "pin", o), "internal_power", related_pin="A"), f"{e}_power"),
                       slew, load) * 1e-12 for o in ("Y", "Y_N") for e in ("rise", "fall")}


def node_f(net, node):
    return gate_f(net, node) + wire_f(net, node)


def test_energy_s2d_a_rise(lib, tmp_path):
    """A rise (Y rises, Y_N falls): the Liberty's Y rise_power + Y_N fall_power against plain decks
    and a CV2 hand figure. The characteriser loads one output a copy and splits the event's energy
    between the two outputs that switch, so the plain decks do the same: one run with Y loaded,
    one with Y_N loaded, each VDD energy over the characteriser's window less the load's CV2 where
    it rises, halved. On an A rise VDD charges only Y: n2 charges from the A source (pin
    capacitance, not internal energy), n1 and Y_N discharge to VSS."""
    slew, load = 0.0186, 0.001
    net = netlist("cpl_s2d_1")
    e = s2d_energies(lib, slew, load)
    lib_rise = e[("Y", "rise")] + e[("Y_N", "fall")]
    lib_fall = e[("Y", "fall")] + e[("Y_N", "rise")]
    t0, r = 0.2, slew / 0.6
    window = 2 * r + 2.0 + 25 * load          # the characteriser's integration window (char.settle_ns)
    plain = {}
    for loaded in ("Y", "Y_N", "both"):
        caps = {"Y": ["y"], "Y_N": ["yn"], "both": ["y", "yn"]}[loaded]
        log = ngspice(tmp_path / loaded, f"cpl_s2d_1 A rise, one copy, loaded: {loaded}", [
            f".include {net}", ".option gmin=1e-15 abstol=1e-15 reltol=1e-4",
            f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Va a 0 {ramp(t0, r, True)}",
            *[f"C{n} {n} 0 {load * 1e3:g}f" for n in caps], "X1 a y yn vdd vss cpl_s2d_1"], [
            f"tran 0.1p {t0 + window + 0.5:.6g}n 0 1p",
            f"meas tran qvdd integ i(vdd) from={t0}n to={t0 + window:.6g}n",
            f"meas tran yend find v(y) at={t0 + window:.6g}n",
            f"meas tran ynend find v(yn) at={t0 + window:.6g}n"])
        assert figure(log, "yend") > 0.9 * VDD and figure(log, "ynend") < 0.1 * VDD, "Y or Y_N did not switch"
        # leakage over the window (about 0.4 aJ) is left out: 0.04% of the figure
        plain[loaded] = -figure(log, "qvdd") * VDD - ("y" in caps) * load * 1e-12 * VDD ** 2
    split = {"Y": plain["Y"] / 2, "Y_N": plain["Y_N"] / 2}
    hand = node_f(net, "Y") * VDD ** 2
    print(f"\nenergy cpl_s2d_1 A rise (Y rises, Y_N falls), slew 18.6 ps, load 1 fF, {CORNER}:")
    print(f"  Y rise_power: Liberty {e[('Y', 'rise')] * 1e15:.3f} fJ, plain deck (Y loaded) / 2 "
          f"{split['Y'] * 1e15:.3f} fJ ({split['Y'] / e[('Y', 'rise')] - 1:+.1%}, tol 5%)")
    print(f"  Y_N fall_power: Liberty {e[('Y_N', 'fall')] * 1e15:.3f} fJ, plain deck (Y_N loaded) / 2 "
          f"{split['Y_N'] * 1e15:.3f} fJ ({split['Y_N'] / e[('Y_N', 'fall')] - 1:+.1%}, tol 5%)")
    print(f"  event sum: Liberty {lib_rise * 1e15:.3f} fJ; plain deck with both outputs loaded "
          f"{plain['both'] * 1e15:.3f} fJ ({plain['both'] / lib_rise - 1:+.1%}, not judged); A fall in the "
          f"Liberty {lib_fall * 1e15:.3f} fJ")
    print(f"  CV2 of what VDD charges, Y {node_f(net, 'Y') * 1e15:.3f} fF (Cw lines): {hand * 1e15:.3f} fJ, "
          f"hand / Liberty {hand / lib_rise:.2f} ({'low' if hand < lib_rise else 'high'}: short-circuit, "
          f"diffusion, overlap and the charge VDD trades with A, n1, n2 and Y_N left out), within x2")
    assert within(split["Y"], e[("Y", "rise")], ENERGY_TOL)
    assert within(split["Y_N"], e[("Y_N", "fall")], ENERGY_TOL)
    # a swapped edge would fail: the A fall figures
    assert not within(split["Y"], e[("Y", "fall")], ENERGY_TOL)
    assert not within(split["Y_N"], e[("Y_N", "rise")], ENERGY_TOL)
    assert within_factor(hand, lib_rise)


def test_energy_s2d_cycle_cv2(lib):
    """One A cycle (rise + fall) against the CV2 of the nodes VDD charges once a cycle: n1 with the
    Y inverter's gates, Y and Y_N. n2 and its inverter's gates charge from the A source."""
    net = netlist("cpl_s2d_1")
    e = s2d_energies(lib, 0.0186, 0.001)
    lib_rise, lib_fall = e[("Y", "rise")] + e[("Y_N", "fall")], e[("Y", "fall")] + e[("Y_N", "rise")]
    nodes = {n: node_f(net, n) for n in ("n1", "Y", "Y_N")}
    hand = sum(nodes.values()) * VDD ** 2
    cycle = lib_rise + lib_fall
    print(f"\nenergy cpl_s2d_1 one A cycle, slew 18.6 ps, load 1 fF, {CORNER}: Liberty {cycle * 1e15:.3f} fJ "
          f"(rise {lib_rise * 1e15:.3f} + fall {lib_fall * 1e15:.3f}); CV2 of "
          + ", ".join(f"{n} {c * 1e15:.3f} fF" for n, c in nodes.items())
          + f" (gate area + Cw lines) = {hand * 1e15:.3f} fJ, hand / Liberty {hand / cycle:.2f} "
          f"({'low' if hand < cycle else 'high'}: short-circuit, diffusion and overlap left out), within x2")
    assert within_factor(hand, cycle)


# --- (d) one leakage state: cpl_d2s_1 A = 1 -------------------------------------------------------

def test_leakage_d2s_a1(lib, tmp_path):
    net = netlist("cpl_d2s_1")
    leak = group(group(lib, "cell", "cpl_d2s_1"), "leakage_power", when="A&!A_N")
    lib_pw = float(leak["attrs"]["value"])
    sources = {"vdd": VDD, "vss": 0.0, "va": VDD, "van": 0.0}
    log = ngspice(tmp_path / "op", "cpl_d2s_1, A = 1, one copy", [
        f".include {net}", ".option gmin=1e-15 abstol=1e-15",
        f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Va a 0 {VDD}", "Van an 0 0", "X1 a an y vdd vss cpl_d2s_1"],
        ["op", *[f"let p_{s} = -{v}*i({s})" for s, v in sources.items()],
         "print " + " ".join(f"p_{s}" for s in sources)])
    # power delivered by each source (ngspice's i(V) flows into the + node)
    powers = {s: figure(log, f"p_{s}") * 1e12 for s in sources}
    plain = sum(powers.values())
    print(f"\nleakage cpl_d2s_1 A=1 (when A&!A_N), {CORNER}: Liberty {lib_pw:.3f} pW, plain .op {plain:.3f} pW "
          f"(VDD {powers['vdd']:.3f} + A {powers['va']:.3f} pW; {plain / lib_pw - 1:+.2%}, tol 2%); VDD alone "
          f"{powers['vdd'] / lib_pw - 1:+.1%}")
    assert within(plain, lib_pw, LEAK_TOL)
    assert abs(powers["vdd"] / lib_pw - 1) > LEAK_TOL     # a left-out source would fail
