import numpy as np
import pytest

import measure
import post_offset
from cases import synthetic

PERIOD = synthetic.PERIOD
NAMES = ("0p6", "1p2")


def write_runs(folder, offsets, **options):
    records = {}
    for name, vos in zip(NAMES, offsets):
        record, midpoint = synthetic.offset_record(vos, **options)
        synthetic.write_record(folder / f"offset_{name}.dat", record)
        records[name] = (record, midpoint)
    return records


def window_start(release=synthetic.RELEASE):
    rises = synthetic.ph1_rises(release, 100e-6)
    return rises[rises >= release + 40e-6][0]


def test_known_answer(tmp_path, run_post):
    write_runs(tmp_path, (30e-6, -10e-6))
    figures = run_post(post_offset)
    assert figures["vos_uv"] == [pytest.approx(30.0, abs=0.01), pytest.approx(10.0, abs=0.01)]
    assert figures["dvos_uv"] == [pytest.approx(40.0, abs=0.01)]
    assert figures["tap_step_mv"] == pytest.approx([20.0, 20.0], abs=1e-6)


def test_offsets_keep_their_order(tmp_path, run_post):
    write_runs(tmp_path, (-10e-6, 30e-6))
    figures = run_post(post_offset)
    assert figures["vos_uv"] == [pytest.approx(10.0, abs=0.01), pytest.approx(30.0, abs=0.01)]
    assert figures["dvos_uv"] == [pytest.approx(40.0, abs=0.01)]


def test_dvos_is_signed_difference(tmp_path, run_post):
    write_runs(tmp_path, (20e-6, 50e-6))
    assert run_post(post_offset)["dvos_uv"] == [pytest.approx(30.0, abs=0.01)]


def test_vos_divides_by_nominal_gain(tmp_path, run_post):
    write_runs(tmp_path, (30e-6, 30e-6), gain=20.3)
    assert run_post(post_offset)["vos_uv"] == [pytest.approx(30.0 * 20.3 / 20, abs=0.01)] * 2


@pytest.mark.parametrize("period, counted", [(-1, False), (0, True), (1, True), (2, False)])
def test_window_is_first_two_periods_after_40us(tmp_path, run_post, period, counted):
    """A 2 mV output bump over one period around the window (period 0 is its first)."""
    records = write_runs(tmp_path, (0.0, 0.0))
    record, _ = records["1p2"]
    start = window_start() + period * PERIOD
    time = record["time"]
    record["vout"] = record["vout"] + np.where((time >= start) & (time < start + PERIOD), 2e-3, 0.0)
    synthetic.write_record(tmp_path / "offset_1p2.dat", record)
    expected = 1e-3 / 20 * 1e6 if counted else 0.0
    assert run_post(post_offset)["vos_uv"][1] == pytest.approx(expected, abs=0.01)


def test_window_follows_release(tmp_path, run_post):
    write_runs(tmp_path, (15e-6, 15e-6), release=8e-6, duration=76e-6)
    assert run_post(post_offset)["vos_uv"] == [pytest.approx(15.0, abs=0.01)] * 2


# refusals

@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def spoil(folder, name, column, values):
    record, _ = synthetic.offset_record(0.0)
    record[column] = values(record["time"])
    synthetic.write_record(folder / f"offset_{name}.dat", record)


SPOILS = [
    ("vout", lambda time: np.zeros_like(time), "closing step gives a gain of 0"),
    ("settle", lambda time: np.full_like(time, synthetic.VDD), "settle never falls"),
    ("ph1", lambda time: np.full_like(time, synthetic.VDD), "fewer than three"),
]


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("column, values, message", SPOILS, ids=["stuck_output", "settle_held", "ph1_stuck"])
def test_spoiled_run_fails(signoff_dir, name, column, values, message):
    write_runs(signoff_dir, (0.0, 0.0))
    spoil(signoff_dir, name, column, values)
    with pytest.raises(measure.MeasureError, match=f"offset_{name}.dat: {message}"):
        post_offset.main()


# the phases through reset and settle

