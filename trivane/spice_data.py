"""Readers for ngspice wrdata tables and binary raw files."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """An input table is missing, empty or garbled."""


def read_wrdata(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name. A name that stands in two
    neighbouring columns (ngspice writes complex vectors so) becomes one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    header = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise DataError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a value is not finite")

    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    """One vector of a table, with a clear error where it is absent."""
    if name not in table:
        raise DataError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def read_raw(path):
    """Read a real binary raw file that ngspice -r writes, as a dict of arrays by vector name."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise DataError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "") or fields.get("flags") is None:
        raise DataError(f"{path}: only real raw files are read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: no variable or point count") from None
    if count != len(names) or count == 0:
        raise DataError(f"{path}: {count} variables announced, {len(names)} listed")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points == 0:
        raise DataError(f"{path}: {points} points announced, {len(body) // (8 * count)} present")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: a value is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}

