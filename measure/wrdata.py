import math
from pathlib import Path

import numpy as np


def read_table(path):
    """Read an ngspice wrdata file into (names, rows by columns array).

    names is None unless the file was written with wr_vecnames.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not lines:
        raise ValueError(f"{path}: empty record")

    names = None
    if not _is_number(lines[0][1][0]):
        names = lines[0][1]
        lines = lines[1:]
        if not lines:
            raise ValueError(f"{path}: record has names but no data")

    width = len(lines[0][1])
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns where {width} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: {len(names)} names for {width} columns")
    return names, np.array(rows)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _scale_columns(table, group):
    """Columns holding the scale: every group-th column when each vector repeats it."""
    width = table.shape[1]
    if width > group and width % group == 0:
        if all(np.array_equal(table[:, 0], table[:, k]) for k in range(group, width, group)):
            return True
    return False


def _check_scale(path, scale):
    if len(scale) < 2:
        raise ValueError(f"{path}: record has fewer than two points")
    if np.any(np.diff(scale) <= 0):
        where = int(np.argmax(np.diff(scale) <= 0))
        raise ValueError(f"{path}: scale does not increase after {scale[where]:.6g}")


def read_signal(path, column=1):
    """Return (scale, values) of real vector number column (1 = first after the scale).

    Both layouts of wrdata are read: a scale before every vector, or one scale
    (wr_singlescale). column may also be a vector name when the file has names.
    """
    names, table = read_table(path)
    width = table.shape[1]
    paired = width == 2 or _scale_columns(table, 2)
    starts = list(range(1, width, 2)) if paired else list(range(1, width))
    value_column = starts[_vector_index(path, names, column, starts)]
    scale = table[:, value_column - 1] if paired else table[:, 0]
    _check_scale(path, scale)
    return scale, table[:, value_column]


def read_complex(path, column=1):
    """Return (frequency, complex values) of complex vector number column from an .ac wrdata file."""
    names, table = read_table(path)
    width = table.shape[1]
    paired = width == 3 or _scale_columns(table, 3)
    if not paired and (width - 1) % 2:
        raise ValueError(f"{path}: {width} columns do not hold complex vectors")
    starts = list(range(1, width, 3)) if paired else list(range(1, width, 2))
    real_column = starts[_vector_index(path, names, column, starts)]
    frequency = table[:, real_column - 1] if paired else table[:, 0]
    _check_scale(path, frequency)
    return frequency, table[:, real_column] + 1j * table[:, real_column + 1]


def _vector_index(path, names, column, starts):
    """Position in starts of the vector asked for by number (from 1) or by name."""
    if isinstance(column, str) and not column.isdigit():
        if names is None:
            raise ValueError(f"{path}: vector '{column}' asked for, but the record has no names")
        vectors = [names[start] for start in starts]
        if column not in vectors:
            raise ValueError(f"{path}: no vector '{column}' among {', '.join(vectors)}")
        return vectors.index(column)
    index = int(column)
    if not 1 <= index <= len(starts):
        raise ValueError(f"{path}: vector {index} asked for, the record holds {len(starts)}")
    return index - 1
