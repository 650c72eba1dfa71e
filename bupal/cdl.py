"""Fill a cell's hand-written CDL topology with the sizes of its vector."""
import re
from pathlib import Path

from .errors import BupalError

FIELD = re.compile(r"\{(\w+)\}")


def fill(template_path, vec):
    """The CDL text with each {key} replaced; {restorer} comments a line out."""
    path = Path(template_path)
    if not path.is_file():
        raise BupalError(f"{path}: schematic missing")
    text = path.read_text()

    def value(m):
        key = m.group(1)
        if key not in vec:
            raise BupalError(f"{path}: field {{{key}}} is not in the sizing vector")
        v = vec[key]
        if key == "restorer":
            return "" if v else "* restorer off: "
        if isinstance(v, bool) or key.endswith("_nf"):
            return str(int(v))
        return f"{v / 1000:g}u"

    return FIELD.sub(value, text)


def pininfo(text, cell):
    """Pin directions from the *.PININFO line of `cell`: {pin: I|O|B}."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif inside and words and words[0] == "*.PININFO":
            return dict(w.split(":") for w in words[1:])
    raise BupalError(f"{cell}.cdl: no *.PININFO line in .SUBCKT {cell}")
