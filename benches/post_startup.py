import numpy as np

import measure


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


def main():
    record = measure.read_record(measure.record_path("startup.dat"), measure.STARTUP_COLUMNS)
    time = record["time"]

    ramped = ramp_end(time, record["vsup"])
    release = measure.settle_release(time, record["settle"])
    periods = measure.chop_periods(time, record["ph1"], release)
    if len(periods) < 3:
        raise measure.MeasureError("ph1 does not toggle after settle falls")
    measure.check_toggling(periods, release, time[-1], "after settle falls")

    # settled value against the tap input
    settled = measure.span_mean(time, record["vout"], periods[-2:])
    expected = 20 * measure.span_mean(time, record["vtap"], periods[-2:])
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


if __name__ == "__main__":
    measure.run(main)
