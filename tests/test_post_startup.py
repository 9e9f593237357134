import numpy as np
import pytest

import measure
import post_startup
from cases import synthetic

PERIOD = synthetic.PERIOD
RAMP_END = 10e-6 * 0.999


def write_startup(folder, record, columns=None):
    synthetic.write_record(folder / "startup.dat", record, columns)


def expected_t_us(release, final, start_value, tau, ramp_end=RAMP_END, duration=160e-6):
    """Period averages of the exponential approach worked out in closed form."""
    starts = synthetic.ph1_rises(release, duration)
    starts = starts[starts + PERIOD <= duration]
    delta = start_value - final
    averages = final + delta * tau / PERIOD * (np.exp(-(starts - release) / tau)
                                               - np.exp(-(starts + PERIOD - release) / tau))
    settled = np.mean(averages[-2:])
    outside = np.nonzero(np.abs(averages - settled) > 0.01 * abs(settled))[0]
    return (starts[outside[-1]] + PERIOD - ramp_end) * 1e6


def test_known_answer(tmp_path, run_post):
    record, release = synthetic.startup_record()
    write_startup(tmp_path, record)
    figures = run_post(post_startup)
    assert figures["t_us"] == [pytest.approx(expected_t_us(release, 0.4, -0.1, 4e-6), abs=1e-3)]
    assert figures["t_us"] == [pytest.approx(19.125 + 0.125 + 20 - 9.99, abs=1e-3)]
    assert figures["vg_release_mv"] == [pytest.approx(0.2, abs=1e-3)]
    assert figures["out_reset_mv"] == [pytest.approx(3.0, abs=1e-3)]
    assert figures["tap_mv"] == [pytest.approx(20.0, abs=1e-6)]


@pytest.mark.parametrize("tau", [1e-6, 2e-6, 8e-6])
def test_settling_time(tmp_path, run_post, tau):
    record, release = synthetic.startup_record(tau=tau)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["t_us"] == [pytest.approx(expected_t_us(release, 0.4, -0.1, tau), abs=1e-3)]


def test_negative_input(tmp_path, run_post):
    record, release = synthetic.startup_record(tap=-20e-3, out_release=0.1)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["t_us"] == [pytest.approx(expected_t_us(release, -0.4, 0.1, 4e-6), abs=1e-3)]


def test_time_runs_from_ramp_end(tmp_path, run_post):
    record, release = synthetic.startup_record(ramp_start=2e-6, reset_at=17e-6)
    write_startup(tmp_path, record)
    expected = expected_t_us(release, 0.4, -0.1, 4e-6, ramp_end=2e-6 + RAMP_END)
    assert run_post(post_startup)["t_us"] == [pytest.approx(expected, abs=1e-3)]
    assert expected == pytest.approx(19.125 + 0.125 + 20 - 9.99, abs=1e-3)


@pytest.mark.parametrize("period, end", [(8, 9), (12, 13), (2, 5)])
def test_settling_takes_the_last_excursion(tmp_path, run_post, period, end):
    """A 10 mV bump over one period; the approach itself leaves period 4."""
    record, release = synthetic.startup_record()
    start = release + 2 * synthetic.CLOCK + period * PERIOD
    time = record["time"]
    record["vout"] = record["vout"] + np.where((time >= start) & (time < start + PERIOD), 10e-3, 0.0)
    write_startup(tmp_path, record)
    expected = (release + 2 * synthetic.CLOCK + end * PERIOD - RAMP_END) * 1e6
    assert run_post(post_startup)["t_us"] == [pytest.approx(expected, abs=1e-3)]


@pytest.mark.parametrize("first, later", [(0.4e-3, -0.2e-3), (-0.2e-3, 0.4e-3), (-0.7e-3, 0.1e-3)])
def test_vg_release_is_the_settled_window(tmp_path, run_post, first, later):
    record, _ = synthetic.startup_record(vg_first=first, vg_later=later)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["vg_release_mv"] == [pytest.approx(abs(later) * 1e3, abs=1e-3)]


@pytest.mark.parametrize("value", [3e-3, -4e-3, 0.5e-3])
def test_out_reset_is_10ns_before_settle_falls(tmp_path, run_post, value):
    record, _ = synthetic.startup_record(out_reset=value)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["out_reset_mv"] == [pytest.approx(abs(value) * 1e3, abs=1e-3)]


