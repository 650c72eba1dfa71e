"""The strip judge on small fake run dirs, reports in run_drc.py's .lyrdb form (no DRC run)."""
import textwrap

import pytest

from bupal import drcjudge
from bupal.drcjudge import DrcError

TOP = "STRIPS_BELOW"
BOXES = {"gate_length": (-0.24, -0.24, 1.2, 4.17), "m1_width": (5.2, -0.24, 6.64, 4.17)}
KITS = {"gate_length": "Gat.a", "m1_width": "M1.a"}


def item(rule, value, cell=TOP):
    return f"""  <item>
   <tags />
   <category>'{rule}'</category>
   <cell>{cell}</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment />
   <image />
   <values>
    <value>{value}</value>
   </values>
  </item>
"""


def report(items, top=TOP):
    """A report database as run_drc.py merges it (header, categories, cells, items)."""
    return f"""<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>Main DRC Run Report at</description>
 <original-file />
 <generator>drc: script='ihp-sg13g2.drc'</generator>
 <top-cell>{top}</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>Gat.a</name>
   <description>5.8. Gat.a : Min. GatPoly width: 0.13 um</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>{top}</name>
   <variant />
   <layout-name />
   <references>
   </references>
  </cell>
 </cells>
 <items>
{''.join(items)} </items>
</report-database>
"""


def run_dir(tmp_path, *reports):
    d = tmp_path / "run"
    d.mkdir()
    for n, text in enumerate(reports):
        (d / f"strips_{TOP}_{n}.lyrdb").write_text(text)
    return d


def judge(d, below=True, boxes=BOXES, rc=None):
    return drcjudge.judge(d, TOP, boxes, KITS, below, rc)


GATE_A = "edge-pair: (0.405,0.3;0.405,1.3)|(0.53,1.3;0.53,0.3)"


def test_named_rule_inside_its_box_passes(tmp_path):
    v = judge(run_dir(tmp_path, report([item("Gat.a", GATE_A), item("Gat.a1", GATE_A)])))
    assert v["gate_length"].ok, v["gate_length"].line
    assert not v["m1_width"].ok  # no marker: M1.a not named


def test_markers_of_every_report_count(tmp_path):
    d = run_dir(tmp_path, report([item("Gat.a", GATE_A)]),
                report([item("M1.a", "polygon: (5.5,1.4;5.5,2.4;5.655,2.4;5.655,1.4)")]))
    v = judge(d)
    assert v["gate_length"].ok and v["m1_width"].ok, [x.line for x in v.values()]


def test_marker_just_outside_a_box_is_not_counted_for_it(tmp_path):
    # gate_length's box ends at x = 1.2 um; the marker starts one grid step past it, in the next box
    boxes = dict(BOXES, m1_width=(1.205, -0.24, 2.645, 4.17))
    d = run_dir(tmp_path, report([item("Gat.a", "edge-pair: (1.205,0.3;1.205,1.3)|(1.33,1.3;1.33,0.3)")]))
    v = judge(d, boxes=boxes)
    assert not v["gate_length"].ok
    assert "Gat.a not named; markers none" in v["gate_length"].line
    assert v["m1_width"].rules["Gat.a"] == 1


def test_marker_in_no_box_is_an_error(tmp_path):
    d = run_dir(tmp_path, report([item("Gat.a", "edge-pair: (1.205,0.3;1.205,1.3)|(1.33,1.3;1.33,0.3)")]))
    with pytest.raises(DrcError, match=r"marker of Gat.a at .* lies in no strip's box"):
        judge(d)


def test_marker_across_a_box_edge_is_an_error(tmp_path):
    d = run_dir(tmp_path, report([item("Gat.a", "box: (1.1,0.3;1.3,1.3)")]))
    with pytest.raises(DrcError, match="lies in no strip's box"):
        judge(d)


def test_below_with_only_another_rule_fails(tmp_path):
    v = judge(run_dir(tmp_path, report([item("Gat.d", GATE_A)])))
    assert not v["gate_length"].ok
    assert v["gate_length"].line == "gate_length (Gat.a) one step below: Gat.a not named; markers Gat.d x1"


