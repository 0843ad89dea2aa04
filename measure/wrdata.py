"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path):
    """Return {column name: array}. Complex vectors (two columns of one name) come back complex."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise WaveformError(f"no column {name} (have {', '.join(columns)})")
    return columns[key]


def increasing(columns):
    """The columns with repeated timepoints removed; time running backwards is an error.

    ngspice can write one timepoint twice, at a breakpoint that a step lands on exactly. The later sample is
    kept, since the run went on from it.
    """
    time = column(columns, "time")
    step = np.diff(time)
    if np.any(step < 0):
        raise WaveformError("time does not increase")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in columns.items()}


def figure(name, value):
    """The line that signoff reads as a figure."""
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def report(bench, compute):
    """Print the figures that compute() returns, or an error line and a non-zero status when it raises."""
    try:
        lines = [figure(name, value) for name, value in compute().items()]
    except (ValueError, ArithmeticError) as error:
        print(f"Error: {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
