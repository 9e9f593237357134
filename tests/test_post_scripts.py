import os
import subprocess
import sys

import pytest

import measure
from cases import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_all(folder):
    record, _ = synthetic.step_record()
    synthetic.write_record(folder / "step.dat", record, list(measure.STEP_COLUMNS))
    for name in ("0p6", "1p2", "lines"):
        record, _ = synthetic.offset_record(10e-6)
        synthetic.write_record(folder / f"offset_{name}.dat", record)
    record, _ = synthetic.startup_record()
    synthetic.write_record(folder / "startup.dat", record)
    frequency = 20 / (128 * synthetic.PERIOD)
    record = synthetic.sine_record(frequency, alternation=1e-3, noise=(0.2e-3, -0.1e-3, 0.3e-3))
    synthetic.write_record(folder / "sine_reset.dat", record, list(measure.SINE_COLUMNS))


def run(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join("benches", script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("script, names", [
    ("post_step.py", ["gain", "settle_us", "ripple_mv", "ripple_after_mv", "sample_error_mv", "chopping_ripple_after_mv",
                      "sample_difference_mv", "idd_ua", "adc_gain", "tail_ua"] + ["headroom_mv"] * 5
     + ["iin_p_na", "iin_n_na", "tap_step_mv", "tap_step_error_pct", "vos_uv", "adc_offset_uv", "adc_deviation_mv"]),
    ("post_offset.py", ["vos_uv", "vos_uv", "dvos_uv"] + ["adc_offset_uv"] * 2 + ["adc_deviation_mv"] * 2
     + ["tap_step_mv"] * 2),
    ("post_unequal_lines.py", ["vos_uv", "tap_step_mv"]),
    ("post_startup.py", ["t_us", "vg_release_mv", "out_reset_mv", "tap_mv", "rrl_ratio", "rrl_converge_us",
                         "chopping_ripple_settled_mv"]),
    ("post_sine_reset.py", ["sinad_single_db", "sinad_db", "gain_single", "alternation_mv", "tap_peak_mv"]),
])
def test_script_prints_figures(tmp_path, script, names):
    write_all(tmp_path)
    result = run(script, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    printed = [line.split(" = ")[0] for line in lines]
    # the start-up post prints one rrl_ratio for each pair of half periods that it can read
    printed = [name for index, name in enumerate(printed) if name != "rrl_ratio" or printed[index - 1] != "rrl_ratio"]
    assert printed == names
    for line in lines:
        float(line.split(" = ")[1])


@pytest.mark.parametrize("script, record", [
    ("post_step.py", "step.dat"),
    ("post_offset.py", "offset_1p2.dat"),
    ("post_unequal_lines.py", "offset_lines.dat"),
    ("post_startup.py", "startup.dat"),
    ("post_sine_reset.py", "sine_reset.dat"),
])
@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated"])
def test_script_refuses_with_one_line(tmp_path, script, record, damage):
    write_all(tmp_path)
    path = tmp_path / record
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    else:
        path.write_text(path.read_text()[:-40])
    result = run(script, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith(f"{script}: ")
    assert record in result.stderr


def test_script_needs_signoff_dir(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join("benches", "post_step.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
