"""Study decks in benches/: each run in its own folder under build/study, with corner.inc (models,
vdd, temperature) and cells.inc (the extracted netlists) beside it; prints the figures it echoes."""
import re
from pathlib import Path

from . import spice
from .errors import BupalError
from .rules import ROOT

ECHOED = re.compile(r'^echo "([a-z0-9_]+) = \$&\1"$', re.M)
CASES = {
    "shared_driver": [("shared_driver", "study_shared_driver.sp", "typ_1p20V_25C")],
    "data_pin": [("data_pin_current_typ", "study_data_pin_current.sp", "typ_1p20V_25C"),
                 ("data_pin_current_slow", "study_data_pin_current.sp", "slow_1p08V_125C")],
}
CELLS = ("cpl_xor2_1",)


def run(name, deck, corner, out, cells=CELLS, build=ROOT / "build"):
    """Run one deck; returns {figure: value}, also written to OUT/NAME/figures.txt."""
    deck = Path(deck)
    if not deck.is_file():
        raise BupalError(f"study {name}: {deck} missing")
    text = deck.read_text()
    names = ECHOED.findall(text)
    if not names:
        raise BupalError(f"study {name}: {deck} echoes no figures")
    nets = [Path(build) / "extracted" / f"{c}.spice" for c in cells]
    for n in nets:
        if not n.is_file():
            raise BupalError(f"study {name}: {n} missing (make extract)")
    folder = Path(out) / name
    files = {"corner.inc": "\n".join(spice.corner_lines(corner)) + "\n",
             "cells.inc": "".join(f".include {n.resolve()}\n" for n in nets)}
    log = spice.run(text, folder, name=deck.name, files=files)
    got = spice.figures(log, names, f"study {name}: {folder / deck.with_suffix('.log').name}")
    (folder / "figures.txt").write_text("".join(f"{k} = {got[k]:.6g}\n" for k in names))
    return got


def main(case, out=ROOT / "build" / "study"):
    corners = {c["name"]: c for c in spice.corners()}
    for c in (list(CASES) if case == "all" else [case]):
        if c not in CASES:
            raise BupalError(f"study: unknown case {c} ({', '.join(CASES)}, all)")
        for name, deck, corner in CASES[c]:
            got = run(name, ROOT / "benches" / deck, corners[corner], out)
            print(f"study {name}: {len(got)} figures in {Path(out) / name / 'figures.txt'}")
