import numpy as np
import pytest

import measure
import post_rejection
from cases import synthetic

SUPPLY_HZ = post_rejection.SUPPLY_CYCLES / (post_rejection.PERIODS * synthetic.PERIOD)
RAIL_HZ = post_rejection.RAIL_CYCLES / (post_rejection.PERIODS * synthetic.PERIOD)


def averaged(frequency):
    """Share of a tone's peak that is left in the period averages."""
    return np.sinc(frequency * synthetic.PERIOD)


@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write(folder, **options):
    synthetic.write_record(folder / "rejection.dat", synthetic.rejection_record(**options),
                           list(post_rejection.COLUMNS))


# tone fit

def test_fit_separates_the_tones_from_a_drift():
    index = np.arange(16)
    values = 0.3 + 0.05 * index + 2e-3 * np.cos(2 * np.pi * 3 * index / 16 + 0.2) \
        + 5e-3 * np.sin(2 * np.pi * 2 * index / 16)
    assert post_rejection.tone_amplitudes(values, (3, 2)) == [pytest.approx(2e-3, rel=1e-9),
                                                             pytest.approx(5e-3, rel=1e-9)]


def test_fit_refuses_too_few_periods():
    with pytest.raises(measure.MeasureError, match="cannot hold"):
        post_rejection.tone_amplitudes(np.ones(8), (3, 2))


# post

@pytest.mark.parametrize("supply_out, rail_out", [(4e-6, 20e-6), (20e-6, 4e-6)])
def test_known_answer(signoff_dir, run_post, supply_out, rail_out):
    write(signoff_dir, supply_out=supply_out, rail_out=rail_out)
    figures = run_post(post_rejection)
    assert figures["psrr_db"] == [pytest.approx(20 * np.log10(20 * 20e-3 / supply_out), abs=0.02)]
    assert figures["rail_rejection_db"] == [pytest.approx(20 * np.log10(20 * 10e-3 / rail_out), abs=0.02)]
    assert figures["out_supply_uv"] == [pytest.approx(supply_out * 1e6 * averaged(SUPPLY_HZ), rel=2e-3)]
    assert figures["out_rail_uv"] == [pytest.approx(rail_out * 1e6 * averaged(RAIL_HZ), rel=2e-3)]
    assert figures["supply_tone_mv"] == [pytest.approx(20 * averaged(SUPPLY_HZ), rel=1e-3)]
    assert figures["rail_tone_mv"] == [pytest.approx(10 * averaged(RAIL_HZ), rel=1e-3)]


def test_supply_without_its_sine_fails(signoff_dir):
    write(signoff_dir, supply_out=4e-6, rail_out=20e-6, supply_peak=0.0)
    with pytest.raises(measure.MeasureError, match="0.000 mV on the supply"):
        post_rejection.main()


def test_rail_sine_in_the_wrong_bin_fails(signoff_dir):
    write(signoff_dir, supply_out=4e-6, rail_out=20e-6, rail_hz=RAIL_HZ * 5 / 2)
    with pytest.raises(measure.MeasureError, match="on the rail at their tones"):
        post_rejection.main()


def test_short_record_fails(signoff_dir):
    write(signoff_dir, supply_out=4e-6, rail_out=20e-6, duration=80e-6)
    with pytest.raises(measure.MeasureError, match="not 16"):
        post_rejection.main()


def test_missing_column_fails(signoff_dir):
    synthetic.write_record(signoff_dir / "rejection.dat", synthetic.rejection_record(4e-6, 20e-6),
                           list(measure.TRANSIENT_COLUMNS) + ["vsup"])
    with pytest.raises(measure.MeasureError, match="missing column vrail"):
        post_rejection.main()


def test_missing_record_fails(signoff_dir):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post_rejection.main()
