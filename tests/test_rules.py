"""Each rule-table entry names a rule that the kit's DRC deck reports."""
import re

import pytest

from bupal import template
from bupal.errors import BupalError
from bupal.rules import RULES, Rules

DECKS = template.kit_dir().parent.parent / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


@pytest.fixture(scope="module")
def reported():
    files = list(DECKS.rglob("*.drc"))
    assert files, f"{DECKS}: no DRC deck"
    text = "\n".join(f.read_text(errors="replace") for f in files)
    names = set(re.findall(r"""\.output\(\s*['"]([A-Za-z0-9_.]+)['"]""", text))
    # the Metal2 to Metal5 rules are written once, in a loop over the metal number
    for name in re.findall(r"""\.output\(\s*["']([A-Za-z0-9_.]*#\{met_no\}[A-Za-z0-9_.]*)["']""", text):
        names |= {name.replace("#{met_no}", str(n)) for n in range(2, 6)}
    return names


@pytest.mark.parametrize("entry", sorted(Rules().entries))
def test_entry_names_a_deck_rule(reported, entry):
    assert Rules().kit(entry) in reported


def test_unknown_rule_name_is_not_reported(reported):
    assert "Gat.zz" not in reported
    assert "M6.a" not in reported and "M#{met_no}.a" not in reported


def test_wide_space_conditions():
    assert (Rules().m1_wide_width, Rules().m1_wide_run) == (300, 1000)


@pytest.mark.parametrize("new", ["wider_than = 0.303", "wider_than = -0.30", "wider_than = \"0.30\"", ""])
def test_bad_wide_space_condition_fails(tmp_path, new):
    text = RULES.read_text()
    old = next(line for line in text.splitlines() if line.startswith("wider_than"))
    path = tmp_path / "rules.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(BupalError, match="m1_wide_space: wider_than"):
        Rules(path).m1_wide_width
