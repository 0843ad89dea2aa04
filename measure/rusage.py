import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wrdata import figure  # noqa: E402

# Figure name and the label of the line that ngspice's `rusage all` prints after a transient
LINES = {
    "iterations_per_clock": "Transient iterations",
    "accepted_per_clock": "Accepted timepoints",
    "rejected_per_clock": "Rejected timepoints",
    "cpu_s_per_clock": "Transient analysis time",
}
STOPS = ("Timestep too small", "simulation(s) aborted")


class RusageError(ValueError):
    pass


def totals(text):
    """The transient's totals from an ngspice log; a stopped run or a missing, repeated or garbled line fails."""
    for stop in STOPS:
        if stop in text:
            raise RusageError(f"the run stopped ({stop})")
    values = {}
    for name, label in LINES.items():
        found = re.findall(rf"^{re.escape(label)} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RusageError(f"{len(found)} lines '{label} = ...', one needed")
        try:
            value = float(found[0].strip())
        except ValueError:
            raise RusageError(f"unparsed line '{label} = {found[0].strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise RusageError(f"'{label}' is {value}")
        values[name] = value
    if values["iterations_per_clock"] < values["accepted_per_clock"]:
        raise RusageError("fewer iterations than accepted timepoints")
    return values


def per_clock(text, clocks):
    if clocks <= 0:
        raise RusageError(f"{clocks} clocks")
    return {name: value / clocks for name, value in totals(text).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rusage.py")
    parser.add_argument("log")
    parser.add_argument("--clocks", type=float, required=True)
    args = parser.parse_args(argv)

    path = Path(args.log)
    try:
        if not path.is_file():
            raise RusageError(f"{path}: no such log")
        figures = per_clock(path.read_text(errors="replace"), args.clocks)
        lines = [figure(name, value) for name, value in figures.items()]
    except (RusageError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
