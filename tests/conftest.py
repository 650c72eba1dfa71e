"""Each test:NODEID row of signoff/pending marks its case xfail(strict): a listed case that passes fails as stale."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))  # tests/ is no package
import pending  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


def node_id(item):
    """The id as pytest prints it from the project's root, whatever rootdir this run took."""
    return item.path.relative_to(ROOT).as_posix() + item.nodeid[item.nodeid.find("::"):]


@pytest.hookimpl(tryfirst=True)  # before -k and -m deselect anything
def pytest_collection_modifyitems(config, items):
    try:
        rows = pending.test_rows(PENDING)
    except (OSError, pending.PendingError) as e:
        raise pytest.UsageError(f"signoff/pending: {e}")
    items_by_id = {node_id(i): i for i in items}
    # a row is judged when this run collected its whole file (not for `pytest FILE::CASE`)
    roots = [(Path(config.invocation_params.dir) / a).resolve() for a in config.args if "::" not in a]
    stale = []
    for nodeid, reason in rows.items():
        if nodeid in items_by_id:
            items_by_id[nodeid].add_marker(pytest.mark.xfail(strict=True, reason=reason))
        elif any((ROOT / nodeid.split("::")[0]).resolve().is_relative_to(r) for r in roots):
            stale.append(nodeid)
    if stale:
        raise pytest.UsageError("signoff/pending: test: rows naming no collected case: " + ", ".join(stale))
