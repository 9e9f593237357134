import numpy as np
import pytest

import measure
from cases import synthetic

COLUMNS = list(measure.TRANSIENT_COLUMNS)


def write(tmp_path, text, name="record.dat"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def good_text(rows=12):
    lines = [" time              vtap              vout              ph1               settle            track             idd"]
    for index in range(rows):
        lines.append(" ".join(f"{value: .10e}" for value in (index * 1e-9, 1e-3, 2e-3, 0.0, 1.8, 0.0, 2e-4)))
    return "\n".join(lines) + "\n"


# reader

def test_read_record_columns(tmp_path):
    record = measure.read_record(write(tmp_path, good_text()))
    assert sorted(record) == sorted(COLUMNS)
    assert record["time"][3] == pytest.approx(3e-9)
    assert record["vout"][0] == pytest.approx(2e-3)
    assert record["vtap"][0] == pytest.approx(1e-3)


def test_read_record_round_trip(tmp_path):
    record, _ = synthetic.step_record(duration=20e-6, step_at=10e-6)
    path = tmp_path / "step.dat"
    synthetic.write_record(path, record, COLUMNS)
    back = measure.read_record(str(path))
    for name in COLUMNS:
        assert np.allclose(back[name], record[name], rtol=1e-9, atol=1e-15)


def test_read_record_extra_column_is_allowed(tmp_path):
    record, _ = synthetic.step_record(duration=20e-6, step_at=10e-6)
    record["spare"] = record["vout"] * 2
    path = tmp_path / "step.dat"
    synthetic.write_record(path, record)
    assert set(measure.read_record(str(path))) == set(COLUMNS)


def test_ngspice_layout(tmp_path):
    """Header and rows as ngspice-45 writes them with numdgt 10."""
    text = (" time              vtap              set              \n"
            + "".join(f" {t:.10e} -2.8460486526e-17  4.6721395019e-09 \n" for t in np.arange(12) * 2.5e-12))
    record = measure.read_record(write(tmp_path, text), ("time", "vtap", "set"))
    assert record["set"][0] == pytest.approx(4.6721395019e-09)
    assert record["time"][-1] == pytest.approx(11 * 2.5e-12)


@pytest.mark.parametrize("column", COLUMNS[1:])
def test_missing_column_fails(tmp_path, column):
    record, _ = synthetic.step_record(duration=20e-6, step_at=10e-6)
    path = tmp_path / "step.dat"
    synthetic.write_record(path, record, [name for name in COLUMNS if name != column])
    with pytest.raises(measure.MeasureError, match=f"missing column {column}"):
        measure.read_record(str(path))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (good_text(rows=9), "only 9 data lines"),
    (good_text().replace(" 2.0000000000e-03", " nan", 1), "non-finite"),
    (good_text().replace(" 2.0000000000e-03", " -inf", 1), "non-finite"),
    (good_text().replace(" 2.0000000000e-03", " 2.0e-03x", 1), "does not parse"),
    (good_text() + " 1.2e-08 1.0e-03\n", "has 2 fields"),
    (good_text() + "\n", "blank line"),
    (good_text() + "Error: no such vector\n", "fields"),
    (good_text().replace(" time ", " vtime", 1), "first column"),
    (good_text().replace("track", "vtap ", 1), "repeated"),
    (good_text() + " 0.0000000000e+00" + " 1.0e-03" * 6 + "\n", "backwards"),
])
def test_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_record(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_record(str(tmp_path / "step.dat"))


def test_record_path_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR"):
        measure.record_path("step.dat")
    monkeypatch.setenv("SIGNOFF_DIR", "/some/run")
    assert measure.record_path("step.dat") == "/some/run/step.dat"


# edges

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 1.5])
    assert measure.crossings(time, values, 1.0, "rise") == pytest.approx([0.5, 3 + 2 / 3])
    assert measure.crossings(time, values, 1.0, "fall") == pytest.approx([2.5])
    assert measure.threshold(values) == pytest.approx(1.0)


def test_settle_release_takes_the_last_fall():
    time = np.linspace(0, 10, 11)
    settle = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 0, 0])
    assert measure.settle_release(time, settle) == pytest.approx(7.5)


@pytest.mark.parametrize("settle", [
    np.full(11, 1.8),
    np.zeros(11),
    np.array([1.8, 1.8, 0, 0, 0, 0, 0, 0, 0, 1.8, 1.8]),
])
def test_settle_release_fails_when_settle_stays(settle):
    with pytest.raises(measure.MeasureError, match="settle never falls"):
        measure.settle_release(np.linspace(0, 10, 11), settle)


def test_chop_periods_follow_release():
    record, _ = synthetic.step_record(duration=30e-6, step_at=20e-6)
    release = measure.settle_release(record["time"], record["settle"])
    assert release == pytest.approx(synthetic.RELEASE, abs=1e-12)
    periods = measure.chop_periods(record["time"], record["ph1"], release)
    first = synthetic.RELEASE + 2 * synthetic.CLOCK
    assert periods[0, 0] == pytest.approx(first, abs=1e-12)
    assert np.allclose(periods[:, 1] - periods[:, 0], 4e-6, atol=1e-12)
    assert len(periods) == int((30e-6 - first) / 4e-6)


