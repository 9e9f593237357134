import numpy as np
import pytest

import measure
import post_step
from cases import synthetic

COLUMNS = list(measure.STEP_COLUMNS)
PERIOD = synthetic.PERIOD


def write_step(folder, record, columns=COLUMNS):
    synthetic.write_record(folder / "step.dat", record, columns)


def rises(record):
    release = measure.settle_release(record["time"], record["settle"])
    return measure.chop_periods(record["time"], record["ph1"], release)[:, 0]


def add_over(record, start, stop, column, amount):
    time = record[column if column == "time" else "time"]
    record[column] = record[column] + np.where((time >= start) & (time < stop), amount, 0.0)


def expected_settle(record, midpoint, delta, tau):
    """Period averages of delta (1 - exp(-t/tau)) worked out in closed form."""
    edges = rises(record)
    starts = edges[edges >= midpoint][:-1]
    deviation = delta * tau / PERIOD * (np.exp(-(starts - midpoint) / tau) - np.exp(-(starts + PERIOD - midpoint) / tau))
    outside = np.nonzero(np.abs(deviation) > 0.01 * abs(delta))[0]
    end = starts[outside[-1]] + PERIOD if len(outside) else starts[0]
    return (end - midpoint) * 1e6


def test_known_answer(tmp_path, run_post):
    record, midpoint = synthetic.step_record()
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["gain"] == [pytest.approx(20.0, abs=1e-3)]
    assert figures["settle_us"] == [pytest.approx(expected_settle(record, midpoint, 0.421, 1e-6), abs=1e-3)]
    assert figures["settle_us"] == [pytest.approx(7.0, abs=1e-3)]
    assert figures["ripple_mv"] == [pytest.approx(10.0, abs=1e-3)]
    assert figures["idd_ua"] == [pytest.approx(210.0, abs=1e-3)]
    assert figures["tap_step_mv"] == [pytest.approx(21.05, abs=1e-6)]
    assert figures["tap_step_error_pct"] == [pytest.approx(0.0, abs=1e-6)]


@pytest.mark.parametrize("tap_sign, out_sign, gain", [(1, 1, 20.0), (1, -1, -20.0), (-1, 1, -20.0), (-1, -1, 20.0)])
def test_gain_sign(tmp_path, run_post, tap_sign, out_sign, gain):
    record, _ = synthetic.step_record(tap_step=tap_sign * 21.05e-3, out_step=out_sign * 0.421)
    write_step(tmp_path, record)
    assert run_post(post_step)["gain"] == [pytest.approx(gain, abs=1e-3)]


def test_gain_off_nominal(tmp_path, run_post):
    record, _ = synthetic.step_record(tap_step=20.66e-3, out_step=0.4)
    write_step(tmp_path, record)
    assert run_post(post_step)["gain"] == [pytest.approx(0.4 / 20.66e-3, abs=1e-3)]


@pytest.mark.parametrize("tau, expected", [(0.0, 3.0), (1e-6, 7.0), (2e-6, None), (4e-6, None)])
def test_settling(tmp_path, run_post, tau, expected):
    record, midpoint = synthetic.step_record(duration=100e-6, tau=tau)
    write_step(tmp_path, record)
    if expected is None:
        expected = expected_settle(record, midpoint, 0.421, tau)
    assert run_post(post_step)["settle_us"] == [pytest.approx(expected, abs=1e-3)]


