"""Cell logic from a recipe's LOGIC: legal states, side states, two-rail Liberty functions, pin swaps."""
import functools
import itertools
import re
from typing import NamedTuple

from .errors import BupalError


class LogicError(BupalError, ValueError):
    """A garbled expression or LOGIC table; the CLI prints it as one line."""


TOKEN = re.compile(r"\w+|\S")
NAME = re.compile(r"[A-Za-z_]\w*\Z")


def parse(text):
    """Tree of text: a name, 0, 1, ("!", a) or (op, a, b) with op one of & | ^."""
    if not isinstance(text, str):
        raise LogicError(f"expression {text!r} is no string")
    return _parse(text)


@functools.lru_cache(maxsize=None)
def _parse(text):
    tokens = TOKEN.findall(text)
    pos = 0

    def fail(why):
        raise LogicError(f"cannot read the expression {text!r}: {why}")

    def peek():
        return tokens[pos] if pos < len(tokens) else ""

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def atom():
        tok = take() if pos < len(tokens) else fail("it ends early")
        if tok == "!":
            return ("!", atom())
        if tok == "(":
            inner = either()
            if peek() != ")":
                fail("a '(' is not closed")
            take()
            return inner
        if tok in ("0", "1"):
            return int(tok)
        if NAME.match(tok):
            return tok
        fail(f"unexpected {tok!r}")

    def chain(op, part):
        def level():
            tree = part()
            while peek() == op:
                take()
                tree = (op, tree, part())
            return tree
        return level

    # precedence as Liberty and signoff read it: ! then ^ then & then |
    either = chain("|", chain("&", chain("^", atom)))
    tree = either()
    if pos < len(tokens):
        fail(f"unexpected {tokens[pos]!r}")
    return tree


def names(tree):
    """Identifiers of a tree, as a set."""
    if isinstance(tree, str):
        return {tree}
    if isinstance(tree, tuple):
        return set().union(*map(names, tree[1:]))
    return set()


def _value(tree, levels, full):
    """Bitwise value: each level is a mask, full is the all-ones mask (1 for one state)."""
    if isinstance(tree, str):
        return levels[tree]
    if isinstance(tree, int):
        return full if tree else 0
    a = _value(tree[1], levels, full)
    if tree[0] == "!":
        return full ^ a
    b = _value(tree[2], levels, full)
    return a & b if tree[0] == "&" else a | b if tree[0] == "|" else a ^ b


def evaluate(text, levels):
    """0 or 1: the expression text at levels {name: 0/1}."""
    tree = parse(text)
    for name in sorted(names(tree)):
        if name not in levels:
            raise LogicError(f"the expression {text!r} names {name}, which is not given")
        if levels[name] not in (0, 1):
            raise LogicError(f"the expression {text!r}: {name} = {levels[name]!r} is no 0 or 1")
    return _value(tree, levels, 1)


