import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_characteristics  # noqa: E402


def write_values(path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for number, corner in enumerate(plot_characteristics.CORNERS):
        lines.append(f"function,{corner},{20 + 0.05 * number},V/V,schematic")
        for sample in range(1, plot_characteristics.SAMPLES + 1):
            where = f"{corner} sample {sample}"
            if where == skip:
                continue
            lines.append(f"gain,{where},{20 + 0.01 * sample},V/V,schematic")
            for common_mode in (0, 2):
                lines.append(f"offset,{where},{sample + common_mode / 4},uV,schematic")
            lines.append(f"offset_mid,{where},{sample + 1 / 4},uV,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_plots_are_written(tmp_path):
    write_values(tmp_path / "values.csv")
    assert plot_characteristics.main([str(tmp_path / "values.csv"), "--run", "CI run on 0000000",
                                      "--folder", str(tmp_path)]) == 0
    for name in ("gain_offset_corners.png", "offset_samples.png"):
        assert 5_000 < (tmp_path / name).stat().st_size < 100_000


def test_missing_sample_fails(tmp_path, capsys):
    write_values(tmp_path / "values.csv", skip="ss_hot sample 3")
    assert plot_characteristics.main([str(tmp_path / "values.csv"), "--run", "CI run on 0000000",
                                      "--folder", str(tmp_path)]) == 1
    assert "0 values at ss_hot sample 3" in capsys.readouterr().err
    assert not (tmp_path / "gain_offset_corners.png").exists()


def test_offsets_take_0p9_from_the_step_bench(tmp_path):
    write_values(tmp_path / "values.csv")
    values, _ = plot_characteristics.characteristics.read_values(tmp_path / "values.csv")
    offsets = plot_characteristics.offsets_by_common_mode(values, "tt")
    assert offsets.shape == (plot_characteristics.SAMPLES, 3)
    assert list(offsets[0]) == [1.0, 1.25, 1.5]
