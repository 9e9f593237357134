"""Plots a step record of the step bench: the output and its period averages."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main(record_path, image_path, title):
    record = measure.read_record(record_path)
    time = record["time"]
    release = measure.settle_release(time, record["settle"])
    periods = measure.chop_periods(time, record["ph1"], release)
    averages = measure.period_means(time, record["vout"], periods)
    step = measure.Step(record, release, periods)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time * 1e6, record["vout"] * 1e3, linewidth=0.6, color="0.6", label="outp - outn")
    axes.step(periods[:, 1] * 1e6, averages * 1e3, where="pre", color="C0", label="period average")
    axes.plot(time * 1e6, record["vtap"] * 20e3, linewidth=0.8, color="C1", linestyle="--",
              label="20 x (inp - inn) at the taps")
    axes.set_xlim(step.baseline[0, 0] * 1e6, time[-1] * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV")
    axes.set_title(title)
    axes.legend(loc="center right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
