# ============================================================================
# wrdata.py  Reader and writer of ngspice wrdata files
# ============================================================================

import math
import os
import re

import numpy as np

from meas.errors import DataError, MissingColumn

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# Current columns: either the generic name or the ammeter the bench decks use
LOAD = ("i(load)", "i(vload)")
SUPPLY = ("i(vin)", "i(vmeter)")


class Record(dict):
    # Columns by lower-case name; a missing name raises MissingColumn

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = str(path)

    def __missing__(self, name):
        raise MissingColumn(f"{self.path}: no column '{name}' "
                            f"(columns: {' '.join(self.keys())})")

    def find(self, names):
        # One name, or a tuple of names of which exactly one must be present
        if isinstance(names, str):
            return names
        present = [name for name in names if dict.__contains__(self, name)]
        if len(present) > 1:
            raise DataError(f"{self.path}: columns {' and '.join(present)} "
                            f"both present, only one expected")
        if not present:
            raise MissingColumn(f"{self.path}: no column "
                                f"{' or '.join(repr(name) for name in names)} "
                                f"(columns: {' '.join(self.keys())})")
        return present[0]

    def real_column(self, names):
        name = self.find(names)
        column = self[name]
        if np.iscomplexobj(column):
            raise DataError(f"{self.path}: column '{name}' is complex, "
                            f"a real vector was expected")
        return column

    def complex_column(self, names):
        name = self.find(names)
        column = self[name]
        if not np.iscomplexobj(column):
            raise DataError(f"{self.path}: column '{name}' is real, "
                            f"a complex vector (two columns) was expected")
        return column


def parse_number(token, path, line_number):
    if NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
    else:
        try:
            value = float(token)
        except ValueError:
            raise DataError(f"{path}:{line_number}: non-numeric token "
                            f"'{token}'") from None
    if not math.isfinite(value):
        raise DataError(f"{path}:{line_number}: non-finite value '{token}'")
    raise DataError(f"{path}:{line_number}: malformed number '{token}'")


def group_names(names, path):
    # Runs of one name: real column; runs of two: real and imaginary parts
    groups = []
    for position, name in enumerate(names):
        if groups and groups[-1][0] == name:
            groups[-1][2] += 1
        else:
            groups.append([name, position, 1])
    seen = set()
    for name, _, width in groups:
        if width > 2:
            raise DataError(f"{path}: name '{name}' appears {width} times "
                            f"in a row in the header")
        if name in seen:
            raise DataError(f"{path}: name '{name}' appears twice in the header")
        seen.add(name)
    return groups


def single(path, names, row):
    # Operating point: real values; a name may repeat (scale written again)
    # only with the same value
    columns = {}
    for name, value in zip(names, row):
        if name in columns and columns[name][0] != value:
            raise DataError(f"{path}: name '{name}' appears twice with "
                            f"different values")
        columns[name] = np.array([value])
    return Record(path, columns)


def read(path, scale=None, single_row=False):
    path = str(path)
    if not os.path.isfile(path):
        raise DataError(f"{path}: file missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DataError(f"{path}: file empty")

    names = [name.lower() for name in lines[0].split()]
    if not names:
        raise DataError(f"{path}: header missing (first line blank)")
    for name in names:
        if NUMBER.fullmatch(name) or name in ("nan", "inf", "-inf", "+inf"):
            raise DataError(f"{path}: header missing (first line holds "
                            f"number '{name}')")
    if scale is not None and not single_row and names[0] != scale:
        raise DataError(f"{path}: scale is '{names[0]}', expected '{scale}'")
    if not single_row:
        groups = group_names(names, path)

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise DataError(f"{path}:{line_number}: {len(tokens)} values, "
                            f"header names {len(names)}")
        rows.append([parse_number(token, path, line_number) for token in tokens])

    if single_row:
        if len(rows) != 1:
            raise DataError(f"{path}: {len(rows)} data rows, expected exactly one")
        return single(path, names, rows[0])
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows, dtype=float)
    columns = {}
    for name, position, width in groups:
        if width == 1:
            columns[name] = table[:, position].copy()
        else:
            columns[name] = table[:, position] + 1j * table[:, position + 1]

    # Scale named twice: written again as a vector, or complex with zero
    # imaginary part
    scale_name = names[0]
    if np.iscomplexobj(columns[scale_name]):
        scale_column = columns[scale_name]
        repeated = np.array_equal(scale_column.imag, scale_column.real)
        if not repeated and np.any(np.abs(scale_column.imag)
                                   > 1e-12 * np.abs(scale_column.real)):
            raise DataError(f"{path}: scale '{scale_name}' has an imaginary part")
        columns[scale_name] = scale_column.real.copy()
    if np.any(np.diff(columns[scale_name]) < 0):
        back = int(np.flatnonzero(np.diff(columns[scale_name]) < 0)[0]) + 3
        raise DataError(f"{path}:{back}: scale '{scale_name}' decreases")
    return Record(path, columns)


def write(path, columns, digits=6):
    # Same layout as read expects; complex columns as real and imaginary
    names = []
    parts = []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            parts += [column.real, column.imag]
        else:
            names.append(name)
            parts.append(column.astype(float))
    table = np.column_stack(parts)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")