def test_check_toggling():
    periods = np.array([[4e-6 * k, 4e-6 * (k + 1)] for k in range(5)])
    measure.check_toggling(periods, 0.0, 20e-6, "here")
    measure.check_toggling(periods, 0.0, 23e-6, "here")
    with pytest.raises(measure.MeasureError, match="stops toggling"):
        measure.check_toggling(periods, 0.0, 25e-6, "here")
    with pytest.raises(measure.MeasureError, match="stops toggling"):
        measure.check_toggling(periods[2:], 0.0, 20e-6, "here")
    with pytest.raises(measure.MeasureError, match="does not toggle"):
        measure.check_toggling(periods[:0], 0.0, 20e-6, "here")


@pytest.mark.parametrize("length", [2e-6, 3.7e-6, 4.3e-6, 8e-6])
def test_check_toggling_rejects_wrong_period(length):
    periods = np.array([[4e-6 * k, 4e-6 * (k + 1)] for k in range(5)])
    periods[3, 1] = periods[3, 0] + length
    periods[4, 0] = periods[3, 1]
    periods[4, 1] = periods[4, 0] + 4e-6
    with pytest.raises(measure.MeasureError, match="ph1 period"):
        measure.check_toggling(periods, 0.0, periods[-1, 1], "here")


# adc samples

def test_track_ends_interpolate_the_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    track = np.array([0.0, 1.8, 1.8, 0.0, 1.8, 0.6])
    assert measure.track_ends(time, track) == pytest.approx([2.5, 4.75])


@pytest.mark.parametrize("level", [0.0, -0.1])
def test_track_that_never_rises_fails(level):
    with pytest.raises(measure.MeasureError, match="track never rises"):
        measure.track_ends(np.linspace(0, 1, 11), np.full(11, level))


def test_period_samples_at_track_ends():
    """A ramp of 1 V/us read where track crosses half its swing on the way down."""
    record, _ = synthetic.step_record(duration=30e-6, step_at=20e-6)
    time = record["time"]
    release = measure.settle_release(time, record["settle"])
    periods = measure.chop_periods(time, record["ph1"], release)
    samples = measure.period_samples(time, time * 1e6, record["track"], periods)
    ends = periods[:, :1] + np.array([30, 62]) * synthetic.CLOCK
    assert samples.shape == (len(periods), 2)
    assert samples == pytest.approx(ends * 1e6, abs=1e-6)


def fixed_track(time, start, period):
    """The bench's former track source, high for half of every period."""
    points = [(0.0, 0.0)]
    for rise in np.arange(start, time[-1], period):
        points += [(rise, 0.0), (rise + 1e-9, synthetic.VDD), (rise + period / 2, synthetic.VDD),
                   (rise + period / 2 + 1e-9, 0.0)]
    return np.interp(time, *synthetic.pwl(points))


@pytest.mark.parametrize("spoil, count", [("late stop", 0), ("16 clocks", 4), ("64 clocks", 1)])
def test_period_samples_need_two_track_ends(spoil, count):
    record, _ = synthetic.step_record(duration=30e-6, step_at=20e-6)
    time = record["time"]
    periods = measure.chop_periods(time, record["ph1"], synthetic.RELEASE)
    if spoil == "late stop":
        track = np.where(time > periods[1, 0], 0.0, record["track"])
    elif spoil == "16 clocks":
        track = fixed_track(time, 0.3e-6, 16 * synthetic.CLOCK)
    else:
        track = fixed_track(time, periods[0, 0] + 10 * synthetic.CLOCK, 64 * synthetic.CLOCK)
    with pytest.raises(measure.MeasureError, match=f"track falls {count} times"):
        measure.period_samples(time, record["vout"], track, periods)


def test_sample_means_cancel_the_triangle():
    record, _ = synthetic.step_record(duration=30e-6, step_at=25e-6, ripple=8e-3, out_before=3e-3)
    periods = measure.chop_periods(record["time"], record["ph1"], synthetic.RELEASE)[:4]
    samples = measure.period_samples(record["time"], record["vout"], record["track"], periods)
    assert samples[:, 0] == pytest.approx(3e-3 + 1e-3, abs=1e-9)
    assert samples[:, 1] == pytest.approx(3e-3 - 1e-3, abs=1e-9)
    assert measure.sample_means(record, periods) == pytest.approx(3e-3, abs=1e-9)


# averages

def test_window_mean_interpolates_on_uneven_grid():
    time = np.array([0.0, 0.1, 0.35, 1.0, 1.2, 2.7, 3.0])
    values = 3 * time + 1
    assert measure.window_mean(time, values, 0.2, 2.9) == pytest.approx(3 * 1.55 + 1)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 0.999, 1.001, 1.1, 1.2, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 2.0])
    assert measure.window_mean(time, values, 0.0, 3.0) == pytest.approx(4 / 3)


