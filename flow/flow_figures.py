import argparse
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
ANTENNA_LINE = re.compile(r"^antenna_violations (\d+)$", re.MULTILINE)


class ReportError(Exception):
    pass


def read_report(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no {what}")
    return path.read_text()


def corner_slacks(path):
    """Worst setup and hold slack (ns) in one corner's timing report."""
    found = {}
    for line in read_report(path, "timing report").splitlines():
        line = line.strip()
        if not line:
            continue
        # check_setup writes its warnings into the same report, so any other line means an incomplete setup
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"{path}: unexpected line '{line}'")
        kind, text = match.groups()
        if kind in found:
            raise ReportError(f"{path}: two {kind} slacks")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: {kind} slack '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: no {kind} path was timed")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path}: no {kind} slack")
    return found["max"], found["min"]


def drc_markers(path):
    """Markers in a marker file of the detailed router, which is empty when the layout is clean."""
    lines = read_report(path, "DRC marker file").splitlines()
    markers = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(line.strip().startswith("bbox =") for line in lines)
    if markers != boxes or (markers == 0 and any(line.strip() for line in lines)):
        raise ReportError(f"{path}: not a marker file")
    return markers


def antenna_violations(path):
    values = ANTENNA_LINE.findall(read_report(path, "layout report"))
    if len(values) != 1:
        raise ReportError(f"{path}: no single antenna count")
    return int(values[0])


def figures(timing_reports, drc_report, layout_report):
    if not timing_reports:
        raise ReportError("no timing report given")
    setup, hold = zip(*(corner_slacks(path) for path in timing_reports))
    return {
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "violations": drc_markers(drc_report) + antenna_violations(layout_report),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violations of the routed period counter.")
    parser.add_argument("--timing", nargs="+", required=True, help="one timing report for each corner")
    parser.add_argument("--drc", required=True, help="marker file of the final rule check")
    parser.add_argument("--layout", required=True, help="antenna count of the final layout")
    args = parser.parse_args(argv)
    try:
        result = figures(args.timing, args.drc, args.layout)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
