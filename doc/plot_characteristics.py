"""Plots gain and offset against corner, and the offset distribution, from a sign-off run's spec/values.csv."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characteristics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COMMON_MODES = (0.6, 0.9, 1.2)
SAMPLES = 8
GAIN_LIMITS = (19.6, 20.4)
OFFSET_LIMIT = 50.0
OFFSET_STRETCH = 10.0


def sampled(values, row, corner, per_sample=1):
    """Values of a row at a corner, one list a sample, each as long as per_sample."""
    found = values.get(row)
    if found is None:
        raise characteristics.CharacteristicsError(f"row {row} is not in the run")
    lists = []
    for sample in range(1, SAMPLES + 1):
        entry = found.get((corner, sample))
        if entry is None or len(entry) != per_sample:
            count = 0 if entry is None else len(entry)
            raise characteristics.CharacteristicsError(
                f"row {row} has {count} values at {corner} sample {sample}, not {per_sample}")
        lists.append(entry)
    return np.array(lists)


def offsets_by_common_mode(values, corner):
    """Offsets of each sample at 0.6, 0.9 and 1.2 V: the offset bench reads the ends, the step bench 0.9 V."""
    ends = sampled(values, "offset", corner, 2)
    middle = sampled(values, "offset_mid", corner)
    return np.column_stack((ends[:, 0], middle[:, 0], ends[:, 1]))


def nominal(values, row, corner):
    entry = values.get(row, {}).get((corner, None))
    if entry is None or len(entry) != 1:
        raise characteristics.CharacteristicsError(f"row {row} has no single value at {corner}")
    return entry[0]


def stamp(figure, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")


def plot_corners(values, run, path):
    figure, (gain_axes, offset_axes) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    positions = np.arange(len(CORNERS))

    # gain, samples and nominal devices
    for position, corner in zip(positions, CORNERS):
        gains = sampled(values, "gain", corner)[:, 0]
        gain_axes.plot(np.full(len(gains), position - 0.1), gains, "o", markersize=3, color="C0",
                       label="8 samples" if position == 0 else None)
        gain_axes.plot(position + 0.1, nominal(values, "function", corner), "x", color="C3",
                       label="nominal devices" if position == 0 else None)
    for limit in GAIN_LIMITS:
        gain_axes.axhline(limit, color="0.3", linewidth=0.8, linestyle="--")
    gain_axes.set_ylim(19.5, 20.5)
    gain_axes.set_ylabel("period-averaged gain (V/V)")
    gain_axes.legend(loc="center left", fontsize=7)

    # offset magnitude, every sample at each common mode
    for position, corner in zip(positions, CORNERS):
        offsets = offsets_by_common_mode(values, corner)
        for index, common_mode in enumerate(COMMON_MODES):
            offset_axes.plot(np.full(SAMPLES, position + 0.12 * (index - 1)), offsets[:, index], "o",
                             markersize=3, color=f"C{index}",
                             label=f"{common_mode} V" if position == 0 else None)
    offset_axes.axhline(OFFSET_LIMIT, color="0.3", linewidth=0.8, linestyle="--")
    offset_axes.axhline(OFFSET_STRETCH, color="0.6", linewidth=0.8, linestyle=":")
    offset_axes.set_ylim(0, 55)
    offset_axes.set_ylabel("|residual input offset| (uV)")
    offset_axes.legend(loc="upper left", fontsize=7, ncol=3)

    for axes in (gain_axes, offset_axes):
        axes.set_xticks(positions, CORNERS)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.grid(alpha=0.3)
    stamp(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_distribution(values, run, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    stacks = [offsets_by_common_mode(values, corner).ravel() for corner in CORNERS]
    top = max(13.0, np.floor(max(stack.max() for stack in stacks)) + 2)
    bins = np.arange(0, top, 1.0)
    axes.hist(stacks, bins=bins, stacked=True, label=CORNERS)
    axes.axvline(OFFSET_STRETCH, color="0.3", linewidth=0.8, linestyle=":")
    axes.text(OFFSET_STRETCH + 0.1, axes.get_ylim()[1] * 0.9, "stretch, 10 uV", fontsize=7)
    total = sum(len(stack) for stack in stacks)
    axes.set_xlabel(f"|residual input offset| (uV), {total} values, specification limit {OFFSET_LIMIT:g} uV")
    axes.set_ylabel("count")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    stamp(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot gain and offset of a sign-off run.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run of signoff/meiro_chop.toml")
    parser.add_argument("--run", required=True, help='the run, as the datasheet names it ("CI run on dfb703f")')
    parser.add_argument("--folder", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    try:
        values, _ = characteristics.read_values(arguments.values)
        folder = Path(arguments.folder)
        plot_corners(values, arguments.run, folder / "gain_offset_corners.png")
        plot_distribution(values, arguments.run, folder / "offset_samples.png")
    except characteristics.CharacteristicsError as error:
        print(f"plot_characteristics.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
