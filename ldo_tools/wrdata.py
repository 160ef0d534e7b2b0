"""Strict readers for files written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np

from .measure import MeasureError


def numeric_rows(path, numbered_lines, columns):
    """Rows of exactly columns finite numbers, from (line number, text) pairs."""
    rows = []
    for number, line in numbered_lines:
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    return np.array(rows)


def _rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        return numeric_rows(path, enumerate(handle, 1), columns)


def _one_scale(path, table, stride):
    # wrdata repeats the scale before every vector, and they must agree
    scale = table[:, 0]
    for column in range(stride, table.shape[1], stride):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: scale in column {column + 1} differs from column 1")
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{path}: scale does not increase strictly")
    return scale


def read_real(path, vectors):
    """Scale and real vectors from wrdata of a transient or DC run.

    Each vector takes two columns, the scale and the value.
    """
    table = _rows(path, 2 * vectors)
    scale = _one_scale(path, table, 2)
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


def read_complex(path, vectors):
    """Scale and complex vectors from wrdata of an AC run.

    Each vector takes three columns, the frequency, real and imaginary parts.
    """
    table = _rows(path, 3 * vectors)
    scale = _one_scale(path, table, 3)
    return scale, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
