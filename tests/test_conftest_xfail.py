"""tests/conftest.py in a scratch project: only a listed failure passes; stale or garbled rows fail."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = "def test_fails():\n    assert False\n\n\ndef test_passes():\n    pass\n"


@pytest.mark.parametrize("rows, rc", [
    ("test:tests/test_demo.py::test_fails  deck misses the rule\n", 0),
    ("", 1),
    ("test:tests/test_demo.py::test_fails  deck misses the rule\n"
     "test:tests/test_demo.py::test_passes  was failing\n", 1),
    ("test:tests/test_demo.py::test_fails  deck misses the rule\n"
     "test:tests/test_demo.py::test_gone  was failing\n", 4),
    ("test:tests/test_demo.py::test_fails\n", 4),
], ids=["listed_failure", "unlisted_failure", "listed_pass_is_stale", "row_without_case", "row_without_reason"])
def test_conftest(tmp_path, rows, rc):
    (tmp_path / "tests").mkdir()
    (tmp_path / "signoff").mkdir()
    for f in ("conftest.py", "pending.py"):
        shutil.copy(HERE / f, tmp_path / "tests" / f)
    (tmp_path / "tests/test_demo.py").write_text(CASES)
    (tmp_path / "signoff/pending").write_text("# own rows\n" + rows)
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode == rc, run.stdout + run.stderr
