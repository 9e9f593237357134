import argparse
import math
import re
import sys

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def garbled(path, number, line):
    return ReportError(f"{path}:{number}: unparsed line: {line.strip()!r}")


# detailed routing
DRC_LINES = [
    re.compile(r"violation type: .+"),
    re.compile(r"srcs:.*"),
    re.compile(r"(comment|congestion information): .*"),
    re.compile(rf"bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+"),
]


def drc_violations(path):
    """Entries in the DRC report of detailed routing; an empty report has none."""
    count = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not any(pattern.fullmatch(text) for pattern in DRC_LINES):
            raise garbled(path, number, line)
        if text.startswith("violation type:"):
            count += 1
    return count


# antenna check
ANTENNA_LINES = [
    re.compile(r"Net: \S+"),
    re.compile(r"Pin: +\S+ \(\S+\)"),
    re.compile(r"Layer: \S+"),
    re.compile(rf"(Partial|Cumulative) area ratio: +{NUMBER}"),
    re.compile(rf"Required ratio: +{NUMBER} \((Gate|Side|Cumulative|Cumulative side) area\)( \(?VIOLATED\)?)?"),
]


def antenna_violations(path):
    """Nets of the check_antennas report with at least one ratio over its limit."""
    nets = set()
    net = None
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not any(pattern.fullmatch(text) for pattern in ANTENNA_LINES):
            raise garbled(path, number, line)
        if text.startswith("Net: "):
            net = text.split()[1]
        elif "VIOLATED" in text:
            if net is None:
                raise ReportError(f"{path}:{number}: a violation before any net")
            nets.add(net)
    return len(nets)


# route log
def last_count(path, pattern, what):
    found = re.findall(pattern, read(path), re.MULTILINE)
    if not found:
        raise ReportError(f"{path} has no line giving {what}")
    return int(found[-1])


def route_log_counts(path):
    drc = last_count(path, r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$", "the DRC violations")
    antenna = last_count(path, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "the antenna violations")
    return drc, antenna


# timing
def slacks(path):
    """Worst setup and hold slack from a log of flow/chop_clock/timing.tcl, in ns."""
    found = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.startswith("worst "):
            continue
        match = re.fullmatch(rf"worst (setup|hold) slack ({NUMBER}) ns", line.strip())
        if not match:
            raise garbled(path, number, line)
        if match[1] in found:
            raise ReportError(f"{path}:{number}: the worst {match[1]} slack is given twice")
        value = float(match[2])
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{path}:{number}: no path was timed for {match[1]}")
        found[match[1]] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise ReportError(f"{path} gives no worst {kind} slack")
    return found["setup"], found["hold"]


def figures(drc_report, antenna_report, route_log, timing_logs):
    drc = drc_violations(drc_report)
    antenna = antenna_violations(antenna_report)
    logged = route_log_counts(route_log)
    if logged != (drc, antenna):
        raise ReportError(f"{route_log} gives {logged[0]} DRC and {logged[1]} antenna violations, "
                          f"the reports {drc} and {antenna}")
    if not timing_logs:
        raise ReportError("no timing log")
    corners = [slacks(path) for path in timing_logs]
    return {
        "setup_slack_ns": min(setup for setup, _ in corners),
        "hold_slack_ns": min(hold for _, hold in corners),
        "violations": drc + antenna,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("timing", nargs="+")
    options = parser.parse_args(arguments)
    try:
        found = figures(options.drc, options.antenna, options.route_log, options.timing)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