@pytest.mark.parametrize("period, settle_us", [(2, 11.0), (5, 23.0), (1, 7.0)])
def test_settling_takes_the_last_excursion(tmp_path, run_post, period, settle_us):
    """A 10 mV excursion over one period after the step (numbered from the step's period)."""
    record, midpoint = synthetic.step_record(duration=100e-6)
    start = midpoint - PERIOD / 4 + period * PERIOD
    add_over(record, start, start + PERIOD, "vout", 10e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["settle_us"] == [pytest.approx(settle_us, abs=1e-3)]


def test_settling_band_follows_the_step(tmp_path, run_post):
    """3 mV is inside 1% of a 421 mV step, outside 1% of a 210 mV one."""
    for out_step, tap_step, expected in ((0.421, 21.05e-3, 7.0), (0.2105, 10.525e-3, 15.0)):
        record, midpoint = synthetic.step_record(duration=100e-6, out_step=out_step, tap_step=tap_step)
        start = midpoint - PERIOD / 4 + 3 * PERIOD
        add_over(record, start, start + PERIOD, "vout", 3e-3)
        write_step(tmp_path, record)
        assert run_post(post_step)["settle_us"] == [pytest.approx(expected, abs=1e-3)]


@pytest.mark.parametrize("offset, changes", [(-3, False), (-2, True), (-1, True)])
def test_baseline_is_the_last_two_periods(tmp_path, run_post, offset, changes):
    record, midpoint = synthetic.step_record()
    start = midpoint - PERIOD / 4 + offset * PERIOD
    add_over(record, start, start + PERIOD, "vout", 40e-3)
    write_step(tmp_path, record)
    gain = run_post(post_step)["gain"][0]
    if changes:
        assert gain == pytest.approx((0.421 - 0.02) / 21.05e-3, abs=1e-3)
    else:
        assert gain == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("from_end, changes", [(3, False), (2, True), (1, True)])
def test_final_is_the_last_two_periods(tmp_path, run_post, from_end, changes):
    record, _ = synthetic.step_record()
    edges = rises(record)
    start = edges[-from_end]
    add_over(record, start, start + PERIOD, "vout", 42.1e-3)
    write_step(tmp_path, record)
    gain = run_post(post_step)["gain"][0]
    assert gain == pytest.approx(21.0 if changes else 20.0, abs=1e-3)


def test_ripple_scales(tmp_path, run_post):
    record, _ = synthetic.step_record(ripple=10e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["ripple_mv"] == [pytest.approx(20.0, abs=1e-3)]


def test_ripple_leaves_out_track_starts_only(tmp_path, run_post):
    """A spike 100 ns after a track start is left out, one 300 ns after is kept."""
    for delay, kept in ((100e-9, False), (300e-9, True)):
        record, midpoint = synthetic.step_record()
        start = midpoint - PERIOD / 4 - 1.5 * PERIOD
        edges = measure.rising_edges(record["time"], record["track"])
        edge = edges[edges >= start][0]
        add_over(record, edge + delay - 5e-9, edge + delay + 5e-9, "vout", 30e-3)
        write_step(tmp_path, record)
        ripple = run_post(post_step)["ripple_mv"][0]
        if kept:
            assert ripple > 30.0
        else:
            assert ripple == pytest.approx(10.0, abs=1e-3)


def test_ripple_only_in_baseline(tmp_path, run_post):
    record, midpoint = synthetic.step_record()
    for start in (midpoint - PERIOD / 4 - 3 * PERIOD, midpoint + 10e-6):
        add_over(record, start + 1e-6, start + 1.01e-6, "vout", 30e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["ripple_mv"] == [pytest.approx(10.0, abs=1e-3)]


def test_idd_is_the_baseline_mean(tmp_path, run_post):
    record, midpoint = synthetic.step_record(idd=105e-6)
    add_over(record, midpoint, record["time"][-1] + 1, "idd", 100e-6)
    add_over(record, 0.0, midpoint - PERIOD / 4 - 2 * PERIOD - 20e-9, "idd", 300e-6)
    write_step(tmp_path, record)
    assert run_post(post_step)["idd_ua"] == [pytest.approx(105.0, abs=1e-3)]


# tap step against its set voltage

@pytest.mark.parametrize("tap_step, set_step, error", [
    (20.4e-3, 20e-3, 2.0), (19.6e-3, 20e-3, 2.0), (29.1e-3, 20e-3, 45.5), (-20.2e-3, -20e-3, 1.0)])
def test_tap_step_error(tmp_path, run_post, tap_step, set_step, error):
    record, _ = synthetic.step_record(tap_step=tap_step, set_step=set_step, out_step=20 * tap_step)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["tap_step_mv"] == [pytest.approx(tap_step * 1e3, abs=1e-6)]
    assert figures["tap_step_error_pct"] == [pytest.approx(error, abs=1e-6)]


def test_tap_step_counts_the_baseline(tmp_path, run_post):
    """A tap that sits 1 mV up before the step reads the same step."""
    record, _ = synthetic.step_record(tap_before=1e-3, tap_step=20e-3, set_step=20e-3, out_step=0.4)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["tap_step_mv"] == [pytest.approx(20.0, abs=1e-6)]
    assert figures["tap_step_error_pct"] == [pytest.approx(0.0, abs=1e-6)]


# first-stage margins and input current

def test_margins_known_answer(tmp_path, run_post):
    record, _ = synthetic.step_record()
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["headroom_mv"] == pytest.approx([90.0, 100.0, 70.0, 72.0, 500.0], abs=1e-6)
    assert figures["tail_ua"] == [pytest.approx(40.0, abs=1e-6)]


@pytest.mark.parametrize("column, index", [("margin_pair_p", 2), ("margin_pair_n", 3), ("margin_tail", 0)])
def test_margin_dip_lands_in_its_own_figure(tmp_path, run_post, column, index):
    record, _ = synthetic.step_record()
    edges = rises(record)
    start = edges[-2] + 1e-6
    add_over(record, start, start + 50e-9, column, -0.06)
    write_step(tmp_path, record)
    figures = run_post(post_step)["headroom_mv"]
    expected = [90.0, 100.0, 70.0, 72.0, 500.0]
    expected[index] -= 60.0
    assert figures == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("delay, counted", [(-200e-9, True), (-50e-9, False), (300e-9, False), (700e-9, True)])
def test_margins_leave_out_chopper_edges(tmp_path, run_post, delay, counted):
    """A dip just before or after a ph1 fall in the settled periods, in the baseline and after the step."""
    record, midpoint = synthetic.step_record()
    edges = rises(record)
    half = 32 * synthetic.CLOCK
    for fall in (edges[-2] + half, midpoint - PERIOD / 4 - PERIOD + half):
        add_over(record, fall + delay - 10e-9, fall + delay + 10e-9, "margin_pair_p", -0.03)
    write_step(tmp_path, record)
    assert run_post(post_step)["headroom_mv"][2] == pytest.approx(40.0 if counted else 70.0, abs=1e-6)


def test_margins_skip_the_step_transient(tmp_path, run_post):
    record, midpoint = synthetic.step_record()
    add_over(record, midpoint + 2e-6, midpoint + 2.1e-6, "margin_cascode", -0.08)
    write_step(tmp_path, record)
    assert run_post(post_step)["headroom_mv"][1] == pytest.approx(100.0, abs=1e-6)


def test_input_current_after_the_step(tmp_path, run_post):
    record, midpoint = synthetic.step_record(iin=(20e-9, -30e-9))
    add_over(record, midpoint, record["time"][-1] + 1, "iin_p", 80e-9)
    add_over(record, midpoint, record["time"][-1] + 1, "iin_n", -70e-9)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["iin_p_na"] == [pytest.approx(100.0, abs=1e-6)]
    assert figures["iin_n_na"] == [pytest.approx(-100.0, abs=1e-6)]


# input offset before the step

@pytest.mark.parametrize("vos", [30e-6, -12e-6])
def test_offset_known_answer(tmp_path, run_post, vos):
    record, _ = synthetic.step_record(out_before=20 * vos)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["vos_uv"] == [pytest.approx(abs(vos) * 1e6, abs=0.01)]
    assert figures["adc_offset_uv"] == [pytest.approx(abs(vos) * 1e6, abs=0.01)]


def test_offset_reads_the_periods_from_40us(tmp_path, run_post):
    """A 2 mV bump over the first window period counts half, one over the period before the step none."""
    record, _ = synthetic.step_record(out_before=0.0)
    release = measure.settle_release(record["time"], record["settle"])
    starts = rises(record)
    first = starts[starts >= release + 40e-6][0]
    add_over(record, first, first + PERIOD, "vout", 2e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["vos_uv"] == [pytest.approx(1e-3 / 20 * 1e6, abs=0.01)]


def test_held_input_prints_no_offset(tmp_path, run_post):
    record, _ = synthetic.step_record()
    record["vset"] = record["vset"] + 40e-3
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert "vos_uv" not in figures and "adc_offset_uv" not in figures
    assert figures["gain"] == [pytest.approx(20.0, abs=1e-3)]


# refusals

def refused(tmp_path, record, message, columns=COLUMNS):
    write_step(tmp_path, record, columns)
    with pytest.raises(measure.MeasureError, match=message):
        post_step.main()


@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_without_tap_data_fails(signoff_dir):
    record, _ = synthetic.step_record()
    refused(signoff_dir, record, "missing column vtap", [name for name in COLUMNS if name != "vtap"])


@pytest.mark.parametrize("column", ["margin_load", "iin_n", "itail", "vset"])
def test_without_margin_or_current_fails(signoff_dir, column):
    record, _ = synthetic.step_record()
    refused(signoff_dir, record, f"missing column {column}", [name for name in COLUMNS if name != column])


def test_set_step_too_small(signoff_dir, capsys):
    record, _ = synthetic.step_record(set_step=0.5e-3)
    refused(signoff_dir, record, "set step of 0.500 mV is under 1 mV")
    assert capsys.readouterr().out == ""


def test_settle_never_falls(signoff_dir):
    record, _ = synthetic.step_record(release=None, step_at=54e-6)
    refused(signoff_dir, record, "settle never falls")


def test_settle_too_late(signoff_dir):
    record, _ = synthetic.step_record(release=16e-6, step_at=54e-6)
    refused(signoff_dir, record, "under 40 us")
    record, _ = synthetic.step_record(release=9e-6, step_at=58e-6)
    write_step(signoff_dir, record)
    post_step.main()


def test_ph1_stuck(signoff_dir):
    record, _ = synthetic.step_record()
    record["ph1"] = np.full_like(record["time"], synthetic.VDD)
    refused(signoff_dir, record, "fewer than three")


def test_ph1_wrong_period(signoff_dir):
    record, _ = synthetic.step_record(clocks=32, step_at=54e-6)
    refused(signoff_dir, record, "ph1 period of 2.000 us")


def test_ph1_stops_after_step(signoff_dir):
    record, midpoint = synthetic.step_record()
    record["ph1"] = np.where(record["time"] > midpoint + 14e-6, 0.0, record["ph1"])
    refused(signoff_dir, record, "ph1")


def test_record_too_short_after_step(signoff_dir):
    record, _ = synthetic.step_record(duration=81e-6)
    refused(signoff_dir, record, "after the step, under 28 us")


def test_tap_step_under_1mv(signoff_dir):
    record, _ = synthetic.step_record(tap_step=0.5e-3, out_step=10e-3)
    refused(signoff_dir, record, "under 1 mV")


def test_stuck_output_reads_no_gain(tmp_path, run_post):
    record, _ = synthetic.step_record()
    record["vout"] = np.full_like(record["time"], 0.9)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["gain"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["settle_us"][0] > 20


def test_missing_record(signoff_dir):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post_step.main()


# adc samples

def tail_share(delay, tail):
    """What an edge tail of this share adds, delay after its edge."""
    return tail * np.exp(-delay / synthetic.EDGE_TAU)


def test_adc_gain_known_answer(tmp_path, run_post):
    """The edge tail is read at the track ends, 30 clocks after each chopper edge."""
    record, _ = synthetic.step_record(tail=0.3, ripple=8e-3)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    expected = 20.0 * (1 + tail_share(30 * synthetic.CLOCK, 0.3))
    averaged = 20.0 * (1 + 0.3 * synthetic.EDGE_TAU / (PERIOD / 2) * (1 - np.exp(-PERIOD / 2 / synthetic.EDGE_TAU)))
    assert figures["adc_gain"] == [pytest.approx(expected, abs=1e-3)]
    # the grid cuts the corners of the tail's jumps, which the period average feels
    assert figures["gain"] == [pytest.approx(averaged, abs=0.02)]
    assert expected == pytest.approx(20.41, abs=0.01)
    assert 20.0 * (1 + tail_share(22 * synthetic.CLOCK, 0.3)) == pytest.approx(20.84, abs=0.01)


@pytest.mark.parametrize("tap_sign, out_sign, gain", [(1, 1, 20.0), (1, -1, -20.0), (-1, 1, -20.0), (-1, -1, 20.0)])
def test_adc_gain_sign(tmp_path, run_post, tap_sign, out_sign, gain):
    record, _ = synthetic.step_record(tap_step=tap_sign * 21.05e-3, out_step=out_sign * 0.421, ripple=8e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["adc_gain"] == [pytest.approx(gain, abs=1e-3)]


@pytest.mark.parametrize("period, sample, change", [
    (-1, 0, 1), (-1, 1, 1), (-2, 1, 1), (-3, 0, 0), ("baseline", 0, -1), ("baseline", 1, -1), ("before", 1, 0),
])
def test_adc_gain_takes_the_samples_of_its_periods(tmp_path, run_post, period, sample, change):
    """42.1 mV on one track end moves the mean of four samples by 10.525 mV, half a volt per volt."""
    record, midpoint = synthetic.step_record()
    edges = rises(record)
    if period == "baseline":
        start = edges[edges < midpoint][-2]
    elif period == "before":
        start = edges[edges < midpoint][-4]
    else:
        start = edges[period]
    end = start + (30 + 32 * sample) * synthetic.CLOCK
    add_over(record, end - 10e-9, end + 10e-9, "vout", 42.1e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["adc_gain"] == [pytest.approx(20.0 + 0.5 * change, abs=1e-3)]


# refusals of the adc samples

def test_without_track_fails(signoff_dir):
    record, _ = synthetic.step_record()
    refused(signoff_dir, record, "missing column track", [name for name in COLUMNS if name != "track"])


@pytest.mark.parametrize("level, message", [(0.0, "track never rises"), (synthetic.VDD, "track falls 0 times")])
def test_track_stuck_fails(signoff_dir, level, message):
    record, _ = synthetic.step_record()
    record["track"] = np.full_like(record["time"], level)
    refused(signoff_dir, record, message)


def test_track_of_fixed_phase_fails(signoff_dir):
    """The former bench source, 8 of every 16 clocks."""
    record, _ = synthetic.step_record()
    time = record["time"]
    record["track"] = np.where(np.mod(time - 0.3e-6, 1e-6) < 0.5e-6, synthetic.VDD, 0.0)
    refused(signoff_dir, record, "track falls 4 times")


@pytest.mark.parametrize("from_end", [1, 4])
def test_track_window_missing_fails(signoff_dir, from_end):
    record, _ = synthetic.step_record()
    start = rises(record)[-from_end]
    add_over(record, start, start + PERIOD / 2, "track", -synthetic.VDD)
    record["track"] = np.clip(record["track"], 0.0, None)
    refused(signoff_dir, record, "track falls 1 times")


def test_ripple_after_known_answer(tmp_path, run_post):
    record, _ = synthetic.step_record(ripple=10e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["ripple_after_mv"] == [pytest.approx(20.0, abs=1e-3)]


def test_ripple_after_leaves_out_edges_and_track_starts(tmp_path, run_post):
    """A spike right after a chopper edge or a track start is left out, one in mid-phase is kept."""
    for place, kept in (("edge", False), ("track", False), ("middle", True)):
        record, midpoint = synthetic.step_record()
        start = record["time"][-1] - 1.5 * PERIOD
        if place == "track":
            edges = measure.rising_edges(record["time"], record["track"])
            spot = edges[edges >= start][0] + 100e-9
        else:
            edges = measure.rising_edges(record["time"], record["ph1"])
            spot = edges[edges >= start][0] + (200e-9 if place == "edge" else 1e-6)
        add_over(record, spot - 5e-9, spot + 5e-9, "vout", 30e-3)
        write_step(tmp_path, record)
        ripple = run_post(post_step)["ripple_after_mv"][0]
        if kept:
            assert ripple > 30.0
        else:
            assert ripple == pytest.approx(10.0, abs=1e-3)


def test_ripple_after_starts_20_us_after_the_step(tmp_path, run_post):
    record, midpoint = synthetic.step_record()
    add_over(record, midpoint + 15e-6, midpoint + 15.01e-6, "vout", 30e-3)
    add_over(record, midpoint + 26e-6, midpoint + 26.01e-6, "vout", 30e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["ripple_after_mv"][0] > 30.0
    record, midpoint = synthetic.step_record()
    add_over(record, midpoint + 15e-6, midpoint + 15.01e-6, "vout", 30e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["ripple_after_mv"] == [pytest.approx(10.0, abs=1e-3)]


def test_sample_error_of_the_triangle(tmp_path, run_post):
    """The track ends sit 1.875 us into each phase, where the triangle of the ripple points reads
    3/4 of its peak against a period mean of zero."""
    record, _ = synthetic.step_record(ripple=10e-3, spike=0.0)
    write_step(tmp_path, record)
    error = run_post(post_step)["sample_error_mv"][0]
    ends = measure.track_ends(record["time"], record["track"])
    rises = measure.rising_edges(record["time"], record["ph1"])
    phase = (ends[-1] - rises[rises < ends[-1]][-1]) % (PERIOD / 2)
    assert error == pytest.approx(10.0 * (1 - 4 * abs(phase - PERIOD / 4) / PERIOD), abs=0.05)


@pytest.mark.parametrize("tail", [0.0, 0.1])
def test_chopping_ripple_keeps_the_triangle_only(tmp_path, run_post, tail):
    """The edge tail, alike in both phases, leaves the chopping ripple alone but not the plain ripple."""
    record, _ = synthetic.step_record(ripple=10e-3, tail=tail)
    write_step(tmp_path, record)
    figures = run_post(post_step)
    assert figures["chopping_ripple_after_mv"] == [pytest.approx(20.0, abs=0.1)]
    if tail:
        assert figures["ripple_after_mv"][0] > 21.0


# ph1 against ph2 track-end samples

def alternate(record, start, stop, amount):
    """Add amount while ph1 is high and take it away while ph1 is low, from start to stop."""
    sign = 2 * record["ph1"] / synthetic.VDD - 1
    time = record["time"]
    record["vout"] = record["vout"] + np.where((time >= start) & (time < stop), amount * sign, 0.0)


def test_sample_difference_of_the_triangle(tmp_path, run_post):
    """The triangle reads +1/8 of its peak at the ph1 track end and -1/8 at the ph2 one."""
    record, _ = synthetic.step_record(ripple=8e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["sample_difference_mv"] == [pytest.approx(2.0, abs=1e-3)]


@pytest.mark.parametrize("amount", [0.2e-3, -0.2e-3])
@pytest.mark.parametrize("span", ["baseline", "late"])
def test_sample_difference_in_either_span(tmp_path, run_post, amount, span):
    record, midpoint = synthetic.step_record(ripple=0.0)
    edges = rises(record)
    if span == "baseline":
        start, stop = edges[edges < midpoint][-3], midpoint
    else:
        start, stop = midpoint + post_step.RIPPLE_AFTER, record["time"][-1] + 1
    alternate(record, start, stop, amount)
    write_step(tmp_path, record)
    assert run_post(post_step)["sample_difference_mv"] == [pytest.approx(0.4, abs=1e-4)]


@pytest.mark.parametrize("before, after, expected", [(0.2e-3, -0.3e-3, 0.6), (-0.35e-3, 0.1e-3, 0.7)])
def test_sample_difference_takes_the_larger(tmp_path, run_post, before, after, expected):
    record, midpoint = synthetic.step_record(ripple=0.0)
    alternate(record, 0.0, midpoint, before)
    alternate(record, midpoint + post_step.RIPPLE_AFTER, record["time"][-1] + 1, after)
    write_step(tmp_path, record)
    assert run_post(post_step)["sample_difference_mv"] == [pytest.approx(expected, abs=1e-4)]


def test_sample_difference_averages_the_periods(tmp_path, run_post):
    """1 mV in one of the two baseline periods reads as 0.5 mV."""
    record, midpoint = synthetic.step_record(ripple=0.0)
    edges = rises(record)
    alternate(record, edges[edges < midpoint][-2], edges[edges < midpoint][-1], 0.5e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["sample_difference_mv"] == [pytest.approx(0.5, abs=1e-4)]


def test_sample_difference_leaves_out_the_step_transient_and_the_edge_tail(tmp_path, run_post):
    record, midpoint = synthetic.step_record(ripple=0.0, tail=0.3)
    alternate(record, midpoint, midpoint + post_step.RIPPLE_AFTER - PERIOD, 5e-3)
    write_step(tmp_path, record)
    assert run_post(post_step)["sample_difference_mv"] == [pytest.approx(0.0, abs=1e-4)]
