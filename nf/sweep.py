"""Readers for files written by ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`.

Layout (ngspice 45): a first line of vector names, then one line a point, values as %e separated by
spaces. A complex vector takes two columns (real, imaginary) under its name written twice:
    frequency       v(out)          v(out)
     1.00000000e+03  9.99960523e-01 -6.28293727e-03
"""
import math
import os

import numpy as np

MIN_POINTS = 10


class SweepError(ValueError):
    """A sweep file is missing, empty, garbled or too short to measure."""


def read_table(path):
    """Read a real-valued wrdata file (transient, noise, or any one-scale table).

    Returns (names, data): the column names of the first line and a 2-D float array, one row a
    point. Raises SweepError if the file is missing or empty, has no names line, a line with the
    wrong number of columns, a non-numeric value, NaN or infinity, fewer than MIN_POINTS points,
    a first column (the scale) not strictly rising, or no final newline (a truncated write).
    """
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as fh:
        text = fh.read()
    if not text.strip():
        raise SweepError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise SweepError(f"{path}: last line has no newline (truncated write)")
    lines = text.splitlines()
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise SweepError(f"{path}: first line is not vector names (set wr_vecnames missing?)")
    rows = []
    for num, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != len(names):
            raise SweepError(f"{path}:{num}: {len(tokens)} columns, names line has {len(names)}")
        try:
            values = [float(tok) for tok in tokens]
        except ValueError:
            raise SweepError(f"{path}:{num}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise SweepError(f"{path}:{num}: NaN or infinite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    bad = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if bad.size:
        raise SweepError(f"{path}:{bad[0] + 3}: {names[0]} not strictly rising")
    return names, data


def read_ac(path):
    """Read one complex vector of an .ac analysis written by wrdata.

    Returns (f, h): frequency in Hz and the complex vector. Raises SweepError on any failure of
    read_table, if the scale is not 'frequency', if there are not exactly three columns (one complex
    vector) or the two value columns have different names, or if a frequency is not positive.
    """
    names, data = read_table(path)
    if names[0].lower() != "frequency":
        raise SweepError(f"{path}: scale is {names[0]!r}, not frequency")
    if len(names) != 3 or names[1] != names[2]:
        raise SweepError(f"{path}: columns {names}, expected frequency and one complex vector")
    if data[0, 0] <= 0:
        raise SweepError(f"{path}: frequency {data[0, 0]} is not positive")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def checked_pair(x, y, error, what="sweep"):
    """(x, y) as float arrays, after checking that they are equal finite 1-D arrays of 2 or more
    points with x strictly rising; raises `error` (with `what` in its message) otherwise."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise error(f"{what} shapes {x.shape} and {y.shape}: need equal 1-D arrays")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise error(f"{what} holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise error(f"{what}: the first axis is not strictly rising")
    return x, y


def read_row(path):
    """(names, values) of a one-row wrdata file written after an operating point."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing")
    with open(path, encoding="utf-8") as fh:
        lines = [ln.split() for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) != 2:
        raise SweepError(f"{path}: expected a names line and one row, got {len(lines)} lines")
    try:
        row = [float(x) for x in lines[1]]
    except ValueError as exc:
        raise SweepError(f"{path}: {exc}") from None
    names = lines[0]
    if len(row) != len(names) or len(row) < 2:
        raise SweepError(f"{path}: {len(names)} names against {len(row)} values")
    # with wr_singlescale the first column is the plot's scale, not a record
    names, vals = names[1:], row[1:]
    if not np.all(np.isfinite(vals)):
        raise SweepError(f"{path}: a value is not finite")
    return names, np.array(vals)
