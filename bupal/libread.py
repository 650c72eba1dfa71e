"""Liberty reader for the files bupal/liberty.py writes: cells, pins, timing groups, delay and transition tables."""
import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BupalError


class LibertyError(BupalError):
    """A garbled or truncated Liberty file; one line with the file and the line."""


TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)     # name -> value (simple) or list (complex)
    groups: list = field(default_factory=list)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list                                  # rows by index_1, columns by index_2

    def at(self, i, j):
        return self.values[i][j]

    def span(self):
        flat = [v for row in self.values for v in row]
        return min(flat), max(flat)

    def lookup(self, x1, x2):
        """The value at (index_1 value, index_2 value) as OpenSTA reads a table: bilinear between the
        two index points on each side. Only inside the index range: no extrapolation."""
        ij = []
        for x, idx, name in ((x1, self.index_1, "index_1"), (x2, self.index_2, "index_2")):
            if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
                raise LibertyError(f"{name} {idx} is not rising with two or more points")
            if not idx[0] <= x <= idx[-1]:
                raise LibertyError(f"{x:g} lies outside {name} {idx[0]:g} to {idx[-1]:g}")
            i = min(bisect.bisect_right(idx, x) - 1, len(idx) - 2)
            ij.append((i, (x - idx[i]) / (idx[i + 1] - idx[i])))
        (i, f1), (j, f2) = ij
        v = self.values
        return ((1 - f1) * (1 - f2) * v[i][j] + f1 * (1 - f2) * v[i + 1][j]
                + f1 * f2 * v[i + 1][j + 1] + (1 - f1) * f2 * v[i][j + 1])


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    tables: dict                                  # cell_rise / cell_fall -> Table
    transitions: dict = field(default_factory=dict)   # rise_transition / fall_transition -> Table


@dataclass
class Pin:
    name: str
    direction: str
    timings: list


@dataclass
class Cell:
    name: str
    pins: dict


@dataclass
class Library:
    name: str
    path: str
    cells: dict


