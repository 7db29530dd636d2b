import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that runs the given shell script in the run folder."""
    def install(script):
        tools = tmp_path / "tools"
        tools.mkdir()
        (tools / "ngspice").write_text("#!/bin/sh\n" + script)
        (tools / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return install
