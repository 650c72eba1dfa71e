"""bupal.libread and bupal.verilog."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bupal import libread, verilog
from bupal.errors import BupalError
from bupal.recipes import names

ROOT = Path(__file__).resolve().parent.parent
SLEWS = (0.0186, 0.08, 0.3, 0.9, 2.5)
LOADS = (0.001, 0.01, 0.04, 0.12, 0.3)
SPECIFY = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([\d.e+-]+), ([\d.e+-]+)\);$", re.M)


def grid(base, scale):
    """A table rising with slew and load, in ns."""
    return [[round(scale * (base + 0.1 * i + 0.2 * j), 6) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def table(kind, values):
    rows = ", \\\n".join('          "' + ", ".join(str(v) for v in row) + '"' for row in values)
    return (f"        {kind} (t5) {{\n"
            f'          index_1 ("{", ".join(map(str, SLEWS))}");\n'
            f'          index_2 ("{", ".join(map(str, LOADS))}");\n'
            f"          values ( \\\n{rows} \\\n          );\n        }}\n")


def d2s_lib(name="typ_1p20V_25C", scale=1.0, arcs=("A", "A_N")):
    """cpl_d2s_1 as bupal/liberty.py writes it: one output, an arc from each rail."""
    timing = ""
    for n, pin in enumerate(arcs):
        sense = "positive_unate" if pin == "A" else "negative_unate"
        when = '        when : "1";\n' if pin == "A_N" else ""   # a when is read and kept
        timing += (f'      timing () {{\n        related_pin : "{pin}";\n        timing_sense : {sense};\n'
                   f"        timing_type : combinational;\n{when}"
                   + table("cell_rise", grid(0.05 + n * 0.01, scale))
                   + table("rise_transition", grid(0.02, scale))
                   + table("cell_fall", grid(0.08 + n * 0.01, scale)) + "      }\n")
    return (f"/* test library {name} */\nlibrary (bupal_{name}) {{\n  time_unit : \"1ns\";\n"
            f"  capacitive_load_unit (1,pf);\n"
            f"  lu_table_template (t5) {{\n    variable_1 : input_net_transition;\n"
            f"    variable_2 : total_output_net_capacitance;\n  }}\n"
            f"  cell (cpl_d2s_1) {{\n    area : 10.8864;\n"
            f'    pin (A) {{\n      direction : "input";\n      capacitance : 0.0014;\n    }}\n'
            f'    pin (A_N) {{\n      direction : "input";\n      capacitance : 0.0014;\n    }}\n'
            f'    pin (Y) {{\n      direction : "output";\n      function : "A & (A^A_N)";\n'
            f"{timing}    }}\n  }}\n}}\n")


def build_dir(tmp_path, typ=None):
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / "bupal_typ_1p20V_25C.lib").write_text(typ or d2s_lib())
    return tmp_path


def specify(text):
    return {(i, o): (float(r), float(f)) for i, o, r, f in SPECIFY.findall(text)}


def one_line(e):
    msg = str(e.value)
    assert msg and "\n" not in msg, msg
    return msg


def test_reader_reads_cell_pins_and_arcs(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(d2s_lib())
    lib = libread.read(path)
    assert lib.name == "bupal_typ_1p20V_25C" and list(lib.cells) == ["cpl_d2s_1"]
    cell = lib.cells["cpl_d2s_1"]
    assert {p: cell.pins[p].direction for p in cell.pins} == {"A": "input", "A_N": "input", "Y": "output"}
    arcs = cell.pins["Y"].timings
    assert [(t.related_pin, t.timing_sense, t.timing_type, t.when) for t in arcs] == [
        ("A", "positive_unate", "combinational", ""), ("A_N", "negative_unate", "combinational", "1")]
    rise = arcs[1].tables["cell_rise"]
    assert rise.index_1 == list(SLEWS) and rise.index_2 == list(LOADS)
    assert rise.values == grid(0.06, 1.0)
    assert arcs[0].tables["cell_fall"].at(4, 0) == pytest.approx(0.48)
    assert set(arcs[0].tables) == {"cell_rise", "cell_fall"}   # transitions are not delays
    assert set(arcs[0].transitions) == {"rise_transition"}
    assert arcs[0].transitions["rise_transition"].values == grid(0.02, 1.0)


# cpl_s2d_1's Y_N fall_transition around (0.19 ns, 0.025 pF), typ, before its grid had a point there
BEND = libread.Table([0.08, 0.3], [0.01, 0.04], [[0.0582505, 0.200714], [0.0985843, 0.20841]])


def test_lookup_midway_is_the_mean_of_the_four_corners():
    # (58.2505 + 200.714 + 98.5843 + 208.41) / 4 = 141.4897 ps; OpenSTA's report_dcalc reads 0.14149
    assert BEND.lookup(0.19, 0.025) == pytest.approx(0.1414897, abs=1e-7)


def test_lookup_weights_each_axis_apart():
    # a quarter along index_1, three quarters along index_2: the bilinear sum written out
    want = 0.75 * 0.25 * 0.0582505 + 0.25 * 0.25 * 0.0985843 + 0.25 * 0.75 * 0.20841 + 0.75 * 0.75 * 0.200714
    assert BEND.lookup(0.135, 0.0325) == pytest.approx(want, abs=1e-9)
    # the axes the other way round give another value: index_1 is the slew, index_2 the load
    assert BEND.lookup(0.135, 0.0325) != pytest.approx(BEND.lookup(0.245, 0.0175), abs=1e-4)
    flip = libread.Table(BEND.index_2, BEND.index_1, [list(r) for r in zip(*BEND.values)])
    assert flip.lookup(0.0325, 0.135) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("x1, x2", [(0.08, 0.01), (0.3, 0.04), (0.08, 0.04), (0.3, 0.01)])
def test_lookup_at_an_index_point_is_its_value(x1, x2):
    i, j = BEND.index_1.index(x1), BEND.index_2.index(x2)
    assert BEND.lookup(x1, x2) == pytest.approx(BEND.values[i][j], abs=1e-12)


def test_lookup_rises_with_each_index_on_a_rising_table():
    t = libread.Table([1.0, 2.0, 4.0], [1.0, 3.0], [[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]])
    assert t.lookup(3.0, 2.0) == pytest.approx(0.5 * (4.0 + 6.5))   # rows 2 and 4, each at load 2 first
    assert t.lookup(1.5, 1.0) < t.lookup(2.5, 1.0) and t.lookup(3.0, 1.5) < t.lookup(3.0, 2.5)


@pytest.mark.parametrize("x1, x2", [(0.3005, 0.025), (0.0795, 0.025), (0.19, 0.0405), (0.19, 0.0095)])
def test_lookup_just_outside_the_index_fails(x1, x2):
    with pytest.raises(libread.LibertyError, match="outside index_"):
        BEND.lookup(x1, x2)


@pytest.mark.parametrize("idx", [[0.08], [0.3, 0.08], [0.08, 0.08]])
def test_lookup_on_an_index_not_rising_fails(idx):
    t = libread.Table(idx, [0.01, 0.04], [[0.1, 0.2]] * len(idx))
    with pytest.raises(libread.LibertyError, match="not rising"):
        t.lookup(0.08, 0.02)


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.95])
def test_reader_truncated_fails(tmp_path, cut):
    text = d2s_lib()
    path = tmp_path / "cut.lib"
    path.write_text(text[:int(len(text) * cut)])
    with pytest.raises(libread.LibertyError) as e:
        libread.read(path)
    assert one_line(e).startswith(f"{path}: line ")


def test_reader_every_cut_fails():
    # any prefix short of the library's closing brace: one line, never a library or a crash
    text = d2s_lib()
    end = text.rindex("}")
    for n in range(end):
        with pytest.raises(libread.LibertyError) as e:
            libread.from_text(text[:n], "cut.lib")
        one_line(e)


@pytest.mark.parametrize("bad, says", [
    (('related_pin : "A";', 'related_pin : "A"'), "expected ';'"),
    (('"0.0186, 0.08', '"0.0186, zero'), "not a list of numbers"),
    (("area : 10.8864;", 'area : "10.8864;'), "string is not closed"),
    (("library (", "librar ("), "expected 'library'"),
])
def test_reader_garbled_fails(tmp_path, bad, says):
    path = tmp_path / "bad.lib"
    path.write_text(d2s_lib().replace(*bad, 1))
    with pytest.raises(libread.LibertyError) as e:
        libread.read(path)
    assert says in one_line(e)


def test_reader_table_shape_checked(tmp_path):
    text = d2s_lib().replace('"0.05, 0.25, 0.45, 0.65, 0.85"', '"0.05, 0.25, 0.45, 0.65"', 1)
    assert text != d2s_lib()
    with pytest.raises(libread.LibertyError) as e:
        libread.from_text(text, "shape.lib")
    assert "values are not 5 x 5" in one_line(e)


def test_specify_delay_is_the_table_value_at_the_stated_point(tmp_path):
    out = build_dir(tmp_path)
    verilog.main(["cpl_d2s_1"], out)
    text = (out / "verilog" / "cpl_d2s_1.v").read_text()
    m = re.search(r"at input slew ([\d.]+) ns and\s*//\s*load ([\d.]+) pF", text)
    assert m, "the view states no reference point"
    arc = libread.read(out / "lib" / "bupal_typ_1p20V_25C.lib").cells["cpl_d2s_1"].pins["Y"].timings[0]
    rise, fall = arc.tables["cell_rise"], arc.tables["cell_fall"]
    i, j = rise.index_1.index(float(m.group(1))), rise.index_2.index(float(m.group(2)))
    assert specify(text)[("A", "Y")] == (rise.at(i, j), fall.at(i, j))
    assert specify(text)[("A_N", "Y")] == (0.66, 0.69)   # grid(0.06) and grid(0.09) at (2, 2)


def test_specify_delay_between_index_points_is_read_as_sta_reads_it(tmp_path):
    out = build_dir(tmp_path, d2s_lib().replace("0.0186, 0.08, 0.3, 0.9, 2.5", "0.0186, 0.08, 0.2, 0.4, 2.5"))
    verilog.main(["cpl_d2s_1"], out)
    # 0.3 ns midway between rows 2 and 3 at load 0.04 pF: grid(0.05) 0.65 and 0.75, grid(0.08) 0.68 and 0.78
    assert specify((out / "verilog" / "cpl_d2s_1.v").read_text())[("A", "Y")] == pytest.approx((0.70, 0.73))


def test_specify_point_outside_a_cells_grid_fails(tmp_path):
    out = build_dir(tmp_path, d2s_lib().replace("0.0186, 0.08, 0.3, 0.9, 2.5", "0.0186, 0.08, 0.2, 0.25, 0.29"))
    with pytest.raises(BupalError, match=r"bupal_typ_1p20V_25C.lib: cpl_d2s_1 arc A -> Y: 0.3 lies outside index_1"):
        verilog.main(["cpl_d2s_1"], out)


def test_view_is_model_plus_specify(tmp_path):
    out = build_dir(tmp_path)
    verilog.main(["cpl_d2s_1"], out)
    text = (out / "verilog" / "cpl_d2s_1.v").read_text()
    head, body = text.split("\n\n", 1)
    assert "generated by `python -m bupal views`" in head and "bupal_typ_1p20V_25C.lib" in head
    assert "Do not edit" in head
    block = re.search(r"  // Path delays.*?  endspecify\n", body, re.S).group(0)
    assert body.replace(block, "") == (ROOT / "cells" / "cpl_d2s_1" / "cpl_d2s_1.v").read_text()
    assert body.index("endspecify") < body.index("endmodule")


def test_missing_arc_fails_the_writer(tmp_path):
    out = build_dir(tmp_path, typ=d2s_lib(arcs=("A",)))
    with pytest.raises(BupalError) as e:
        verilog.main(["cpl_d2s_1"], out)
    assert "no timing arc A_N -> Y" in one_line(e)
    assert not list((out / "verilog").glob("*"))   # no partial view


def test_missing_liberty_fails(tmp_path):
    out = build_dir(tmp_path)
    (out / "lib" / "bupal_typ_1p20V_25C.lib").unlink()
    with pytest.raises(BupalError) as e:
        verilog.main(["cpl_d2s_1"], out)
    assert "bupal_typ_1p20V_25C.lib: cannot read" in one_line(e)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Views of every cell with a folder, from the characterised build/lib."""
    typ = ROOT / "build" / "lib" / "bupal_typ_1p20V_25C.lib"
    assert typ.is_file(), f"no Liberty: {typ}; run `python -m bupal char` first"
    out = tmp_path_factory.mktemp("views")
    (out / "lib").mkdir()
    shutil.copy(typ, out / "lib")
    verilog.main(names(), out)
    return out / "verilog"


@pytest.mark.parametrize("flags", [[], ["-gspecify"]])
@pytest.mark.parametrize("cell", names())
def test_icarus_compiles_view(views, cell, flags):
    r = subprocess.run(["iverilog", *flags, "-o", "/dev/null", str(views / f"{cell}.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr

