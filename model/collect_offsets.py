"""Collects the model's offset of each mismatch sample from a signoff sim folder into CSV on stdout."""

import re
import sys
from pathlib import Path


def offsets(folder):
    runs = sorted(Path(folder).glob("spec/model/*_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"no sample runs of the model under {folder}")
    found = []
    for log in runs:
        printed = re.findall(r"(?m)^vos_uv = (\S+)$", log.read_text())
        if len(printed) != 1:
            raise SystemExit(f"{log} printed vos_uv {len(printed)} times")
        found.append((log.parent.name, float(printed[0])))
    return found


def main(folder):
    print("run,vos_uv")
    for name, value in offsets(folder):
        print(f"{name},{value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
