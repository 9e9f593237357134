import numpy as np

import measure

PERIODS = 128
CYCLES = 15
LEAD = 40e-6


def main():
    record = measure.read_record(measure.record_path("sinad.dat"))
    sine = measure.Sine(record, LEAD, PERIODS, CYCLES)
    taps = measure.period_means(record["time"], record["vtap"], sine.window)

    measure.report("sinad_db", sine.sinad_db())
    measure.report("sinad_single_db", sine.single_sinad_db())
    measure.report("tap_peak_mv", measure.tone_amplitude(taps, CYCLES) * 1e3)
    measure.report("out_peak_v", measure.tone_amplitude(sine.means, CYCLES))
    measure.report("out_max_v", float(np.max(np.abs(sine.samples))))


if __name__ == "__main__":
    measure.run(main)
