"""The rule table (tech/rules.toml) and the values derived from it.

Every length is returned in database units (1 nm) as an int, so that the
generator never rounds; the table holds um.
"""
import tomllib
from pathlib import Path

from .errors import BupalError

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "rules.toml"
DBU = 0.001  # um per database unit
KINDS = {"width", "space", "enclosure", "extension", "size", "area"}


def nm(um):
    return int(round(um / DBU))


class Rules:
    def __init__(self, path=RULES):
        self.path = Path(path)
        if not self.path.is_file():
            raise BupalError(f"{self.path}: rule table missing")
        try:
            data = tomllib.loads(self.path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise BupalError(f"{self.path}: not TOML: {e}") from None
        self.entries = data.get("rule", {})
        self.template = data.get("template", {})
        if not self.entries or not self.template:
            raise BupalError(f"{self.path}: needs [rule.*] entries and a [template] table")
        self.grid = nm(self.template.get("grid", 0))
        if self.grid <= 0:
            raise BupalError(f"{self.path}: [template] grid missing or not positive")
        for name, e in self.entries.items():
            self._check(name, e)
        for key, v in self.template.items():
            if not isinstance(v, (int, float)) or v <= 0 or nm(v) % self.grid:
                raise BupalError(f"{self.path}: [template] {key} = {v!r} is not a positive length on the {self.grid} nm grid")

    def _check(self, name, e):
        where = f"{self.path}: entry {name}"
        if not isinstance(e.get("kit"), str) or not e["kit"].strip():
            raise BupalError(f"{where}: no kit rule named (key 'kit', e.g. \"Gat.a\")")
        if e.get("kind") not in KINDS:
            raise BupalError(f"{where}: kind {e.get('kind')!r} is not one of {sorted(KINDS)}")
        if not e.get("layers"):
            raise BupalError(f"{where}: no layers")
        v = e.get("value")
        if not isinstance(v, (int, float)) or v <= 0:
            raise BupalError(f"{where}: value {v!r} is not a positive number")
        if e["kind"] != "area" and nm(v) % self.grid:
            raise BupalError(f"{where}: value {v} um is off the {self.grid * DBU} um grid")

    def __getattr__(self, name):
        """A rule entry's value in nm (area entries in nm2)."""
        entries = self.__dict__.get("entries", {})
        if name in entries:
            v = entries[name]["value"]
            return int(round(v / DBU / DBU)) if entries[name]["kind"] == "area" else nm(v)
        raise AttributeError(name)

    def t(self, key):
        """A template value in nm."""
        if key not in self.template:
            raise BupalError(f"{self.path}: [template] has no {key}")
        return nm(self.template[key])

    def kit(self, name):
        return self.entries[name]["kit"]

    # Derived values (section 2a: chosen above a rule, judged by cell DRC).
    @property
    def cont_pitch(self):
        """Contact centre to contact centre across one minimum gate."""
        return self.cont_size + 2 * self.actcont_poly_space + self.gate_length

    @property
    def m1_wide_width(self):
        """M1.e's width condition."""
        return self.condition("m1_wide_space", "wider_than")

    @property
    def m1_wide_run(self):
        """M1.e's parallel-run condition."""
        return self.condition("m1_wide_space", "run_over")

    def condition(self, entry, key):
        v = self.entries[entry].get(key)
        if not isinstance(v, (int, float)) or v <= 0 or nm(v) % self.grid:
            raise BupalError(f"{self.path}: entry {entry}: {key} = {v!r} is not a positive length on the {self.grid} nm grid")
        return nm(v)

    @property
    def m1_pad(self):
        """Metal1 over a contact, with the endcap on every side."""
        return self.cont_size + 2 * self.m1_cont_endcap

    @property
    def poly_pad(self):
        return self.cont_size + 2 * self.poly_cont_encl
