"""Whitespace tables under a header of column names"""

import math


def read_columns(path, columns):
    """Each named column of a table as a list of floats, one row a non-blank line.

    Returns the columns and the line number of each row, so that a caller can name the line of
    an ordering fault.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty table")

    # check the header
    if lines[0] != columns:
        raise ValueError(f"{path}: expected columns {' '.join(columns)}, got {' '.join(lines[0])}")

    # parse the rows
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: expected {len(columns)} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite")
        for name, value in zip(columns, values):
            table[name].append(value)
    return table
