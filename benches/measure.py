import os
import sys

import numpy as np

CHOP_PERIOD = 4e-6
PERIOD_TOLERANCE = 0.05
RELEASE_DELAY = 40e-6
TRACKS_PER_PERIOD = 2
MIN_ROWS = 10

SINE_COLUMNS = ("time", "vtap", "vout", "ph1", "settle", "track")
TRANSIENT_COLUMNS = SINE_COLUMNS + ("idd",)
STARTUP_COLUMNS = TRANSIENT_COLUMNS + ("vgdiff", "vsup", "fast")
MARGIN_COLUMNS = ("margin_tail", "margin_cascode", "margin_pair_p", "margin_pair_n", "margin_load")
STEP_COLUMNS = TRANSIENT_COLUMNS + ("vset", "iin_p", "iin_n", "itail") + MARGIN_COLUMNS
OFFSET_COLUMNS = TRANSIENT_COLUMNS + ("ph2",)

# the pair's common source follows the lower gate for some 0.5 us after each chopper edge
EDGE_BEFORE = 100e-9
EDGE_AFTER = 600e-9


# the output's own ripple is read between the chopper edges' spikes and after the adc's kickback
# the dead clock is one 62.5 ns clock, and the track window ends one clock before it starts
DEAD_CLOCK = 62.5e-9
SPIKE_BEFORE = 50e-9
SPIKE_AFTER = 250e-9
KICKBACK = 200e-9

# the phases rise with settle out of reset, through the same bridge and output cells
SETTLE_EDGE = 10e-9


class MeasureError(Exception):
    pass


# records

def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_record(path, columns=TRANSIENT_COLUMNS):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    name = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{name}: cannot read ({error.strerror})")

    if not lines:
        raise MeasureError(f"{name}: empty file")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{name}: the first column is not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{name}: repeated column name")
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{name}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{name}: blank line {number}")
        if len(fields) != len(header):
            raise MeasureError(f"{name}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{name}: line {number} does not parse")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{name}: only {len(rows)} data lines")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{name}: non-finite value on line {row + 2}")
    # a repeated time is accepted, a step back marks a garbled record
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{name}: time runs backwards")

    return {column: data[:, header.index(column)] for column in columns}


# edges

def threshold(values):
    return 0.5 * float(np.max(values))


def crossings(time, values, level, direction):
    above = values > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(direction)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, values):
    return crossings(time, values, threshold(values), "rise")


