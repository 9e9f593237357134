import numpy as np
import pytest

import measure
import post_sine_reset
from cases import synthetic

FREQUENCY = post_sine_reset.CYCLES / (post_sine_reset.PERIODS * synthetic.PERIOD)
SAMPLES = 2 * post_sine_reset.PERIODS
COLUMNS = list(measure.SINE_COLUMNS)


def spread_noise(rms, seed=5):
    """Half-period levels of this rms with nothing at DC, the tone or half the sample rate.

    A window of any 256 consecutive half periods sees a rotation of them, which keeps those three bins empty."""
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(SAMPLES))
    spectrum[[0, post_sine_reset.CYCLES, SAMPLES // 2]] = 0
    levels = np.fft.irfft(spectrum, SAMPLES)
    return levels * rms / np.sqrt(np.mean(levels ** 2))


def write_sine(folder, columns=COLUMNS, **options):
    synthetic.write_record(folder / "sine_reset.dat", synthetic.sine_record(FREQUENCY, **options), columns)


def test_noise_has_its_rms_and_empty_bins():
    levels = spread_noise(1e-3)
    assert np.sqrt(np.mean(levels ** 2)) == pytest.approx(1e-3, rel=1e-12)
    assert np.abs(np.fft.rfft(np.roll(levels, 37))[[0, 20, 128]]) == pytest.approx([0, 0, 0], abs=1e-15)


def test_known_answer(tmp_path, run_post):
    """0.8 V at the output over 2 mV of alternation and 1 mV rms of noise, 0.6 us late."""
    write_sine(tmp_path, alternation=2e-3, noise=spread_noise(1e-3), delay=0.6e-6)
    figures = run_post(post_sine_reset)
    single = 10 * np.log10(0.8 ** 2 / 2 / ((2e-3) ** 2 + (1e-3) ** 2))
    assert single == pytest.approx(48.06, abs=0.01)
    assert figures["sinad_single_db"] == [pytest.approx(single, abs=0.01)]
    assert figures["alternation_mv"] == [pytest.approx(2.0, abs=1e-3)]
    assert figures["gain_single"] == [pytest.approx(20.0, abs=1e-3)]
    assert figures["tap_peak_mv"] == [pytest.approx(40.0, abs=1e-3)]


def test_means_drop_the_alternation(tmp_path, run_post):
    """The mean of two samples half a period apart weights each tone by its own cosine."""
    write_sine(tmp_path, harmonic=8e-3, alternation=5e-3)
    figures = run_post(post_sine_reset)
    spacing = synthetic.PERIOD / 2
    weight = abs(np.cos(np.pi * FREQUENCY * spacing)) / abs(np.cos(3 * np.pi * FREQUENCY * spacing))
    assert figures["sinad_db"] == [pytest.approx(20 * np.log10(0.8 / 8e-3 * weight), abs=0.01)]
    single = 10 * np.log10(0.8 ** 2 / 2 / ((8e-3) ** 2 / 2 + (5e-3) ** 2))
    assert figures["sinad_single_db"] == [pytest.approx(single, abs=0.01)]


@pytest.mark.parametrize("alternation", [0.3e-3, -0.3e-3, 4e-3, -4e-3])
def test_alternation_sign(tmp_path, run_post, alternation):
    """Positive while the ph1 samples sit above the ph2 samples, negative the other way round."""
    write_sine(tmp_path, alternation=alternation, noise=spread_noise(0.1e-3))
    assert run_post(post_sine_reset)["alternation_mv"] == [pytest.approx(alternation * 1e3, abs=1e-4)]


def test_alternation_of_the_triangle(tmp_path, run_post):
    """The track ends sit 1/16 of a period before each phase ends, where the triangle reads 1/8 of its peak."""
    write_sine(tmp_path, ripple=16e-3, noise=spread_noise(0.1e-3))
    assert run_post(post_sine_reset)["alternation_mv"] == [pytest.approx(2.0, abs=1e-3)]


@pytest.mark.parametrize("gain", [19.8, 20.16, -20.0])
def test_gain_single(tmp_path, run_post, gain):
    write_sine(tmp_path, gain=gain, noise=spread_noise(0.1e-3), delay=0.3e-6)
    assert run_post(post_sine_reset)["gain_single"] == [pytest.approx(gain, abs=1e-3)]


def test_record_of_the_deck_length_is_enough(tmp_path, run_post):
    write_sine(tmp_path, noise=spread_noise(0.1e-3), duration=557.5e-6)
    assert len(run_post(post_sine_reset)["sinad_single_db"]) == 1


# refusals

@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def refused(message):
    with pytest.raises(measure.MeasureError, match=message):
        post_sine_reset.main()


@pytest.mark.parametrize("duration", [557.0e-6, 400e-6])
def test_short_record_fails(signoff_dir, duration):
    write_sine(signoff_dir, alternation=1e-3, duration=duration)
    refused("not 128")


@pytest.mark.parametrize("column", ["vtap", "vout", "track", "settle"])
def test_missing_column_fails(signoff_dir, column):
    write_sine(signoff_dir, [name for name in COLUMNS if name != column], alternation=1e-3)
    refused(f"missing column {column}")


def test_nan_fails(signoff_dir):
    write_sine(signoff_dir, alternation=1e-3)
    path = signoff_dir / "sine_reset.dat"
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[2] = "nan"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    refused("non-finite value on line 5001")


def test_taps_without_the_tone_fail(signoff_dir):
    synthetic.write_record(signoff_dir / "sine_reset.dat", synthetic.sine_record(FREQUENCY * 21 / 20), COLUMNS)
    refused("bin 21, not 20")


def test_missing_record_fails(signoff_dir):
    refused("cannot read")


def test_settle_never_falls(signoff_dir):
    record = synthetic.sine_record(FREQUENCY, alternation=1e-3)
    record["settle"] = np.full_like(record["time"], synthetic.VDD)
    synthetic.write_record(signoff_dir / "sine_reset.dat", record, COLUMNS)
    refused("settle never falls")
