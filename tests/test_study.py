"""python -m bupal study: a known figure comes back; a failed measure or a bad or missing deck fails."""
import subprocess
from pathlib import Path

import pytest

from bupal import spice, study
from bupal.errors import BupalError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"
CORNERS = {c["name"]: c for c in spice.corners()}


def run(tmp_path, deck, corner="typ_1p20V_25C"):
    (tmp_path / "extracted").mkdir(exist_ok=True)
    (tmp_path / "extracted" / "tst.spice").write_text("* no cells\n")
    return study.run("t", CASES / deck, CORNERS[corner], tmp_path / "out", cells=("tst",), build=tmp_path)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_divider_gives_half_the_supply(tmp_path, corner):
    got = run(tmp_path, "divider.sp", corner)
    assert got == {"v_out_v": pytest.approx(CORNERS[corner]["vdd"] / 2, abs=1e-9)}
    name, value = (tmp_path / "out" / "t" / "figures.txt").read_text().split(" = ")
    assert name == "v_out_v" and abs(float(value) - CORNERS[corner]["vdd"] / 2) < 1e-6


def test_failed_measure_fails(tmp_path):
    with pytest.raises(BupalError, match="ngspice: Error: measure"):
        run(tmp_path, "missing_figure.sp")


def test_unreadable_deck_fails(tmp_path):
    with pytest.raises(BupalError, match="ngspice"):
        run(tmp_path, "bad_element.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BupalError, match="missing"):
        run(tmp_path, "no_such_deck.sp")


@pytest.mark.parametrize("log, says", [
    ("v_out_v = 0.6\nv_out_v = 0.6\n", "printed twice"),
    ("v_out_v = nan\n", "not a number"),
    ("v_out_v = 0.6x\n", "not a number"),
    ("v_out = 0.6\n", "v_out_v missing"),
    ("", "v_out_v missing"),
])
def test_figures_read_fails(log, says):
    with pytest.raises(BupalError, match=says):
        spice.figures(log, ["v_out_v"], "t")


def test_figures_read():
    assert spice.figures("x\nv_out_v = 6e-01\nother = 3\n", ["v_out_v"], "t") == {"v_out_v": 0.6}


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} missing: the build stage makes it"
    return path


def test_data_pin_static_power_against_the_static_bench(tmp_path):
    """The data-pin current study at typ: each state's static power within 2% of bupal.static's bench."""
    extracted("cpl_xor2_1")
    got = study.run("data_pin_current_typ", ROOT / "benches" / "study_data_pin_current.sp",
                    CORNERS["typ_1p20V_25C"], tmp_path / "study")
    (tmp_path / "header.spice").write_text("\n".join(spice.corner_lines(CORNERS["typ_1p20V_25C"])) + "\n")
    from bupal import static
    from bupal.recipes import load_recipe
    _, rows = static.measure("cpl_xor2_1", load_recipe("cpl_xor2_1").LOGIC, tmp_path, tmp_path / "header.spice",
                             extracted("cpl_xor2_1"), 1.2)
    for row in rows:
        s = "s" + "".join(v.split("=")[1] for v in row["state"].split())
        assert row["all_na"] * 1.2e3 == pytest.approx(got[f"p_static_all_sources_pw_{s}"], rel=0.02)
        assert row["vdd_na"] * 1.2e3 == pytest.approx(got[f"p_static_vdd_only_pw_{s}"], rel=0.02)


SKEW_PLAIN = """* cpl_s2d_1, A rising then falling, 50 ps 20-80% ramps, 5 fF on each output
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {net}
Vdd vdd 0 1.2
Vss vss 0 0
Va a 0 pwl(0 0 1n 0 {t1}n 1.2 4n 1.2 {t2}n 0)
X1 a y yn vdd vss cpl_s2d_1
Cy y 0 5f
Cyn yn 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.5p 7n
wrdata out.txt v(a) v(y) v(yn)
.endc
.end
"""


def test_skew_bench_against_a_plain_deck(tmp_path):
    """skew_s2d at typ: each edge's delay within 1 ps and the skew within 0.5 ps of a plain deck's crossings."""
    net = extracted("cpl_s2d_1")
    p = subprocess.run(["signoff", "sim", "signoff/bupal.toml", "skew_s2d", "--corner", "typ_1p20V_25C"],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    line = next(l for l in p.stdout.splitlines() if l.startswith("skew_s2d typ_1p20V_25C:"))
    bench = {k: float(v) for k, v in (w.split("=") for w in line.split(": ", 1)[1].split(", "))}
    ramp = 0.05 / 0.6
    cols = spice.run_waves(SKEW_PLAIN.format(net=net, t1=1 + ramp, t2=4 + ramp), tmp_path / "plain")
    t = [x * 1e12 for x in cols["time"]]
    a, y, yn = cols["v(a)"], cols["v(y)"], cols["v(yn)"]
    plain = {}
    for edge, t0 in ((+1, 1000.0), (-1, 4000.0)):
        t_a = spice.cross(t, a, 0.6, edge, t0 - 1)
        name = "rise" if edge > 0 else "fall"
        plain[f"a_{name}_y_ps"] = spice.cross(t, y, 0.6, edge, t0 - 1) - t_a
        plain[f"a_{name}_y_n_ps"] = spice.cross(t, yn, 0.6, -edge, t0 - 1) - t_a
    for k, v in plain.items():
        assert bench[k] == pytest.approx(v, abs=1.0), k
    skew = max(abs(plain["a_rise_y_ps"] - plain["a_rise_y_n_ps"]), abs(plain["a_fall_y_ps"] - plain["a_fall_y_n_ps"]))
    assert bench["skew_ps"] == pytest.approx(skew, abs=0.5)