def test_below_with_a_subrule_name_fails(tmp_path):
    # Gat.a1 is another rule, not Gat.a
    v = judge(run_dir(tmp_path, report([item("Gat.a1", GATE_A)])))
    assert not v["gate_length"].ok


def test_at_value_with_any_marker_fails(tmp_path):
    v = judge(run_dir(tmp_path, report([item("Gat.d", GATE_A)])), below=False)
    assert not v["gate_length"].ok
    assert v["gate_length"].line == "gate_length (Gat.a) at the value: markers Gat.d x1"
    assert v["m1_width"].ok


def test_at_value_with_its_own_rule_fails(tmp_path):
    v = judge(run_dir(tmp_path, report([item("Gat.a", GATE_A)])), below=False)
    assert not v["gate_length"].ok


def test_at_value_clean(tmp_path):
    v = judge(run_dir(tmp_path, report([])), below=False, rc=0)
    assert all(x.ok for x in v.values())


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match="no .lyrdb report"):
        judge(run_dir(tmp_path))


def test_empty_report_fails(tmp_path):
    with pytest.raises(DrcError, match="not a KLayout report database"):
        judge(run_dir(tmp_path, ""))


def test_report_not_xml_fails(tmp_path):
    with pytest.raises(DrcError, match="not a KLayout report database"):
        judge(run_dir(tmp_path, "Violated rules are : {'Gat.a'}\n"))


def test_xml_without_items_fails(tmp_path):
    with pytest.raises(DrcError, match="no <items>"):
        judge(run_dir(tmp_path, "<?xml version='1.0'?><report-database><top-cell>STRIPS_BELOW</top-cell></report-database>"))


@pytest.mark.parametrize("value", [
    "edge-pair: (0.405,0.3;0.405,1.3)",            # one edge of a pair
    "polygon: (0.4,0.3;0.4,abc;0.5,1.3)",          # a coordinate that is no number
    "box: 0.4,0.3;0.5,1.3",                         # no parentheses
    "edge-pair (0.405,0.3;0.405,1.3)|(0.53,1.3;0.53,0.3)",  # no kind separator
    "text: ('Gat.a',r0 0.4,0.3)",                   # a kind that has no place
    "",
])
def test_value_that_does_not_parse_fails(tmp_path, value):
    with pytest.raises(DrcError, match="item 1"):
        judge(run_dir(tmp_path, report([item("Gat.a", value)])))


@pytest.mark.parametrize("value, box", [
    ("edge-pair: (0.405,0.3;0.405,1.3)/(0.53,1.3;0.53,0.3)", (0.405, 0.3, 0.53, 1.3)),
    ("edge: (0.4,0.3;0.4,1.3)", (0.4, 0.3, 0.4, 1.3)),
    ("box: (0.4,0.3;0.5,1.3)", (0.4, 0.3, 0.5, 1.3)),
    ("polygon: (0,0;0,2;2,2;2,0/0.5,0.5;1.5,0.5;1.5,1.5;0.5,1.5)", (0, 0, 2, 2)),
    ("polygon: (-1e-3,0;0,1;1,0)", (-0.001, 0, 1, 1)),
])
def test_value_kinds(value, box):
    assert drcjudge.value_bbox(value) == pytest.approx(box)


def test_quoted_category_names():
    assert drcjudge.rule_name("'Gat.a'") == "Gat.a"
    assert drcjudge.rule_name("'M1.c1'.'sub'") == "M1.c1"
    assert drcjudge.rule_name("Cnt") == "Cnt"
    with pytest.raises(DrcError):
        drcjudge.rule_name("")


def test_marker_in_another_cell_fails(tmp_path):
    with pytest.raises(DrcError, match="not in the flat top cell"):
        judge(run_dir(tmp_path, report([item("Gat.a", GATE_A, cell="strip_gate_length")])))