def settle_end():
    """Both phases stay high for one clock after settle falls."""
    return synthetic.RELEASE + synthetic.CLOCK


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("phase, other", [("ph1", "ph2"), ("ph2", "ph1")])
def test_phase_low_through_settle_fails(signoff_dir, name, phase, other):
    """One phase output low from the start of the record until settle falls, the other high, as a divider that
    does not drive that output through reset leaves it."""
    write_runs(signoff_dir, (0.0, 0.0))
    record, _ = synthetic.offset_record(0.0)
    time = record["time"]
    record[phase] = np.where(time < settle_end(), 0.0, record[phase])
    synthetic.write_record(signoff_dir / f"offset_{name}.dat", record)
    with pytest.raises(measure.MeasureError, match=f"offset_{name}.dat: {phase} is low while settle is high, "
                                                   r"from 0.0\d+ us \(100% of the time"):
        post_offset.main()


def one_spoiled_run(folder):
    """Both runs written clean, and a clean record to spoil with its time."""
    write_runs(folder, (0.0, 0.0))
    record, _ = synthetic.offset_record(0.0)
    return record, record["time"]


def judge(folder, name, record, accepted, message):
    synthetic.write_record(folder / f"offset_{name}.dat", record)
    if accepted:
        post_offset.main()
    else:
        with pytest.raises(measure.MeasureError, match=f"offset_{name}.dat: {message}"):
            post_offset.main()


@pytest.mark.parametrize("start, accepted", [(1e-6, False), (synthetic.RELEASE - 50e-9, False),
                                             (synthetic.RELEASE + 1e-9, True)])
def test_phase_dip_in_settle(signoff_dir, start, accepted):
    """ph2 low for 40 ns from start: inside settle it fails, after settle has fallen it is the phases' own fall."""
    record, time = one_spoiled_run(signoff_dir)
    record["ph2"] = np.where((time >= start) & (time < start + 40e-9), 0.0, record["ph2"])
    judge(signoff_dir, "0p6", record, accepted, "ph2 is low while settle is high")


@pytest.mark.parametrize("lag, accepted", [(2e-9, True), (9e-9, True), (30e-9, False)])
def test_phases_rise_with_settle(signoff_dir, lag, accepted):
    """Settle rising 20 ns into the record and the phases lag behind it out of reset: within 10 ns is their edge."""
    record, time = one_spoiled_run(signoff_dir)
    record["settle"] = np.where(time < 20e-9, 0.0, record["settle"])
    for phase in ("ph1", "ph2"):
        record[phase] = np.where(time < 20e-9 + lag, 0.0, record[phase])
    judge(signoff_dir, "1p2", record, accepted, "ph1 is low while settle is high")


def test_ph1_wrong_period_fails(signoff_dir):
    write_runs(signoff_dir, (0.0, 0.0))
    fast, _ = synthetic.step_record(duration=72e-6, clocks=60, step_at=58e-6, tap_step=20e-3, out_step=0.4)
    synthetic.write_record(signoff_dir / "offset_1p2.dat", fast)
    with pytest.raises(measure.MeasureError, match="offset_1p2.dat: ph1 period of 3.750 us"):
        post_offset.main()


@pytest.mark.parametrize("gain, accepted", [(19.5, False), (19.7, True), (20.3, True), (20.5, False), (-20.0, False)])
def test_closing_gain_within_2_percent(signoff_dir, gain, accepted):
    write_runs(signoff_dir, (0.0, 0.0))
    record, _ = synthetic.offset_record(0.0, gain=gain)
    synthetic.write_record(signoff_dir / "offset_0p6.dat", record)
    if accepted:
        post_offset.main()
    else:
        with pytest.raises(measure.MeasureError, match="not 20 within 2%"):
            post_offset.main()


def test_step_before_window_fails(signoff_dir):
    write_runs(signoff_dir, (0.0, 0.0))
    record, _ = synthetic.offset_record(0.0, step_at=window_start() + PERIOD + 1e-6)
    synthetic.write_record(signoff_dir / "offset_1p2.dat", record)
    with pytest.raises(measure.MeasureError, match="no two whole periods"):
        post_offset.main()


def test_missing_run_fails(signoff_dir):
    write_runs(signoff_dir, (0.0, 0.0))
    (signoff_dir / "offset_1p2.dat").unlink()
    with pytest.raises(measure.MeasureError, match="offset_1p2.dat.*cannot read"):
        post_offset.main()


