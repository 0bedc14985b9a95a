# ------------------------------------------------------------------------------
# conftest.py    fixtures shared by the bench tests
# ------------------------------------------------------------------------------
import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on the path that prints a stored log, exits 0 and may copy a data file.

    install(log, data, name) returns the run folder, not yet made; the data
    file lands there as NAME.txt.
    """
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(log, data=None, name="waves"):
        lines = ["#!/bin/sh", f"cat '{log}'"]
        if data:
            lines.append(f"cp '{data}' {name}.txt")
        script = folder / "ngspice"
        script.write_text("\n".join(lines) + "\n")
        script.chmod(0o755)
        return tmp_path / "run"

    return install