def _tokens(text, where):
    """(token, line) pairs; comments and blanks dropped, a backslash before a newline joins lines."""
    out, line, pos = [], 1, 0
    text = text.replace("\\\r\n", " \n").replace("\\\n", " \n")
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            why = "string is not closed" if text[pos] == '"' else f"cannot read {text[pos:pos + 20]!r}"
            raise LibertyError(f"{where}: line {line}: {why}")
        tok = m.group(0)
        if text.startswith("/*", pos) and not tok.startswith("/*"):
            raise LibertyError(f"{where}: line {line}: comment is not closed")
        if not tok.isspace() and not tok.startswith("/*"):
            out.append((tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def parse_text(text, where="<text>"):
    """The top group (library) of a Liberty text, as a tree of Group."""
    toks = _tokens(text, where)
    pos = 0

    def fail(why, at=None):
        line = toks[at][1] if at is not None and at < len(toks) else (toks[-1][1] if toks else 1)
        raise LibertyError(f"{where}: line {line}: {why}")

    def take(expect=None, context="the file"):
        nonlocal pos
        if pos >= len(toks):
            fail(f"file ends inside {context}")
        tok = toks[pos][0]
        if expect and tok != expect:
            fail(f"expected {expect!r}, found {tok!r} in {context}", pos)
        pos += 1
        return tok

    def word(context):
        tok = take(context=context)
        if tok in "(){}:;,":
            fail(f"expected a name, found {tok!r} in {context}", pos - 1)
        return tok.strip('"') if tok.startswith('"') else tok

    def args(context):
        take("(", context)
        out = []
        while True:
            if pos < len(toks) and toks[pos][0] == ")":
                take()
                return out
            out.append(word(context))
            if pos < len(toks) and toks[pos][0] == ",":
                take()

    def body(group):
        context = f"{group.kind} ({', '.join(group.args)})"
        take("{", context)
        while True:
            if pos >= len(toks):
                fail(f"file ends inside {context}")
            if toks[pos][0] == "}":
                take()
                return group
            start = pos
            name = word(context)
            if pos < len(toks) and toks[pos][0] == ":":
                take()
                group.attrs[name] = word(f"{context} {name}")
                take(";", f"{context} {name}")
            elif pos < len(toks) and toks[pos][0] == "(":
                a = args(f"{context} {name}")
                if pos < len(toks) and toks[pos][0] == "{":
                    group.groups.append(body(Group(name, a, toks[start][1])))
                else:
                    take(";", f"{context} {name}")
                    group.attrs[name] = a
            else:
                fail(f"expected ':' or '(' after {name!r} in {context}", pos)

    name = word("the file")
    if name != "library":
        fail(f"expected 'library', found {name!r}", 0)
    top = body(Group("library", args("library"), toks[0][1]))
    if pos != len(toks):
        fail(f"text after the end of library ({', '.join(top.args)})", pos)
    return top


def _numbers(text, where, line, what):
    try:
        return [float(v) for v in text.split(",") if v.strip()] if text.strip() else []
    except ValueError:
        raise LibertyError(f"{where}: line {line}: {what} {text!r} is not a list of numbers") from None


def _table(g, templates, where):
    what = f"{g.kind} ({', '.join(g.args)})"
    if len(g.args) != 1:
        raise LibertyError(f"{where}: line {g.line}: {g.kind} names no template")
    tmpl = templates.get(g.args[0], {})
    idx = []
    for key in ("index_1", "index_2"):
        raw = g.attrs.get(key, tmpl.get(key))
        if not isinstance(raw, list) or len(raw) != 1:
            raise LibertyError(f"{where}: line {g.line}: {what} has no {key}")
        idx.append(_numbers(raw[0], where, g.line, f"{what} {key}"))
    rows = g.attrs.get("values")
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{where}: line {g.line}: {what} has no values")
    values = [_numbers(r, where, g.line, f"{what} values") for r in rows]
    if len(values) != len(idx[0]) or any(len(r) != len(idx[1]) for r in values):
        raise LibertyError(f"{where}: line {g.line}: {what} values are not {len(idx[0])} x {len(idx[1])}")
    return Table(idx[0], idx[1], values)


def read(path):
    """Library of a Liberty file: cells, pins, timing groups and their delay tables."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})") from None
    return from_text(text, str(path))


def from_text(text, where="<text>"):
    top = parse_text(text, where)
    templates = {g.args[0]: g.attrs for g in top.groups if g.kind == "lu_table_template" and g.args}
    cells = {}
    for cg in top.groups:
        if cg.kind != "cell":
            continue
        if len(cg.args) != 1 or cg.args[0] in cells:
            raise LibertyError(f"{where}: line {cg.line}: cell ({', '.join(cg.args)}) unnamed or named twice")
        pins = {}
        for pg in cg.groups:
            if pg.kind != "pin":
                continue
            for name in pg.args:
                if name in pins:
                    raise LibertyError(f"{where}: line {pg.line}: cell {cg.args[0]} pin {name} named twice")
                pins[name] = Pin(name, pg.attrs.get("direction", ""), [])
            for tg in pg.groups:
                if tg.kind != "timing":
                    continue
                rel = tg.attrs.get("related_pin")
                if not isinstance(rel, str) or not rel.split():
                    raise LibertyError(f"{where}: line {tg.line}: timing of {cg.args[0]}/{pg.args} has no related_pin")
                tables = {t.kind: _table(t, templates, where) for t in tg.groups if t.kind in DELAYS}
                transitions = {t.kind: _table(t, templates, where) for t in tg.groups if t.kind in TRANSITIONS}
                for r in rel.split():
                    for name in pg.args:
                        pins[name].timings.append(Timing(r, tg.attrs.get("timing_sense", ""),
                                                         tg.attrs.get("timing_type", "combinational"),
                                                         tg.attrs.get("when", ""), tables, transitions))
        cells[cg.args[0]] = Cell(cg.args[0], pins)
    name = top.args[0] if top.args else ""
    return Library(name, where, cells)
