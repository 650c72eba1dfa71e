"""Reader of signoff/pending: rows KEY REASON, keys bupal:CHECK[:ITEM], brief:WHAT or test:NODEID."""
from fnmatch import fnmatchcase
from pathlib import Path

PREFIXES = ("bupal:", "brief:", "test:")


class PendingError(ValueError):
    pass


def parse(path):
    """Rows of the file as (key, reason), in order; a garbled row raises PendingError."""
    rows, keys = [], set()
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, reason = (text.split(None, 1) + [""])[:2]
        where = f"{path}:{n}: {key}"
        if not key.startswith(PREFIXES):
            raise PendingError(f"{where}: key starts with none of {', '.join(PREFIXES)}")
        if not reason:
            raise PendingError(f"{where}: no reason")
        parts = key.split(":")
        if key.startswith("bupal:") and (len(parts) not in (2, 3) or not all(parts)):
            raise PendingError(f"{where}: not bupal:CHECK or bupal:CHECK:ITEM")
        # signoff refuses a row of its own form with a shorter reason
        if key.startswith("bupal:") and len(reason.split()) < 3:
            raise PendingError(f"{where}: signoff needs a reason of three words or more")
        if key.startswith("test:") and not (key.startswith("test:tests/") and "::" in key):
            raise PendingError(f"{where}: not test:tests/FILE.py::CASE")
        if key in keys:
            raise PendingError(f"{where}: listed twice")
        keys.add(key)
        rows.append((key, reason))
    return rows


def test_rows(path):
    """{node id: reason} of the test: rows."""
    return {k[len("test:"):]: r for k, r in parse(path) if k.startswith("test:")}


def covers(rows, check, item):
    """True when some bupal: row lists ITEM of CHECK (bupal:CHECK, or bupal:CHECK:PATTERN)."""
    for key, _ in rows:
        parts = key.split(":")
        if parts[0] == "bupal" and parts[1] == check and (len(parts) == 2 or fnmatchcase(item, parts[2])):
            return True
    return False
