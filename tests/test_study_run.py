"""benches/study_run.sh, the runner of the second-review study decks: a known
figure comes back, and a failed measure or an unreadable deck fails."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"


def run(tmp_path, deck, *corner):
    env = dict(os.environ, STUDY_OUT=str(tmp_path))
    return subprocess.run(["bash", str(ROOT / "benches" / "study_run.sh"), "run", "t",
                           str(CASES / deck), *(corner or ("mos_tt", "1.2", "25"))],
                          capture_output=True, text=True, env=env, timeout=120)


@pytest.mark.parametrize("vdd", ["1.2", "1.08"])
def test_divider_gives_half_the_supply(tmp_path, vdd):
    p = run(tmp_path, "divider.sp", "mos_tt", vdd, "25")
    assert p.returncode == 0, p.stdout + p.stderr
    name, value = (tmp_path / "t" / "figures.txt").read_text().split(" = ")
    assert name == "v_out_v" and abs(float(value) - float(vdd) / 2) < 1e-9


def test_failed_measure_fails(tmp_path):
    p = run(tmp_path, "missing_figure.sp")
    assert p.returncode != 0 and "v_out_v missing or failed" in p.stdout


def test_unreadable_deck_fails(tmp_path):
    p = run(tmp_path, "bad_element.sp")
    assert p.returncode != 0 and "ngspice exited non-zero" in p.stdout


def test_missing_deck_fails(tmp_path):
    p = run(tmp_path, "no_such_deck.sp")
    assert p.returncode != 0 and "missing" in p.stdout
