"""Writes the electrical characteristics of doc/datasheet.md from a sign-off run's spec/values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"
SOURCE = "spec/values.csv of `signoff run signoff/meiro_chop.toml`"

# rows of the project's own configuration that a chip team needs
PROJECT_ROWS = ("offset_mid", "adc_gain", "adc_offset", "adc_offset_mid", "offset_unequal_lines", "rail_move_gain",
                "headroom", "chopper_ron", "rrl_ripple_before", "rrl_ripple_after", "rrl_sample_error",
                "rrl_sample_difference", "rrl_range")


class CharacteristicsError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CharacteristicsError(f"{path}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}")


def locked_corners(limits):
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise CharacteristicsError("the limits file has no corner")
    return names


def row_corners(spec, corners):
    chosen = spec.get("corners", corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        raise CharacteristicsError(f"row {spec['name']} names corners that are not locked: {', '.join(unknown)}")
    return [name for name in corners if name in chosen]


def project_specs(config, names):
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    missing = [name for name in names if name not in specs]
    if missing:
        raise CharacteristicsError(f"the configuration has no row {', '.join(missing)}")
    return [specs[name] for name in names]


# values

def parse_where(where):
    corner, separator, sample = where.partition(" sample ")
    if not separator:
        return corner, None
    if not sample.isdigit():
        raise CharacteristicsError(f"cannot read the sample of '{where}'")
    return corner, int(sample)


def read_values(path):
    """Values of the run as {row: {(corner, sample): [value, ...]}} and the unit of each row."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CharacteristicsError(f"{path}: cannot read ({error.strerror})")
    if not lines or lines[0] != HEADER:
        raise CharacteristicsError(f"{path}: the header is not {','.join(HEADER)}")

    values, units = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CharacteristicsError(f"{path}: line {number} has {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise CharacteristicsError(f"{path}: line {number} has no number ('{text}')")
        if not math.isfinite(value):
            raise CharacteristicsError(f"{path}: line {number} holds {text}")
        if units.setdefault(row, unit) != unit:
            raise CharacteristicsError(f"{path}: row {row} is in {units[row]} and in {unit}")
        values.setdefault(row, {}).setdefault(parse_where(where), []).append(value)
    return values, units


# one row at one corner

def margin(spec, value):
    """Distance to the nearer limit, negative beyond it."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise CharacteristicsError(f"row {spec['name']} has no limit")
    return min(distances)


def corner_figures(spec, corner, found):
    """Least, greatest and worst value of a row at a corner, and the worst one's sample."""
    name = spec["name"]
    samples = spec.get("samples", 0)
    if samples:
        expected = [(corner, sample) for sample in range(1, samples + 1)]
    else:
        expected = [(corner, None)]
    missing = [key for key in expected if key not in found]
    if missing:
        where = ", ".join(corner if sample is None else f"{corner} sample {sample}" for _, sample in missing)
        raise CharacteristicsError(f"row {name} has no value at {where}")

    pairs = [(value, sample) for (_, sample) in expected for value in found[(corner, sample)]]
    worst, worst_sample = min(pairs, key=lambda pair: margin(spec, pair[0]))
    values = [value for value, _ in pairs]
    return min(values), max(values), worst, worst_sample


def check_row(spec, corners, values, units):
    name = spec["name"]
    if name not in values:
        raise CharacteristicsError(f"row {name} is not in the run")
    unit = spec.get("unit", "")
    if units[name] != unit:
        raise CharacteristicsError(f"row {name} is in {units[name]} in the run and in {unit} in the configuration")
    samples = spec.get("samples", 0)
    for corner, sample in values[name]:
        if corner not in corners:
            raise CharacteristicsError(f"row {name} has a value at {corner}, which is not among its corners")
        if (sample is None) == bool(samples) or (sample is not None and sample > samples):
            where = corner if sample is None else f"{corner} sample {sample}"
            raise CharacteristicsError(f"row {name} has an unexpected value at {where}")


# table

def number(value):
    return f"{value:.5g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    return f"at most {number(spec['max'])}"


def row_lines(spec, corners, values, units):
    corners = row_corners(spec, corners)
    check_row(spec, corners, values, units)
    lines = []
    for index, corner in enumerate(corners):
        least, greatest, worst, sample = corner_figures(spec, corner, values[spec["name"]])
        worst_text = number(worst) if sample is None else f"{number(worst)} (sample {sample})"
        about = f"{spec['about']} (`{spec['name']}`)".replace("|", "\\|") if index == 0 else ""
        lines.append(f"| {about} | {corner} | {number(least)} | {number(greatest)} | {worst_text} "
                     f"| {limit_text(spec)} | {spec.get('unit', '')} |")
    return lines


def table(specs, corners, values, units):
    lines = ["| Parameter | Corner | Least | Greatest | Worst | Limit | Unit |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        lines += row_lines(spec, corners, values, units)
    return lines


def sample_counts(specs):
    counts = sorted({spec["samples"] for spec in specs if spec.get("samples")})
    return " or ".join(str(count) for count in counts)


def block(limits, config, values, units, run, source, left_out=(), project_rows=PROJECT_ROWS):
    corners = locked_corners(limits)
    locked = limits.get("spec", [])
    if not locked:
        raise CharacteristicsError("the limits file has no row")
    known = {spec["name"] for spec in locked} | {spec["name"] for spec in config.get("spec", [])}
    unknown = [name for name in left_out if name not in known]
    if unknown:
        raise CharacteristicsError(f"no row is named {', '.join(unknown)}")
    present = [name for name in left_out if name in values]
    if present:
        raise CharacteristicsError(f"the run holds {', '.join(present)}, which must not be left out")
    stray = sorted(name for name in values if name not in known)
    if stray:
        raise CharacteristicsError(f"the run holds rows of neither configuration: {', '.join(stray)}")

    kept = [spec for spec in locked if spec["name"] not in left_out]
    project = [spec for spec in project_specs(config, project_rows) if spec["name"] not in left_out]

    lines = [BEGIN,
             f"This section is generated by doc/characteristics.py from {source} in the {run}. "
             "Edit the script or rerun it, not the tables.",
             "",
             "Least and greatest are taken over every value of a row at a corner (every sample and "
             "common mode where the row has them). Worst is the value nearest the limit, and names its "
             f"sample where the row holds {sample_counts(kept + project)} fixed-seed mismatch samples.",
             ""]
    lines += table(kept, corners, values, units)
    if left_out:
        names = ", ".join(f"`{name}`" for name in left_out)
        lines += ["", f"Left out, since the {run} did not produce them: {names}."]
    if project:
        lines += ["", "Rows of the project's own configuration in the same run:", ""]
        lines += table(project, corners, values, units)
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_block(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise CharacteristicsError(f"the datasheet must hold exactly one '{BEGIN}' and one '{END}'")
    start = document.index(BEGIN)
    stop = document.index(END)
    if stop < start:
        raise CharacteristicsError(f"'{END}' comes before '{BEGIN}'")
    return document[:start] + text + document[stop + len(END):].removeprefix("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics into the datasheet.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run of signoff/meiro_chop.toml")
    parser.add_argument("--run", required=True, help='the run, as the datasheet names it ("CI run on dfb703f")')
    parser.add_argument("--document", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "meiro_chop.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "meiro_chop.toml"))
    parser.add_argument("--leave-out", nargs="*", default=[], metavar="ROW",
                        help="rows that the run cannot produce yet, listed as left out")
    parser.add_argument("--project-rows", nargs="*", default=list(PROJECT_ROWS), metavar="ROW",
                        help="rows of the project's configuration for the second table")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.run.strip():
            raise CharacteristicsError("the run needs a name")
        limits = read_toml(arguments.limits)
        config = read_toml(arguments.config)
        values, units = read_values(arguments.values)
        text = block(limits, config, values, units, arguments.run, SOURCE, arguments.leave_out,
                     arguments.project_rows)
        path = Path(arguments.document)
        try:
            document = path.read_text()
        except OSError as error:
            raise CharacteristicsError(f"{path}: cannot read ({error.strerror})")
        path.write_text(replace_block(document, text))
    except CharacteristicsError as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1

    for name in arguments.leave_out:
        print(f"left out: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