def test_ramp_end():
    time = np.linspace(0, 20e-6, 2001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    assert post_startup.ramp_end(time, supply) == pytest.approx(9.99e-6, abs=1e-12)
    slow = 1.8 * (1 - np.exp(-time / 2e-6))
    expected = -2e-6 * np.log(1 - 0.999 * slow[-1] / 1.8)
    assert expected == pytest.approx(13.8e-6, abs=0.1e-6)
    assert post_startup.ramp_end(time, slow) == pytest.approx(expected, abs=2e-9)
    with pytest.raises(measure.MeasureError, match="does not ramp"):
        post_startup.ramp_end(time, np.full_like(time, 1.8))
    with pytest.raises(measure.MeasureError, match="at or below zero"):
        post_startup.ramp_end(time, np.zeros_like(time))


# refusals

@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def refused(folder, record, message, columns=None):
    write_startup(folder, record, columns)
    with pytest.raises(measure.MeasureError, match=message):
        post_startup.main()


@pytest.mark.parametrize("level", [0.0, 0.9, 1.8])
def test_stuck_output_fails(signoff_dir, level):
    record, _ = synthetic.startup_record()
    record["vout"] = np.full_like(record["time"], level)
    refused(signoff_dir, record, "not 20 times the tap input")


def test_settle_never_released_fails(signoff_dir):
    record, _ = synthetic.startup_record()
    record["settle"] = record["vsup"].copy()
    refused(signoff_dir, record, "settle never falls")


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_ph1_not_toggling_fails(signoff_dir, level):
    record, _ = synthetic.startup_record()
    record["ph1"] = np.minimum(record["vsup"], level)
    refused(signoff_dir, record, "ph1 does not toggle")


def test_ph1_stops_toggling_fails(signoff_dir):
    record, _ = synthetic.startup_record()
    record["ph1"] = np.where(record["time"] > 100e-6, 0.0, record["ph1"])
    refused(signoff_dir, record, "ph1 stops toggling")


@pytest.mark.parametrize("gain, accepted", [(19.5, False), (19.7, True), (20.3, True), (20.5, False), (-20.0, False)])
def test_settled_value_against_tap(signoff_dir, gain, accepted):
    record, _ = synthetic.startup_record(gain=gain)
    write_startup(signoff_dir, record)
    if accepted:
        post_startup.main()
    else:
        with pytest.raises(measure.MeasureError, match="not 20 times the tap input"):
            post_startup.main()


@pytest.mark.parametrize("column", ["vgdiff", "vsup", "vtap"])
def test_missing_column_fails(signoff_dir, column):
    record, _ = synthetic.startup_record()
    columns = [name for name in measure.STARTUP_COLUMNS if name != column]
    refused(signoff_dir, record, f"missing column {column}", columns)


@pytest.mark.parametrize("duration, accepted", [(26e-6, False), (119e-6, False), (121e-6, True)])
def test_record_must_reach_110us_after_the_ramp(signoff_dir, duration, accepted):
    record, _ = synthetic.startup_record(duration=duration)
    if accepted:
        write_startup(signoff_dir, record)
        post_startup.main()
    else:
        refused(signoff_dir, record, "after the supply ramp, under 110 us")


def test_ripple_reduction_ratio_and_convergence(tmp_path, run_post):
    # the input chopper is open in the fast window, so the output holds zero until it ends
    release = 15e-6 + 66 * synthetic.CLOCK
    fast_end = synthetic.ph1_rises(release, 160e-6)[0] + synthetic.FAST_PERIODS * PERIOD
    record, release = synthetic.startup_record(ripple=0.15, ripple_decay=0.5, tau=0.5e-6, out_release=0.0,
                                               input_at=fast_end)
    write_startup(tmp_path, record)
    figures = run_post(post_startup)
    ratios = figures["rrl_ratio"]
    assert len(ratios) >= 3
    assert ratios == [pytest.approx(0.5, abs=0.04)] * len(ratios)
    # the chopping ripple falls under 5 mVpp once the input's step has settled, at a period boundary
    starts = (synthetic.ph1_rises(release, 160e-6) - release) * 1e6
    converged = figures["rrl_converge_us"][0]
    assert starts[1] < converged < 40
    assert np.min(np.abs(starts - converged)) < 0.01


def test_no_ratio_without_ripple(tmp_path, run_post):
    record, _ = synthetic.startup_record(ripple=0.1e-3, tau=0.5e-6)
    write_startup(tmp_path, record)
    figures = run_post(post_startup)
    assert "rrl_ratio" not in figures
    assert len(figures["rrl_converge_us"]) == 1


def test_ripple_that_stays_reads_the_whole_record(tmp_path, run_post):
    record, release = synthetic.startup_record(ripple=20e-3, tau=0.5e-6)
    write_startup(tmp_path, record)
    figures = run_post(post_startup)
    assert figures["rrl_converge_us"] == [pytest.approx((record["time"][-1] - release) * 1e6, abs=1e-6)]


# chopping ripple of the settled periods

def last_periods(record, release):
    starts = synthetic.ph1_rises(release, record["time"][-1])
    return starts[starts + PERIOD <= record["time"][-1]]


def test_settled_ripple_of_the_triangle(tmp_path, run_post):
    record, _ = synthetic.startup_record(ripple=2e-3)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["chopping_ripple_settled_mv"] == [pytest.approx(4.0, abs=0.01)]


@pytest.mark.parametrize("from_end, counted", [(1, True), (2, True), (3, False)])
def test_settled_ripple_takes_the_last_two_periods(tmp_path, run_post, from_end, counted):
    """1 mV that changes sign with ph1 over one period, on a triangle of 0.1 mV."""
    record, release = synthetic.startup_record(ripple=0.1e-3, tau=0.5e-6)
    start = last_periods(record, release)[-from_end]
    time = record["time"]
    inside = (time >= start) & (time < start + PERIOD)
    record["vout"] = record["vout"] + np.where(inside, 1e-3 * (2 * record["ph1"] / synthetic.VDD - 1), 0.0)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["chopping_ripple_settled_mv"] == [pytest.approx(2.2 if counted else 0.2, abs=0.01)]


def test_settled_ripple_ignores_what_both_phases_share(tmp_path, run_post):
    """A smooth 5 mV pulse of 0.4 us in the middle of each half of the last period drops out."""
    record, release = synthetic.startup_record(ripple=0.1e-3, tau=0.5e-6)
    start = last_periods(record, release)[-1]
    time = record["time"]
    for half in (start, start + PERIOD / 2):
        inside = (time >= half + 0.8e-6) & (time < half + 1.2e-6)
        pulse = 5e-3 * np.sin(np.pi * (time - half - 0.8e-6) / 0.4e-6) ** 2
        record["vout"] = record["vout"] + np.where(inside, pulse, 0.0)
    write_startup(tmp_path, record)
    assert run_post(post_startup)["chopping_ripple_settled_mv"] == [pytest.approx(0.2, abs=0.03)]
