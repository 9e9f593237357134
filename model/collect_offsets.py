"""Collects the model's offset and ripple of each mismatch sample from a signoff sim folder into CSV on stdout."""

import re
import sys
from pathlib import Path

FIGURES = ("vos_uv", "ripple_open_mv", "ripple_mv")


def samples(folder):
    runs = sorted(Path(folder).glob("spec/model/*_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"no sample runs of the model under {folder}")
    found = []
    for log in runs:
        text = log.read_text()
        row = [log.parent.name]
        for name in FIGURES:
            printed = re.findall(rf"(?m)^{name} = (\S+)$", text)
            if len(printed) != 1:
                raise SystemExit(f"{log} printed {name} {len(printed)} times")
            row.append(float(printed[0]))
        found.append(row)
    return found


def main(folder):
    print(",".join(("run",) + FIGURES))
    for name, *values in samples(folder):
        print(",".join([name] + [f"{value:.6g}" for value in values]))


if __name__ == "__main__":
    main(sys.argv[1])
