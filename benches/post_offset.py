from collections import namedtuple

import numpy as np

import measure

# the step bench reads 0.9 V from the same transient before its step
RUNS = (("0p6", 0.6), ("1p2", 1.2))
NOMINAL_GAIN = 20.0

# input offsets of the period average and of the adc samples, the worst sample's distance from its period average,
# and the closing tap step
Offset = namedtuple("Offset", "averaged sampled deviation tap_step")


def zero_input(record, release, periods, step):
    """Offsets over the first two periods from 40 us after settle falls, which must end before the step."""
    time = record["time"]
    window = periods[periods[:, 0] >= release + measure.RELEASE_DELAY][:2]
    if len(window) < 2 or window[-1, 1] > step.time:
        raise measure.MeasureError("no two whole periods between 40 us after settle and the step")
    measure.check_toggling(window, window[0, 0], window[-1, 1], "in the offset window")

    # adc samples against the period averages
    samples = measure.period_samples(time, record["vout"], record["track"], window)
    deviation = np.max(np.abs(samples - measure.period_means(time, record["vout"], window)[:, None]))

    return Offset(measure.span_mean(time, record["vout"], window) / NOMINAL_GAIN,
                  float(np.mean(samples)) / NOMINAL_GAIN, float(deviation), step.tap_delta)


def offset(name):
    record = measure.read_record(measure.record_path(f"offset_{name}.dat"), measure.OFFSET_COLUMNS)
    time = record["time"]

    release = measure.settle_release(time, record["settle"])
    measure.check_settle_phases(time, record["settle"], record["ph1"], record["ph2"])
    periods = measure.chop_periods(time, record["ph1"], release)
    step = measure.Step(record, release, periods)
    if abs(step.gain - NOMINAL_GAIN) > 0.02 * NOMINAL_GAIN:
        raise measure.MeasureError(f"closing step gives a gain of {step.gain:.4g}, not 20 within 2%")
    return zero_input(record, release, periods, step)


def main():
    offsets = {}
    for name, common_mode in RUNS:
        record = f"offset_{name}.dat"
        try:
            offsets[common_mode] = offset(name)
        except measure.MeasureError as error:
            message = str(error)
            raise measure.MeasureError(message if message.startswith(record) else f"{record}: {message}")

    for name, common_mode in RUNS:
        measure.report("vos_uv", abs(offsets[common_mode].averaged) * 1e6)
    measure.report("dvos_uv", abs(offsets[1.2].averaged - offsets[0.6].averaged) * 1e6)
    for name, common_mode in RUNS:
        measure.report("adc_offset_uv", abs(offsets[common_mode].sampled) * 1e6)
    for name, common_mode in RUNS:
        measure.report("adc_deviation_mv", offsets[common_mode].deviation * 1e3)
    for name, common_mode in RUNS:
        measure.report("tap_step_mv", offsets[common_mode].tap_step * 1e3)


if __name__ == "__main__":
    measure.run(main)
