import pytest

import measure
import post_unequal_lines
from cases import synthetic


@pytest.mark.parametrize("vos, expected", [(18.3e-6, 18.3), (-41e-6, 41.0)])
def test_known_answer(tmp_path, run_post, vos, expected):
    record, _ = synthetic.offset_record(vos)
    synthetic.write_record(tmp_path / "offset_lines.dat", record)
    figures = run_post(post_unequal_lines)
    assert figures["vos_uv"] == [pytest.approx(expected, abs=0.01)]
    assert figures["tap_step_mv"] == [pytest.approx(20.0, abs=1e-6)]


def test_dead_amplifier_is_refused(tmp_path, monkeypatch):
    record, _ = synthetic.offset_record(0.0, gain=10.0)
    synthetic.write_record(tmp_path / "offset_lines.dat", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not 20 within 2%"):
        post_unequal_lines.main()


def test_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="offset_lines.dat: cannot read"):
        post_unequal_lines.main()
