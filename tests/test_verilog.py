"""bupal.libread and bupal.verilog: the Liberty reader on a small text, the
specify delays against the Liberty tables, the writer's refusals, and Icarus
on every view made from build/lib (architecture sections 1 and 9)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bupal import libread, verilog
from bupal.errors import BupalError
from bupal.recipes import names

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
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


def build_dir(tmp_path, typ=None, slow=None):
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / "bupal_typ_1p20V_25C.lib").write_text(typ or d2s_lib())
    (lib / "bupal_slow_1p08V_125C.lib").write_text(slow or d2s_lib("slow_1p08V_125C", 1.3))
    return tmp_path


def specify(text):
    return {(i, o): (float(r), float(f)) for i, o, r, f in SPECIFY.findall(text)}


def one_line(e):
    msg = str(e.value)
    assert msg and "\n" not in msg, msg
    return msg


# --- reader ------------------------------------------------------------------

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


# --- writer ------------------------------------------------------------------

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


def test_delay_outside_the_slow_tables_fails(tmp_path):
    # slow tables ten times the typical ones: the typical centre is below their least entry
    out = build_dir(tmp_path, slow=d2s_lib("slow_1p08V_125C", 10.0))
    with pytest.raises(BupalError) as e:
        verilog.main(["cpl_d2s_1"], out)
    msg = one_line(e)
    assert "bupal_slow_1p08V_125C.lib" in msg and "outside the tables'" in msg


def test_missing_liberty_fails(tmp_path):
    out = build_dir(tmp_path)
    (out / "lib" / "bupal_slow_1p08V_125C.lib").unlink()
    with pytest.raises(BupalError) as e:
        verilog.main(["cpl_d2s_1"], out)
    assert "bupal_slow_1p08V_125C.lib: cannot read" in one_line(e)


# --- every view from build/lib -------------------------------------------------

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Views of every cell with a folder, from the characterised build/lib."""
    libs = [ROOT / "build" / "lib" / f"bupal_{c}.lib" for c in CORNERS]
    missing = [str(p) for p in libs if not p.is_file()]
    assert not missing, f"no Liberty: {missing}; run `python -m bupal char` first"
    out = tmp_path_factory.mktemp("views")
    (out / "lib").mkdir()
    for p in libs:
        shutil.copy(p, out / "lib")
    verilog.main(names(), out)
    return out / "verilog"


def test_every_view_has_every_liberty_arc(views):
    typ = libread.read(ROOT / "build" / "lib" / "bupal_typ_1p20V_25C.lib")
    for cell in names():
        got = specify((views / f"{cell}.v").read_text())
        want = {(t.related_pin, o) for o, p in typ.cells[cell].pins.items() for t in p.timings}
        assert set(got) == want, cell


@pytest.mark.parametrize("flags", [[], ["-gspecify"]])
@pytest.mark.parametrize("cell", names())
def test_icarus_compiles_view(views, cell, flags):
    r = subprocess.run(["iverilog", *flags, "-o", "/dev/null", str(views / f"{cell}.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr


TB = """`timescale 1ns / 1ps
module tb;
  reg A, A_N, B, B_N;
  wire X, X_N;
  cpl_xor2_1 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .X(X), .X_N(X_N));
  integer k;
  initial begin
    for (k = 0; k < 16; k = k + 1) begin
      {A, A_N, B, B_N} = k;
      #5 $display("%b%b%b%b %b %b", A, A_N, B, B_N, X, X_N);
    end
    {A, A_N, B, B_N} = 4'b0101;
    #5 {A, A_N} = 2'b10;
    #0.1 $display("early %b", X);
    #5 $finish;
  end
endmodule
"""


def test_xor2_view_simulates_function_and_x(views, tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text(TB)
    sim = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(sim), str(tb), str(views / "cpl_xor2_1.v")],
                   check=True, capture_output=True)
    r = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, check=True)
    lines = r.stdout.split("\n")
    rows = {ln.split()[0]: ln.split()[1:] for ln in lines if re.match(r"[01]{4} ", ln)}
    assert len(rows) == 16, r.stdout
    for k in range(16):
        a, an, b, bn = (int(c) for c in f"{k:04b}")
        got = rows[f"{k:04b}"]
        if a != an and b != bn:
            assert got == [str(a ^ b), str(1 - (a ^ b))], (k, got)
        else:
            assert got == ["x", "x"], (k, got)
    # the path delay (about 0.3 ns) holds X at its old level 0.1 ns after A rises
    assert "early 0" in lines, r.stdout
