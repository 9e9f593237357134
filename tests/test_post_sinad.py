import numpy as np
import pytest

import measure
import post_sinad
from cases import synthetic

FREQUENCY = post_sinad.CYCLES / (post_sinad.PERIODS * synthetic.PERIOD)
SPACING = synthetic.PERIOD / 2


def mean_gain(order):
    """Amplitude of a tone in the mean of two samples half a chopping period apart."""
    return abs(np.cos(np.pi * order * FREQUENCY * SPACING))


# helpers

def coherent(count, cycles, amplitudes):
    index = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * order * cycles * index / count + 0.3 * order)
               for order, amplitude in amplitudes.items())


@pytest.mark.parametrize("harmonic, expected", [(0.01, 40.0), (0.02, 33.979), (0.001, 60.0)])
def test_sinad_known_answer(harmonic, expected):
    assert measure.sinad_db(coherent(128, 15, {1: 1.0, 3: harmonic}), 15) == pytest.approx(expected, abs=1e-3)


def test_sinad_counts_the_nyquist_bin_once():
    values = coherent(128, 15, {1: 1.0}) + 0.01 * (-1.0) ** np.arange(128)
    assert measure.sinad_db(values, 15) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-3)


def test_sinad_leaves_out_dc():
    values = coherent(128, 15, {1: 1.0, 2: 0.01}) + 0.5
    assert measure.sinad_db(values, 15) == pytest.approx(40.0, abs=1e-3)


def test_tone_amplitude():
    assert measure.tone_amplitude(coherent(128, 15, {1: 0.8, 3: 0.1}), 15) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("values, cycles, message", [
    (coherent(128, 15, {1: 1.0}), 17, "bin 15, not 17"),
    (coherent(128, 15, {1: 1.0}), 64, "cannot hold"),
    (np.ones(6), 1, "cannot hold"),
    (coherent(128, 15, {1: 1.0}), 15, "nothing but its tone"),
])
def test_sinad_refuses(values, cycles, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.sinad_db(values, cycles)


# post

@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_sine(folder, **options):
    synthetic.write_record(folder / "sinad.dat", synthetic.sine_record(FREQUENCY, **options),
                           list(measure.TRANSIENT_COLUMNS))


def test_known_answer(signoff_dir, run_post):
    """The means lose the triangle and weight each tone by its own cosine, the single samples keep both."""
    write_sine(signoff_dir, harmonic=8e-3, ripple=16e-3)
    figures = run_post(post_sinad)
    means = 20 * np.log10(0.8 * mean_gain(1) / (8e-3 * mean_gain(3)))
    single = 10 * np.log10(0.8 ** 2 / 2 / ((8e-3) ** 2 / 2 + (16e-3 / 8) ** 2))
    assert figures["sinad_db"] == [pytest.approx(means, abs=0.01)]
    assert figures["sinad_single_db"] == [pytest.approx(single, abs=0.01)]
    assert figures["tap_peak_mv"] == [pytest.approx(40.0 * np.sinc(FREQUENCY * synthetic.PERIOD), abs=0.01)]
    assert figures["out_peak_v"] == [pytest.approx(0.8 * mean_gain(1), abs=1e-4)]


def test_short_record_fails(signoff_dir):
    write_sine(signoff_dir, duration=400e-6)
    with pytest.raises(measure.MeasureError, match="not 128"):
        post_sinad.main()


def test_taps_without_the_tone_fail(signoff_dir):
    synthetic.write_record(signoff_dir / "sinad.dat", synthetic.sine_record(FREQUENCY * 17 / 15),
                           list(measure.TRANSIENT_COLUMNS))
    with pytest.raises(measure.MeasureError, match="not 15"):
        post_sinad.main()


def test_missing_record_fails(signoff_dir):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post_sinad.main()


def test_track_stuck_fails(signoff_dir):
    record = synthetic.sine_record(FREQUENCY)
    record["track"] = np.zeros_like(record["time"])
    synthetic.write_record(signoff_dir / "sinad.dat", record, list(measure.TRANSIENT_COLUMNS))
    with pytest.raises(measure.MeasureError, match="track never rises"):
        post_sinad.main()


def test_garbled_record_fails(signoff_dir):
    write_sine(signoff_dir)
    path = signoff_dir / "sinad.dat"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(measure.MeasureError, match="does not parse"):
        post_sinad.main()
