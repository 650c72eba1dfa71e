# Activ and GatPoly fill of the block's final GDS by the kit's own KLayout filler script.
#   python block/fill.py IN.gds OUT.gds
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

EDGESEAL = (39, 0)
FILLERS = {"Activ": (1, 22), "GatPoly": (5, 22)}


def fail(msg):
    sys.exit(f"fill.py: {msg}")


def count(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    return sum(1 for _ in top.begin_shapes_rec(index))


def main(src, dst):
    pdk_root = os.environ.get("PDK_ROOT", "")
    filler = Path(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py")
    if not filler.is_file():
        fail(f"{filler} missing (PDK_ROOT={pdk_root!r})")
    if not Path(src).is_file():
        fail(f"{src} missing")
    layout = db.Layout()
    layout.read(src)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{src}: {len(tops)} top cells, one expected")
    top = tops[0]
    if count(layout, top, EDGESEAL):
        fail(f"{src}: already holds EdgeSeal {EDGESEAL}")
    # the kit's script fills only inside the holes of EdgeSeal: a block has no seal ring, so a
    # frame just outside the die stands in for one and is taken out after
    die = top.bbox()
    ring = db.Region(die.enlarged(db.Vector(1000, 1000))) - db.Region(die)
    top.shapes(layout.layer(*EDGESEAL)).insert(ring)
    with tempfile.TemporaryDirectory(dir=Path(dst).parent) as tmp:
        framed = Path(tmp, "framed.gds")
        filled = Path(tmp, "filled.gds")
        layout.write(str(framed))
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(
            ["klayout", "-zz", "-r", str(filler), "-rd", f"output_file={filled}",
             "-rd", "no_metal", "-rd", "no_topmetal", str(framed)],
            env=env, capture_output=True, text=True)
        sys.stdout.write(run.stdout)
        sys.stderr.write(run.stderr)
        if run.returncode != 0 or not filled.is_file():
            fail(f"kit filler exited {run.returncode} on {framed}")
        out = db.Layout()
        out.read(str(filled))
        out_top = out.cell(top.name)
        if out_top is None:
            fail(f"{filled}: top cell {top.name} lost")
        out.clear_layer(out.layer(*EDGESEAL))
        counts = {name: count(out, out_top, layer) for name, layer in FILLERS.items()}
        for name, n in counts.items():
            if n == 0:
                fail(f"kit filler placed no {name} fill in {top.name}")
        part = Path(tmp, "out.gds")
        out.write(str(part))
        os.replace(part, dst)
    print("fill.py: " + ", ".join(f"{name} {n} fill shapes" for name, n in counts.items()) + f" -> {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: fill.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