@pytest.mark.parametrize("column, name", [("vtap", "0p6"), ("track", "1p2"), ("ph2", "1p2")])
def test_without_a_column_fails(signoff_dir, column, name):
    write_runs(signoff_dir, (0.0, 0.0))
    record, _ = synthetic.offset_record(0.0)
    columns = [entry for entry in measure.OFFSET_COLUMNS if entry != column]
    synthetic.write_record(signoff_dir / f"offset_{name}.dat", record, columns)
    with pytest.raises(measure.MeasureError, match=f"offset_{name}.dat: missing column {column}"):
        post_offset.main()


# adc samples

CLOCK = synthetic.CLOCK


def track_end(period, sample):
    """The track end of a sample in the offset window, periods numbered from its first."""
    return window_start() + period * PERIOD + (30 + 32 * sample) * CLOCK


def test_adc_offset_known_answer(tmp_path, run_post):
    """The edge tail is read at the track ends, 30 clocks after each chopper edge."""
    write_runs(tmp_path, (200e-6, -120e-6), tail=0.05, ripple=8e-3)
    figures = run_post(post_offset)
    scale = 1 + 0.05 * np.exp(-30 * CLOCK / synthetic.EDGE_TAU)
    assert figures["adc_offset_uv"] == [pytest.approx(200.0 * scale, abs=0.01), pytest.approx(120.0 * scale, abs=0.01)]
    assert scale == pytest.approx(1.00343, abs=1e-5)
    assert figures["vos_uv"][0] > 203.0


def test_adc_offset_is_the_mean_of_the_window_samples(tmp_path, run_post):
    """4 mV on one track end of the window moves the mean of four samples by 1 mV, 50 uV at the input."""
    records = write_runs(tmp_path, (0.0, 0.0))
    for name, (period, sample) in zip(NAMES, ((1, 1), (2, 0))):
        record, _ = records[name]
        end = track_end(period, sample)
        time = record["time"]
        record["vout"] = record["vout"] + np.where((time > end - 10e-9) & (time < end + 10e-9), 4e-3, 0.0)
        synthetic.write_record(tmp_path / f"offset_{name}.dat", record)
    assert run_post(post_offset)["adc_offset_uv"] == [pytest.approx(50.0, abs=0.01), pytest.approx(0.0, abs=0.01)]


def test_adc_deviation_known_answer(tmp_path, run_post):
    """Track ends fall an eighth of the triangle's peak from the period average, a rising edge five eighths."""
    write_runs(tmp_path, (10e-6, 10e-6), ripple=8e-3)
    assert run_post(post_offset)["adc_deviation_mv"] == [pytest.approx(1.0, abs=1e-3)] * 2


@pytest.mark.parametrize("period, sample", [(0, 0), (0, 1), (1, 0), (1, 1)])
@pytest.mark.parametrize("bump", [3e-3, -3e-3])
def test_adc_deviation_takes_the_worst_sample(tmp_path, run_post, period, sample, bump):
    """A 3 mV bump of 20 ns on one track end, against 1 mV on the others."""
    records = write_runs(tmp_path, (0.0, 0.0), ripple=8e-3)
    record, _ = records["1p2"]
    time = record["time"]
    end = track_end(period, sample)
    inside = (time > end - 10e-9) & (time < end + 10e-9)
    record["vout"] = record["vout"] + np.where(inside, bump, 0.0)
    synthetic.write_record(tmp_path / "offset_1p2.dat", record)
    sign = 1.0 if sample == 0 else -1.0
    expected = abs(sign * 1e-3 + bump) * 1e3
    figures = run_post(post_offset)["adc_deviation_mv"]
    assert figures[0] == pytest.approx(1.0, abs=1e-3)
    assert figures[1] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("level, message", [(0.0, "track never rises"), (synthetic.VDD, "track falls 0 times")])
def test_track_stuck_fails(signoff_dir, name, level, message):
    write_runs(signoff_dir, (0.0, 0.0))
    spoil(signoff_dir, name, "track", lambda time: np.full_like(time, level))
    with pytest.raises(measure.MeasureError, match=f"offset_{name}.dat: {message}"):
        post_offset.main()


def test_track_of_fixed_phase_fails(signoff_dir):
    write_runs(signoff_dir, (0.0, 0.0))
    spoil(signoff_dir, "1p2", "track",
          lambda time: np.where(np.mod(time - 0.3e-6, 1e-6) < 0.5e-6, synthetic.VDD, 0.0))
    with pytest.raises(measure.MeasureError, match="offset_1p2.dat: track falls 4 times"):
        post_offset.main()
