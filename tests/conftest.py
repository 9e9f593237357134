import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.fixture
def run_post(monkeypatch, capsys, tmp_path):
    """Run a post's main() on the records in tmp_path and return its figures."""
    def run(module):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        module.main()
        return parse_figures(capsys.readouterr().out)
    return run
