"""A stand-in ngspice on PATH for the tests of code that runs ngspice."""
import os


def fake_ngspice(tmp_path, monkeypatch, body):
    """Put an executable `ngspice` shell script with `body` first on PATH."""
    (tmp_path / "bin").mkdir()
    ng = tmp_path / "bin" / "ngspice"
    ng.write_text("#!/bin/sh\n" + body)
    ng.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
