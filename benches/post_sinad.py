import numpy as np

import measure

PERIODS = 128
CYCLES = 15
LEAD = 40e-6


def main():
    record = measure.read_record(measure.record_path("sinad.dat"))
    time = record["time"]

    window = measure.record_window(record, LEAD, PERIODS, "in the sine window")

    # the taps must carry the coherent tone
    taps = measure.period_means(time, record["vtap"], window)
    measure.power_spectrum(taps, CYCLES)

    samples = measure.period_samples(time, record["vout"], record["track"], window)
    means = samples.mean(axis=1)
    measure.report("sinad_db", measure.sinad_db(means, CYCLES))
    measure.report("sinad_single_db", measure.sinad_db(samples.ravel(), CYCLES))
    measure.report("tap_peak_mv", measure.tone_amplitude(taps, CYCLES) * 1e3)
    measure.report("out_peak_v", measure.tone_amplitude(means, CYCLES))
    measure.report("out_max_v", float(np.max(np.abs(samples))))


if __name__ == "__main__":
    measure.run(main)
