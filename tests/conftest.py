import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


@pytest.fixture
def post_figures(monkeypatch, capsys):
    """Runs a post step on a run folder and returns its printed figures."""
    def run(step, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        step()
        found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        return {name: float(value) for name, value in found.items()}
    return run
