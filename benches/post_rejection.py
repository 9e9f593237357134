import numpy as np

import measure

PERIODS = 16
SUPPLY_CYCLES = 3
RAIL_CYCLES = 2
LEAD = 20e-6
GAIN = 20.0
COLUMNS = measure.TRANSIENT_COLUMNS + ("vsup", "vrail")

# a source that carries less than this at its tone means a broken bench
LEAST_TONE = 1e-3


def tone_amplitudes(values, cycles):
    """Peak amplitude at each of these bins, fitted together with an offset and a linear drift.

    The drift is fitted with the tones because a ramp over the window is not orthogonal to them,
    and the offset still settles slowly after release."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 2 * max(cycles) + 3:
        raise measure.MeasureError(f"{count} periods cannot hold {max(cycles)} cycles")
    index = np.arange(count)
    columns = [np.ones(count), index / count]
    for cycle in cycles:
        phase = 2 * np.pi * cycle * index / count
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [float(np.hypot(solution[2 + 2 * k], solution[3 + 2 * k])) for k in range(len(cycles))]


def rejection_db(source, output):
    if output <= 0:
        raise measure.MeasureError("no output at the tone")
    return float(20 * np.log10(source * GAIN / output))


def main():
    record = measure.read_record(measure.record_path("rejection.dat"), COLUMNS)
    time = record["time"]

    window = measure.record_window(record, LEAD, PERIODS, "in the rejection window")

    # sources and output at both tones, from the period averages
    tones = (SUPPLY_CYCLES, RAIL_CYCLES)
    supply, _ = tone_amplitudes(measure.period_means(time, record["vsup"], window), tones)
    _, rail = tone_amplitudes(measure.period_means(time, record["vrail"], window), tones)
    if supply < LEAST_TONE or rail < LEAST_TONE:
        raise measure.MeasureError(
            f"the sources carry {supply * 1e3:.3f} mV on the supply and {rail * 1e3:.3f} mV on the rail at their tones")
    out_supply, out_rail = tone_amplitudes(measure.period_means(time, record["vout"], window), tones)

    measure.report("psrr_db", rejection_db(supply, out_supply))
    measure.report("out_supply_uv", out_supply * 1e6)
    measure.report("supply_tone_mv", supply * 1e3)
    measure.report("rail_rejection_db", rejection_db(rail, out_rail))
    measure.report("out_rail_uv", out_rail * 1e6)
    measure.report("rail_tone_mv", rail * 1e3)


if __name__ == "__main__":
    measure.run(main)
