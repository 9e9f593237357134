import os
import re
import subprocess
import sys

import pytest

import run_offset
from cases import synthetic
from conftest import parse_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def environment(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def fake_ngspice(decks, offsets):
    """Stands for ngspice: keeps each deck and writes the record that its wrdata names."""
    def run(name, text, folder):
        decks.append((name, text))
        record_name = re.search(r"(?m)^wrdata (\S+)", text)[1]
        record, _ = synthetic.offset_record(offsets[len(decks) - 1])
        synthetic.write_record(folder / record_name, record)
        return ""
    return run


def test_each_common_mode_is_its_own_deck(environment, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(run_offset, "run", fake_ngspice(decks, (30e-6, -10e-6)))
    run_offset.main()
    assert [name for name, _ in decks] == ["offset_0p6", "offset_1p2"]
    for (name, text), level in zip(decks, ("0.6", "1.2")):
        assert re.findall(r"(?m)^\.param vcm=(\S+)$", text) == [level]
        assert re.findall(r"(?m)^wrdata (\S+)", text) == [f"{name}.dat"]
        assert re.findall(r"(?m)^(run|reset|alterparam)\b", text) == ["run"]
        assert "$ROOT" not in text
        assert f'simulation="{ROOT}/build/chop_clock.so"' in text
        assert text.splitlines()[1:3] == [f'.include "{environment["SIGNOFF_HEADER"]}"',
                                          f'.include "{environment["SIGNOFF_NETLIST"]}"']
    figures = parse_figures(capsys.readouterr().out)
    assert figures["vos_uv"] == [pytest.approx(30.0, abs=0.01), pytest.approx(10.0, abs=0.01)]
    assert figures["dvos_uv"] == [pytest.approx(40.0, abs=0.01)]


def test_a_record_left_from_before_is_not_read(environment, monkeypatch, tmp_path):
    """A run that writes no record fails, though an older record of the same name lies in the folder."""
    record, _ = synthetic.offset_record(0.0)
    synthetic.write_record(tmp_path / "offset_1p2.dat", record)
    decks = []
    first = fake_ngspice(decks, (0.0,))
    monkeypatch.setattr(run_offset, "run", lambda name, text, folder: first(name, text, folder) if not decks else "")
    with pytest.raises(run_offset.measure.MeasureError, match="offset_1p2.dat.*cannot read"):
        run_offset.main()


def test_failed_simulation_exits_non_zero(environment, tmp_path):
    """ngspice that exits 1: the command prints one line and no figure."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (folder / "ngspice").chmod(0o755)
    child = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run([sys.executable, os.path.join("benches", "run_offset.py")], cwd=ROOT, env=child,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("run_offset.py: ngspice exited with 1")
    assert len(done.stderr.strip().splitlines()) == 1
