import measure

PERIODS = 128
CYCLES = 20
LEAD = 40e-6


def main():
    record = measure.read_record(measure.record_path("sine_reset.dat"), measure.SINE_COLUMNS)
    sine = measure.Sine(record, LEAD, PERIODS, CYCLES)

    measure.report("sinad_single_db", sine.single_sinad_db())
    measure.report("sinad_db", sine.sinad_db())
    measure.report("gain_single", sine.single_gain())
    measure.report("alternation_mv", sine.alternation() * 1e3)
    measure.report("tap_peak_mv", measure.tone_amplitude(sine.taps.ravel(), CYCLES) * 1e3)


if __name__ == "__main__":
    measure.run(main)