def away_from_edges(time, ph1, windows):
    """Samples inside the windows, leaving out EDGE_BEFORE and EDGE_AFTER around each ph1 edge.

    ph2 falls one clock before ph1 rises and rises one clock after ph1 falls, so its edges are left
    out too. Every window must keep some samples."""
    level = threshold(ph1)
    edges = np.concatenate((crossings(time, ph1, level, "rise"), crossings(time, ph1, level, "fall")))
    clear = np.ones(len(time), dtype=bool)
    for edge in edges:
        clear &= ~((time > edge - EDGE_BEFORE) & (time < edge + EDGE_AFTER))
    keep = np.zeros(len(time), dtype=bool)
    for start, stop in windows:
        inside = clear & (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples away from the chopper edges from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
        keep |= inside
    return keep


def ripple_mask(time, ph1, track, start, stop):
    """Samples from start to stop, without the chopper edges' spikes and the 200 ns after each track start.

    The dead clock before ph1 rises and after ph1 falls is left out with the spike around it."""
    level = threshold(ph1)
    keep = (time >= start) & (time <= stop)
    for edge in crossings(time, ph1, level, "rise"):
        keep &= ~((time > edge - DEAD_CLOCK - SPIKE_BEFORE) & (time < edge + SPIKE_AFTER))
    for edge in crossings(time, ph1, level, "fall"):
        keep &= ~((time > edge - SPIKE_BEFORE) & (time < edge + DEAD_CLOCK + SPIKE_AFTER))
    for edge in rising_edges(time, track):
        keep &= ~((time >= edge) & (time <= edge + KICKBACK))
    if not np.any(keep):
        raise MeasureError(f"no output samples left for the ripple from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return keep


def chopping_ripple(time, vout, keep, periods):
    """Peak-to-peak of the part of vout that changes sign from one phase to the other.

    Each period is read at the same offsets in both halves, and half their difference keeps the triangle
    that the chopped offset leaves, while the chopper-edge transient and the adc's kickback, alike in both
    halves, drop out. Offsets where either half is left out by keep are skipped."""
    kept_level = keep.astype(float)
    parts = []
    for start, stop in periods:
        half = 0.5 * (stop - start)
        offsets = np.linspace(0.0, half, 2001)[:-1]
        first, second = start + offsets, start + half + offsets
        kept = (np.interp(first, time, kept_level) == 1) & (np.interp(second, time, kept_level) == 1)
        odd = 0.5 * (np.interp(first[kept], time, vout) - np.interp(second[kept], time, vout))
        parts += [odd, -odd]
    values = np.concatenate(parts) if parts else np.array([])
    if len(values) == 0:
        raise MeasureError("no pairs of output samples left for the chopping ripple")
    return float(np.ptp(values))


def sample_errors(record, periods):
    """Distance of each track-end sample of vout from the mean of vout over its period."""
    time, vout = record["time"], record["vout"]
    samples = period_samples(time, vout, record["track"], periods)
    means = period_means(time, vout, periods)
    return np.abs(samples - means[:, None])


def settle_release(time, settle):
    """Time at which settle falls for good."""
    level = threshold(settle)
    falls = crossings(time, settle, level, "fall")
    if level <= 0 or len(falls) == 0 or settle[-1] > level:
        raise MeasureError("settle never falls")
    return float(falls[-1])


def check_settle_phases(time, settle, ph1, ph2):
    """Require ph1 and ph2 both high wherever settle is high, as chop_clock drives them through reset and settle,
    so that the choppers join their pairs of nodes while the reset switches hold the virtual grounds.
    The first SETTLE_EDGE after each rise of settle is left out, since the phases rise with it."""
    level = threshold(settle)
    if level <= 0:
        raise MeasureError("settle never rises")
    held = settle > level
    for rise in crossings(time, settle, level, "rise"):
        held &= ~((time >= rise) & (time <= rise + SETTLE_EDGE))
    for name, phase in (("ph1", ph1), ("ph2", ph2)):
        low = held & (phase <= level)
        if np.any(low):
            start = time[np.argmax(low)]
            share = np.sum(np.diff(time)[low[:-1]]) / max(np.sum(np.diff(time)[held[:-1]]), 1e-18)
            raise MeasureError(f"{name} is low while settle is high, from {start * 1e6:.3f} us "
                               f"({100 * share:.0f}% of the time settle is high)")


def chop_periods(time, ph1, release):
    """Whole periods between consecutive ph1 rising edges after release."""
    edges = rising_edges(time, ph1)
    edges = edges[edges > release]
    return np.column_stack((edges[:-1], edges[1:]))


def check_toggling(periods, start, stop, what):
    """Require ph1 to rise every chopping period from start to stop."""
    low = CHOP_PERIOD * (1 - PERIOD_TOLERANCE)
    high = CHOP_PERIOD * (1 + PERIOD_TOLERANCE)
    inside = periods[(periods[:, 0] >= start - 1e-12) & (periods[:, 1] <= stop + 1e-12)]
    if len(inside) == 0:
        raise MeasureError(f"ph1 does not toggle {what}")
    lengths = inside[:, 1] - inside[:, 0]
    if np.any(lengths < low) or np.any(lengths > high):
        worst = lengths[np.argmax(np.abs(lengths - CHOP_PERIOD))]
        raise MeasureError(f"ph1 period of {worst * 1e6:.3f} us {what}")
    if inside[0, 0] - start > high or stop - inside[-1, 1] > high:
        raise MeasureError(f"ph1 stops toggling {what}")


def record_window(record, lead, count, what):
    """The first count whole periods that start lead after settle falls, with ph1 toggling through them."""
    release = settle_release(record["time"], record["settle"])
    periods = chop_periods(record["time"], record["ph1"], release)
    window = periods[periods[:, 0] >= release + lead][:count]
    if len(window) < count:
        raise MeasureError(f"{len(window)} whole periods after the lead-in, not {count}")
    check_toggling(window, window[0, 0], window[-1, 1], what)
    return window


# averages

def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def period_means(time, values, periods):
    return np.array([window_mean(time, values, start, stop) for start, stop in periods])


def span_mean(time, values, periods):
    """Mean over consecutive periods taken as one window."""
    return window_mean(time, values, periods[0, 0], periods[-1, 1])


def settling_end(periods, averages, target, band):
    """End of the first period after which every average stays within band of target."""
    outside = np.nonzero(np.abs(averages - target) > band)[0]
    if len(outside) == 0:
        return float(periods[0, 0])
    return float(periods[outside[-1], 1])


# adc samples

def track_ends(time, track):
    """Falling edges of track, where the adc holds its sample."""
    level = threshold(track)
    if level <= 0:
        raise MeasureError("track never rises")
    return crossings(time, track, level, "fall")


def period_samples(time, values, track, periods):
    """Values at the track ends of each period, one row a period."""
    ends = track_ends(time, track)
    rows = []
    for start, stop in periods:
        inside = ends[(ends >= start) & (ends < stop)]
        if len(inside) != TRACKS_PER_PERIOD:
            raise MeasureError(
                f"track falls {len(inside)} times in the period from {start * 1e6:.3f} us, not {TRACKS_PER_PERIOD}")
        rows.append(np.interp(inside, time, values))
    if not rows:
        raise MeasureError("no whole period for the adc samples")
    return np.array(rows)


def check_samples(record, periods):
    """Require two track ends in every one of these periods."""
    period_samples(record["time"], record["vout"], record["track"], periods)


def sample_means(record, periods):
    """Mean of the track-end samples of vout in each period."""
    return period_samples(record["time"], record["vout"], record["track"], periods).mean(axis=1)


def phase_difference(samples):
    """Mean over the periods of the ph1 track-end sample less the ph2 one."""
    return float(np.mean(samples[:, 0] - samples[:, 1]))


# spectra

def power_spectrum(values, cycles):
    """One-sided power of each bin of a coherent record holding this many cycles, DC left out."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasureError(f"{count} samples cannot hold {cycles} cycles")
    spectrum = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    spectrum[1:(count + 1) // 2] *= 2
    if int(np.argmax(spectrum)) != cycles:
        raise MeasureError(f"the largest tone is in bin {int(np.argmax(spectrum))}, not {cycles}")
    return spectrum


def sinad_db(values, cycles):
    """SINAD of a coherent record holding this many cycles, DC left out."""
    spectrum = power_spectrum(values, cycles)
    rest = np.sum(spectrum) - spectrum[cycles]
    if rest <= 1e-12 * spectrum[cycles]:
        raise MeasureError("the record holds nothing but its tone")
    return float(10 * np.log10(spectrum[cycles] / rest))


def tone_phasor(values, cycles):
    """Complex peak amplitude of the tone in this bin of a coherent record."""
    values = np.asarray(values, dtype=float)
    return 2 * np.fft.rfft(values)[cycles] / len(values)


def tone_amplitude(values, cycles):
    """Peak amplitude of the tone in this bin of a coherent record."""
    return float(np.abs(tone_phasor(values, cycles)))


def tone_gain(inputs, outputs, cycles):
    """Amplitude ratio of the tone from one coherent record to another, negative where the output is inverted."""
    source = tone_phasor(inputs, cycles)
    if np.abs(source) == 0:
        raise MeasureError("the input holds no tone")
    ratio = tone_phasor(outputs, cycles) / source
    return float(np.abs(ratio) * (1 if ratio.real >= 0 else -1))


class Sine:
    """Track-end samples of the taps and of the output over count whole periods from lead after settle falls.

    Each row holds a period's ph1 sample and then its ph2 sample, so the flattened rows are the single
    samples in time order, and the taps must carry the coherent tone of this many cycles."""

    def __init__(self, record, lead, count, cycles):
        time, track = record["time"], record["track"]
        self.window = record_window(record, lead, count, "in the sine window")
        self.cycles = cycles
        self.taps = period_samples(time, record["vtap"], track, self.window)
        self.samples = period_samples(time, record["vout"], track, self.window)
        power_spectrum(self.taps.ravel(), cycles)
        self.means = self.samples.mean(axis=1)

    def sinad_db(self):
        """SINAD of the means of each period's two samples."""
        return sinad_db(self.means, self.cycles)

    def single_sinad_db(self):
        return sinad_db(self.samples.ravel(), self.cycles)

    def single_gain(self):
        """Gain of the single samples at the tone, against the taps at the same instants."""
        return tone_gain(self.taps.ravel(), self.samples.ravel(), self.cycles)

    def alternation(self):
        """Signed amplitude of the single samples' component at half their rate, positive with ph1 above ph2.

        It is half the mean difference of a period's two samples, to which a coherent tone adds nothing."""
        return 0.5 * phase_difference(self.samples)


# step response

def step_time(time, vtap, before, after):
    level = 0.5 * (before + after)
    direction = "rise" if after > before else "fall"
    found = crossings(time, vtap, level, direction)
    if len(found) == 0:
        raise MeasureError("the tap input never crosses its step midpoint")
    return float(found[0])


class Step:
    """The tap step of a record and the gain around it."""

    def __init__(self, record, release, periods):
        time, vtap, vout = record["time"], record["vtap"], record["vout"]
        if len(periods) < 3:
            raise MeasureError("fewer than three whole chopping periods")
        before = window_mean(time, vtap, *periods[0])
        after = span_mean(time, vtap, periods[-2:])
        if abs(after - before) < 1e-3:
            raise MeasureError(f"tap step of {abs(after - before) * 1e3:.3f} mV is under 1 mV")
        self.time = step_time(time, vtap, before, after)

        self.baseline = periods[periods[:, 1] <= self.time][-2:]
        if len(self.baseline) < 2:
            raise MeasureError("fewer than two whole periods before the step")
        self.final = periods[-2:]
        if self.final[0, 0] < self.time:
            raise MeasureError("the last two periods do not follow the step")

        self.tap_delta = span_mean(time, vtap, self.final) - span_mean(time, vtap, self.baseline)
        if abs(self.tap_delta) < 1e-3:
            raise MeasureError(f"tap step of {abs(self.tap_delta) * 1e3:.3f} mV is under 1 mV")
        self.out_final = span_mean(time, vout, self.final)
        self.out_delta = self.out_final - span_mean(time, vout, self.baseline)
        self.gain = self.out_delta / self.tap_delta

    def adc_gain(self, record):
        """Gain of the track-end samples, against the period-averaged tap step."""
        delta = np.mean(sample_means(record, self.final)) - np.mean(sample_means(record, self.baseline))
        return float(delta / self.tap_delta)

    def tap_error_pct(self, record):
        """Distance of the tap step from the step of the set voltage, in percent of the latter."""
        time, vset = record["time"], record["vset"]
        wanted = span_mean(time, vset, self.final) - span_mean(time, vset, self.baseline)
        if abs(wanted) < 1e-3:
            raise MeasureError(f"set step of {abs(wanted) * 1e3:.3f} mV is under 1 mV")
        return float(100 * abs(self.tap_delta - wanted) / abs(wanted))


# output

def report(name, value):
    print(f"{name} = {value:.6g}")


def run(main, errors=()):
    """Run a script's main; a MeasureError, or one of the other errors given, ends it with one line and exit 1."""
    try:
        main()
    except (MeasureError, *errors) as error:
        script = os.path.basename(sys.argv[0])
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