def test_report_of_another_top_cell_fails(tmp_path):
    with pytest.raises(DrcError, match="top cell 'STRIPS_AT'"):
        judge(run_dir(tmp_path, report([], top="STRIPS_AT")))


def test_exit_code_without_markers_fails(tmp_path):
    with pytest.raises(DrcError, match="exited 1 with 0 markers"):
        judge(run_dir(tmp_path, report([])), rc=1)


def test_clean_exit_with_markers_fails(tmp_path):
    with pytest.raises(DrcError, match="exited 0 with 1 markers"):
        judge(run_dir(tmp_path, report([item("Gat.a", GATE_A)])), rc=0)


def fake_script(tmp_path, body):
    path = tmp_path / "run_drc.py"
    path.write_text(textwrap.dedent(body))
    return path


def gds(tmp_path):
    path = tmp_path / "strips.gds"
    path.write_bytes(b"")  # the fake scripts never read it
    return path


def test_run_drc_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DrcError, match="run_drc.py missing"):
        drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run")


def test_python_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    script = fake_script(tmp_path, "import sys; sys.exit(0)\n")
    with pytest.raises(DrcError, match="cannot start run_drc.py"):
        drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run", script=script)


def test_nonzero_exit_without_report_fails(tmp_path):
    script = fake_script(tmp_path, """
        import sys
        print("Traceback (most recent call last): klayout not found")
        sys.exit(1)
    """)
    run = drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run", script=script)
    with pytest.raises(DrcError, match="exited 1 without a .lyrdb report; last line: Traceback"):
        run.wait()


def test_zero_exit_without_report_fails(tmp_path):
    script = fake_script(tmp_path, "print('KLayout DRC Check Passed')\n")
    run = drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run", script=script)
    with pytest.raises(DrcError, match="exited 0 without a .lyrdb report"):
        run.wait()


def test_crash_after_one_deck_fails(tmp_path):
    # the main deck's report is there, the run died before judging the maximal deck
    script = fake_script(tmp_path, f"""
        import sys
        run_dir = [a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir=")][0]
        open(run_dir + "/s_main.lyrdb", "w").write({report([item("Gat.a", GATE_A)])!r})
        print("subprocess.CalledProcessError: klayout -b -r sg13g2_maximal.drc")
        sys.exit(1)
    """)
    run = drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run", script=script)
    with pytest.raises(DrcError, match="before judging all decks"):
        run.wait()


def test_time_out_fails(tmp_path):
    script = fake_script(tmp_path, "import time; time.sleep(60)\n")
    run = drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run", script=script)
    with pytest.raises(DrcError, match="no end within 1 s"):
        run.wait(timeout=1)
    assert run.proc.poll() is not None


def test_earlier_reports_in_run_dir_fail(tmp_path):
    d = run_dir(tmp_path, report([]))
    script = fake_script(tmp_path, "import sys; sys.exit(0)\n")
    with pytest.raises(DrcError, match="earlier run"):
        drcjudge.Run(gds(tmp_path), TOP, d, script=script)


def test_pinned_command(tmp_path):
    cmd = drcjudge.command("/k/run_drc.py", "a.gds", TOP, "d")
    assert cmd == ["python3", "/k/run_drc.py", "--path=a.gds", f"--topcell={TOP}", "--run_dir=d",
                   "--no_density", "--mp", "1"]
    assert not any(a.startswith(("--precheck_drc", "--disable_extra_rules", "--table")) for a in cmd)


def test_finished_run_is_judged(tmp_path):
    script = fake_script(tmp_path, f"""
        import sys
        run_dir = [a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir=")][0]
        open(run_dir + "/s_full.lyrdb", "w").write({report([item("Gat.a", GATE_A)])!r})
        print("KLayout DRC Check Failed: Violations were detected in the layout.")
        sys.exit(1)
    """)
    run = drcjudge.Run(gds(tmp_path), TOP, tmp_path / "run", script=script)
    rc = run.wait()
    v = drcjudge.judge(run.run_dir, TOP, BOXES, KITS, True, rc)
    assert rc == 1 and v["gate_length"].ok