def test_window_mean_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_mean(time, time, 0.5, 1.5)


def test_period_and_span_means():
    time = np.array([0.0, 1.0, 3.999, 4.001, 5.0, 8.0])
    values = np.array([1.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    periods = np.array([[0.0, 3.999], [4.001, 8.0]])
    assert measure.period_means(time, values, periods) == pytest.approx([1.0, 3.0])
    assert measure.span_mean(time, values, periods) == pytest.approx(2.0)


@pytest.mark.parametrize("averages, index", [
    ([5, 0, 5, 0, 0], 2),
    ([5, 5, 0, 0, 0], 1),
    ([0, 5, 0, 0, 0], 1),
    ([5, 0, 0, 0, 0], 0),
])
def test_settling_end_takes_the_last_excursion(averages, index):
    periods = np.array([[k, k + 1.0] for k in range(5)])
    assert measure.settling_end(periods, np.array(averages, float), 0.0, 1.0) == periods[index, 1]


def test_settling_end_when_always_inside():
    periods = np.array([[k, k + 1.0] for k in range(3)]) + 7
    assert measure.settling_end(periods, np.zeros(3), 0.0, 1.0) == 7.0


def test_settling_end_band_is_symmetric():
    periods = np.array([[k, k + 1.0] for k in range(4)])
    assert measure.settling_end(periods, np.array([-2.0, 0, 0, 0]), 0.0, 1.0) == 1.0
    assert measure.settling_end(periods, np.array([2.0, 0, 0, 0]), 0.0, 1.0) == 1.0


# step

def test_step_time_rise_and_fall():
    time = np.linspace(0, 10, 101)
    up = np.clip(time - 4, 0, 2)
    assert measure.step_time(time, up, 0.0, 2.0) == pytest.approx(5.0)
    assert measure.step_time(time, 2 - up, 2.0, 0.0) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError, match="midpoint"):
        measure.step_time(time, up, 0.0, 5.0)


def make_step(**options):
    record, midpoint = synthetic.step_record(**options)
    release = measure.settle_release(record["time"], record["settle"])
    periods = measure.chop_periods(record["time"], record["ph1"], release)
    return measure.Step(record, release, periods), midpoint


@pytest.mark.parametrize("tap_sign, out_sign, gain", [(1, 1, 20.0), (1, -1, -20.0), (-1, 1, -20.0), (-1, -1, 20.0)])
def test_step_gain_keeps_sign(tap_sign, out_sign, gain):
    step, midpoint = make_step(tap_step=tap_sign * 21.05e-3, out_step=out_sign * 0.421)
    assert step.gain == pytest.approx(gain, abs=1e-4)
    assert step.time == pytest.approx(midpoint, abs=1e-12)


def test_step_gain_uses_measured_tap_step():
    step, _ = make_step(tap_before=3e-3, tap_step=20.66e-3, out_step=0.4132)
    assert step.gain == pytest.approx(20.0, abs=1e-4)
    assert step.tap_delta == pytest.approx(20.66e-3, rel=1e-6)


def test_step_baseline_is_the_two_periods_before_the_step():
    step, midpoint = make_step()
    assert step.baseline[-1, 1] <= midpoint
    assert midpoint - step.baseline[-1, 1] < 4e-6
    assert step.baseline[1, 0] == step.baseline[0, 1]
    assert step.final[-1, 1] == pytest.approx(synthetic.RELEASE + 2 * synthetic.CLOCK + 21 * 4e-6, abs=1e-12)


def test_step_under_1mv_fails():
    with pytest.raises(measure.MeasureError, match="under 1 mV"):
        make_step(tap_step=0.9e-3, out_step=18e-3)
    step, _ = make_step(tap_step=1.1e-3, out_step=22e-3)
    assert step.gain == pytest.approx(20.0, abs=1e-3)


# tones and phases

@pytest.mark.parametrize("gain, shift", [(20.0, 0.4), (-19.9, 0.4), (0.5, -1.2)])
def test_tone_gain(gain, shift):
    index = np.arange(256)
    source = 0.04 * np.sin(2 * np.pi * 20 * index / 256)
    output = gain * 0.04 * np.sin(2 * np.pi * 20 * index / 256 - shift) + 0.01 * (-1.0) ** index
    assert measure.tone_gain(source, output, 20) == pytest.approx(gain, abs=1e-9)


def test_phase_difference_keeps_sign():
    samples = np.array([[0.5, 0.2], [0.4, 0.3], [0.1, 0.2]])
    assert measure.phase_difference(samples) == pytest.approx(0.1, abs=1e-12)
    assert measure.phase_difference(samples[:, ::-1]) == pytest.approx(-0.1, abs=1e-12)
