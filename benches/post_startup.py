import numpy as np

import measure


# ratios are read while the ripple amplitude stands well above what the loop leaves
RATIO_FLOOR = 1e-3
CONVERGED = 5e-3

# a start-up slower than the 100 us row must still leave its two settled periods in the record
RECORD_AFTER_RAMP = 110e-6


def ramp_end(time, supply):
    """First time the supply is within 0.1% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise measure.MeasureError("the supply ends at or below zero")
    margin = 1e-3 * final
    index = int(np.argmax(np.abs(supply - final) <= margin))
    if index == 0:
        raise measure.MeasureError("the supply does not ramp")
    v0, v1 = supply[index - 1], supply[index]
    t0, t1 = time[index - 1], time[index]
    level = final - margin if v0 < final else final + margin
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def half_periods(time, ph1, start):
    """Spans between successive ph1 edges after start, each with +1 for ph1 high and -1 for ph1 low."""
    level = measure.threshold(ph1)
    edges = np.sort(np.concatenate((measure.crossings(time, ph1, level, "rise"),
                                    measure.crossings(time, ph1, level, "fall"))))
    edges = edges[edges > start]
    spans = []
    for begin, end in zip(edges[:-1], edges[1:]):
        sign = 1 if np.interp(0.5 * (begin + end), time, ph1) > level else -1
        spans.append((begin, end, sign))
    return spans


def ripple_amplitudes(time, vout, spans):
    """Signed ripple amplitude of each half period but the first and the last, from its mean against its neighbours.

    The chopped offset moves the mean by twice the amplitude from one half period to the next. The edge spikes
    and the adc's kickback are alike in both halves, and the second difference also drops a linear drift."""
    means = np.array([measure.window_mean(time, vout, begin, end) for begin, end, _ in spans])
    signs = np.array([sign for _, _, sign in spans])
    return 0.25 * signs[1:-1] * (2 * means[1:-1] - means[:-2] - means[2:]), spans[1:-1]


def main():
    record = measure.read_record(measure.record_path("startup.dat"), measure.STARTUP_COLUMNS)
    time = record["time"]

    ramped = ramp_end(time, record["vsup"])
    if time[-1] - ramped < RECORD_AFTER_RAMP:
        raise measure.MeasureError(
            f"the record ends {(time[-1] - ramped) * 1e6:.1f} us after the supply ramp, under 110 us")
    release = measure.settle_release(time, record["settle"])
    periods = measure.chop_periods(time, record["ph1"], release)
    if len(periods) < 3:
        raise measure.MeasureError("ph1 does not toggle after settle falls")
    measure.check_toggling(periods, release, time[-1], "after settle falls")

    # settled value against the tap input
    settled = measure.span_mean(time, record["vout"], periods[-2:])
    tap = measure.span_mean(time, record["vtap"], periods[-2:])
    expected = 20 * tap
    if abs(settled - expected) > 0.02 * abs(expected):
        raise measure.MeasureError(
            f"settled output {settled * 1e3:.2f} mV is not 20 times the tap input ({expected * 1e3:.2f} mV) within 2%")

    averages = measure.period_means(time, record["vout"], periods)
    settled_at = measure.settling_end(periods, averages, settled, 0.01 * abs(settled))

    measure.report("t_us", (settled_at - ramped) * 1e6)
    # charge trapped at release would hold vg apart for the pseudo-resistors' time constant, far beyond
    # the run, whereas the first period after release also holds the loop's own settling transient
    measure.report("vg_release_mv", abs(measure.span_mean(time, record["vgdiff"], periods[-2:])) * 1e3)
    measure.report("out_reset_mv", abs(np.interp(release - 10e-9, time, record["vout"])) * 1e3)
    measure.report("tap_mv", tap * 1e3)

    # ripple-reduction loop after the power-up reset
    # the fast window converges to the level that the integrator's offset leaves, so each amplitude is read
    # against the mean of the last two before rrl_fast falls
    fast_end = measure.crossings(time, record["fast"], measure.threshold(record["fast"]), "fall")
    fast_end = fast_end[fast_end > release]
    if len(fast_end) == 0:
        raise measure.MeasureError("rrl_fast does not fall after settle")
    # the input chopper stays open in the fast window, so the first period after release holds no step of the input
    spans = half_periods(time, record["ph1"], periods[0, 0])
    spans = [span for span in spans if span[1] <= fast_end[0] + 0.5 * measure.DEAD_CLOCK]
    amplitudes, spans = ripple_amplitudes(time, record["vout"], spans)
    if len(amplitudes) < 4:
        raise measure.MeasureError(f"the fast window holds {len(amplitudes)} readable half periods, under 4")
    deviations = amplitudes - np.mean(amplitudes[-2:])
    large = np.abs(deviations) >= RATIO_FLOOR
    count = int(np.argmin(large)) if not np.all(large) else len(large)
    # with no offset to remove there is no ratio to read, and a row that asks for one finds none and fails
    if count >= 3:
        for ratio in deviations[1:count] / deviations[:count - 1]:
            measure.report("rrl_ratio", ratio)

    # the chopping ripple alone, since the chopper-edge transient that a held input leaves is alike in both phases
    keep = measure.ripple_mask(time, record["ph1"], record["track"], periods[1, 0], periods[-1, 1])
    converged = None
    for start, stop in periods[1:]:
        if measure.chopping_ripple(time, record["vout"], keep, [(start, stop)]) > CONVERGED:
            converged = None
        elif converged is None:
            converged = start
    # a ripple that never settles reads the whole record after release, which the row's limit then refuses
    if converged is None:
        converged = time[-1]
    measure.report("rrl_converge_us", (converged - release) * 1e6)

    # what the loop leaves in the settled periods
    settled_ripple = measure.chopping_ripple(time, record["vout"], keep, periods[-2:])
    measure.report("chopping_ripple_settled_mv", settled_ripple * 1e3)


if __name__ == "__main__":
    measure.run(main)
