import math
from pathlib import Path

import numpy as np

from .errors import GodwitError


def read_rows(path, columns, generator, numeric, key=None):
    """Rows of a CSV file that a godwit command wrote, checked line by line.

    The first line must name the generator, and the header must be columns. The columns at the
    indices in numeric are read as finite floats, and the columns at the indices in key may not
    repeat together.
    """
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file; run {generator}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith(f"# written by {generator}"):
        raise GodwitError(f"{path}: the first line does not name {generator}")
    body = [(number, line) for number, line in enumerate(lines, start=1) if line and not line.startswith("#")]
    if not body or body[0][1].split(",") != list(columns):
        raise GodwitError(f"{path}: the header is not {','.join(columns)}")
    rows, seen = [], set()
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise GodwitError(f"{path}: line {number} has {len(fields)} fields, not {len(columns)}")
        for index in numeric:
            try:
                fields[index] = float(fields[index])
            except ValueError:
                raise GodwitError(f"{path}: line {number}: {columns[index]} is not a number ({fields[index]!r})") \
                    from None
            if not math.isfinite(fields[index]):
                raise GodwitError(f"{path}: line {number}: {columns[index]} is not finite")
        if key is not None:
            found = tuple(fields[index] for index in key)
            if found in seen:
                raise GodwitError(f"{path}: line {number}: {' '.join(map(str, found))} repeats")
            seen.add(found)
        rows.append(fields)
    return rows


def read_numbers(path, columns, generator):
    """The rows of a wholly numeric CSV file that a godwit command wrote, as an array of floats.

    The rows are parsed by numpy at once. A file that this parse refuses, or that holds a number
    that is not finite, is read again by read_rows, which names the line at fault.
    """
    path = Path(path)
    if path.is_file():
        lines = path.read_text(errors="replace").splitlines()
        body = [line for line in lines if line and not line.startswith("#")]
        if (lines and lines[0].startswith(f"# written by {generator}") and len(body) > 1
                and body[0].split(",") == list(columns)):
            try:
                data = np.loadtxt(body[1:], delimiter=",", ndmin=2, comments=None)
            except ValueError:
                data = None
            if data is not None and data.shape == (len(body) - 1, len(columns)) and np.isfinite(data).all():
                return data
    return np.array(read_rows(path, columns, generator, range(len(columns))), dtype=float).reshape(-1, len(columns))
