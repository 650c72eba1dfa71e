"""The kit's DRC on the rule-table strips, judged strip by strip from the markers in each strip's box."""
import os
import re
import signal
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
TIMEOUT = 180  # s for one run: the strips take about 13 s on one core (this machine)
EPS = 1e-6     # um: float noise of the report's decimal coordinates, far below the 0.005 um grid
# run_drc.py logs one of these after every deck ran (check_drc_results); a crash skips it
END_LINES = {0: "KLayout DRC Check Passed", 1: "KLayout DRC Check Failed"}


class DrcError(Exception):
    """A DRC run or its reports that cannot be judged."""


def script_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / SCRIPT


def command(script, gds, top, run_dir):
    """The pinned command: main and maximal rule sets, no density, one process."""
    return ["python3", str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
            "--no_density", "--mp", "1"]


class Run:
    """One run_drc.py process; start several, then wait() on each to run them side by side."""

    def __init__(self, gds, top, run_dir, script=None):
        self.gds, self.top, self.run_dir = Path(gds), top, Path(run_dir)
        script = Path(script) if script else script_path()
        if not script.is_file():
            raise DrcError(f"{script}: run_drc.py missing (PDK_ROOT={os.environ.get('PDK_ROOT', '/opt/pdk')})")
        if not self.gds.is_file():
            raise DrcError(f"{self.gds}: GDS missing")
        if self.run_dir.exists() and any(self.run_dir.glob("*.lyrdb")):
            raise DrcError(f"{self.run_dir}: holds reports of an earlier run")
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.log = self.run_dir / "run_drc.out"
        self.cmd = command(script, self.gds, top, self.run_dir)
        try:
            with open(self.log, "w") as fh:
                # own session: a time-out ends run_drc.py and its klayout together
                self.proc = subprocess.Popen(self.cmd, stdout=fh, stderr=subprocess.STDOUT,
                                             stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as e:
            raise DrcError(f"{self.cmd[0]}: cannot start run_drc.py: {e}") from None

    def last_line(self):
        lines = self.log.read_text(errors="replace").strip().splitlines() if self.log.is_file() else []
        return lines[-1] if lines else "(no output)"

    def wait(self, timeout=TIMEOUT):
        """The exit code once the run ended with its reports; DrcError otherwise."""
        try:
            rc = self.proc.wait(timeout)
        except subprocess.TimeoutExpired:
            os.killpg(self.proc.pid, signal.SIGKILL)
            self.proc.wait()
            raise DrcError(f"run_drc.py on {self.gds.name}: no end within {timeout} s") from None
        if not any(self.run_dir.glob("*.lyrdb")):
            raise DrcError(f"{self.run_dir}: run_drc.py exited {rc} without a .lyrdb report; last line: {self.last_line()}")
        if rc not in END_LINES or END_LINES[rc] not in self.log.read_text(errors="replace"):
            raise DrcError(f"{self.run_dir}: run_drc.py exited {rc} before judging all decks; last line: {self.last_line()}")
        return rc


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PT = rf"({NUM}),({NUM})"
EDGE = rf"\({PT};{PT}\)"
POINTS = rf"{PT}(?:;{PT})*"
VALUE = {
    "box": re.compile(rf"\({PT};{PT}\)"),
    "edge": re.compile(EDGE),
    "edge-pair": re.compile(rf"{EDGE}[/|]{EDGE}"),
    "polygon": re.compile(rf"\({POINTS}(?:/{POINTS})*\)"),
}


def value_bbox(text):
    """(x1, y1, x2, y2) in um of one marker value, e.g. 'edge-pair: (0,0;1,0)|(0,1;1,1)'."""
    kind, sep, geo = text.strip().partition(":")
    geo = geo.strip()
    if not sep or kind not in VALUE or not VALUE[kind].fullmatch(geo):
        raise DrcError(f"value {text.strip()[:80]!r} is none of {sorted(VALUE)}")
    nums = [float(v) for v in re.findall(NUM, geo)]
    xs, ys = nums[0::2], nums[1::2]
    return min(xs), min(ys), max(xs), max(ys)


def rule_name(path):
    """The top category of a report path: 'Gat.a' or 'Gat.a'.'sub' -> Gat.a; Cnt -> Cnt."""
    m = re.match(r"'((?:[^'\\]|\\.)*)'|([^.']+)", path.strip())
    if not m or not (m.group(1) or m.group(2)):
        raise DrcError(f"category {path!r} names no rule")
    return re.sub(r"\\(.)", r"\1", m.group(1)) if m.group(1) is not None else m.group(2)


@dataclass
class Marker:
    rule: str
    box: tuple   # (x1, y1, x2, y2) um
    source: str  # report file name

    def where(self):
        return "(" + ", ".join(f"{v:g}" for v in self.box) + ") um"


def read_report(path, top):
    """The markers of one .lyrdb report of top cell top."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise DrcError(f"{path}: not a KLayout report database: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DrcError(f"{path}: not a KLayout report database (no <items>)")
    if (root.findtext("top-cell") or "").strip() != top:
        raise DrcError(f"{path}: top cell {root.findtext('top-cell')!r}, expected {top}")
    out = []
    for n, item in enumerate(items.findall("item")):
        where = f"{path.name}: item {n + 1}"
        cell = (item.findtext("cell") or "").strip()
        if cell != top:
            raise DrcError(f"{where}: marker in cell {cell!r}, not in the flat top cell {top}")
        values = [v.text or "" for v in item.iter("value")]
        if not values:
            raise DrcError(f"{where}: marker without a value")
        try:
            boxes = [value_bbox(v) for v in values]
        except DrcError as e:
            raise DrcError(f"{where}: {e}") from None
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes))
        out.append(Marker(rule_name(item.findtext("category") or ""), box, path.name))
    return out


def read_markers(run_dir, top):
    """The markers of every .lyrdb report in run_dir."""
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"{run_dir}: no .lyrdb report")
    return [m for p in reports for m in read_report(p, top)]


def inside(inner, outer):
    return (inner[0] >= outer[0] - EPS and inner[1] >= outer[1] - EPS
            and inner[2] <= outer[2] + EPS and inner[3] <= outer[3] + EPS)


def assign(markers, boxes):
    """{strip: [markers]}; DrcError for a marker that lies in no strip's box."""
    out = {name: [] for name in boxes}
    for m in markers:
        hit = [name for name, box in boxes.items() if inside(m.box, box)]
        if not hit:
            raise DrcError(f"{m.source}: marker of {m.rule} at {m.where()} lies in no strip's box")
        out[hit[0]].append(m)
    return out


@dataclass
class Verdict:
    ok: bool
    line: str
    rules: Counter = field(default_factory=Counter)


def seen(markers):
    c = Counter(m.rule for m in markers)
    return ", ".join(f"{r} x{n}" for r, n in sorted(c.items())) or "none", c


def verdict(name, kit, markers, below):
    text, count = seen(markers)
    if not below:
        ok = not markers
        line = f"{name} ({kit}) at the value: " + ("clean" if ok else f"markers {text}")
    else:
        ok = kit in count
        line = f"{name} ({kit}) one step below: " + (f"{kit} named; markers {text}" if ok
                                                     else f"{kit} not named; markers {text}")
    return Verdict(ok, line, count)


def judge(run_dir, top, boxes, kits, below, rc=None):
    """{strip: Verdict} of one run; kits: {strip: kit rule}. rc, when given, must agree with the markers."""
    markers = read_markers(run_dir, top)
    if rc is not None and (rc == 0) != (not markers):
        raise DrcError(f"{run_dir}: run_drc.py exited {rc} with {len(markers)} markers")
    by_strip = assign(markers, boxes)
    return {name: verdict(name, kits[name], by_strip[name], below) for name in boxes}
