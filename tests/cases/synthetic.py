"""Synthetic bench records in the layout that ngspice's wrdata writes."""

import numpy as np

VDD = 1.8
CLOCK = 62.5e-9
EDGE = 1e-9
PERIOD = 64 * CLOCK
RELEASE = 5.0745e-6

MARGIN_NAMES = ("margin_tail", "margin_cascode", "margin_pair_p", "margin_pair_n", "margin_load")
EDGE_TAU = 0.7e-6
FAST_PERIODS = 6


def ph1_rises(release, stop, clocks=64):
    """Chopping starts one dead clock after settle falls."""
    first = release + 2 * CLOCK
    return np.arange(first, stop, clocks * CLOCK)


def pwl(points):
    times, values = zip(*points)
    return np.array(times), np.array(values)


def logic_points(release, stop, clocks=64):
    """Breakpoints of settle and ph1 (high in settle, counts 1 to 31 after).

    Every edge is centred on its nominal time, where it crosses half the supply."""
    if release is None:
        return [(0.0, VDD), (stop, VDD)], phase_points(release, stop, clocks)
    half = EDGE / 2
    settle = [(0.0, VDD), (release - half, VDD), (release + half, 0.0)]
    return settle, phase_points(release, stop, clocks)


def phase_points(release, stop, clocks=64, later=0):
    """Breakpoints of a chopping phase: high in settle and one clock after it, then high for the clocks // 2 - 1
    clocks from each ph1 rise moved later by later clocks (0 for ph1, clocks // 2 for ph2)."""
    half = EDGE / 2
    if release is None:
        return [(0.0, VDD), (stop, VDD)]
    points = [(0.0, VDD), (release + CLOCK - half, VDD), (release + CLOCK + half, 0.0)]
    high = (clocks // 2 - 1) * CLOCK
    for rise in ph1_rises(release, stop, clocks) + later * CLOCK:
        points += [(rise - half, 0.0), (rise + half, VDD), (rise + high - half, VDD), (rise + high + half, 0.0)]
    return points


def track_points(release, stop, clocks=64):
    """ADC track from chop_clock, high for counts 23 to 30 and 55 to 62, low in settle."""
    half = EDGE / 2
    points = [(0.0, 0.0)]
    if release is None:
        return points + [(stop, 0.0)]
    phase = clocks // 2
    for rise in ph1_rises(release, stop, clocks):
        for start in (rise, rise + phase * CLOCK):
            begin, end = start + (phase - 10) * CLOCK, start + (phase - 2) * CLOCK
            points += [(begin - half, 0.0), (begin + half, VDD), (end - half, VDD), (end + half, 0.0)]
    return points


def track_rises(points):
    times, values = pwl(points)
    return times[1:][(values[1:] > 0) & (values[:-1] == 0)] - EDGE / 2


def spike_points(rises, height):
    """Doublet of zero area after each track rise, as ADC kickback."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, height), (rise + 50e-9, height),
                   (rise + 50e-9 + EDGE, -height), (rise + 100e-9, -height), (rise + 100e-9 + EDGE, 0.0)]
    return points


def edge_tail(time, rises, tail):
    """Share of the output that the chopper edges add, decaying from each edge with EDGE_TAU."""
    if tail == 0 or len(rises) == 0:
        return np.zeros_like(time)
    edges = np.sort(np.concatenate((rises, rises + PERIOD / 2)))
    index = np.searchsorted(edges, time, side="right") - 1
    elapsed = time - edges[np.clip(index, 0, None)]
    return np.where(index >= 0, tail * np.exp(-elapsed / EDGE_TAU), 0.0)


def ripple_points(rises, stop, amplitude):
    """Triangle of zero mean over every ph1 period, peaks at +-amplitude."""
    points = [(0.0, 0.0)]
    if len(rises) == 0:
        return points
    points.append((rises[0], 0.0))
    for rise in rises:
        points += [(rise + PERIOD / 4, amplitude), (rise + 3 * PERIOD / 4, -amplitude), (rise + PERIOD, 0.0)]
    return points


def time_grid(stop, corners, seed=1):
    """Non-uniform grid of 4 to 16 ns steps, holding every corner of the PWL waves."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(4e-9, 16e-9, int(stop / 4e-9) + 10)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    grid = grid[grid < stop]
    times = np.concatenate((grid, np.array(corners, dtype=float), [stop]))
    times = np.unique(times[(times >= 0) & (times <= stop)])
    return times[np.concatenate(([True], np.diff(times) > 1e-13))]


def evaluate(time, points):
    times, values = pwl(points)
    return np.interp(time, times, values)


def exponential_step(time, start, delta, tau):
    """0 before start, then delta (1 - exp(-(t - start)/tau)); tau 0 is a jump."""
    elapsed = time - start
    if tau == 0:
        return np.where(elapsed >= 0, delta, 0.0)
    return np.where(elapsed >= 0, delta * (1 - np.exp(-np.clip(elapsed, 0, None) / tau)), 0.0)


def step_record(duration=90e-6, release=RELEASE, step_at=None, tap_before=0.0, tap_step=21.05e-3, set_step=None,
                out_before=2e-3, out_step=0.421, tau=1e-6, ripple=5e-3, spike=50e-3,
                idd=210e-6, idd_swing=20e-6, tail=0.0, clocks=64, margins=(0.09, 0.1, 0.07, 0.072, 0.5),
                iin=(100e-9, -100e-9), itail=40e-6, seed=1):
    """A transient record with a tap step (step bench and offset bench layout).

    The tap ramps over 100 ns from step_at, so its midpoint, which the
    output step follows, is step_at + 50 ns. Without step_at the step comes
    a quarter period after the twelfth ph1 rise. The set voltage ramps with
    the tap, by tap_step unless set_step is given."""
    rises = ph1_rises(release, duration, clocks) if release is not None else np.array([])
    if step_at is None:
        step_at = (rises[12] if len(rises) > 12 else 53.2e-6) + PERIOD / 4 - 50e-9
    midpoint = step_at + 50e-9

    settle_pts, ph1_pts = logic_points(release, duration, clocks)
    ph2_pts = phase_points(release, duration, clocks, later=clocks // 2)
    tap_pts = [(0.0, tap_before), (step_at, tap_before), (step_at + 100e-9, tap_before + tap_step),
               (duration, tap_before + tap_step)]
    set_step = tap_step if set_step is None else set_step
    set_pts = [(0.0, 0.0), (step_at, 0.0), (step_at + 100e-9, set_step), (duration, set_step)]
    ripple_pts = ripple_points(rises, duration, ripple)
    track_pts = track_points(release, duration, clocks)
    spike_pts = spike_points(track_rises(track_pts), spike)
    corners = [p[0] for group in (settle_pts, ph1_pts, ph2_pts, tap_pts, ripple_pts, spike_pts, track_pts)
               for p in group] + [midpoint] + list(rises + PERIOD / 2)
    time = time_grid(duration, corners, seed)

    track = evaluate(time, track_pts)
    level = out_before + exponential_step(time, midpoint, out_step, tau)
    record = {
        "time": time,
        "vtap": evaluate(time, tap_pts),
        "vout": level * (1 + edge_tail(time, rises, tail)) + evaluate(time, ripple_pts) + evaluate(time, spike_pts),
        "ph1": evaluate(time, ph1_pts),
        "ph2": evaluate(time, ph2_pts),
        "settle": evaluate(time, settle_pts),
        "track": track,
        "idd": idd + idd_swing * (4 * track / VDD - 1),
        "vset": evaluate(time, set_pts),
        "iin_p": np.full_like(time, iin[0]),
        "iin_n": np.full_like(time, iin[1]),
        "itail": np.full_like(time, itail),
    }
    for name, margin in zip(MARGIN_NAMES, margins):
        record[name] = np.full_like(time, margin)
    return record, midpoint


def offset_record(vos, duration=72e-6, gain=20.0, **options):
    """No input until a closing 20 mV step a quarter period after the window."""
    release = options.get("release", RELEASE)
    rises = ph1_rises(release, duration)
    window = rises[rises >= release + 40e-6][:3]
    options.setdefault("step_at", window[2] + PERIOD / 4 - 50e-9)
    options.setdefault("tau", 0.5e-6)
    return step_record(duration=duration, tap_step=20e-3, out_before=gain * vos,
                       out_step=gain * 20e-3, **options)


def startup_record(duration=160e-6, ramp_start=0.0, ramp=10e-6, reset_at=15e-6, release=None,
                   tap=20e-3, gain=20.0, out_reset=3e-3, out_release=-0.1, tau=4e-6,
                   vg_first=0.4e-3, vg_later=-0.2e-3, ripple=2e-3, ripple_decay=1.0, idd=210e-6, seed=2,
                   input_at=None):
    """Supply ramp from 0, tap input held, output settling from its reset value.

    The output settles towards zero from release and towards the input's level from input_at, which is
    the release itself unless given."""
    if release is None:
        release = reset_at + 2 * CLOCK + 64 * CLOCK
    if input_at is None:
        input_at = release
    rises = ph1_rises(release, duration)
    settle_pts, ph1_pts = logic_points(release, duration)
    supply_pts = [(0.0, 0.0), (ramp_start, 0.0), (ramp_start + ramp, VDD), (duration, VDD)]
    reset_pts = [(0.0, 0.0), (release - 10e-9, out_reset), (release, out_release)]
    vg_pts = [(0.0, 0.0), (rises[0], vg_first), (rises[1], vg_first), (rises[1] + EDGE, vg_later),
              (duration, vg_later)]
    ripple_pts = ripple_points(rises, duration, ripple)
    track_pts = track_points(release, duration)
    corners = [p[0] for group in (settle_pts, ph1_pts, supply_pts, reset_pts, vg_pts, ripple_pts, track_pts)
               for p in group] + [release]
    time = time_grid(duration, corners, seed)

    supply = evaluate(time, supply_pts)
    scale = supply / VDD
    final = gain * tap
    before = time < release
    held = out_release * np.exp(-np.clip(time - release, 0, None) / tau)
    at_input = out_release * np.exp(-(input_at - release) / tau)
    vout = np.where(before, np.interp(time, *pwl(reset_pts)),
                    np.where(time < input_at, held,
                             final + (at_input - final) * np.exp(-np.clip(time - input_at, 0, None) / tau)))
    record = {
        "time": time,
        "vtap": np.full_like(time, tap),
        "vout": vout + evaluate(time, ripple_pts) * ripple_decay ** (np.clip(time - rises[0], 0, None) / (PERIOD / 2)),
        "ph1": evaluate(time, ph1_pts) * scale,
        "settle": evaluate(time, settle_pts) * scale,
        "track": evaluate(time, track_pts) * scale,
        "idd": np.full_like(time, idd) * scale,
        "vgdiff": evaluate(time, vg_pts),
        "vsup": supply,
        "fast": np.where(time < rises[0] + FAST_PERIODS * PERIOD, VDD, 0.0) * scale,
    }
    return record, release


def write_record(path, record, columns=None, digits=10):
    """Write as ngspice does with wr_singlescale and wr_vecnames."""
    columns = list(record) if columns is None else columns
    lines = ["".join(f" {name:<{digits + 7}}" for name in columns)]
    data = np.column_stack([record[name] for name in columns])
    for row in data:
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def chopping_record(duration, ripple, seed):
    """Time grid, logic and triangular ripple of a record that chops from the first release on."""
    rises = ph1_rises(RELEASE, duration)
    settle_pts, ph1_pts = logic_points(RELEASE, duration)
    ripple_pts = ripple_points(rises, duration, ripple)
    track_pts = track_points(RELEASE, duration)
    corners = [p[0] for group in (settle_pts, ph1_pts, ripple_pts, track_pts) for p in group]
    time = time_grid(duration, corners, seed)
    return time, {"ph1": evaluate(time, ph1_pts), "settle": evaluate(time, settle_pts),
                  "track": evaluate(time, track_pts), "ripple": evaluate(time, ripple_pts)}


def held_levels(time, values):
    """Values held over successive half periods from the first ph1 rise, repeating from the start."""
    first = ph1_rises(RELEASE, time[-1] + PERIOD)[0]
    index = np.floor((time - first) / (PERIOD / 2)).astype(int)
    return np.where(time >= first, np.asarray(values, dtype=float)[index % len(values)], 0.0)


def sine_record(frequency, amplitude=40e-3, gain=20.0, harmonic=0.0, ripple=0.0, alternation=0.0, noise=(0.0,),
                delay=0.0, duration=562e-6, seed=3):
    """A tap sine from t = 0, its output delayed, with a third harmonic of this peak added at the output.

    alternation adds while ph1 is high and takes away while it is low, and noise is a sequence of levels held
    over successive half periods."""
    time, chopping = chopping_record(duration, ripple, seed)

    phase = 2 * np.pi * frequency * time
    late = 2 * np.pi * frequency * (time - delay)
    vtap = amplitude * np.sin(phase)
    return {
        "time": time,
        "vtap": vtap,
        "vout": gain * amplitude * np.sin(late) + harmonic * np.sin(3 * late) + chopping["ripple"]
        + alternation * (2 * chopping["ph1"] / VDD - 1) + held_levels(time, noise),
        "ph1": chopping["ph1"],
        "settle": chopping["settle"],
        "track": chopping["track"],
        "idd": np.full_like(time, 210e-6),
    }


def rejection_record(supply_out, rail_out, supply_peak=20e-3, rail_peak=10e-3, supply_hz=3 / (16 * PERIOD),
                     rail_hz=2 / (16 * PERIOD), offset=0.1e-3, drift=2e-3, ripple=5e-3, duration=92e-6, seed=4):
    """Sines on the supply and the rail, each reaching the output with this peak, over a drifting offset."""
    time, chopping = chopping_record(duration, ripple, seed)

    supply = np.sin(2 * np.pi * supply_hz * time + 0.4)
    rail = np.sin(2 * np.pi * rail_hz * time + 1.1)
    return {
        "time": time,
        "vtap": np.zeros_like(time),
        "vout": offset + drift * time / duration + supply_out * supply + rail_out * rail
        + chopping["ripple"],
        "ph1": chopping["ph1"],
        "settle": chopping["settle"],
        "track": chopping["track"],
        "idd": np.full_like(time, 184e-6),
        "vsup": VDD + supply_peak * supply,
        "vrail": 0.9 + rail_peak * rail,
    }
