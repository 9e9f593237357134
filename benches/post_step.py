import numpy as np

import measure
import post_offset


RIPPLE_AFTER = 20e-6
ZERO_INPUT = 1e-6


def main():
    record = measure.read_record(measure.record_path("step.dat"), measure.STEP_COLUMNS)
    time = record["time"]

    release = measure.settle_release(time, record["settle"])
    periods = measure.chop_periods(time, record["ph1"], release)
    step = measure.Step(record, release, periods)
    tap_error = step.tap_error_pct(record)

    if step.baseline[0, 0] - release < measure.RELEASE_DELAY:
        raise measure.MeasureError(
            f"settle fell {(step.baseline[0, 0] - release) * 1e6:.1f} us before the baseline, under 40 us")
    if time[-1] - step.time < 28e-6:
        raise measure.MeasureError(f"the record ends {(time[-1] - step.time) * 1e6:.1f} us after the step, under 28 us")
    measure.check_toggling(periods, step.baseline[0, 0], time[-1], "from the baseline to the end")
    measure.check_samples(record, periods[periods[:, 0] >= step.baseline[0, 0]])

    # settling of the period averages
    after = periods[periods[:, 0] >= step.time]
    averages = measure.period_means(time, record["vout"], after)
    settled = measure.settling_end(after, averages, step.out_final, 0.01 * abs(step.out_delta))

    # ripple outside the track starts
    start, stop = step.baseline[0, 0], step.baseline[-1, 1]
    keep = (time >= start) & (time <= stop)
    for edge in measure.rising_edges(time, record["track"]):
        keep &= ~((time >= edge) & (time <= edge + 200e-9))
    if not np.any(keep):
        raise measure.MeasureError("no output samples left for the ripple")
    ripple = np.ptp(record["vout"][keep])

    # ripple from 20 us after the step, and single samples
    late = periods[periods[:, 0] >= step.time + RIPPLE_AFTER]
    if len(late) < 2:
        raise measure.MeasureError(f"fewer than two whole periods start {RIPPLE_AFTER * 1e6:.0f} us after the step")
    after = measure.ripple_mask(time, record["ph1"], record["track"], late[0, 0], late[-1, 1])
    ripple_after = np.ptp(record["vout"][after])
    chopping_after = measure.chopping_ripple(time, record["vout"], after, late)
    sample_error = max(np.max(measure.sample_errors(record, step.baseline)),
                       np.max(measure.sample_errors(record, step.final)))

    # ph1 against ph2 track-end sample, over the spans of the two ripple figures
    differences = [measure.phase_difference(measure.period_samples(time, record["vout"], record["track"], span))
                   for span in (step.baseline, late)]
    sample_difference = max(abs(difference) for difference in differences)

    # first-stage margins over the baseline and the settled periods after the step
    windows = [(step.baseline[0, 0], step.baseline[-1, 1]), (step.final[0, 0], step.final[-1, 1])]
    clear = measure.away_from_edges(time, record["ph1"], windows)

    measure.report("gain", step.gain)
    measure.report("settle_us", (settled - step.time) * 1e6)
    measure.report("ripple_mv", ripple * 1e3)
    measure.report("ripple_after_mv", ripple_after * 1e3)
    measure.report("sample_error_mv", sample_error * 1e3)
    measure.report("chopping_ripple_after_mv", chopping_after * 1e3)
    measure.report("sample_difference_mv", sample_difference * 1e3)
    measure.report("idd_ua", measure.span_mean(time, record["idd"], step.baseline) * 1e6)
    measure.report("adc_gain", step.adc_gain(record))
    measure.report("tail_ua", measure.span_mean(time, record["itail"], step.final) * 1e6)
    for column in measure.MARGIN_COLUMNS:
        measure.report("headroom_mv", float(np.min(record[column][clear])) * 1e3)
    measure.report("iin_p_na", measure.span_mean(time, record["iin_p"], step.final) * 1e9)
    measure.report("iin_n_na", measure.span_mean(time, record["iin_n"], step.final) * 1e9)
    measure.report("tap_step_mv", step.tap_delta * 1e3)
    measure.report("tap_step_error_pct", tap_error)

    # input offset from the periods before the step, where the taps are shorted through the idle shunt, as the
    # offset bench reads 0.6 and 1.2 v; a run that starts from a held input prints none
    if abs(measure.span_mean(time, record["vset"], step.baseline)) < ZERO_INPUT:
        zero = post_offset.zero_input(record, release, periods, step)
        measure.report("vos_uv", abs(zero.averaged) * 1e6)
        measure.report("adc_offset_uv", abs(zero.sampled) * 1e6)
        measure.report("adc_deviation_mv", zero.deviation * 1e3)


if __name__ == "__main__":
    measure.run(main)