@functools.lru_cache(maxsize=None)
def _masks(n):
    """Masks of n variables over 2^n assignments, the first variable the most significant."""
    full = (1 << (1 << n)) - 1
    out = []
    for i in range(n):
        half = 1 << (n - 1 - i)
        period = 2 * half
        out.append(full // ((1 << period) - 1) * (((1 << half) - 1) << half))
    return full, out


def _table(tree, variables):
    """Truth table as an int: bit t set where assignment t gives 1."""
    full, masks = _masks(len(variables))
    return _value(tree, dict(zip(variables, masks)), full)


def _primes(ones, k):
    """Prime implicants (value, don't-care mask) of the minterm set ones over k variables."""
    level, primes = {(m, 0) for m in ones}, set()
    while level:
        merged, nxt = set(), set()
        for v, d in level:
            for b in range(k):
                bit = 1 << b
                if not (v | d) & bit and (v | bit, d) in level:
                    nxt.add((v, d | bit))
                    merged |= {(v, d), (v | bit, d)}
        primes |= level - merged
        level = nxt
    return primes


def _cover(ones, primes):
    """Essential primes, then greedily the prime covering most: minimal for unate and XOR functions."""
    covers = {p: {m for m in ones if m & ~p[1] == p[0]} for p in sorted(primes)}
    chosen, left = [], set(ones)
    for m in sorted(ones):
        owners = [p for p, c in covers.items() if m in c]
        if len(owners) == 1 and owners[0] not in chosen:
            chosen.append(owners[0])
    for p in chosen:
        left -= covers[p]
    while left:
        best = max(covers, key=lambda p: (len(covers[p] & left), bin(p[1]).count("1")))
        chosen.append(best)
        left -= covers[best]
    return chosen


class Side(NamedTuple):
    """A sensitising side state {logical input: 0/1} and the output's sense when the input rises."""
    state: dict
    sense: str   # "positive": the output rises; "negative": it falls


class CellLogic:
    """Logical inputs in order, each a true pin named as the input and an optional complement pin; outputs."""

    def __init__(self, inputs, outputs, source="LOGIC", pass_nodes=()):
        self.source = where = source   # where the table came from, for messages
        if not isinstance(inputs, dict) or not inputs:
            raise LogicError(f"{where}: inputs, a table {{LOGICAL: COMPLEMENT_PIN or None}} with at least one input")
        if not isinstance(outputs, dict) or not outputs:
            raise LogicError(f"{where}: outputs, a table {{PIN: EXPR}} with at least one output")
        self.inputs = list(inputs)
        self.complement = {}
        for x, xn in inputs.items():
            if not isinstance(x, str) or not NAME.match(x) or not (xn is None or isinstance(xn, str) and NAME.match(xn)):
                raise LogicError(f"{where}: inputs {x!r} = {xn!r} is no pin name")
            self.complement[x] = xn
        self.pins = [p for x in self.inputs for p in (x, self.complement[x]) if p]
        every = self.pins + list(outputs)
        clash = sorted({p for p in every if every.count(p) > 1})
        if clash:
            raise LogicError(f"{where}: pin {clash[0]} is named twice")
        self.outputs = dict(outputs)
        self.pass_nodes = list(pass_nodes)
        self._tables = {}
        for out, text in self.outputs.items():
            if not isinstance(out, str) or not NAME.match(out):
                raise LogicError(f"{where}: output {out!r} is no pin name")
            tree = parse(text)
            unknown = sorted(names(tree) - set(self.inputs))
            if unknown:
                raise LogicError(f"{where}: output {out} = {text!r} names {unknown[0]}, which is no logical input")
            self._tables[out] = _table(tree, self.inputs)

    @classmethod
    def from_dict(cls, logic, source="LOGIC"):
        """From a LOGIC table {"inputs": ..., "outputs": ..., "pass_nodes": [...] (optional)}."""
        if not isinstance(logic, dict) or not {"inputs", "outputs"} <= set(logic):
            raise LogicError(f"{source}: needs the keys inputs and outputs")
        return cls(logic["inputs"], logic["outputs"], source, logic.get("pass_nodes", ()))

    @classmethod
    def from_recipe(cls, cell):
        """From cells/CELL/recipe.py's LOGIC."""
        from .recipes import load_recipe
        recipe, source = load_recipe(cell), f"cells/{cell}/recipe.py LOGIC"
        if not hasattr(recipe, "LOGIC"):
            raise LogicError(f"{source}: missing")
        return cls.from_dict(recipe.LOGIC, source)

    def _assignment(self, t):
        k = len(self.inputs)
        return {x: t >> (k - 1 - i) & 1 for i, x in enumerate(self.inputs)}

    def physical(self, assignment):
        """Pin levels {pin: 0/1} of a logical assignment; a complement pin is the other rail."""
        out = {}
        for x in self.inputs:
            out[x] = assignment[x]
            if self.complement[x]:
                out[self.complement[x]] = 1 - assignment[x]
        return out

    def legal(self):
        """signoff's legal string, e.g. "(A ^ A_N) & (B ^ B_N)"; None without pairs."""
        pairs = [f"({x} ^ {xn})" for x, xn in self.complement.items() if xn]
        return " & ".join(pairs) or None

    def states(self):
        """Every legal input state {pin: 0/1}, the first logical input the most significant."""
        return [self.physical(self._assignment(t)) for t in range(1 << len(self.inputs))]

    def _output(self, output):
        if output not in self._tables:
            raise LogicError(f"{self.source}: {output!r} is no output ({', '.join(self.outputs)})")

    def _arc(self, logical_input, output):
        if logical_input not in self.inputs:
            raise LogicError(f"{self.source}: {logical_input!r} is no logical input ({', '.join(self.inputs)})")
        self._output(output)

    def _bit(self, x):
        return 1 << (len(self.inputs) - 1 - self.inputs.index(x))

    def _index(self, assignment):
        return sum(self._bit(x) for x, v in assignment.items() if v)

    def _moves(self, output, logical_input, assignment):
        """None if output ignores logical_input under assignment (the other inputs), else its sense."""
        f, t = self._tables[output], self._index(assignment)
        low, high = f >> t & 1, f >> (t | self._bit(logical_input)) & 1
        if low == high:
            return None
        return "positive" if high else "negative"

    def support(self, output):
        """Logical inputs the output depends on, in input order."""
        self._output(output)
        f, k = self._tables[output], len(self.inputs)
        full, masks = _masks(k)
        return [x for i, x in enumerate(self.inputs)
                if (f & masks[i]) >> (1 << (k - 1 - i)) != f & (full ^ masks[i])]

    def sensitising(self, logical_input, output):
        """Side states over the output's support under which output depends on logical_input,
        each with its sense; inputs outside the support are in no state (see held)."""
        self._arc(logical_input, output)
        support = self.support(output)
        if logical_input not in support:
            return []
        side = [x for x in support if x != logical_input]
        sides = []
        for values in itertools.product((0, 1), repeat=len(side)):
            state = dict(zip(side, values))
            sense = self._moves(output, logical_input, state)
            if sense:
                sides.append(Side(state, sense))
        return sides

    def held(self, logical_input, output):
        """Levels {input: 0/1} of the inputs outside the output's support while logical_input
        switches: the one choice under which the input moves the most outputs over the arc's
        side states, the first such in input order, 0 before 1."""
        sides = self.sensitising(logical_input, output)
        if not sides:
            return {}
        support = set(self.support(output))
        free = [x for x in self.inputs if x not in support and x != logical_input]
        best, most = {}, -1
        for values in itertools.product((0, 1), repeat=len(free)):
            fill = dict(zip(free, values))
            moved = sum(self._moves(q, logical_input, s.state | fill) is not None
                        for s in sides for q in self.outputs)
            if moved > most:
                best, most = fill, moved
        return best

    def when(self, side_state):
        """Liberty when over both rails, e.g. {"B": 1} -> "B&!B_N"; None for no side input."""
        terms = []
        for x in side_state:
            if x not in self.complement:
                raise LogicError(f"{self.source}: side state names {x!r}, which is no logical input")
            if side_state[x] not in (0, 1):
                raise LogicError(f"{self.source}: side state {x} = {side_state[x]!r} is no 0 or 1")
        for x in self.inputs:
            if x in side_state:
                xn, v = self.complement[x], side_state[x]
                terms.append((x if v else f"!{x}") + (f"&{'!' if v else ''}{xn}" if xn else ""))
        return "&".join(terms) or None

    def _literal(self, x, v):
        if v:
            return x
        return self.complement[x] or f"!{x}"

    def liberty_function(self, output):
        """Output over both rails: minimal sum of products, true literal the true pin, negated the
        complement pin, ANDed with every pair term, so that illegal states give 0."""
        if output not in self._tables:
            raise LogicError(f"{self.source}: {output!r} is no output ({', '.join(self.outputs)})")
        k, f = len(self.inputs), self._tables[output]
        ones = [t for t in range(1 << k) if f >> t & 1]
        products = []
        for v, d in _cover(ones, _primes(ones, k)):
            lits = [(x, v >> (k - 1 - i) & 1) for i, x in enumerate(self.inputs) if not d >> (k - 1 - i) & 1]
            rank = [2 if d >> (k - 1 - i) & 1 else 1 - (v >> (k - 1 - i) & 1) for i in range(k)]
            products.append(((len(lits), rank), "&".join(self._literal(x, b) for x, b in lits)))
        terms = [text for _, text in sorted(products)]
        pairs = [f"({x}^{xn})" for x, xn in self.complement.items() if xn]
        if not terms:
            return "0"
        if terms == [""]:   # one product without literals: the output is 1 on every legal state
            return " & ".join(pairs) or "1"
        total = " | ".join(terms)
        if pairs and len(terms) > 1:
            total = f"({total})"
        return " & ".join([total] + pairs)

    def _pin(self, p):
        if isinstance(p, int) and not isinstance(p, bool) and 0 <= p < len(self.pins):
            return self.pins[p]
        if p in self.pins:
            return p
        raise LogicError(f"{self.source}: {p!r} is no input pin ({', '.join(self.pins)})")

    def _pin_tables(self, functions):
        """Truth tables over all 2^n pin assignments, legal or not."""
        if functions is None:
            functions = {o: self.liberty_function(o) for o in self.outputs}
        if not functions:
            raise LogicError(f"{self.source}: no functions to compare")
        tables = []
        for out, text in functions.items():
            tree = parse(text)
            unknown = sorted(names(tree) - set(self.pins))
            if unknown:
                raise LogicError(f"{self.source}: {out} = {text!r} names {unknown[0]}, which is no input pin")
            tables.append(_table(tree, self.pins))
        return tables

    def _kept(self, a, b, tables):
        n, (_, masks) = len(self.pins), _masks(len(self.pins))
        i, j = sorted((self.pins.index(a), self.pins.index(b)))
        # the swap maps each state with pin i = 1, pin j = 0 onto its partner d places lower
        d = (1 << (n - 1 - i)) - (1 << (n - 1 - j))
        only_i, only_j = masks[i] & ~masks[j], masks[j] & ~masks[i]
        return all((t & only_i) >> d == t & only_j for t in tables)

    def swap_keeps_functions(self, i, j, functions=None):
        """True when swapping input pins i and j (index into pins, or name) keeps every output's
        function over all 2^n pin assignments; functions default to the Liberty ones."""
        a, b = self._pin(i), self._pin(j)
        if a == b:
            raise LogicError(f"{self.source}: swap of {a} with itself")
        return self._kept(a, b, self._pin_tables(functions))

    def kept_swaps(self, functions=None):
        """Every pair of input pins whose swap keeps every function: what repair_timing may swap."""
        tables = self._pin_tables(functions)
        return [(a, b) for n, a in enumerate(self.pins) for b in self.pins[n + 1:] if self._kept(a, b, tables)]
