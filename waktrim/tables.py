# ==============================================================================
# tables.py    readers for ngspice wrdata tables and parameter files
# ==============================================================================

import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench record that is missing, garbled or cannot be measured."""


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def run_folder(environ=None):
    environ = os.environ if environ is None else environ
    name = environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def _read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    return text.splitlines()


def _parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value {text} is not finite")
    return value


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Return the named columns of a wrdata table as float arrays.

    Column names match without regard to case. With wr_singlescale ngspice
    writes the scale vector a second time when it is also listed, so a
    repeated name is accepted when both copies hold the same data.
    """
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(_read_lines(path), 1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header = [name.lower() for name in lines[0][1].split()]
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append(fields)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    # Convert in one call, and go line by line only to name a bad field
    try:
        data = np.array(rows, dtype=float)
        bad = not np.all(np.isfinite(data))
    except ValueError:
        bad = True
    if bad:
        for (number, _), fields in zip(lines[1:], rows):
            for field in fields:
                _parse_float(field, f"{path}:{number}")

    table = {}
    for name in columns:
        positions = [i for i, column in enumerate(header) if column == name.lower()]
        if not positions:
            raise MeasurementError(f"{path}: column '{name}' is missing")
        first = data[:, positions[0]]
        for other in positions[1:]:
            if not np.array_equal(first, data[:, other]):
                raise MeasurementError(f"{path}: column '{name}' appears twice "
                                       "with different data")
        table[name] = first
    return table


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def read_par_lines(path):
    """Return the whitespace-split fields of every non-blank line."""
    path = Path(path)
    entries = []
    for number, line in enumerate(_read_lines(path), 1):
        fields = line.split()
        if fields:
            entries.append((f"{path}:{number}", fields))
    if not entries:
        raise MeasurementError(f"{path}: file is empty")
    return entries


def read_params(path, names, entries=None):
    """Return the named `name value` parameters as floats.

    Lines that are not `name value` pairs are an error unless their first
    field is listed in `entries`, in which case they are left to the caller.
    """
    path = Path(path)
    entries = set(entries or ())
    params = {}
    for where, fields in read_par_lines(path):
        if fields[0] in entries:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected 'name value', got "
                                   f"'{' '.join(fields)}'")
        name, text = fields
        if name in params:
            raise MeasurementError(f"{where}: parameter '{name}' given twice")
        params[name] = _parse_float(text, where)
    for name in names:
        if name not in params:
            raise MeasurementError(f"{path}: parameter '{name}' is missing")
    return params
