import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import characteristics  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "characteristics")
RUN = "CI run on 0000000"
LEFT_OUT_LINE = "Left out, since the CI run on 0000000 did not produce them: `logic_failures`."


@pytest.fixture
def case(tmp_path):
    for name in ("limits.toml", "config.toml", "values.csv", "datasheet.md"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    return tmp_path


def generate(folder, *extra):
    return characteristics.main([
        str(folder / "values.csv"), "--run", RUN, "--document", str(folder / "datasheet.md"),
        "--limits", str(folder / "limits.toml"), "--config", str(folder / "config.toml"),
        "--project-rows", "adc_gain", *extra])


def edit_values(folder, old, new):
    path = folder / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def table_line(document, start):
    return next(line for line in document.splitlines() if line.startswith(start))


def test_known_output(case):
    assert generate(case) == 0
    with open(os.path.join(CASES, "expected.md")) as handle:
        assert (case / "datasheet.md").read_text() == handle.read()


def test_rerun_replaces_the_block(case):
    assert generate(case) == 0
    first = (case / "datasheet.md").read_text()
    assert generate(case) == 0
    assert (case / "datasheet.md").read_text() == first
    assert "stale text" not in first


@pytest.mark.parametrize("order", [(20.15, 20.14), (20.14, 20.15)])
def test_worst_of_an_upper_end_in_both_orders(case, order):
    edit_values(case, "gain,tt sample 1,20.15", f"gain,tt sample 1,{order[0]}")
    edit_values(case, "gain,tt sample 2,20.14", f"gain,tt sample 2,{order[1]}")
    assert generate(case) == 0
    line = table_line((case / "datasheet.md").read_text(), "| Gain, 20 V/V")
    sample = 1 if order[0] > order[1] else 2
    assert f"| 20.14 | 20.15 | 20.15 (sample {sample}) |" in line


@pytest.mark.parametrize("order", [(19.95, 19.97), (19.97, 19.95)])
def test_worst_of_a_lower_end_in_both_orders(case, order):
    edit_values(case, "gain,ss_hot sample 1,19.95", f"gain,ss_hot sample 1,{order[0]}")
    edit_values(case, "gain,ss_hot sample 2,19.97", f"gain,ss_hot sample 2,{order[1]}")
    assert generate(case) == 0
    line = table_line((case / "datasheet.md").read_text(), "|  | ss_hot | 19.95")
    sample = 1 if order[0] < order[1] else 2
    assert f"| 19.95 (sample {sample}) |" in line


def test_worst_beyond_the_limit_is_shown(case):
    edit_values(case, "offset,tt sample 2,9.125", "offset,tt sample 2,62.5")
    assert generate(case) == 0
    line = table_line((case / "datasheet.md").read_text(), "| Residual input offset")
    assert "| 0.5 | 62.5 | 62.5 (sample 2) | at most 50 |" in line


@pytest.mark.parametrize("old, new, message", [
    ("phase_margin,tt,90.25,deg,schematic\n", "", "row phase_margin has no value at tt"),
    ("gain,ss_hot sample 2,19.97,V/V,schematic\n", "", "row gain has no value at ss_hot sample 2"),
    ("supply_current,tt,184.13,uA,schematic\n", "", "row supply_current is not in the run"),
    ("adc_gain,tt sample 1,20.12,V/V,schematic\n", "", "row adc_gain has no value at tt sample 1"),
    ("phase_margin,ss_hot,88.5,deg", "phase_margin,ff_hot,88.5,deg", "ff_hot, which is not among its corners"),
    ("supply_current,tt,184.13,uA", "supply_current,ss_hot,184.13,uA", "ss_hot, which is not among its corners"),
    ("gain,tt sample 2,20.14", "gain,tt,20.14", "unexpected value at tt"),
    ("gain,tt sample 2,20.14", "gain,tt sample 3,20.14", "unexpected value at tt sample 3"),
    ("supply_current,tt,184.13,uA", "supply_current,tt,184.13,mA", "is in mA in the run and in uA"),
    ("offset,tt sample 1,8.25,uV", "offset,tt sample 1,8.25,mV", "row offset is in uV and in mV"),
    ("phase_margin,tt,90.25,", "phase_margin,tt,9O.25,", "line 18 has no number"),
    ("phase_margin,tt,90.25,", "phase_margin,tt,nan,", "line 18 holds nan"),
    ("phase_margin,tt,90.25,deg,schematic", "phase_margin,tt,90.25,deg", "line 18 has 4 fields"),
    ("row,where,value", "row,corner,value", "the header is not"),
    ("gain,tt sample 1,", "gain,tt sample one,", "cannot read the sample"),
    ("fixture_out,tt,", "stray_row,tt,", "rows of neither configuration: stray_row"),
])
def test_bad_run_fails(case, capsys, old, new, message):
    edit_values(case, old, new)
    assert generate(case) == 1
    assert message in capsys.readouterr().err


def test_missing_values_file_fails(case, capsys):
    os.remove(case / "values.csv")
    assert generate(case) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("# Datasheet\n", "exactly one"),
    ("<!-- characteristics end -->\n<!-- characteristics begin -->\n", "comes before"),
    ("<!-- characteristics begin -->\n<!-- characteristics begin -->\n<!-- characteristics end -->\n", "exactly one"),
])
def test_bad_markers_fail(case, capsys, text, message):
    (case / "datasheet.md").write_text(text)
    assert generate(case) == 1
    assert message in capsys.readouterr().err
    assert (case / "datasheet.md").read_text() == text


def test_left_out_row_is_listed(case, capsys):
    edit_values(case, "logic_failures,tt,0,,schematic\n", "")
    assert generate(case, "--leave-out", "logic_failures") == 0
    assert "left out: logic_failures" in capsys.readouterr().out
    document = (case / "datasheet.md").read_text()
    assert LEFT_OUT_LINE in document
    assert "(`logic_failures`)" not in document


@pytest.mark.parametrize("name, message", [
    ("logic_failures", "the run holds logic_failures, which must not be left out"),
    ("logic_fail", "no row is named logic_fail"),
])
def test_bad_leave_out_fails(case, capsys, name, message):
    assert generate(case, "--leave-out", name) == 1
    assert message in capsys.readouterr().err


def test_unknown_project_row_fails(case, capsys):
    assert characteristics.main([
        str(case / "values.csv"), "--run", RUN, "--document", str(case / "datasheet.md"),
        "--limits", str(case / "limits.toml"), "--config", str(case / "config.toml"),
        "--project-rows", "adc_offset"]) == 1
    assert "the configuration has no row adc_offset" in capsys.readouterr().err


def test_blank_run_name_fails(case, capsys):
    assert characteristics.main([
        str(case / "values.csv"), "--run", " ", "--document", str(case / "datasheet.md"),
        "--limits", str(case / "limits.toml"), "--config", str(case / "config.toml")]) == 1
    assert "needs a name" in capsys.readouterr().err


def test_default_configuration_reads():
    limits = characteristics.read_toml(os.path.join(ROOT, "signoff", "meiro_chop.limits.toml"))
    config = characteristics.read_toml(os.path.join(ROOT, "signoff", "meiro_chop.toml"))
    assert characteristics.locked_corners(limits) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert [spec["name"] for spec in characteristics.project_specs(config, characteristics.PROJECT_ROWS)] \
        == list(characteristics.PROJECT_ROWS)
