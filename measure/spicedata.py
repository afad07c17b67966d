import math
import os

import numpy as np


class DataError(Exception):
    pass


def run_file(name):
    """A file of the run folder: relative names are read in SIGNOFF_DIR, as signoff's post scripts run."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under one name (real, then
    imaginary) and is returned as one complex array.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed value ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: non-finite value")
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise DataError(f"missing vector {name}; have {', '.join(sorted(table))}")
    return table[name]


def emit(name, value):
    """Print a figure as signoff reads it; a non-finite value is an error."""
    if value is None or not math.isfinite(value):
        raise DataError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}")


def crossings(time, values, level):
    """Times where values cross level, a number or a vector beside values, and whether each crossing rises."""
    level = np.broadcast_to(level, np.shape(values))
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    step = values[index + 1] - values[index]
    share = (level[index] - values[index]) / step
    times = time[index] + share * (time[index + 1] - time[index])
    return times, above[index + 1]
