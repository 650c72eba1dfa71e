"""Each rule-table strip is clean under the kit's DRC at its value and names its kit rule one grid step below."""
import pytest

from bupal import drcjudge, strips
from bupal.errors import BupalError
from bupal.rules import Rules

R = Rules()
PHRASE = {"at": "at the value", "below": "one step below"}


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    """{sense: {entry: Verdict}}, or the sense's DrcError/BupalError when its run cannot be judged."""
    d = tmp_path_factory.mktemp("strips")
    runs, out = {}, {}
    for sense in strips.SENSES:
        below = sense == "below"
        top = strips.top_name(below)
        try:
            top, boxes = strips.write(R, below, d / f"{top}.gds")
            runs[sense] = (drcjudge.Run(d / f"{top}.gds", top, d / top), top, boxes, below)
        except (BupalError, drcjudge.DrcError) as e:
            out[sense] = e
    for sense, (run, top, boxes, below) in runs.items():
        try:
            rc = run.wait()
            kits = {name: R.kit(name) for name in boxes}
            out[sense] = drcjudge.judge(run.run_dir, top, boxes, kits, below, rc)
        except drcjudge.DrcError as e:
            out[sense] = e
    return out


def check(verdicts, sense, entry):
    got = verdicts[sense]
    if isinstance(got, Exception):
        pytest.fail(f"strips {PHRASE[sense]}: {got}")
    if entry not in got:
        pytest.fail(f"entry {entry}: no strip drawn (no function in bupal/strips.py)")
    assert got[entry].ok, got[entry].line


@pytest.mark.parametrize("entry", list(R.entries))
def test_strip_at_value(verdicts, entry):
    check(verdicts, "at", entry)


@pytest.mark.parametrize("entry", list(R.entries))
def test_strip_below(verdicts, entry):
    check(verdicts, "below", entry)


def test_every_entry_has_a_strip():
    missing = [name for name in R.entries if name not in strips.STRIPS]
    assert not missing, f"tech/rules.toml entries without a strip function in bupal/strips.py: {missing}"
