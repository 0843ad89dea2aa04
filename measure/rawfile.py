"""Real-valued vectors from an ngspice ASCII raw file (`set filetype=ascii` then `write`)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def _header_value(lines, index, key):
    if index >= len(lines) or not lines[index].startswith(key):
        raise RawFileError(f"expected '{key}' on line {index + 1}")
    return lines[index].split(":", 1)[1].strip()


def read(path):
    """Every vector of the file's one plot, as a dict of name to float array."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("No. Variables:"))
    except StopIteration:
        raise RawFileError(f"{path}: no 'No. Variables' line") from None
    flags = next((line for line in lines[:start] if line.startswith("Flags:")), "")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data, only real plots are read")
    try:
        count = int(_header_value(lines, start, "No. Variables:"))
        points = int(_header_value(lines, start + 1, "No. Points:"))
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    _header_value(lines, start + 2, "Variables:")

    names = []
    for line in lines[start + 3:start + 3 + count]:
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise RawFileError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1])
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    _header_value(lines, start + 3 + count, "Values:")

    tokens = " ".join(lines[start + 4 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise RawFileError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RawFileError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point indices are out of order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}
